import math
from pathlib import Path

import pytest

from uptide.netlist import NetlistError, read_cdl
from uptide.sizing import (CDL, SizingError, Stage, Unit, clock_path, compare, data_path, evaluate,
                           fit_inverter, path_summary, read_measures, read_wiring)

CASES = Path(__file__).parent / "cases" / "sizing"
MEASURES = ["rise", "fall", "charge_rise", "charge_fall"]

# 2 fF per um of gate, so 29.76 fF is eight kit inverters
UNIT = Unit(wn=0.74, wp=1.12, p_inv=1.0, c_inv_ff=3.72, tau_ps=10.0)
CHAIN = [
    Stage("inverter", "n1", "rise", ("MP1",), ("MN1", "MP1"), inputs=("MN1", "MP1")),
    Stage("nand2", "n2", "fall", ("MN2B", "MN2A"), ("MN2A", "MN2B", "MP2A", "MP2B"), inputs=("MN2A", "MP2A")),
    Stage("inverter x4", "Y", "rise", ("MP3",), ("MN3", "MP3"), inputs=("MN3", "MP3"), load_ff=29.76),
]


# LOGICAL EFFORT

def test_chain_efforts_match_hand_figures():
    rows = evaluate(read_cdl(CASES / "chain.cdl"), "A", CHAIN, UNIT)
    nand = (2 + 1.12 / 0.74) / (1 + 1.12 / 0.74)
    expected = [  # g, h, f, p
        (1.0, nand, nand, 1.0),
        (nand, 4.0 / nand, 4.0, 2.0),
        (1.0, 2.0, 2.0, 1.0),
    ]
    for row, figures in zip(rows, expected):
        assert (row.g, row.h, row.f, row.p) == pytest.approx(figures)
    count, effort, parasitic, delay, best = path_summary(rows)
    assert (count, effort, parasitic) == (3, pytest.approx(nand * 8), pytest.approx(4.0))
    assert delay == pytest.approx(nand + 10.0)
    assert best == pytest.approx(3 * (nand * 8) ** (1 / 3) + 4.0)


def test_wrong_device_for_the_edge_fails():
    wrong = [Stage("inverter", "n1", "rise", ("MN1",), ("MN1", "MP1"), inputs=("MN1", "MP1"))]
    with pytest.raises(SizingError, match="inverter: MN1 cannot carry a rise on n1"):
        evaluate(read_cdl(CASES / "chain.cdl"), "A", wrong, UNIT)


def test_input_off_the_path_fails():
    with pytest.raises(SizingError, match="nand2: MN2A is not gated by A"):
        evaluate(read_cdl(CASES / "chain.cdl"), "A", CHAIN[1:], UNIT)


@pytest.mark.parametrize("builder", [clock_path, data_path])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_cell_paths_follow_the_cdl(builder, edge):
    start, stages = builder(edge)
    rows = evaluate(read_cdl(CDL), start, stages, UNIT)
    assert all(row.d > 0 for row in rows)
    assert all(math.isnan(row.g) == (not row.stage.inputs) for row in rows)


def test_fit_returns_slope_and_intercept_over_slope():
    delays = {h: (15.0 * (h + 0.8) + 1.0, 15.0 * (h + 0.8) - 1.0) for h in (1, 2, 4, 6)}
    tau, p_inv = fit_inverter(delays)
    assert (tau, p_inv) == (pytest.approx(15.0), pytest.approx(0.8))


# NGSPICE OUTPUT

def test_good_log_reads_every_measure():
    values = read_measures(CASES / "good.log", MEASURES)
    assert values["fall"] == pytest.approx(7.037623e-11)
    assert values["charge_fall"] == pytest.approx(-2.87929e-13)


@pytest.mark.parametrize("case, message", [
    ("garbled.log", r"garbled.log: cannot read fall = '7.0376#3e-11'"),
    ("truncated.log", "truncated.log: no value for charge_rise, charge_fall"),
    ("interrupted.log", "interrupted.log: ngspice reports 'Error on line 12"),
    ("absent.log", "absent.log: not found"),
])
def test_bad_log_fails_with_the_file_named(case, message):
    with pytest.raises(SizingError, match=message):
        read_measures(CASES / case, MEASURES)


