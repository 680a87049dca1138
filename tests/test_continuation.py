import csv
import math
import re
from pathlib import Path

import pytest

from uptide.cells.table import row as table_row
from uptide.liberty import search as searching
from uptide.liberty.bench import CONSTRAINT
from uptide.liberty.constraint import ORDER, Starts, carried, predict, start
from uptide.liberty.flop import Flop
from uptide.liberty.spice import corners
from uptide.netlist import read_cdl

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
    # the search ends within 1 ps of push-out, or within 1 ps of offset from the next secant
    # step, which on these curves leaves the value up to 3 ps on the passing side
    for point, value in found.items():
        passed, excess = points[point]["measure"](value)
        limit = crossing(points[point]["measure"], value - 0.1, value)
        assert passed and (excess >= -searching.TOLERANCE or value - limit <= 3 * searching.TOLERANCE), point


def test_slow_corner_starts_from_the_typical_table():
    typical = swept("dfe_1_DE_setup_rise_held_0_typ_1p20V_25C.csv")
    slow = swept("dfe_1_DE_setup_rise_held_0_slow_1p08V_125C.csv")
    values, slopes, typical_runs = searched(typical)
    starts = Starts(typical={0: values}, slopes={0: slopes}, ratio=settled_ratio(slow, typical))
    found, _, runs = searched(slow, starts=starts)
    assert_at_limits(found, slow)
    # the slow table takes 22 runs, where the typical table took 31 from the slew model
    assert sum(runs.values()) <= 22 < sum(typical_runs.values())


def test_second_held_level_starts_from_the_first_at_the_slowest_point():
    first = swept("dfe_1_DE_setup_rise_held_0_typ_1p20V_25C.csv")
    second = swept("dfe_1_DE_setup_rise_held_1_typ_1p20V_25C.csv")
    values, _, _ = searched(first)
    found, _, runs = searched(second, first=values, held=1)
    assert_at_limits(found, second)
    # at the slowest point the levels lie 206 and 407 ps, and the start from the first
    # level plus the gap at the three neighbours is 13 ps short
    assert runs[(2, 2)] <= 4
    slowest = second[(2, 2)]
    alone = searching.find(slowest["measure"], values[(2, 2)], 0.2 * slowest["settled"], "held 1 alone",
                           threshold=slowest["threshold"])
    assert alone.runs >= 8


def test_search_one_run_past_its_cap_fails_on_a_swept_curve():
    typical = swept("dfe_1_DE_setup_rise_held_0_typ_1p20V_25C.csv")
    slow = swept("dfe_1_DE_setup_rise_held_0_slow_1p08V_125C.csv")
    values, slopes, _ = searched(typical)
    starts = Starts(typical={0: values}, slopes={0: slopes}, ratio=settled_ratio(slow, typical))
    found = {point: slow[point]["limit"] for point in ORDER[:-1]}
    (guess, step), slope = start(starts, 0, None, found, (2, 2), CONSTRAINT[2])
    slowest = slow[(2, 2)]
    needed = searching.find(slowest["measure"], guess, step, "slowest", slope=slope,
                            threshold=slowest["threshold"]).runs
    with pytest.raises(searching.SearchError, match=f"slowest: no limit within the cap of {needed - 1} runs"):
        searching.find(slowest["measure"], guess, step, "slowest", cap=needed - 1, slope=slope,
                       threshold=slowest["threshold"])


# START MODELS

@pytest.mark.parametrize("point, expected", [((1, 1), 0.20 + 0.30 - 0.25 + 1.5 * (0.14 - (0.10 + 0.20 - 0.15))),
                                             ((0, 1), 0.25 + 1.5 * (0.10 - 0.15)),
                                             ((1, 0), 0.25 + 1.5 * (0.20 - 0.15))])
def test_start_adds_the_reference_departure_to_the_own_slew_model(point, expected):
    reference = {(0, 0): 0.15, (0, 1): 0.10, (1, 0): 0.20, (1, 1): 0.14}
    found = {(0, 0): 0.25, (0, 1): 0.20, (1, 0): 0.30}
    found = {place: value for place, value in found.items() if ORDER.index(place) < ORDER.index(point)}
    guess, step = carried(found, reference, point, 1.5)
    assert guess == pytest.approx(expected) and step >= 0.003


def test_first_point_is_the_reference_scaled_by_the_settled_ratio():
    guess, step = carried({}, {(0, 0): 0.2}, (0, 0), 1.6)
    assert guess == pytest.approx(0.32) and step == pytest.approx(0.5 * 0.12)


def test_second_level_takes_its_own_slew_model_where_a_point_extends_an_axis():
    assert carried({(0, 0): 0.3}, {(0, 0): 0.2, (0, 1): 0.1}, (0, 1), axes=False) is None
    assert start(None, 1, {(0, 0): 0.2, (0, 1): 0.1}, {(0, 0): 0.3}, (0, 1), CONSTRAINT[1]) == (None, None)


@pytest.mark.parametrize("reference", [{}, {(0, 0): 0.2, (0, 1): float("nan")}])
def test_missing_or_garbled_reference_gives_no_start(reference):
    assert carried({(0, 0): 0.3}, reference, (0, 1), 1.5) is None


