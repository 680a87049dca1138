import csv
from pathlib import Path

import pytest

from uptide.liberty import search as searching
from uptide.liberty.bench import CONSTRAINT
from uptide.liberty.constraint import Constraints, worse
from uptide.liberty.spice import Session, SimulationError, corners, parse
from uptide.liberty.waves import RAMP, alter, pwl

CASES = Path(__file__).parent / "cases" / "liberty"


# SEARCH

def push_out(limit):
    """A synthetic push-out curve: CLK to Q settles at 100 ps and grows as the offset
    falls toward `limit`, where the value is lost."""
    def passes(offset):
        if offset <= limit:
            return False
        return 0.100 + 0.002 / (offset - limit) <= 0.105
    return passes


def test_search_finds_the_push_out_point_within_its_runs():
    # 100 ps + 2 ps / (x - 0.1) reaches 105 ps at x = 0.5
    runs = []

    def counted(offset):
        runs.append(offset)
        return push_out(0.1)(offset)

    result = searching.search(counted, 0.5, 0.02, runs=6)
    assert result.runs == len(runs) <= 6
    assert 0.5 <= result.passing <= 0.51
    assert result.value == result.passing and not result.cliff


def cliff(edge):
    return lambda offset: offset >= edge


def test_cliff_is_written_past_the_passing_end_by_the_guard():
    result = searching.search(cliff(0.2), 0.2, 0.004, runs=4, cliff=True)
    assert result.passing >= 0.2 > result.failing
    assert result.value == pytest.approx(result.passing + 0.010)  # 5% of 0.2 ns is 10 ps


def test_cliff_guard_is_at_least_5_ps():
    result = searching.search(cliff(0.02), 0.02, 0.002, runs=4, cliff=True)
    assert result.value - result.passing == pytest.approx(0.005)


def test_cliff_bracket_wider_than_the_guard_fails():
    # four runs from 40 ps away leave a 10 ps bracket, past the 5 ps guard at 0.05 ns
    with pytest.raises(searching.SearchError, match="wider than the guard"):
        searching.search(cliff(0.05), 0.05, 0.020, runs=4, cliff=True)


def test_value_just_past_the_guard_would_fail_and_the_written_one_passes():
    edge = 0.3
    result = searching.search(cliff(edge), 0.3, 0.004, runs=4, cliff=True)
    assert cliff(edge)(result.value)
    assert result.value - edge <= 2 * searching.guard(result.value)


def test_search_without_a_passing_offset_fails():
    with pytest.raises(searching.SearchError, match="no passing offset"):
        searching.search(lambda offset: False, 0.1, 0.01, runs=4)


def test_search_steps_outward_when_both_first_runs_fail():
    result = searching.search(cliff(0.5), 0.1, 0.02, runs=12)
    assert result.passing >= 0.5 and result.failing < 0.5


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_worse_of_two_levels_is_the_larger_in_either_order(first, second):
    values = [searching.search(cliff(edge), edge, 0.004, runs=4, cliff=True).value for edge in (first, second)]
    assert max(values) == pytest.approx(0.3 + searching.guard(max(values)), abs=0.003)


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


def test_search_that_never_fails_within_its_runs_fails():
    with pytest.raises(searching.SearchError, match="no failing offset"):
        searching.search(lambda offset: True, 0.1, 0.004, runs=4)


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
    text = flop_cell("cell", 56.2464, flop_data(rise, fall))
    clock = text[text.index("pin (CLK)"):]
    assert "capacitance : 0.003;" in clock.splitlines()[5]


def test_cell_leakage_is_the_mean_of_its_states():
    from uptide.liberty.writer import flop_cell
    text = flop_cell("cell", 56.2464, flop_data())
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
        flop_cell("cell", 56.2464, data)


# SELECT LEVELS

class Levels(Constraints):
    """Constraint searches on a synthetic cliff per held level, in place of ngspice."""

    def __init__(self, limits):
        self.limits = limits

    def settled_delay(self, pin, kind, edge, held, data_slew, clock_slew):
        return 0.3

    def constraint_passes(self, pin, kind, edge, held, data_slew, clock_slew, settled):
        return cliff(self.limits[held] + 0.1 * data_slew)


def written_levels(limits, tmp_path):
    from uptide.liberty.__main__ import write_levels
    table, levels = Levels(limits).constraint_table("DE", "setup", "rise", (0, 1))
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
            assert {row["held"] for row in point if row["written"] == "1"} == written
            values = [float(row["value_ns"]) for row in point]
            assert max(values) == pytest.approx(table[row_index][column], abs=1e-6)
            assert max(values) >= max(limits.values()) + 0.1 * data_slew
    assert rows[0]["cell"] == "cell" and rows[0]["corner"] == "typ"
    assert (rows[0]["pin"], rows[0]["kind"], rows[0]["edge"]) == ("DE", "setup", "rise")


def test_one_held_level_gives_no_select_rows():
    table, levels = Levels({None: 0.2}).constraint_table("D", "setup", "rise", (None,))
    assert levels == [] and None not in sum(table, [])


@pytest.mark.parametrize("values", [[None, 0.2], [0.2, None], [0.2, float("nan")], []])
def test_worse_of_a_missing_level_fails(values):
    with pytest.raises(searching.SearchError, match="held levels gave"):
        worse(values, "DE setup rise")