def test_garbled_wiring_fails_with_the_line_named():
    with pytest.raises(SizingError, match=r"garbled_wiring.spice:6: cannot read the capacitor"):
        read_wiring(CASES / "garbled_wiring.spice")


# COMPARISON WITH NGSPICE

@pytest.mark.parametrize("predicted, inside", [(129.9, True), (130.1, False), (70.1, True), (69.9, False)])
def test_thirty_percent_limit_on_either_side(predicted, inside):
    error, verdict = compare(predicted, 100.0)
    assert error == pytest.approx(predicted / 100.0 - 1.0)
    assert verdict is inside


def test_non_positive_ngspice_delay_fails():
    with pytest.raises(SizingError, match="not positive"):
        compare(100.0, 0.0)


# SIZING

def test_sizing_keeps_the_pin_limit_and_the_bounds():
    from uptide.sizing import CLOCK_DEVICES, clock_path, gate_width, size_path, with_widths
    cell = read_cdl(CDL)
    bounds = {device.name: 0.96 if device.kind == "n" else 1.24 for device in cell.devices}
    bounds["MP_CLKN"] = 0.9
    widths, delay = size_path(cell, clock_path, CLOCK_DEVICES, UNIT, bounds, "CLK", 1.5)
    sized = with_widths(cell, widths)
    assert gate_width(sized, "CLK") <= 1.5 + 1e-9
    assert all(0.42 - 1e-9 <= width <= bounds[name] + 1e-9 for name, width in widths.items())
    assert all(abs(width * 50 - round(width * 50)) < 1e-6 for width in widths.values())  # on the 0.02 um grid
    start = {name: 0.42 for name in widths}
    assert delay <= max(sum(row.d for row in evaluate(with_widths(cell, start), *clock_path(edge), UNIT))
                        for edge in ("rise", "fall"))


def test_sizing_a_path_without_room_for_its_pin_fails():
    from uptide.sizing import CLOCK_DEVICES, clock_path, size_path
    cell = read_cdl(CDL)
    bounds = {device.name: 0.96 for device in cell.devices}
    with pytest.raises(SizingError, match="more than 0.5 um of gate on CLK"):
        size_path(cell, clock_path, CLOCK_DEVICES, UNIT, bounds, "CLK", 0.5)


def test_one_stage_output_is_faster_than_three_at_the_same_widths():
    from uptide.sizing import path_delay, restructured
    cell = read_cdl(CDL)
    assert path_delay(restructured(cell, "s"), clock_path, UNIT, output="s") < \
        path_delay(restructured(cell, "b1"), clock_path, UNIT, output="b1")


def test_output_from_another_node_fails():
    from uptide.sizing import output_of, restructured
    with pytest.raises(SizingError, match="Q is driven from m_n, neither s nor b1"):
        output_of(restructured(read_cdl(CDL), "m_n"))


def test_kit_pin_gates_add_every_device_on_the_pin(tmp_path):
    from uptide.sizing import kit_pin_gates
    (tmp_path / "kit.cdl").write_text(".SUBCKT kitflop Q CLK D VDD VSS\n"
                                      "MN1 a CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n\n"
                                      "MP1 a CLK VDD VDD sg13_lv_pmos m=2 w=0.5u l=130.00n\n"
                                      "MN2 b D VSS VSS sg13_lv_nmos w=420.00n l=130.00n\n.ENDS\n")
    assert kit_pin_gates(tmp_path / "kit.cdl", ("CLK", "D"), "kitflop") == pytest.approx({"CLK": 1.74, "D": 0.42})
    with pytest.raises(SizingError, match="no gate on RESET_B"):
        kit_pin_gates(tmp_path / "kit.cdl", ("CLK", "RESET_B"), "kitflop")
    with pytest.raises(SizingError, match="no subcircuit nokit_flop"):
        kit_pin_gates(tmp_path / "kit.cdl", ("CLK",), "nokit_flop")


