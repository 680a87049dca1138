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