@pytest.mark.parametrize("ratio", [{}, {CONSTRAINT[0]: 0.0}, {CONSTRAINT[0]: float("nan")}])
def test_slow_corner_without_a_settled_ratio_fails(ratio):
    starts = Starts(typical={0: {(0, 0): 0.2}}, ratio=ratio)
    with pytest.raises(searching.SearchError, match="no settled ratio"):
        start(starts, 0, None, {}, (0, 0), CONSTRAINT[0])


@pytest.mark.parametrize("first, core, expected", [(0.2, 0.3, 0.2 * 1.6), (0.3, 0.2, 0.3 * 1.6)])
def test_the_typical_corner_comes_before_the_followed_cell(first, core, expected):
    starts = Starts(typical={0: {(0, 0): first}}, ratio={CONSTRAINT[0]: 1.6}, followed={0: {(0, 0): core}})
    (guess, _), _ = start(starts, 0, None, {}, (0, 0), CONSTRAINT[0])
    assert guess == pytest.approx(expected)


def test_a_cell_starts_at_the_value_of_the_cell_it_follows():
    starts = Starts(followed={0: {(0, 0): 0.21}})
    (guess, step), slope = start(starts, 0, None, {}, (0, 0), CONSTRAINT[0])
    assert guess == pytest.approx(0.21) and step == pytest.approx(0.003) and slope is None


# SAME RUN, SAME VALUES

def test_one_table_run_twice_gives_the_same_widths_and_runs(tmp_path):
    # the schematic stands in for the extracted cell, with its MOS lines as the kit's subcircuits
    cdl = Path(__file__).parent.parent / "cells" / "uptide_dfe_1.cdl"
    netlist = tmp_path / "uptide_dfe_1.sp"
    netlist.write_text(re.sub(r"^M", "X", cdl.read_text(), flags=re.MULTILINE))
    starts = Starts(typical={None: {(0,): 0.06, (1,): 0.02, (2,): 0.1}}, ratio={slew: 1.6 for slew in CONSTRAINT})
    runs = []
    for attempt in range(2):
        bench = Flop(table_row("uptide_dfe_1"), read_cdl(cdl), netlist, corners()[-1], tmp_path / f"run_{attempt}")
        bench.settled = {(slew, edge): 0.2 for slew in CONSTRAINT for edge in ("rise", "fall")}
        try:
            widths, searches, points = bench.pulse_table(1, starts)
        finally:
            bench.close()
        runs.append((widths, [[(run.offset, run.passed) for run in search.trace] for search in searches], points))
    assert runs[0] == runs[1]


# ORDER OF THE JOBS

def test_slow_tables_wait_for_the_typical_and_a_following_cell_for_the_one_it_follows():
    from uptide.liberty.__main__ import earlier, reference_corner, tables
    typical, slow = corners()
    reference = reference_corner([typical, slow])
    dfe, dfre = table_row("uptide_dfe_1"), table_row("uptide_dfre_1")
    names = [dfe.name, dfre.name]
    lists = {row.name: tables(row) for row in (dfe, dfre)}
    assert earlier(dfre, "DE_setup_rise", slow, reference, names, lists) == [("uptide_dfre_1", "DE_setup_rise",
                                                                              typical.name)]
    assert earlier(dfre, "DE_setup_rise", typical, reference, names, lists) == [("uptide_dfe_1", "DE_setup_rise",
                                                                                 typical.name)]
    assert earlier(dfre, "RESET_B_recovery_rise", typical, reference, names, lists) == []
    assert earlier(dfre, "clock_to_q_0", slow, reference, names, lists) == []
    assert earlier(dfre, "DE_setup_rise", typical, reference, [dfre.name], lists) == []


@pytest.mark.parametrize("here, there", [({(0.0186, "rise"): 0.3}, {(0.0186, "rise"): 0.2}),
                                         ({(slew, edge): 0.3 for slew in CONSTRAINT for edge in ("rise", "fall")},
                                          {(slew, edge): 0.0 for slew in CONSTRAINT for edge in ("rise", "fall")})])
def test_missing_or_zero_settled_delay_gives_no_ratio(here, there):
    from uptide.liberty.__main__ import CharacterisationError, ratios
    with pytest.raises(CharacterisationError, match="no settled CLK to Q"):
        ratios(here, there)


def test_ratio_is_the_mean_of_the_two_edges():
    from uptide.liberty.__main__ import ratios
    here = {(slew, edge): (0.3 if edge == "rise" else 0.4) for slew in CONSTRAINT for edge in ("rise", "fall")}
    there = {(slew, edge): 0.2 for slew in CONSTRAINT for edge in ("rise", "fall")}
    assert ratios(here, there) == {slew: pytest.approx(1.75) for slew in CONSTRAINT}


def test_a_job_whose_earlier_values_are_missing_fails():
    from uptide.liberty.__main__ import CharacterisationError, starts_for
    with pytest.raises(CharacterisationError, match="no values of uptide_dfe_1 at typ_1p20V_25C"):
        starts_for(("uptide_dfre_1", "D_setup_rise", "typ_1p20V_25C"),
                   [("uptide_dfe_1", "D_setup_rise", "typ_1p20V_25C")], {}, {})