def test_widths_are_written_into_the_cdl_and_a_missing_device_fails(tmp_path):
    from uptide.sizing import write_widths
    target = tmp_path / "cell.cdl"
    target.write_text(CDL.read_text())
    write_widths(target, {"MN_Q": 0.8})
    assert "MN_Q Q s VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1" in target.read_text()
    with pytest.raises(SizingError, match="MN_NONE is not on exactly one line"):
        write_widths(target, {"MN_NONE": 0.5})


# CELLS OF THE TABLE

RESET_CDL = CDL.parent / "uptide_dfre_1.cdl"
STACKS_CDL = CASES / "reset_stacks.cdl"  # the master NAND in two stacks, b1 a NAND


def test_parallel_stacks_add_as_resistors():
    from uptide.sizing import network_resistance
    cell = read_cdl(CASES / "stacks.cdl")
    stack = [Stage("nand2", "Y", "fall", ("MN_YA", "MN_YR"), ("MN_YA", "MN_YR", "MP_YA", "MP_YR"),
                   inputs=("MN_YA", "MP_YA"))]
    row, = evaluate(cell, "A", stack, UNIT)
    # each stack 1 + 0.5, two in parallel
    assert row.resistance == pytest.approx(0.75)
    assert row.c_in == pytest.approx(0.74 * 2 + 1.12)
    assert row.g == pytest.approx(0.75 * 2.6 / 1.86)
    pull_up = network_resistance(cell.devices[4:], "Y", "VDD", lambda device: 1.12 / (device.width / 1000))
    assert pull_up == pytest.approx(1 / (1 / 1.0 + 1 / 2.0))  # 1 and 2 units in parallel
    assert network_resistance(cell.devices[:1], "Y", "VSS", lambda device: 1.0) is None


def test_fingers_of_unequal_gates_fail():
    from uptide.sizing import fingers
    cell = read_cdl(CASES / "stacks.cdl")
    cell.device("MN_YA2").gate = "R"
    with pytest.raises(SizingError, match="the fingers of MN_YA differ in kind or gate"):
        fingers(cell, "MN_YA")


def test_fingers_are_the_name_and_digits_after_it():
    from uptide.netlist import Cell, Device
    from uptide.sizing import finger_table, fingers
    names = ["MN_A", "MN_A1", "MN_AB1", "MN_A_2", "MN_A12", "MN_A1X", "MN_B3"]
    cell = Cell("fingered", ["VDD", "VSS"], [Device(name, "n", "Y", "A", "VSS", "VSS", 420, 130) for name in names])
    table = finger_table(cell)
    for name, expected in [("MN_A", ["MN_A", "MN_A1", "MN_A12"]), ("MN_A1", ["MN_A1", "MN_A12"]),
                           ("MN_B", ["MN_B3"]), ("MN_C", [])]:
        assert [device.name for device in fingers(cell, name)] == expected
        assert [device.name for device in fingers(cell, name, table)] == expected


def test_sized_copy_leaves_the_cell_as_it_was():
    from uptide.sizing import with_widths
    cell = read_cdl(CDL)
    before = (list(cell.ports), dict(cell.directions), [vars(device).copy() for device in cell.devices])
    copy = with_widths(cell, {"MN_Q": 0.8})
    copy.device("MN_Q").gate = "nonet"
    copy.ports.append("nonet")
    copy.directions["nonet"] = "I"
    assert copy.device("MN_Q").width == 800
    assert (cell.ports, cell.directions, [vars(device) for device in cell.devices]) == before


@pytest.mark.parametrize("phase", ["low", "high"])
@pytest.mark.parametrize("output", ["s", "b1"])
@pytest.mark.parametrize("path", [RESET_CDL, STACKS_CDL])
def test_reset_paths_follow_the_cdl(path, phase, output):
    from uptide.sizing import reset_path, restructured
    rows = evaluate(restructured(read_cdl(path), output), *reset_path(phase, output=output), UNIT)
    assert rows[-1].stage.node == "Q" and rows[-1].stage.edge == "fall"
    assert all(row.d > 0 for row in rows)


