import csv
from pathlib import Path

import pytest

from uptide.cells.table import row as table_row
from uptide.liberty import search as searching
from uptide.liberty.bench import CONSTRAINT
from uptide.liberty.constraint import Constraints, predict, worse
from uptide.liberty.spice import Session, SimulationError, corners, parse
from uptide.liberty.waves import RAMP, alter, pwl

CASES = Path(__file__).parent / "cases" / "liberty"
ROW = table_row("uptide_dfe_1")


# SEARCH

def synthetic(limit=0.1, settled=0.100):
    """CLK to Q settles at 100 ps and grows as the offset falls toward `limit`, where the
    value is lost; the push-out limit of 105 ps is crossed at 0.5 ns."""
    def measure(offset):
        if offset <= limit:
            return False, None
        excess = settled + 0.002 / (offset - limit) - 1.05 * settled
        return excess <= 0, excess
    return measure


def counted(measure):
    runs = []

    def wrapped(offset):
        runs.append(offset)
        return measure(offset)
    return wrapped, runs


def test_search_converges_within_its_cap_and_1_ps():
    measure, runs = counted(synthetic())
    result = searching.find(measure, 0.45, 0.05, "synthetic")
    assert result.runs == len(runs) <= searching.CAP
    passed, excess = synthetic()(result.value)
    assert passed and -searching.TOLERANCE <= excess <= 0
    assert not result.cliff


@pytest.mark.xfail(strict=True, reason="listed miss: the search ends within 1 ps of push-out, which on this "
                                       "curve (0.0125 ps of push-out per ps of offset) is 12 ps of offset")
def test_search_converges_within_1_ps_of_offset_on_a_shallow_curve():
    result = searching.find(synthetic(), 0.45, 0.05, "synthetic")
    assert 0.5 <= result.value <= 0.5 + searching.TOLERANCE


def table_curve(points, lost):
    """Push-out (ps) against offset (ps) by straight lines between the points; Q does not
    switch at or below `lost`. Returns a measure in ns with the threshold taken off."""
    def measure(offset, threshold):
        x = offset * 1000
        if x <= lost:
            return False, None
        ordered = sorted(points)
        if x >= ordered[-1][0]:
            push = ordered[-1][1]
        else:
            for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
                if x0 <= x <= x1:
                    push = y0 + (y1 - y0) * (x - x0) / (x1 - x0)
                    break
        excess = (push - threshold) / 1000
        return excess <= 0, excess
    return measure


# Design review R11, case A: setup of D rising at a 2.5074 ns clock slew and 18.6 ps data
# slew, settled delay 498.9 ps, so a threshold of 24.9 ps; the push-out dips and rises
# below it, crosses it at -108 ps, and Q stops switching at -150 ps
CASE_A = [(600, 18.0), (1, 18.5), (-60, 17.1), (-90, 18.6), (-108, 24.9), (-130, 60.0), (-145, 150.0)]
# Case B: at a 2.5074 ns data slew and 18.6 ps clock slew the push-out is under 0.3 ps down
# to 600 ps, crosses the threshold at 501 ps, and Q stops switching below about 465 ps
CASE_B = [(900, 0.1), (600, 0.3), (520, 6.0), (501, 24.9), (480, 90.0), (466, 200.0)]


@pytest.mark.parametrize("guess, step", [(-0.05, 0.03), (0.0, 0.05), (-0.2, 0.03)])
def test_case_a_dips_below_the_threshold_and_is_found_within_the_cap(guess, step):
    curve = table_curve(CASE_A, -150)
    measure, runs = counted(lambda offset: curve(offset, 24.9))
    result = searching.find(measure, guess, step, "case A")
    assert len(runs) <= searching.CAP
    # the search ends within 1 ps of push-out or of the next secant step, which on these
    # curves leaves the value up to 3 ps on the passing side
    assert -0.108 <= result.value <= -0.108 + 3 * searching.TOLERANCE


@pytest.mark.parametrize("guess, step", [(0.55, 0.02), (0.6, 0.05), (0.47, 0.02)])
def test_case_b_flat_then_near_cliff_is_found_within_the_cap(guess, step):
    curve = table_curve(CASE_B, 465)
    measure, runs = counted(lambda offset: curve(offset, 24.9))
    result = searching.find(measure, guess, step, "case B")
    assert len(runs) <= searching.CAP
    assert 0.501 <= result.value <= 0.501 + 3 * searching.TOLERANCE


