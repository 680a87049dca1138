import csv
import itertools
from decimal import Decimal
from pathlib import Path

import pytest

from uptide.cells.table import TABLE, Asynchronous, Cell
from uptide.cells.table import row as table_row
from uptide.liberty import search as searching
from uptide.liberty.bench import (CONSTRAINT, CONSTRAINT_STEP, LONG_RAMP, LONG_RAMP_STEP, SAVED_LEAD, SETTLE_SLEWS,
                                  SETTLED_STEP, SLOW_PIN, SLOW_PIN_STEP, STEP, Bench, Step, settle, settling,
                                  state_nodes)
from uptide.liberty.clock_to_q import SETTLED_Q, ClockToQ
from uptide.liberty.constraint import Constraints, predict, worse
from uptide.liberty.spice import Session, SimulationError, corners, parse
from uptide.liberty.waves import RAMP, alter, later, pwl

CASES = Path(__file__).parent / "cases" / "liberty"
ROW = table_row("uptide_dfe_1")
RESET_ROW = table_row("uptide_dfre_1")
# a preset that asserts high, which no cell of the table has
HIGH_SET = Cell("nokit_dfsh_1", "D flip-flop with active-high set.", ("CLK", "D", "SET", "Q", "VDD", "VSS"), "D",
                "next", ("sg13g2_dfrbpq_1",), asynchronous=(Asynchronous("SET", "high", "preset"),))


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


# STEP CONTROL AND SAVED STATES

def test_later_starts_at_the_level_then_and_keeps_the_grid():
    points = pwl(0, [(0.5, 0.0186), (2.0, 0.6)], 1.0)
    shifted = later(points, 1.2)
    assert shifted[0] == (0.0, 1.0)
    assert shifted[1] == (round(2.0 - RAMP * 0.3 - 1.2, 3), 1.0)
    assert later(points, 0.0) == points


def test_later_inside_a_ramp_starts_between_the_levels():
    shifted = later(pwl(0, [(1.0, 0.6)], 1.2), 1.0)
    assert shifted[0][1] == pytest.approx(0.6)


def test_later_past_the_points_fails():
    with pytest.raises(ValueError, match="do not span"):
        later([(0.0, 0.0), (1.0, 0.0)], 2.0)


def figures(delay, slew):
    return {"cell_rise": delay, "rise_transition": slew}


@pytest.mark.parametrize("found", [[(0.1, figures(0.4, 0.5)), (0.2, figures(0.6, 0.9))],
                                   [(0.2, figures(0.6, 0.9)), (0.3, figures(9.0, 9.0)), (0.1, figures(0.4, 0.5))]])
def test_settling_follows_the_two_largest_smaller_loads_in_any_order(found):
    window = settling(found, 0.3, "rise", "cell_rise", "rise_transition")
    assert window == pytest.approx(0.8 + SETTLE_SLEWS["rise"] * 1.3)


def test_settling_with_one_smaller_load_takes_the_rule():
    assert settling([(0.1, figures(0.4, 0.5)), (0.3, figures(1, 1))], 0.2, "rise", "cell_rise",
                    "rise_transition") == settle(0.2)


def test_settling_keeps_its_floor():
    found = [(0.001, figures(0.01, 0.01)), (0.002, figures(0.01, 0.01))]
    assert settling(found, 0.003, "rise", "cell_rise", "rise_transition") == settle(0.0)


def test_settling_of_a_missing_figure_fails():
    found = [(0.1, {"cell_rise": 0.4}), (0.2, {"cell_rise": 0.6})]
    with pytest.raises(KeyError, match="rise_transition"):
        settling(found, 0.3, "rise", "cell_rise", "rise_transition")


@pytest.mark.parametrize("slews, step", [((0.0186, 0.51636), CONSTRAINT_STEP), ((0.0186, 2.5074), LONG_RAMP_STEP),
                                         ((LONG_RAMP / RAMP * 0.999,), CONSTRAINT_STEP),
                                         ((LONG_RAMP / RAMP * 1.001,), LONG_RAMP_STEP)])
def test_search_runs_with_a_long_ramp_take_their_own_step(slews, step):
    assert Bench.search_step(None, *slews) is step


def test_settled_runs_with_short_ramps_take_the_finer_step():
    assert Bench.search_step(None, 0.0186, 0.51636, settled=True) is SETTLED_STEP
    assert Bench.search_step(None, 0.0186, 2.5074, settled=True) is LONG_RAMP_STEP