def test_reset_cell_clock_path_takes_both_stacks():
    rows = evaluate(read_cdl(STACKS_CDL), *clock_path("rise"), UNIT)
    # m_n falls through two stacks of 0.48 um over 0.96 um, then the 0.96 um slave gate
    stacks = 0.74 / 0.48 + 0.74 / 0.96
    assert rows[2].resistance == pytest.approx(stacks / 2 + 0.74 / 0.96)


@pytest.mark.parametrize("slow, other", [("MP_SFR", "MP_MNR"), ("MP_MNR", "MP_SFR")])
def test_reset_delay_is_the_slower_clock_phase(slow, other):
    from uptide.sizing import case_delays, path_delay, reset_path, with_widths, worst
    cell = with_widths(read_cdl(STACKS_CDL), {slow: 0.1, other: 3.0})
    delays = case_delays(cell, reset_path, UNIT)
    phase = "low" if slow == "MP_SFR" else "high"
    assert worst(delays) == (phase, delays[phase])
    assert path_delay(cell, reset_path, UNIT) == max(delays.values()) > min(delays.values())


@pytest.mark.parametrize("delays, expected", [({"low": 2.0, "high": 3.0}, ("high", 3.0)),
                                              ({"high": 3.0, "low": 2.0}, ("high", 3.0)),
                                              ({"low": 3.0, "high": 2.0}, ("low", 3.0))])
def test_worst_case_in_either_order(delays, expected):
    from uptide.sizing import worst
    assert worst(delays) == expected


def test_cell_from_the_table_and_its_cdl():
    from uptide.sizing import load_cell, reset_pin
    row, cell, path = load_cell("uptide_dfre_1")
    assert (cell.name, path, reset_pin(row)) == ("uptide_dfre_1", RESET_CDL, "RESET_B")


@pytest.mark.parametrize("name, folder, error, message", [
    ("nokit_cell", None, SizingError, "cell table: no cell nokit_cell"),
    ("uptide_dfr_4", None, NetlistError, r"uptide_dfr_4.cdl: not found"),
    ("uptide_dfre_1", CASES / "garbled", NetlistError, r"uptide_dfre_1.cdl:38: unknown parameter wx"),
    ("uptide_dfre_1", CASES / "renamed", SizingError, "holds the subcircuit uptide_dfe_1, not uptide_dfre_1"),
])
def test_missing_or_garbled_cell_fails(name, folder, error, message):
    from uptide.sizing import CELLS, load_cell
    with pytest.raises(error, match=message):
        load_cell(name, folder or CELLS)


def test_command_fails_on_a_missing_or_garbled_cell(tmp_path, capsys):
    from uptide.sizing import main
    doc = tmp_path / "sizing.md"
    assert main(["--cell", "nokit_cell", "--doc", str(doc)]) == 2
    assert main(["--cell", "uptide_dfre_1", "--cdl", str(CASES / "garbled" / "uptide_dfre_1.cdl"),
                 "--doc", str(doc)]) == 2
    assert "unknown parameter wx" in capsys.readouterr().err
    assert not doc.exists()


def test_set_cells_are_not_sized_yet():
    from uptide.cells.table import row
    from uptide.sizing import reset_pin
    with pytest.raises(SizingError, match="no sizing for a set pin \\(SET_B\\)"):
        reset_pin(row("uptide_dfse_1"))