# Hold of DE falling with held 0 at the fastest point behaves like this at both corners: a
# pocket that passes lies below a hump that fails by a few ps of push-out, and the limit is
# the largest crossing (here -5 ps)
HUMP = [(-148, 80.0), (-135, 16.5), (-130, 15.5), (-80, 15.5), (-70, 17.0), (-20, 18.0), (-5, 16.0),
        (40, 8.0), (200, 2.0)]


def test_search_from_the_passing_side_finds_the_largest_crossing():
    curve = table_curve(HUMP, -150)
    result = searching.find(lambda offset: curve(offset, 16.0), 0.065, 0.065, "hump")
    assert result.runs <= searching.CAP
    passed, excess = curve(result.value, 16.0)
    assert result.value >= -0.005 and passed and excess >= -searching.TOLERANCE


@pytest.mark.xfail(strict=True, reason="listed miss: a first run inside a passing pocket below a failing hump "
                                       "finds the pocket's crossing, 128 ps below the limit")
def test_search_from_inside_a_pocket_finds_the_largest_crossing():
    curve = table_curve(HUMP, -150)
    result = searching.find(lambda offset: curve(offset, 16.0), -0.11, 0.03, "hump")
    assert result.value >= -0.005


def test_search_one_run_past_its_cap_fails():
    measure, runs = counted(synthetic())
    needed = searching.find(measure, 0.3, 0.02, "synthetic").runs
    assert searching.find(synthetic(), 0.3, 0.02, "synthetic", cap=needed).runs == needed
    with pytest.raises(searching.SearchError, match=f"synthetic: no limit within the cap of {needed - 1} runs"):
        searching.find(synthetic(), 0.3, 0.02, "synthetic", cap=needed - 1)


def cliff(edge):
    return lambda offset: (offset >= edge, None)


def test_cliff_keeps_the_guard():
    result = searching.find(cliff(0.2), 0.21, 0.009, "cliff", cliff=True)
    assert result.passing >= 0.2 > result.failing
    assert result.passing - result.failing <= searching.guard(result.passing)
    assert result.value == pytest.approx(result.passing + searching.guard(result.passing))
    assert result.cliff


def test_push_out_that_stays_below_its_threshold_up_to_the_lost_value_keeps_the_guard():
    def measure(offset):
        return (True, -0.01) if offset > 0.3 else (False, None)
    result = searching.find(measure, 0.35, 0.02, "flat")
    assert result.cliff and result.passing > 0.3 >= result.failing
    assert result.value == pytest.approx(result.passing + searching.guard(result.passing))


def test_cliff_guard_is_at_least_5_ps():
    result = searching.find(cliff(0.02), 0.021, 0.002, "cliff", cliff=True)
    assert result.value - result.passing == pytest.approx(0.005)


def test_cliff_bracket_wider_than_the_guard_fails():
    # three runs from 40 ps away leave a 20 ps bracket, past the 5 ps guard at 0.05 ns
    with pytest.raises(searching.SearchError, match=r"cliff: no limit within the cap of 3 runs \(bracket"):
        searching.find(cliff(0.05), 0.09, 0.04, "cliff", cap=3, cliff=True)


def test_search_that_never_fails_within_its_cap_fails():
    with pytest.raises(searching.SearchError, match="no bracket"):
        searching.find(lambda offset: (True, -0.01), 0.1, 0.004, "always")


def test_search_without_a_passing_offset_fails():
    with pytest.raises(searching.SearchError, match="no bracket"):
        searching.find(lambda offset: (False, None), 0.1, 0.01, "never")


@pytest.mark.parametrize("excess", [float("nan"), float("inf")])
def test_garbled_excess_fails(excess):
    with pytest.raises(searching.SearchError, match="excess"):
        searching.find(lambda offset: (False, excess), 0.1, 0.01, "garbled")


def test_pass_with_clock_to_q_past_its_limit_fails():
    with pytest.raises(searching.SearchError, match="past its limit"):
        searching.find(lambda offset: (True, 0.002), 0.1, 0.01, "inconsistent")