@pytest.mark.parametrize("slew, step", [(SLOW_PIN / RAMP * 0.999, STEP), (SLOW_PIN / RAMP * 1.001, SLOW_PIN_STEP)])
def test_asynchronous_pins_with_a_long_ramp_take_the_uniform_step(slew, step):
    assert Bench.arc_step(None, slew) is step


def test_step_options_give_both_tolerances():
    assert Step(0.03, 1, 1e-17).options() == ["trtol=1", "chgtol=1e-17"]


def test_session_takes_options_vectors_and_derived_values(tmp_path):
    session = Session(tmp_path / "run", (CASES / "rc.sp").read_text())
    try:
        values = session.transient([alter("vin", pwl(0, [(0.5, 0.1)], 1.0))], 1e-11, 8e-9,
                                   {"before": "FIND charge AT=1e-10", "after": "FIND charge AT=7.9e-9"},
                                   options=["trtol=1"], vectors={"charge": "integ(i(vin))"},
                                   derived={"moved": "after - before"})
    finally:
        session.close()
    assert values["moved"] == pytest.approx(-1e-12, rel=0.01)  # C V, drawn from vin
    log = (tmp_path / "run" / "session.log").read_text()
    assert log.index("option trtol=1") < log.index("-> tran ")


class SavingSession:
    """Records what Bench.run sends and answers every measure, in place of ngspice."""

    def __init__(self, state=0.5):
        self.sent, self.kept = [], []
        self.state = state
        self.folder = "stub"

    def keep(self, lines):
        self.kept = list(lines)

    def transient(self, setup, step, stop, measures, **kwargs):
        self.sent.append((setup, stop, measures))
        return {name: self.state if name.startswith("state") else 1.0 for name in measures}


def saving_bench(state=0.5):
    bench = Bench.__new__(Bench)
    bench.row, bench.vdd, bench.session = ROW, 1.2, SavingSession(state)
    bench.state_nodes, bench.saved = ["xdut.m", "q"], {}
    return bench


def test_first_run_of_a_key_saves_the_state_and_later_ones_start_there():
    bench = saving_bench()
    waves = {"CLK": pwl(0, [(0.05, 0.0186), (1.5, 0.0186)], 1.2)}
    assert bench.resumed("key", 1.0) == 0.0
    values = bench.run(waves, 0.0, 2.0, {"delay": "x"}, key="key", ready=1.0)
    setup, stop, measures = bench.session.sent[0]
    assert set(values) == {"delay"} and bench.saved["key"] == [0.5, 0.5]
    assert measures["state0"] == f"FIND v(xdut.m) AT={(1.0 - SAVED_LEAD) * 1e-9}"
    assert "alter @vrestore[pwl] = [ 0 0 1 0 ]" in setup
    start = bench.resumed("key", 1.0)
    assert start == 1.0 - SAVED_LEAD
    bench.run(waves, 0.0, 2.0, {"delay": "x"}, key="key", ready=1.0)
    setup, stop, measures = bench.session.sent[1]
    assert set(measures) == {"delay"} and stop * 1e9 < 2.0 - start + 0.2
    assert setup[0] == alter("vclk", later(waves["CLK"], start))
    assert "alter vstate1 = 0.5" in bench.session.kept and "alter @vrestore[pwl] = [ 0 1 1e-12 1 2e-12 0 1 0 ]" in setup


def test_kept_commands_come_back_after_a_restart(tmp_path):
    session = Session(tmp_path / "run", (CASES / "rc.sp").read_text())
    command, stalled = session.command, []

    def stalling(lines):
        if any(line.startswith("tran") for line in lines) and not stalled:
            stalled.append(True)
            command(lines)
            raise SimulationError("run: Timestep too small")
        return command(lines)
    session.command = stalling
    try:
        session.keep(["alter c1 = 2e-12"])
        values = session.transient([alter("vin", pwl(0, [(0.5, 0.1)], 1.0))], 1e-11, 5e-9,
                                   {"delay": "TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1"})
    finally:
        session.close()
    assert session.restarts == 1 and session.transients == 2
    assert values["delay"] == pytest.approx(1.386e-9, rel=0.02)  # R C ln 2 with the kept 2 pF


