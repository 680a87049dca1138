from dataclasses import dataclass


class SearchError(Exception):
    pass


@dataclass
class Result:
    value: float  # the written limit, ns
    passing: float  # passing end of the final bracket
    failing: float
    runs: int
    cliff: bool


def guard(value):
    """Margin past a cliff: max(5 ps, 5%)."""
    return max(0.005, 0.05 * abs(value))


def search(passes, start, width, runs=4, cliff=False, lower=None, upper=None):
    """Smallest offset (ns) at which `passes(offset)` holds, where larger offsets pass.

    The first two runs lie `width` either side of `start` (the neighbouring grid point's
    result), and later runs halve the bracket, or step outward by doubling while none is
    found. The search stops after `runs` runs. The passing end of the final bracket is
    written; past a cliff it gets the guard as well, and the bracket must then be
    narrower than the guard.
    """
    if runs < 2:
        raise SearchError("a search needs at least 2 runs")
    used = 0
    passing = failing = None
    low, high = start - width, start + width
    for point in (high, low):
        used += 1
        if passes(point):
            passing = point if passing is None else min(passing, point)
        else:
            failing = point if failing is None else max(failing, point)
    step = 2 * width
    while used < runs:
        if passing is None:
            point = failing + step
        elif failing is None:
            point = passing - step
        else:
            point = (passing + failing) / 2
        if lower is not None and point < lower or upper is not None and point > upper:
            break
        used += 1
        if passes(point):
            passing = point if passing is None else min(passing, point)
        else:
            failing = point if failing is None else max(failing, point)
        step *= 2
    if passing is None:
        raise SearchError(f"no passing offset found from {start:.4g} ns in {used} runs")
    if failing is None:
        raise SearchError(f"no failing offset found below {passing:.4g} ns in {used} runs")
    value = passing
    if cliff:
        if passing - failing > guard(passing):
            raise SearchError(f"bracket {failing:.4g} to {passing:.4g} ns is wider than the guard "
                              f"{guard(passing):.4g} ns after {used} runs")
        value = passing + guard(passing)
    return Result(value, passing, failing, used, cliff)
