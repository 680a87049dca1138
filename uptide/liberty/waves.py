SLEW_LOW, SLEW_HIGH = 0.2, 0.8  # slew thresholds, share of the swing
RAMP = 1 / (SLEW_HIGH - SLEW_LOW)  # full ramp over the 20 to 80% time
FAST = 0.0186  # ns, the kit's fastest index point, for edges that are not measured


def pwl(level, edges, vdd):
    """PWL points (s, V) of a signal that starts at `level` (0 or 1) and then crosses 50%
    at each edge time (ns) with its 20 to 80% time (ns), as a straight ramp.
    Edges must be in time order and must not overlap."""
    points = [(0.0, level * vdd)]
    last = 0.0
    for time, slew in edges:
        half = RAMP * slew / 2
        # corners on a 1 ps grid, so none lands within rounding of another or of the stop time
        begin, end = round(time - half, 3), round(time + half, 3)
        if begin < last:
            raise ValueError(f"edge at {time:.4g} ns overlaps the one before")
        points.append((begin, level * vdd))
        level = 1 - level
        points.append((end, level * vdd))
        last = end
    points.append((last + 1000.0, level * vdd))  # holds the level past any stop time
    return points


def alter(source, points):
    """The ngspice command that sets a PWL source's points (times in ns)."""
    values = " ".join(f"{time * 1e-9:.6e} {volts:.6g}" for time, volts in points)
    return f"alter @{source}[pwl] = [ {values} ]"


def later(points, start):
    """PWL points (ns, V) of the same signal seen from `start` (ns) on, starting at its value then."""
    if start <= 0:
        return list(points)
    before = [point for point in points if point[0] <= start]
    after = [point for point in points if point[0] > start]
    if not before or not after:
        raise ValueError(f"PWL points do not span {start:.4g} ns")
    (t0, v0), (t1, v1) = before[-1], after[0]
    level = v0 + (v1 - v0) * (start - t0) / (t1 - t0)
    # corners stay on the 1 ps grid when `start` lies on it
    return [(0.0, level)] + [(round(time - start, 3), volts) for time, volts in after]