def test_a_first_run_without_the_state_fails():
    bench = saving_bench(state=None)
    with pytest.raises(SimulationError, match="no state of the cell"):
        bench.run({"CLK": pwl(0, [], 1.2)}, 0.0, 2.0, {}, key="key", ready=1.0)
    assert bench.saved == {}


def test_deck_holds_every_state_node_and_senses_q():
    from uptide.liberty.bench import deck
    from uptide.netlist import read_cdl
    cell = read_cdl(Path(__file__).parent.parent / "cells" / "uptide_dfe_1.cdl")
    text = deck(cell, "cell.spice", corners()[0])
    nodes = state_nodes(cell)
    assert nodes[-1] == "q" and "xdut.m" in nodes and "xdut.vdd" not in nodes
    assert text.count("\nsstate") == len(nodes) and text.count("tanh(") == 3


class Arcs(ClockToQ):
    """A CLK to Q bench that answers its measures from a table, in place of ngspice."""
    row, selects, vdd = ROW, ("DE",), 1.2

    def __init__(self, **changes):
        self.arcs, self.changes = {}, changes
        self.session = SavingSession()

    def resting(self, waves):
        return 0.0

    def wave(self, level, edges):
        return pwl(level, edges, self.vdd)

    def resumed(self, key, ready):
        return 0.0

    def run(self, waves, load, stop, measures, **kwargs):
        values = {name: 1e-10 for name in measures}
        values.update(before=0.0, begin_rise=0.0, end_rise=-1e-13, tail_rise=-1e-13, q_tail_rise=1.2,
                      q_end_rise=1.2, begin_fall=-1e-13, end_fall=-1.2e-13, tail_fall=-1.2e-13)
        values.update(charge_rise=-1e-13, charge_fall=-2e-14, leak_rise=0.0, leak_fall=0.0,
                      short_rise=0.0, short_fall=0.0)
        values.update(self.changes)
        return values


def test_clock_to_q_reads_its_energies_from_the_supply_charge():
    found = Arcs().clock_to_q(0.0186, 0.01)
    assert found["rise_power"] == pytest.approx(1.2 * 1e-13 * 1e12 - 0.01 * 1.2 * 1.2)
    assert found["fall_power"] == pytest.approx(1.2 * 2e-14 * 1e12)


@pytest.mark.parametrize("name", ["short_rise", "short_fall", "before"])
def test_clock_to_q_with_q_short_of_its_rail_fails(name):
    limit = SETTLED_Q * 1.2
    Arcs(**{name: 0.99 * limit}).clock_to_q(0.0186, 0.01)
    with pytest.raises(SimulationError, match="Q is"):
        Arcs(**{name: 1.01 * limit}).clock_to_q(0.0186, 0.01)


def test_clock_to_q_without_a_measure_fails():
    with pytest.raises(SimulationError, match="no slew_fall"):
        Arcs(slew_fall=None).clock_to_q(0.0186, 0.01)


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
    table, levels, searches, points = Levels(limits).constraint_table("DE", "setup", "fall", (0, 1))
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
    table, levels, searches, points = Levels({0: 0.2, 1: 0.3}).constraint_table("DE", "setup", "fall", (0, 1))
    assert len(searches) == 2 * len(CONSTRAINT) ** 2
    assert all(search.cliff for search in searches)


def test_one_held_level_gives_no_select_rows():
    table, levels, searches, points = Levels({None: 0.2}).constraint_table("D", "setup", "rise", (None,))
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


@pytest.mark.parametrize("cell, fixed, searches", [("uptide_dfe_1", 57, 114), ("uptide_dfre_1", 106, 141),
                                                    ("uptide_dfs_1", 106, 69), ("uptide_sdfe_1", 57, 222),
                                                    ("uptide_sdfre_1", 106, 249)])
def test_planned_runs_follow_from_the_table_list(cell, fixed, searches):
    from uptide.cells.table import row
    from uptide.liberty.__main__ import planned
    assert planned(row(cell)) == (fixed, searches)


def test_nine_core_cells_plan_807_fixed_runs_and_1260_searches():
    from uptide.cells.table import TABLE
    from uptide.liberty.__main__ import planned
    counts = [planned(cell) for cell in TABLE if cell.release.startswith("first")]
    assert len(counts) == 9
    assert (sum(fixed for fixed, _ in counts), sum(searches for _, searches in counts)) == (807, 1260)


