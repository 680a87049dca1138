import csv
import math
from pathlib import Path

import pytest

from uptide.liberty import search as searching
from uptide.liberty.bench import CONSTRAINT
from uptide.liberty.constraint import ORDER, Starts, carried, predict, start

# Push-out of uptide_dfe_1, setup of DE rising, swept around the limit at each point
# (benches/push_out.py on the extracted cell)
SWEPT = Path(__file__).parent / "cases" / "liberty" / "push_out"


def swept(name):
    """Per point of the table: its threshold, the limit the sweep found, the settled CLK to Q
    and a measure that follows the swept push-out, straight in its logarithm between the
    swept offsets. Q does not switch at or below the last offset where it did not."""
    points = {}
    with open(SWEPT / name, newline="") as handle:
        for line in csv.DictReader(row for row in handle if not row.startswith("#")):
            point = (CONSTRAINT.index(float(line["data_slew_ns"])), CONSTRAINT.index(float(line["clock_slew_ns"])))
            entry = points.setdefault(point, {"threshold": float(line["threshold_ns"]),
                                              "limit": float(line["limit_ns"]),
                                              "settled": float(line["settled_ns"]), "runs": []})
            excess = None if line["excess_ns"] == "" else float(line["excess_ns"])
            entry["runs"].append((float(line["offset_ns"]), excess))
    for entry in points.values():
        entry["measure"] = curve(sorted(entry["runs"]), entry["threshold"])
    return points


def curve(runs, threshold):
    lost = max((offset for offset, excess in runs if excess is None), default=-math.inf)
    # far on the passing side the push-out can fall to zero or below, where it stays flat
    floor = 0.01 * threshold
    known = [(offset, math.log(max(excess + threshold, floor))) for offset, excess in runs if excess is not None]

    def measure(offset):
        if offset <= lost:
            return False, None
        if offset <= known[0][0]:
            height = known[0][1]
        elif offset >= known[-1][0]:
            height = known[-1][1]
        else:
            for (x0, y0), (x1, y1) in zip(known, known[1:]):
                if x0 <= offset <= x1:
                    height = y0 + (y1 - y0) * (offset - x0) / (x1 - x0)
                    break
        excess = math.exp(height) - threshold
        return excess <= 0, excess
    return measure


def searched(points, first=None, starts=None, held=0):
    """Searches every point of a table in the characteriser's order, each started as the
    characteriser starts it. Returns the passing ends, the slopes and the runs per point."""
    found, slopes, runs = {}, {}, {}
    scale = max(entry["settled"] for (row, column), entry in points.items() if column == 0)
    for row, column in ORDER:
        entry = points[(row, column)]
        begun, slope = start(starts, held, first, found, (row, column), CONSTRAINT[column])
        guess, step = begun or predict(found, row, column, "setup", scale)
        if slope is None:
            near = [slopes[point] for point in ((row - 1, column), (row, column - 1)) if slopes.get(point)]
            slope = sum(near) / len(near) if near else None
        result = searching.find(entry["measure"], guess, step, f"({row}, {column})", slope=slope,
                                threshold=entry["threshold"])
        found[(row, column)], slopes[(row, column)], runs[(row, column)] = result.passing, result.slope, result.runs
    return found, slopes, runs


def settled_ratio(slow, typical):
    return {CONSTRAINT[column]: slow[(0, column)]["settled"] / typical[(0, column)]["settled"] for column in range(3)}


def crossing(measure, low, high):
    """Least passing offset of a swept curve, by bisection to 0.01 ps."""
    while high - low > 1e-5:
        middle = (low + high) / 2
        low, high = (low, middle) if measure(middle)[0] else (middle, high)
    return high


def assert_at_limits(found, points):
    # the search ends within 1 ps of push-out or of the next secant step, which on these
    # curves leaves the value up to 3 ps on the passing side
    for point, value in found.items():
        limit = crossing(points[point]["measure"], value - 0.1, value)
        assert points[point]["measure"](value)[0] and value - limit <= 3 * searching.TOLERANCE, point


def test_slow_corner_starts_from_the_typical_table():
    typical = swept("dfe_1_DE_setup_rise_held_0_typ_1p20V_25C.csv")
    slow = swept("dfe_1_DE_setup_rise_held_0_slow_1p08V_125C.csv")
    values, slopes, typical_runs = searched(typical)
    starts = Starts(typical={0: values}, slopes={0: slopes}, ratio=settled_ratio(slow, typical))
    found, _, runs = searched(slow, starts=starts)
    assert_at_limits(found, slow)
    # the slow table takes 22 runs, where the typical table took 31 from the slew model
    assert sum(runs.values()) <= 22 < sum(typical_runs.values())
