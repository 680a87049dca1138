import math
from dataclasses import dataclass, field

TOLERANCE = 0.001  # ns, of push-out below its threshold at the written offset, or of bracket
CAP = 16  # runs in one search
PASSING_SLOPE = -1.0  # ns of excess per ns of offset, on the passing side of a crossing
STALL = 2  # runs in a row that move one end, after which the next is a bisection


class SearchError(Exception):
    pass


@dataclass
class Run:
    offset: float
    passed: bool
    excess: float  # ns of CLK to Q past the push-out limit; None where Q did not switch or a cliff


@dataclass
class Result:
    value: float  # the written limit, ns
    passing: float  # passing end of the final bracket
    failing: float
    runs: int
    cliff: bool
    slope: float = None  # ns of excess per ns of offset across the final bracket
    transients: int = 0  # runs that reached ngspice
    where: str = ""
    trace: list = field(default_factory=list)


def guard(value):
    """Margin past a cliff: max(5 ps, 5%)."""
    return max(0.005, 0.05 * abs(value))


def find(measure, guess, step, where, cap=CAP, cliff=False, slope=None):
    """Least offset (ns) that passes, where larger offsets pass.

    `measure(offset)` gives (passed, excess). The first run is at `guess`, and the
    bracket widens from there in doubling steps of `step`; where the first run has an
    excess, the second run is placed past the crossing that a neighbour's `slope`
    predicts. Inside the bracket the search takes Illinois regula falsi on the
    excess, and bisection where the failing end has none (Q did not switch, or the
    search is a cliff). It ends when the bracket is within TOLERANCE, at a passing run
    whose excess lies within TOLERANCE below zero or within TOLERANCE of the next
    regula falsi point, or, where the failing end has no excess, when the bracket is
    narrower than the guard, which the written value then gets on top of the passing
    end."""
    if step <= 0 or not math.isfinite(guess) or not math.isfinite(step):
        raise SearchError(f"{where}: cannot start from {guess} ns in steps of {step} ns")
    trace = []

    def run(offset):
        if len(trace) >= cap:
            raise SearchError(f"{where}: no limit within the cap of {cap} runs ({bracket_text()})")
        passed, excess = measure(offset)
        if excess is not None and not math.isfinite(excess):
            raise SearchError(f"{where}: the run at {offset:.4g} ns gave an excess of {excess}")
        if passed and excess is not None and excess > 0:
            raise SearchError(f"{where}: the run at {offset:.4g} ns passed with CLK to Q past its limit")
        if passed and excess is None and not cliff:
            raise SearchError(f"{where}: the run at {offset:.4g} ns passed with no CLK to Q")
        found = Run(offset, bool(passed), None if cliff else excess)
        trace.append(found)
        return found

    def bracket_text():
        passing = [item.offset for item in trace if item.passed]
        failing = [item.offset for item in trace if not item.passed]
        if passing and failing:
            return f"bracket {max(failing):.4g} to {min(passing):.4g} ns"
        return "no bracket, runs at " + ", ".join(f"{item.offset:.4g}" for item in trace)

    # BRACKET
    first = run(guess)
    if first.passed:
        high, low = first, None
    else:
        high, low = None, first
    width = step
    if first.excess is not None:
        # the push-out curve is convex, so a passing run lies further from the crossing
        # than a neighbour's slope says and a failing run nearer
        if first.passed or slope is None or slope >= 0:
            slope = PASSING_SLOPE
        width = min(max(abs(1.3 * first.excess / slope), step / 4), 4 * step)
    while high is None or low is None:
        found = run(low.offset + width if high is None else high.offset - width)
        if found.passed:
            high = found
        else:
            low = found
        width *= 2

    # INSIDE THE BRACKET
    replaced, streak = None, 0  # the end that the last runs replaced, for the Illinois halving
    low_excess, high_excess = low.excess, high.excess
    while True:
        span = high.offset - low.offset
        if span <= TOLERANCE or (high.excess is not None and high.excess >= -TOLERANCE):
            break
        if low_excess is None or streak >= STALL:
            if low_excess is None and span <= guard(high.offset):
                break
            point = (low.offset + high.offset) / 2
        else:
            point = high.offset - high_excess * span / (high_excess - low_excess)
            # a point within the tolerance of the failing end moves to the tolerance,
            # so that a pass there ends the search
            point = min(max(point, low.offset + TOLERANCE), high.offset - span / 1000)
            if high is trace[-1] and high.offset - point <= TOLERANCE:
                break
        found = run(point)
        side = "high" if found.passed else "low"
        streak = streak + 1 if side == replaced else 1
        if found.passed:
            if streak >= 2 and low_excess is not None:
                low_excess /= 2
            high, high_excess = found, found.excess
        else:
            if streak >= 2 and found.excess is not None:
                high_excess /= 2
            low, low_excess = found, found.excess
        replaced = side
        if streak > STALL:
            streak = 0

    found_slope = None
    if low.excess is not None and high.excess is not None and high.offset > low.offset:
        found_slope = (high.excess - low.excess) / (high.offset - low.offset)
    value = high.offset
    at_cliff = low.excess is None
    if at_cliff:
        value += guard(high.offset)
    return Result(value, high.offset, low.offset, len(trace), at_cliff, found_slope, trace=trace, where=where)