@pytest.mark.parametrize("cell, pins", [("uptide_sdfe_1", "SE, SI"), ("uptide_sdfre_1", "SE, SI"),
                                        ("uptide_dfrs_1", "RESET_B and SET_B together")])
def test_pins_without_benches_stop_with_the_pin_named(cell, pins):
    from uptide.cells.table import row
    from uptide.liberty.__main__ import CharacterisationError, tables
    with pytest.raises(CharacterisationError, match=f"{cell}: no bench for {pins} yet"):
        tables(row(cell))


@pytest.mark.parametrize("cell, pin, release", [("uptide_dfre_1", "RESET_B", "rise"), ("uptide_dfs_1", "SET_B", "rise"),
                                                ("nokit_dfsh_1", "SET", "fall")])
def test_asynchronous_pin_tables_follow_from_the_row(cell, pin, release):
    from uptide.liberty.__main__ import tables
    names = tables(table_row(cell, (*TABLE, HIGH_SET)))
    assert [name for name in names if name.startswith(f"{pin}_")] == \
        [f"{pin}_to_q_{index}" for index in range(7)] + \
        [f"{pin}_recovery_{release}", f"{pin}_removal_{release}", f"{pin}_width_clock_low", f"{pin}_width_clock_high"]
    assert not any(f"{pin}_setup" in name or f"{pin}_hold" in name for name in names)
    assert "width_high" in names and "width_low" in names


def test_unknown_table_stops_the_task(monkeypatch, tmp_path):
    from uptide.liberty import __main__ as main
    monkeypatch.setattr(main, "bench_for", lambda *args: FakeBench())
    with pytest.raises(main.CharacterisationError, match="no bench for the table RESET_B_sideways_rise"):
        main.task(("uptide_dfre_1", "RESET_B_sideways_rise", corners()[0], tmp_path, {}, {}))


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


# ASYNCHRONOUS PINS

class FakeBench:
    """The recovery job of one pin, with searches of known length, in place of ngspice."""
    selects = ("DE",)

    def __init__(self):
        self.transients = 0
        self.recovery = None

    def close(self):
        pass

    def release_table(self, pin, kind, starts=None):
        self.transients += 9 * 3
        return [[0.1] * 3 for _ in range(3)], [searching.Result(0.1, 0.1, 0.09, 3, True, transients=3)
                                               for _ in range(9)], {"values": {}, "slopes": {}}

    def asynchronous_pulse_table(self, pin, case, recovery=None, starts=None):
        self.recovery = (case, recovery)
        self.transients += 3 * 4
        return [0.2] * 3, [searching.Result(0.2, 0.2, 0.19, 4, True, transients=4) for _ in range(3)], \
            {"values": {}, "slopes": {}}


def test_recovery_job_counts_the_pulses_at_its_recovery(monkeypatch, tmp_path):
    from uptide.liberty import __main__ as main
    bench = FakeBench()
    monkeypatch.setattr(main, "bench_for", lambda *args: bench)
    name, table, corner, result, transients, levels, counts, cpu, points = \
        main.task(("uptide_dfre_1", "RESET_B_recovery_rise", corners()[0], tmp_path, {}, {}))
    assert bench.recovery == ("recovery", [[0.1] * 3 for _ in range(3)])
    assert set(result) == {"RESET_B_recovery_rise", "RESET_B_width_recovery"}
    assert transients == 39 == sum(counts) and counts == [3] * 9 + [4] * 3


class Releases:
    """Recovery and removal searches on a step function per point, in place of ngspice."""

    def __new__(cls, cliffs):
        from uptide.liberty.asynchronous import AsynchronousPins

        class Bench(AsynchronousPins):
            row = RESET_ROW
            settled = {(slew, edge): 0.3 for slew in CONSTRAINT for edge in ("rise", "fall")}
            transients = 0

            def release_measure(self, name, kind, data_slew, clock_slew):
                return lambda offset: (offset >= self.cliff(kind, data_slew, clock_slew), None)

            def cliff(self, kind, data_slew, clock_slew):
                return cliffs[kind] + 0.1 * data_slew - 0.05 * clock_slew
        return Bench()