def test_kit_flop_is_the_nearest_cell_with_the_clock_pin(tmp_path):
    from uptide.sizing import kit_flop
    (tmp_path / "kit.cdl").write_text(".SUBCKT kitmux X A0 A1 S VDD VSS\n.ENDS\n"
                                      ".SUBCKT kitflop Q CLK D VDD VSS\n.ENDS\n")
    assert kit_flop(tmp_path / "kit.cdl", ("kitmux", "kitflop"), "CLK") == "kitflop"
    assert kit_flop(tmp_path / "kit.cdl", ("kitflop", "kitmux"), "CLK") == "kitflop"
    with pytest.raises(SizingError, match="none of kitmux has a pin CLK"):
        kit_flop(tmp_path / "kit.cdl", ("kitmux",), "CLK")


# RESET PIN LIMIT

def test_reset_pin_floor_just_past_the_limit_fails():
    from uptide.sizing import check_floors, sizing_plan
    cell = read_cdl(STACKS_CDL)
    plan = sizing_plan("s", "RESET_B")
    # seven gates, MN_SFR at its 0.42 um and the others at the least width
    assert check_floors(cell, plan, UNIT, {"RESET_B": 2.94})["RESET_B"] == pytest.approx(2.94)
    with pytest.raises(SizingError, match="RESET_B reaches 7 gates, 2.94 um .* more than the 2.93 um limit"):
        check_floors(cell, plan, UNIT, {"RESET_B": 2.93})


def test_sizing_keeps_every_limited_pin():
    from uptide.sizing import CLOCK_DEVICES, gate_width, size_path, with_widths
    cell = with_widths(read_cdl(STACKS_CDL), {"MN_B1R": 0.42})
    bounds = {device.name: 0.96 if device.kind == "n" else 1.24 for device in cell.devices}
    limits = {"CLK": 1.86, "RESET_B": 3.2}
    widths, _ = size_path(cell, clock_path, CLOCK_DEVICES, UNIT, bounds, pins=limits)
    sized = with_widths(cell, widths)
    assert gate_width(sized, "RESET_B") <= 3.2 + 1e-9
    assert widths["MN_MN1"] == widths["MN_MN2"] and widths["MN_MNR1"] == widths["MN_MNR2"]
    with pytest.raises(SizingError, match="more than 2.5 um of gate on RESET_B"):
        size_path(cell, clock_path, CLOCK_DEVICES, UNIT, bounds, pins={"RESET_B": 2.5})


# FORCING

def test_reset_forces_q_low_in_every_clock_step():
    from uptide.sizing import forcing_table
    rows, overlaps = forcing_table(read_cdl(STACKS_CDL), "RESET_B")
    assert {row.case for row in rows} >= {"CLK low", "CLK high", "CLK rising, clkn 0, clkp 0",
                                          "CLK falling, clkn 1, clkp 1"}
    for row in rows:
        assert (row.levels["Q"], row.levels["s"], row.levels["m_n"], row.levels["b1"]) == (0, 1, 1, 1)
    low = next(row for row in rows if row.case == "CLK low")
    assert low.forcing["s"] == ("MP_SFR",) and low.forcing["m_n"] == ("MP_MNR",)
    # the master's own overlap at the falling edge, with D = 1 against the feedback from m_n
    assert list(overlaps) == [("CLK falling, clkn 1, clkp 1", ("dm", "m", "mf_n"))]


def test_keeper_that_fights_its_reset_device_fails():
    from uptide.sizing import forcing_table
    with pytest.raises(SizingError, match=r"s, sf_n, sf_p, sf_r joined to both levels .* CLK low, stored 1.*MP_SFR on"):
        forcing_table(read_cdl(CASES / "keeper_fight.cdl"), "RESET_B")


def test_cell_without_the_reset_pin_keeps_q_and_fails():
    from uptide.sizing import forcing_table
    with pytest.raises(SizingError, match="Q is 1 with RESET_B low"):
        forcing_table(read_cdl(CDL), "RESET_B")


# DOCUMENT

