from pathlib import Path

import pytest

from uptide.netlist import Device, read_cdl
from uptide.placer import Column, PlacementError, _sequence_cost, order_group, place
from uptide.rules import kit_rules

CASES = Path(__file__).parent / "cases" / "placer"
STAGGER = [("MP1", "MN1"), ("MP2", None), ("MP3", "MN3")]


def n_device(name, drain, source):
    return Device(name, "n", drain, "g" + name, source, "VSS", 420, 130)


def p_device(name, drain, source):
    return Device(name, "p", drain, "g" + name, source, "VDD", 420, 130)


def names(columns):
    return [column.label() for column in columns]


@pytest.fixture(scope="module")
def stagger():
    return read_cdl(CASES / "stagger.cdl")


# ORDERING

def test_order_group_takes_an_order_with_fewer_breaks():
    recipe = [Column(n=n_device("N1", "a", "VSS")), Column(n=n_device("N2", "c", "b")),
              Column(n=n_device("N3", "b", "VSS"))]
    assert _sequence_cost(recipe)[0] == 1

    ordered = order_group(recipe)
    assert _sequence_cost(ordered)[0] == 0
    assert names(ordered) == ["N1", "N3", "N2"]


def test_order_group_keeps_the_recipe_order_on_a_tie():
    recipe = [Column(n=n_device("N1", "a", "VSS")), Column(n=n_device("N2", "c", "b"))]
    assert _sequence_cost(recipe)[0] == _sequence_cost(recipe[::-1])[0] == 1
    assert names(order_group(recipe)) == ["N1", "N2"]


def test_sequence_cost_counts_breaks_per_row_and_orients_for_sharing():
    columns = [
        Column(p=p_device("P1", "x", "VDD"), n=n_device("N1", "a", "VSS")),
        Column(p=p_device("P2", "x", "y"), n=n_device("N2", "b", "VSS")),
        Column(p=p_device("P3", "q", "VDD"), n=n_device("N3", "c", "e")),
    ]
    cost, flips = _sequence_cost(columns)
    assert cost == 2  # one break in each row

    # P1 ends on its drain x, where P2 starts once flipped; N1 flipped ends on VSS, where N2 starts
    assert flips[0] == (False, True)
    assert flips[1] == (True, False)


# DEVICE CHECKS

def test_column_placed_twice_fails(stagger):
    with pytest.raises(PlacementError, match="device MP1 is placed 2 times"):
        place(stagger, [STAGGER + [("MP1", None)]], kit_rules(), reorder=False)


def test_missing_device_fails(stagger):
    with pytest.raises(PlacementError, match="device MP2 is placed 0 times"):
        place(stagger, [[STAGGER[0], STAGGER[2]]], kit_rules(), reorder=False)


def test_p_device_in_the_n_row_fails(stagger):
    with pytest.raises(PlacementError, match="column None/MP2: the P row takes P devices"):
        place(stagger, [[STAGGER[0], (None, "MP2"), STAGGER[2]]], kit_rules(), reorder=False)


# STAGGER

def test_stagger_runs_the_other_row_on_under_an_empty_column(stagger):
    placement = place(stagger, [STAGGER], kit_rules(), reorder=False)
    assert placement.breaks == 0
    assert _sequence_cost(placement.columns)[0] == 0

    lone = placement.columns[1]
    assert lone.label() == "MP2" and lone.n is None
    under = [region for region in placement.diffusions if region.row == "n" and region.x0 < lone.x < region.x1]
    assert len(under) == 1
    assert (under[0].net, under[0].left.name, under[0].right.name) == ("VSS", "MN1", "MN3")