@pytest.mark.parametrize("kind, cliff", [("recovery", 0.12), ("removal", -0.1), ("removal", 0.17)])
def test_release_is_written_one_guard_past_the_passing_end(kind, cliff):
    bench = Releases({kind: cliff})
    table, searches, points = bench.release_table("RESET_B", kind)
    assert len(searches) == 9 and all(search.cliff and search.runs <= searching.CAP for search in searches)
    for search in searches:
        row, column = (CONSTRAINT.index(float(word)) for word in search.where.split()[4::4][:2])
        edge = bench.cliff(kind, CONSTRAINT[row], CONSTRAINT[column])
        guard = searching.guard(search.passing)
        assert table[row][column] == pytest.approx(search.passing + guard)
        assert search.failing < edge <= search.passing and search.passing - search.failing <= guard
        # the written value clears the cliff by the guard at least and by two guards at most
        assert guard <= table[row][column] - edge <= 2 * guard


def test_release_search_that_never_fails_stops_with_its_point():
    bench = Releases({"removal": -1e6})
    with pytest.raises(searching.SearchError, match="uptide_dfre_1 RESET_B removal at 0.0186 ns RESET_B and "
                                                    "0.0186 ns clock slew: no limit within the cap of 16 runs"):
        bench.release_table("RESET_B", "removal")


def test_cell_without_asynchronous_pins_is_written_as_before():
    from uptide.liberty.writer import flop_cell
    text = flop_cell(ROW, 56.2464, flop_data())
    assert 'ff (IQ, IQN) {\n      clocked_on : "CLK";\n      next_state : "(DE&D)|(!DE&IQ)";\n    }\n' in text
    assert not any(word in text for word in ("clear", "preset", "recovery", "removal", "RESET_B"))
    assert text.count("timing ()") == 1 + 2 * 2 + 1


def test_release_without_a_settled_delay_fails():
    from uptide.liberty.flop import Flop
    bench = object.__new__(Flop)
    bench.row, bench.settled = RESET_ROW, {}
    with pytest.raises(SimulationError, match="no settled CLK to Q for Q rise at 0.0186 ns"):
        bench.release_measure("RESET_B", "recovery", 0.0186, 0.0186)


def test_asynchronous_bench_of_a_pin_that_is_not_asynchronous_fails():
    from uptide.liberty.flop import Flop
    bench = object.__new__(Flop)
    bench.row = RESET_ROW
    with pytest.raises(SimulationError, match="D is no asynchronous pin"):
        bench.asynchronous_to_q("D", 0.0966, 0.0234)


@pytest.mark.parametrize("recovery", [None, float("nan")])
def test_pulse_at_a_missing_recovery_fails(recovery):
    from uptide.liberty.flop import Flop
    bench = object.__new__(Flop)
    bench.row = RESET_ROW
    with pytest.raises(SimulationError, match="no recovery for the pulse"):
        bench.asynchronous_pulse_measure("RESET_B", "recovery", 0.0186, recovery)


class Pulses:
    """Pulse searches of each case on a step function, in place of ngspice."""

    def __new__(cls, limits):
        from uptide.liberty.asynchronous import AsynchronousPins
        from uptide.liberty.pulse import PulseWidth

        class Bench(AsynchronousPins, PulseWidth):
            row = RESET_ROW
            transients = 0
            recoveries = []

            def asynchronous_pulse_measure(self, name, case, slew, recovery=None):
                self.recoveries.append((case, recovery))
                limit = self.formable(slew) + limits[case]
                return lambda width: (width >= limit, None)
        return Bench()


@pytest.mark.parametrize("limits", [dict(zip(("recovery", "clock_low", "clock_high"), order))
                                    for order in itertools.permutations((0.1, 0.14, 0.12))])
def test_pulse_width_is_the_largest_case_in_any_order(limits, tmp_path):
    from uptide.liberty.__main__ import write_widths
    from uptide.liberty.asynchronous import CASES, pulse_widths
    bench = Pulses(limits)
    recovery = [[0.1 * (row + 1) + 0.01 * column for column in range(3)] for row in range(3)]
    data = {}
    for case in CASES:
        data[f"RESET_B_width_{case}"], searches, points = bench.asynchronous_pulse_table("RESET_B", case, recovery)
        assert all(search.runs <= searching.CAP for search in searches)
    assert [point for case, point in bench.recoveries if case == "recovery"] == pytest.approx([0.1, 0.21, 0.32])
    widths, rows = pulse_widths(data, "RESET_B", "cell typ")
    largest = max(limits, key=limits.get)
    assert widths == [data[f"RESET_B_width_{largest}"][index] for index in range(3)]
    for index, slew in enumerate(CONSTRAINT):
        assert widths[index] >= bench.formable(slew) + 0.14
        assert max(data[f"RESET_B_width_{case}"][index] for case in CASES) == widths[index]
    write_widths(tmp_path / "async_widths.csv", [dict(row, cell="uptide_dfre_1", corner="typ") for row in rows])
    with open(tmp_path / "async_widths.csv", newline="") as handle:
        found = list(csv.DictReader(handle))
    assert list(found[0]) == ["cell", "corner", "pin", "case", "slew_ns", "width_ns", "written"]
    assert len(found) == 9
    # at the slower slews the guard is wider than the gaps between the cases, and cases that
    # end on one value are all written
    for index, slew in enumerate(CONSTRAINT):
        written = {row["case"] for row in found if row["written"] == "1" and float(row["slew_ns"]) == slew}
        assert largest in written and (index or written == {largest})