def test_a_section_is_replaced_in_place_or_added(tmp_path):
    from uptide.sizing import write_section
    doc = tmp_path / "sizing.md"
    write_section(doc, "cell_a", "<!-- Generated by `a`. -->\n\n# Sizing of cell_a\n\nold\n")
    write_section(doc, "cell_b", "<!-- Generated by `b`. -->\n\n# Sizing of cell_b\n\nb\n")
    write_section(doc, "cell_a", "<!-- Generated by `a`. -->\n\n# Sizing of cell_a\n\nnew\n")
    assert doc.read_text() == ("<!-- Generated by `a`. -->\n\n# Sizing of cell_a\n\nnew\n\n"
                               "<!-- Generated by `b`. -->\n\n# Sizing of cell_b\n\nb\n")


def test_reset_path_sizing_keeps_the_reset_pin():
    from uptide.sizing import RESET_DEVICES, gate_width, reset_path, size_path, with_widths
    cell = with_widths(read_cdl(STACKS_CDL), {"MN_MNR1": 0.42, "MN_MNR2": 0.42, "MN_B1R": 0.42})
    bounds = {device.name: 0.96 if device.kind == "n" else 1.24 for device in cell.devices}
    widths, delay = size_path(cell, reset_path, RESET_DEVICES, UNIT, bounds, pins={"RESET_B": 3.3},
                              output="s", reset="RESET_B", load_ff=23.4)
    assert gate_width(with_widths(cell, widths), "RESET_B") <= 3.3 + 1e-9
    assert set(widths) == {"MP_SFR", "MP_MNR", "MP_B1R"}


@pytest.mark.parametrize("path", [RESET_CDL, STACKS_CDL])
def test_reset_schematics_force_q_low(path):
    from uptide.sizing import forcing_table
    rows, _ = forcing_table(read_cdl(path), "RESET_B")
    assert all(row.levels["Q"] == 0 and row.levels["s"] == 1 for row in rows)


# SET CELL WITHOUT MUX

SET_CDL = CDL.parent / "uptide_dfs_1.cdl"


def test_set_cell_without_mux_is_sized_on_its_set_pin():
    from uptide.cells.table import row
    from uptide.sizing import has_mux, output_of, reset_pin
    cell = read_cdl(SET_CDL)
    assert (reset_pin(row("uptide_dfs_1")), has_mux(cell), output_of(cell)) == ("SET_B", False, "s_n")


def test_cell_without_mux_driving_q_from_s_fails():
    from uptide.sizing import output_of, restructured
    with pytest.raises(SizingError, match="Q is driven from s, not s_n as in a cell without mux"):
        output_of(restructured(read_cdl(SET_CDL), "s"))


@pytest.mark.parametrize("phase", ["low", "high"])
def test_set_paths_follow_the_cdl(phase):
    from uptide.sizing import reset_path
    rows = evaluate(read_cdl(SET_CDL), *reset_path(phase, output="s_n", reset="SET_B"), UNIT)
    assert [(row.stage.node, row.stage.edge) for row in rows][-3:] == [("s", "rise"), ("s_n", "fall"), ("Q", "rise")]
    assert all(row.d > 0 for row in rows)


@pytest.mark.parametrize("edge, nodes", [
    ("rise", ["clkn", "s", "s_n", "Q"]),
    ("fall", ["clkn", "clkp", "s", "s_n", "Q"]),
])
def test_set_cell_clock_path_runs_through_s_n(edge, nodes):
    rows = evaluate(read_cdl(SET_CDL), *clock_path(edge, output="s_n"), UNIT)
    assert [row.stage.node for row in rows] == nodes and rows[-1].stage.edge == edge


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_data_path_without_mux_moves_m_against_d(edge):
    from uptide.sizing import timed_nodes
    start, stages = data_path(edge, mux=False)
    rows = evaluate(read_cdl(SET_CDL), start, stages, UNIT)
    assert [(row.stage.node, row.stage.edge) for row in rows] == [("dn", edge), ("m", edge)]
    d_edge = next(item for item in timed_nodes("s_n", False) if item[0] == f"data_{edge}_d")[2]
    assert d_edge != edge


