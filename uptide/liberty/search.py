import math
from dataclasses import dataclass, field

from uptide.liberty.bench import PUSH_OUT

TOLERANCE = 0.001  # ns, of push-out below its threshold at the written offset, or of bracket
TARGET = -TOLERANCE / 2  # ns of excess that a secant step aims at, the middle of the window that ends a search
CAP = 16  # runs in one search
PASSING_SLOPE = -1.0  # ns of excess per ns of offset, on the passing side of a crossing
FLOOR = 0.05  # least push-out on the log scale, share of the threshold
SPAN = 0.1  # ns of offset per unit of log push-out, as a share of the threshold's settled delay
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


def find(measure, guess, step, where, cap=CAP, cliff=False, slope=None, threshold=None):
    """Least offset (ns) that passes, where larger offsets pass.

    `measure(offset)` gives (passed, excess). The first run is at `guess`. Until one run
    passes and one fails, each further run goes to the crossing that the runs so far
    predict (a secant through two runs on one side, else the known `slope` from the run
    nearest the crossing), or, where no run has an excess, `step` further on in doubling
    steps. Inside the bracket the search takes Illinois regula falsi, and bisection where
    the failing end has none (Q did not switch, or the search is a cliff). With the
    push-out `threshold` (ns) the steps work on the logarithm of the push-out, which is
    close to a straight line near the crossing where the excess itself bends sharply, and
    `slope` is in that unit per ns. Secant steps aim at TARGET, the middle of the window
    that ends a search, and at least TOLERANCE / 2 on the passing side. It ends when the
    bracket is within TOLERANCE, at a passing run whose excess lies within TOLERANCE
    below zero or within TOLERANCE of the next point, or, where the failing end has no
    excess, when the bracket is narrower than the guard, which the written value then
    gets on top of the passing end."""
    if step <= 0 or not math.isfinite(guess) or not math.isfinite(step):
        raise SearchError(f"{where}: cannot start from {guess} ns in steps of {step} ns")
    if threshold is not None and not (threshold > 0 and math.isfinite(threshold)):
        raise SearchError(f"{where}: push-out threshold of {threshold} ns")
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

    def height(item):
        """Distance of a run from the target, in the unit of the secant steps; None where it
        tells nothing of the distance (no excess, or a pass with its push-out on the floor)."""
        if item.excess is None:
            return None
        if threshold is None:
            return item.excess - TARGET
        if item.passed and item.excess + threshold <= FLOOR * threshold:
            return None
        return math.log(max(item.excess + threshold, FLOOR * threshold) / (threshold + TARGET))

    def aimed(point, root):
        """A secant point, kept TOLERANCE / 2 on the passing side of the crossing it predicts."""
        return max(point, root + TOLERANCE / 2)

    def done(item):
        return item.passed and item.excess is not None and item.excess >= -TOLERANCE

    default = PASSING_SLOPE if threshold is None else -1 / (SPAN * threshold / (PUSH_OUT - 1))
    if slope is None or not math.isfinite(slope) or slope >= 0:
        slope = default
    crossing = -TARGET if threshold is None else math.log(threshold / (threshold + TARGET))  # height at no excess

    # BRACKET
    # Without a prediction the first step is kept within the guard, so that a good start
    # ends a cliff in two runs, and the next one takes the whole step
    run(guess)
    width = min(step, 0.9 * guard(guess))
    while not done(trace[-1]) and (all(item.passed for item in trace) or not any(item.passed for item in trace)):
        side = trace[-1].passed
        told = sorted((item for item in trace if height(item) is not None), key=lambda item: abs(height(item)))
        point = None
        if told:
            through = slope
            if len(told) >= 2 and height(told[0]) != height(told[1]):
                between = (height(told[0]) - height(told[1])) / (told[0].offset - told[1].offset)
                if between < 0:
                    through = between
            point = aimed(told[0].offset - height(told[0]) / through,
                          told[0].offset - (height(told[0]) - crossing) / through)
        # a prediction must lie beyond the runs so far, and moves grow, so that a long
        # flat stretch is crossed within the cap, but never leap past the widening
        nearest = min(item.offset for item in trace) if side else max(item.offset for item in trace)
        ahead = None if point is None else (nearest - point if side else point - nearest)
        least = TOLERANCE * 2 ** (len(trace) - 1)
        move = width if ahead is None or ahead <= 0 else min(max(ahead, least), 4 * width)
        run(nearest - move if side else nearest + move)
        width = max(2 * width, step)

    # INSIDE THE BRACKET
    passing = [item for item in trace if item.passed]
    failing = [item for item in trace if not item.passed]
    high = min(passing, key=lambda item: item.offset)
    low = max(failing, key=lambda item: item.offset) if failing else high
    replaced, streak = None, 0  # the end that the last runs replaced, for the Illinois halving
    low_height, high_height = height(low), height(high)
    while True:
        span = high.offset - low.offset
        if span <= TOLERANCE or done(high):
            break
        if low_height is None or high_height is None or streak >= STALL:
            if low.excess is None and span <= guard(high.offset):
                break
            point = (low.offset + high.offset) / 2
        else:
            root = high.offset - (high_height - crossing) * span / (high_height - low_height)
            if high is trace[-1] and high.offset - root <= TOLERANCE:
                break
            point = aimed(high.offset - high_height * span / (high_height - low_height), root)
            # a point within the tolerance of the failing end moves to the tolerance,
            # so that a pass there ends the search
            point = min(max(point, low.offset + TOLERANCE), high.offset - span / 1000)
        found = run(point)
        side = "high" if found.passed else "low"
        streak = streak + 1 if side == replaced else 1
        if found.passed:
            if streak >= 2 and low_height is not None:
                low_height /= 2
            high, high_height = found, height(found)
        else:
            if streak >= 2 and found.excess is not None and high_height is not None:
                high_height /= 2
            low, low_height = found, height(found)
        replaced = side
        if streak > STALL:
            streak = 0

    found_slope = None
    if height(low) is not None and height(high) is not None and high.offset > low.offset:
        found_slope = (height(high) - height(low)) / (high.offset - low.offset)
    value = high.offset
    at_cliff = low.excess is None and low is not high and not done(high)
    if at_cliff:
        value += guard(high.offset)
    return Result(value, high.offset, low.offset, len(trace), at_cliff, found_slope, trace=trace, where=where)