@pytest.mark.parametrize("guess, step", [(float("nan"), 0.01), (0.1, 0.0), (0.1, -0.01)])
def test_bad_start_fails(guess, step):
    with pytest.raises(searching.SearchError, match="cannot start"):
        searching.find(synthetic(), guess, step, "start")


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_worse_of_two_levels_is_the_larger_in_either_order(first, second):
    values = [searching.find(cliff(edge), edge + 0.004, 0.008, "level", cliff=True).value
              for edge in (first, second)]
    assert worse(values, "levels") == max(values)
    assert worse(values, "levels") == pytest.approx(0.3 + searching.guard(0.3), abs=0.005)


# SLEW MODEL

def test_slew_model_adds_the_two_axes():
    values = {(0, 0): 0.2, (0, 1): 0.1, (1, 0): 0.35}
    guess, step = predict(values, 1, 1, "setup", 0.3)
    assert guess == pytest.approx(0.25)
    assert 0 < step < 0.05


def test_slew_model_extends_an_axis_in_root_slew():
    import math
    roots = [math.sqrt(slew) for slew in CONSTRAINT]
    values = {(0, 0): 0.2, (0, 1): 0.1}
    guess, step = predict(values, 0, 2, "setup", 0.3)
    slope = (0.1 - 0.2) / (roots[1] - roots[0])
    assert guess == pytest.approx(0.1 + slope * (roots[2] - roots[1]))


def test_slew_model_starts_on_the_passing_side_from_the_settled_delay():
    guess, step = predict({}, 0, 0, "hold", 0.4)
    assert guess == pytest.approx(0.08) and step == pytest.approx(0.08)


def test_slew_model_without_a_neighbour_fails():
    with pytest.raises(searching.SearchError, match="no point found"):
        predict({(2, 2): 0.1}, 0, 1, "setup", 0.3)


# WAVES

def test_ramp_crosses_half_at_the_edge_and_takes_its_slew_from_20_to_80_percent():
    points = pwl(0, [(2.0, 0.3)], 1.2)
    (begin, low), (end, high) = points[1], points[2]
    assert (begin + end) / 2 == pytest.approx(2.0)
    assert (end - begin) * 0.6 == pytest.approx(0.3)
    assert (low, high) == (0.0, 1.2)
    assert points[-1][1] == 1.2


def test_overlapping_edges_fail():
    with pytest.raises(ValueError, match="overlaps"):
        pwl(0, [(1.0, 0.6), (1.2, 0.6)], 1.2)


def test_alter_writes_seconds():
    assert alter("vclk", [(0.0, 0.0), (1.5, 1.2)]) == "alter @vclk[pwl] = [ 0.000000e+00 0 1.500000e-09 1.2 ]"


# NGSPICE OUTPUT

def test_parse_reads_values_and_failed_measures():
    values = parse((CASES / "good.out").read_text().splitlines(), "good.out")
    assert values == {"delay": 1.5e-10, "slew": None}


@pytest.mark.parametrize("case", ["garbled.out", "extra.out"])
def test_garbled_output_fails_with_the_file_named(case):
    with pytest.raises(SimulationError, match=case):
        parse((CASES / case).read_text().splitlines(), case)


def test_session_counts_the_transients_it_starts(tmp_path):
    session = Session(tmp_path / "run", (CASES / "rc.sp").read_text())
    try:
        for stop in (2e-9, 3e-9, 4e-9):
            values = session.transient([alter("vin", pwl(0, [(0.5, 0.1)], 1.0))], 1e-11, stop,
                                       {"delay": "TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1"})
            assert values["delay"] == pytest.approx(0.693e-9, rel=0.02)  # R C ln 2
    finally:
        session.close()
    log = (tmp_path / "run" / "session.log").read_text()
    assert session.transients == 3 == log.count("-> tran ")


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(SimulationError, match="nongspice: not found"):
        Session(tmp_path / "run", (CASES / "rc.sp").read_text(), ngspice="nongspice")


# CORNERS

def test_corners_come_from_the_locked_limits():
    names = [corner.name for corner in corners()]
    assert names == ["typ_1p20V_25C", "slow_1p08V_125C"]


def test_missing_limits_fail(tmp_path):
    with pytest.raises(SimulationError, match="absent.toml: not found"):
        corners(tmp_path / "absent.toml")


# LIBERTY WRITER