def test_equal_pulse_cases_are_all_written():
    from uptide.liberty.asynchronous import pulse_widths
    data = {f"RESET_B_width_{case}": [0.2, 0.9, 4.2] for case in ("recovery", "clock_low", "clock_high")}
    widths, rows = pulse_widths(data, "RESET_B", "cell typ")
    assert widths == [0.2, 0.9, 4.2] and all(row["written"] for row in rows)


@pytest.mark.parametrize("change", ["missing", "short", "none", "nan"])
def test_missing_or_garbled_pulse_case_fails(change):
    from uptide.liberty.asynchronous import pulse_widths
    data = {f"RESET_B_width_{case}": [0.2, 0.9, 4.2] for case in ("recovery", "clock_low", "clock_high")}
    if change == "missing":
        del data["RESET_B_width_clock_high"]
    elif change == "short":
        data["RESET_B_width_clock_high"] = [0.2, 0.9]
    else:
        data["RESET_B_width_clock_low"][1] = None if change == "none" else float("nan")
    with pytest.raises(searching.SearchError, match="cell typ RESET_B pulse at .* ns: pulse cases gave"):
        pulse_widths(data, "RESET_B", "cell typ")


@pytest.mark.parametrize("cell, count, excluded", [("uptide_dfe_1", 16, None), ("uptide_dfre_1", 24, (3, 0, 1)),
                                                   ("nokit_dfsh_1", 12, (2, 1, 0))])
def test_leakage_states_leave_out_what_an_asserted_pin_forbids(cell, count, excluded):
    from itertools import product
    from uptide.liberty.leakage import leakage_states
    row = table_row(cell, (*TABLE, HIGH_SET))
    states = leakage_states(row)
    assert len(states) == len(set(states)) == count
    if excluded is None:
        assert states == [state + (q,) for state in product((0, 1), repeat=3) for q in (0, 1)]
    else:
        index, level, q = excluded
        assert not [state for state in states if state[index] == level and state[-1] == q]


def asynchronous_data(row):
    from uptide.liberty.__main__ import gather
    return gather(row, asynchronous_results(row), f"{row.name} typ")


def asynchronous_results(row):
    """Characterised data of a cell with one asynchronous pin, as the tasks return it."""
    from uptide.liberty.leakage import leakage_states
    pin = row.asynchronous[0].pin
    release = "fall" if row.asynchronous[0].sense == "high" else "rise"
    data = flop_data()
    data.update({f"clock_to_q_{index}": [{key: data[key][index][column] for key in
                                          ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                           "rise_power", "fall_power")} for column in range(7)]
                 for index in range(7)})
    data.update({f"{pin}_to_q_{index}": [{"delay": 0.3 + 0.1 * index + 0.01 * column,
                                          "transition": 0.05 + 0.01 * index + 0.001 * column}
                                         for column in range(7)] for index in range(7)})
    small = [[0.01 * (row_index + 1) + 0.001 * column for column in range(3)] for row_index in range(3)]
    data[f"{pin}_recovery_{release}"] = small
    data[f"{pin}_removal_{release}"] = [[-value for value in line] for line in small]
    data[f"{pin}_width_recovery"] = [0.11, 0.9, 4.2]
    data[f"{pin}_width_clock_low"] = [0.13, 0.8, 4.3]
    data[f"{pin}_width_clock_high"] = [0.12, 0.95, 4.1]
    data["pins"][pin] = {"rise": (0.006, 0.004), "fall": (0.0063, -0.003)}
    data["leakage"] = {state: 400.0 + index for index, state in enumerate(leakage_states(row))}
    return data


