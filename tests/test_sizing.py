import math
from pathlib import Path

import pytest

from uptide.netlist import read_cdl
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