def flop_data(clk_rise=0.002, clk_fall=0.003):
    grid = [[0.1 * (row + 1) + 0.01 * column for column in range(7)] for row in range(7)]
    small = [[0.01 * (row + 1) + 0.001 * column for column in range(3)] for row in range(3)]
    data = {key: grid for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                  "rise_power", "fall_power")}
    data.update({f"{pin}_{kind}_{edge}": small for pin in ("D", "DE") for kind in ("setup", "hold")
                 for edge in ("rise", "fall")})
    data["width_high"] = [0.1, 0.2, 0.3]
    data["width_low"] = [0.15, 0.25, 0.35]
    data["pins"] = {"CLK": {"rise": (clk_rise, 0.01), "fall": (clk_fall, 0.02)},
                    "D": {"rise": (0.0019, 0.005), "fall": (0.0019, 0.01)},
                    "DE": {"rise": (0.004, 0.001), "fall": (0.004, 0.007)}}
    data["leakage"] = {(c, d, e, q): 300.0 + 10 * (8 * c + 4 * d + 2 * e + q)
                       for c in (0, 1) for d in (0, 1) for e in (0, 1) for q in (0, 1)}
    return data


@pytest.mark.parametrize("rise, fall", [(0.002, 0.003), (0.003, 0.002)])
def test_pin_capacitance_is_the_larger_edge_in_either_order(rise, fall):
    from uptide.liberty.writer import flop_cell
    text = flop_cell(ROW, 56.2464, flop_data(rise, fall))
    clock = text[text.index("pin (CLK)"):]
    assert "capacitance : 0.003;" in clock.splitlines()[5]


def test_cell_leakage_is_the_mean_of_its_states():
    from uptide.liberty.writer import flop_cell
    text = flop_cell(ROW, 56.2464, flop_data())
    assert "cell_leakage_power : 375;" in text
    assert text.count("leakage_power () {") == 16
    assert 'when : "!CLK&!D&!DE&!Q";' in text


def test_tables_keep_rows_on_the_first_index():
    from uptide.liberty.writer import table
    text = table("cell_rise", "delay_7x7", [[1, 2], [3, 4]], 0)
    assert text.index('"1, 2"') < text.index('"3, 4"')


def test_missing_table_fails():
    from uptide.liberty.writer import flop_cell
    data = flop_data()
    del data["D_hold_fall"]
    with pytest.raises(KeyError, match="D_hold_fall"):
        flop_cell(ROW, 56.2464, data)


# SELECT LEVELS

class Levels(Constraints):
    """Constraint searches on a synthetic cliff per held level, in place of ngspice."""

    class row:
        name = "cell"

    selects = ("DE",)
    settled = {(slew, edge): 0.3 for slew in CONSTRAINT for edge in ("rise", "fall")}
    transients = 0

    def __init__(self, limits):
        self.limits = limits

    def constraint_measure(self, pin, kind, edge, held, data_slew, clock_slew):
        edge_at = self.limits[held] + 0.1 * data_slew
        if held is None:
            # a push-out that crosses its limit at the edge, one ps per ps
            return lambda offset: (offset >= edge_at, edge_at - offset)
        return lambda offset: (offset >= edge_at, None)


def written_levels(limits, tmp_path):
    from uptide.liberty.__main__ import write_levels
    table, levels, searches = Levels(limits).constraint_table("DE", "setup", "fall", (0, 1))
    write_levels(tmp_path / "select_levels.csv", [dict(level, cell="cell", corner="typ") for level in levels])
    with open(tmp_path / "select_levels.csv", newline="") as handle:
        return table, list(csv.DictReader(handle))


@pytest.mark.parametrize("limits, written", [({0: 0.3, 1: 0.2}, {"0"}), ({0: 0.2, 1: 0.3}, {"1"}),
                                             ({0: 0.25, 1: 0.25}, {"0", "1"})])