def test_clear_is_written_in_the_kits_form(tmp_path):
    from uptide.liberty.writer import flop_cell, library
    data, widths = asynchronous_data(RESET_ROW)
    text = flop_cell(RESET_ROW, 61.6896, data)
    assert 'ff (IQ, IQN) {\n      clear : "!RESET_B";\n      clocked_on : "CLK";' in text
    assert text.count("leakage_power () {") == 24 and 'when : "!CLK&!D&!DE&!RESET_B&!Q";' in text
    assert "!RESET_B&Q" not in text
    reset = text[text.index("pin (RESET_B)"):text.index("pin (Q)")]
    assert reset.count("timing ()") == 3 and "fall_constraint (constraint_3x3)" not in reset
    assert 'related_pin : "RESET_B";\n        timing_type : min_pulse_width;\n        fall_constraint (width_3)' \
        in reset and '"0.13, 0.95, 4.3"' in reset
    output = text[text.index("pin (Q)"):]
    assert ('related_pin : "RESET_B";\n        timing_sense : positive_unate;\n        timing_type : clear;\n'
            '        cell_fall (delay_7x7)') in output
    assert output.count("fall_transition (delay_7x7)") == 2 and output.count("cell_rise") == 1
    for pin in ("D", "DE"):
        part = text[text.index(f"pin ({pin})"):]
        assert "related_pin : \"RESET_B\"" not in part[:part.index("    }\n")]
    assert sorted({row["case"] for row in widths if row["written"]}) == ["clock_high", "clock_low"]

    # the kit's own form, read the same way
    from uptide.kit import kit_root
    from uptide.kitcheck import parse_liberty
    from uptide.liberty.spice import corners as corner_list
    from uptide.verilog import model, read_timing
    (tmp_path / "ours.lib").write_text(library("uptide_typ", corner_list()[0], [text]))
    ours = parse_liberty(tmp_path / "ours.lib")
    timing = read_timing(ours, "uptide_dfre_1", model("uptide_dfre_1"))
    arc = timing.asynchronous[0]
    assert (arc.delay, arc.recovery, arc.removal, arc.width) == tuple(map(Decimal, ("0.41", "0.021", "-0.021",
                                                                                    "0.95")))
    kit = parse_liberty(kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")

    def form(cell, group):
        found = [item for item in group.sub("cell") if item.args == [cell]][0]
        pins = {item.args[0]: item for item in found.sub("pin")}
        arcs = set()
        for name in ("RESET_B", "Q"):
            for item in pins[name].sub("timing"):
                if "RESET_B" in (item.value("related_pin"), name):
                    arcs.add((name, item.value("related_pin"), item.value("timing_type"),
                              item.value("timing_sense"), tuple(sorted(table.kind for table in item.groups))))
        flop = found.sub("ff")[0]
        return arcs, flop.value("clear"), flop.value("clocked_on")
    assert form("uptide_dfre_1", ours) == form("sg13g2_dfrbpq_1", kit)


def test_preset_that_asserts_high_is_written_with_its_own_edges():
    from uptide.liberty.writer import flop_cell
    data, widths = asynchronous_data(HIGH_SET)
    text = flop_cell(HIGH_SET, 50.0, data)
    assert 'preset : "SET";' in text and "clear" not in text
    assert text.count("leakage_power () {") == 12 and "&SET&!Q" not in text
    pin = text[text.index("pin (SET)"):text.index("pin (Q)")]
    assert pin.count("fall_constraint (constraint_3x3)") == 2 and "rise_constraint (constraint_3x3)" not in pin
    assert "rise_constraint (width_3)" in pin
    output = text[text.index("pin (Q)"):]
    assert ('related_pin : "SET";\n        timing_sense : positive_unate;\n        timing_type : preset;\n'
            '        cell_rise (delay_7x7)') in output


@pytest.mark.parametrize("key", ["RESET_B_to_q_3", "RESET_B_width_clock_low"])
def test_missing_asynchronous_table_fails(key):
    from uptide.liberty.__main__ import gather
    data = asynchronous_results(RESET_ROW)
    del data[key]
    with pytest.raises((KeyError, searching.SearchError), match=key if key.endswith("3") else "pulse cases gave"):
        gather(RESET_ROW, data, "uptide_dfre_1 typ")