@pytest.mark.parametrize("slow, other", [("MP_SFS", "MP_MNS"), ("MP_MNS", "MP_SFS")])
def test_set_delay_is_the_slower_clock_phase(slow, other):
    from uptide.sizing import case_delays, path_delay, reset_path, with_widths, worst
    cell = with_widths(read_cdl(SET_CDL), {slow: 0.1, other: 3.0})
    options = {"output": "s_n", "reset": "SET_B"}
    delays = case_delays(cell, reset_path, UNIT, **options)
    phase = "low" if slow == "MP_SFS" else "high"
    assert worst(delays) == (phase, delays[phase])
    assert path_delay(cell, reset_path, UNIT, **options) == max(delays.values()) > min(delays.values())


def test_unknown_asynchronous_pin_fails():
    from uptide.sizing import reset_path
    with pytest.raises(SizingError, match="no forcing devices known for a pin nokit_pin"):
        reset_path("low", output="s_n", reset="nokit_pin")


def test_set_pin_floor_just_past_the_limit_fails():
    from uptide.sizing import check_floors, sizing_plan
    plan = sizing_plan("s_n", "SET_B", mux=False)
    # MN_MNS, MP_MNS and MP_SFS at the least width, MN_SFS at its 0.42 um
    assert check_floors(read_cdl(SET_CDL), plan, UNIT, {"SET_B": 1.68})["SET_B"] == pytest.approx(1.68)
    with pytest.raises(SizingError, match="SET_B reaches 4 gates, 1.68 um .* more than the 1.67 um limit"):
        check_floors(read_cdl(SET_CDL), plan, UNIT, {"SET_B": 1.67})


def test_set_path_sizing_keeps_the_set_pin():
    from uptide.sizing import RESET_DEVICES, gate_width, reset_path, size_path, with_widths
    cell = with_widths(read_cdl(SET_CDL), {"MN_MNS": 0.42})
    bounds = {device.name: 0.96 if device.kind == "n" else 1.24 for device in cell.devices}
    widths, _ = size_path(cell, reset_path, RESET_DEVICES, UNIT, bounds, pins={"SET_B": 2.0},
                          output="s_n", reset="SET_B", load_ff=23.4)
    assert gate_width(with_widths(cell, widths), "SET_B") <= 2.0 + 1e-9
    assert set(widths) == {"MP_SFS", "MP_MNS"}


def test_set_forces_q_high_in_every_clock_step():
    from uptide.sizing import forcing_table
    rows, overlaps = forcing_table(read_cdl(SET_CDL), "SET_B", asserted=1)
    assert {row.case for row in rows} >= {"CLK low", "CLK high", "CLK rising, clkn 0, clkp 0",
                                          "CLK falling, clkn 1, clkp 1"}
    for row in rows:
        assert "b1" not in row.levels
        assert (row.levels["Q"], row.levels["s_n"], row.levels["s"], row.levels["m_n"]) == (1, 0, 1, 1)
    low = next(row for row in rows if row.case == "CLK low")
    assert low.forcing["s"] == ("MP_SFS",) and low.forcing["m_n"] == ("MP_MNS",)
    middle = next(row for row in rows if row.case == "CLK rising, clkn 0, clkp 0")
    assert middle.forcing["s"] == middle.forcing["m_n"] == ("MP_MNS", "MP_SFS")
    # the master's own overlap at the falling edge, with dn = 1 against the feedback from m_n
    assert list(overlaps) == [("CLK falling, clkn 1, clkp 1", ("dn", "m", "mf_n"))]


def test_set_without_the_keeper_pull_up_loses_q():
    from uptide.sizing import forcing_table
    with pytest.raises(SizingError, match="Q is 0 with SET_B low, CLK low, stored 0, D 0"):
        forcing_table(read_cdl(CASES / "set_no_keeper_pullup.cdl"), "SET_B", asserted=1)


def test_set_cell_read_as_a_reset_fails():
    from uptide.sizing import forcing_table
    with pytest.raises(SizingError, match="Q is 1 with SET_B low"):
        forcing_table(read_cdl(SET_CDL), "SET_B")