def test_select_levels_hold_each_level_and_mark_the_worse(limits, written, tmp_path):
    table, rows = written_levels(limits, tmp_path)
    assert len(rows) == 2 * len(CONSTRAINT) ** 2
    for row_index, data_slew in enumerate(CONSTRAINT):
        for column, clock_slew in enumerate(CONSTRAINT):
            point = [row for row in rows
                     if (float(row["data_slew_ns"]), float(row["clock_slew_ns"])) == (data_slew, clock_slew)]
            assert [row["held"] for row in point] == ["0", "1"]
            values = [float(row["value_ns"]) for row in point]
            assert max(values) == pytest.approx(table[row_index][column], abs=1e-6)
            assert max(values) >= max(limits.values()) + 0.1 * data_slew
            if len(written) == 1:
                assert {row["held"] for row in point if row["written"] == "1"} == written
    assert rows[0]["cell"] == "cell" and rows[0]["corner"] == "typ"
    assert (rows[0]["pin"], rows[0]["kind"], rows[0]["edge"]) == ("DE", "setup", "fall")


def test_select_search_where_q_must_not_move_is_a_cliff():
    table, levels, searches = Levels({0: 0.2, 1: 0.3}).constraint_table("DE", "setup", "fall", (0, 1))
    assert len(searches) == 2 * len(CONSTRAINT) ** 2
    assert all(search.cliff for search in searches)


def test_one_held_level_gives_no_select_rows():
    table, levels, searches = Levels({None: 0.2}).constraint_table("D", "setup", "rise", (None,))
    assert levels == [] and None not in sum(table, []) and len(searches) == len(CONSTRAINT) ** 2


@pytest.mark.parametrize("values", [[None, 0.2], [0.2, None], [0.2, float("nan")], []])
def test_worse_of_a_missing_level_fails(values):
    with pytest.raises(searching.SearchError, match="held levels gave"):
        worse(values, "DE setup rise")


def test_missing_settled_delay_fails():
    bench = Levels({None: 0.2})
    bench.settled = {}
    with pytest.raises(SimulationError, match="no settled CLK to Q"):
        bench.settled_for("D", "setup", "rise", None, CONSTRAINT[0])


# CELL TABLE

def test_tables_follow_from_the_row():
    from uptide.cells.table import row
    from uptide.liberty.__main__ import tables
    names = tables(row("uptide_dfe_1"))
    assert names[:7] == [f"clock_to_q_{index}" for index in range(7)]
    assert [name for name in names if name.startswith("DE_")] == \
        ["DE_setup_rise", "DE_setup_fall", "DE_hold_rise", "DE_hold_fall"]
    assert names[-2:] == ["width_high", "width_low"] and len(names) == 7 + 1 + 8 + 2


@pytest.mark.parametrize("cell, pins", [("uptide_dfre_1", "RESET_B"), ("uptide_dfs_1", "SET_B"),
                                        ("uptide_sdfe_1", "SE, SI")])
def test_pins_without_benches_stop_with_the_pin_named(cell, pins):
    from uptide.cells.table import row
    from uptide.liberty.__main__ import CharacterisationError, tables
    with pytest.raises(CharacterisationError, match=f"{cell}: no bench for {pins} yet"):
        tables(row(cell))


def test_unknown_cell_stops_the_characteriser(capsys):
    from uptide.liberty.__main__ import main
    assert main(["--cell", "nocell_1", "--out", "unused"]) == 2
    assert "no cell nocell_1" in capsys.readouterr().err


def test_next_state_is_written_with_and_or_not():
    from uptide.liberty.writer import liberty_function
    assert liberty_function("DE ? D : IQ") == "(DE&D)|(!DE&IQ)"
    assert liberty_function("SE ? SI : (DE ? D : IQ)") == "(SE&SI)|(!SE&((DE&D)|(!DE&IQ)))"
    assert liberty_function("(D)") == "D"
    with pytest.raises(ValueError, match="no ':'"):
        liberty_function("DE ? D")


# RUN COUNTS

def test_runs_give_transients_searches_and_cpu(tmp_path):
    from uptide.liberty.__main__ import write_runs
    counts = {("cell", "typ"): {"transients": 40, "searches": [3, 2, 4], "cpu": 12.0},
              ("cell", "slow"): {"transients": 50, "searches": [2, 2], "cpu": 30.0}}
    write_runs(tmp_path / "runs.csv", counts)
    with open(tmp_path / "runs.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [(row["corner"], row["searches"], row["search_transients"], row["runs_per_search"]) for row in rows] == \
        [("typ", "3", "9", "3.00"), ("slow", "2", "4", "2.00")]
    assert [row["cpu_per_transient_s"] for row in rows] == ["0.300", "0.600"]
