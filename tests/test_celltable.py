from dataclasses import replace
from pathlib import Path

import pytest

from uptide import cells
from uptide.cells import table
from uptide.cells.table import CellTableError, check, row, rows

CASES = Path(__file__).parent / "cases" / "celltable"
DFE = row("uptide_dfe_1")


def fails(cell, *words):
    with pytest.raises(CellTableError) as error:
        check(cell, CASES)
    for word in (f"cell table, {cell.name}:", *words):
        assert word in str(error.value)


def test_table_passes():
    assert rows() == table.TABLE
    assert cells.CELLS == ["uptide_dfe_1", "uptide_dfre_1", "uptide_dfs_1"]
    assert (DFE.signals, DFE.data, DFE.selects) == (("CLK", "D", "DE", "Q"), ("D", "DE"), ("DE",))


def test_port_missing_from_cdl_fails():
    fails(replace(DFE, name="uptide_missing_1"), "port DE is missing from uptide_missing_1.cdl")


def test_port_order_other_than_cdl_fails():
    fails(replace(DFE, name="uptide_reordered_1"),
          "ports CLK D DE Q VDD VSS are not in the order of uptide_reordered_1.cdl "
          "(CLK DE D Q VDD VSS)")


@pytest.mark.parametrize("name, words", [
    ("uptide_garbled_1", "uptide_garbled_1.cdl:4: a MOS device needs four nets and a model"),
    ("uptide_absent_1", "uptide_absent_1.cdl: not found"),
])
def test_garbled_or_missing_cdl_fails(name, words):
    fails(replace(DFE, name=name), words)


@pytest.mark.parametrize("function, words", [
    ("DE ? DX : IQ", "names the unknown pin DX"),
    ("DE ? D : Q", "names the output Q"),
    ("DE ? D : CLK", "names the clock CLK"),
    ("D", "pin DE is not read by the next-state function"),
    ("DE ? D", "function \"DE ? D\": expected ':'"),
    ("DE D + IQ", "uses an operator other than"),
])
def test_wrong_next_state_fails(function, words):
    fails(replace(DFE, next_state=function), words)


def test_name_listed_twice_fails():
    with pytest.raises(CellTableError, match="cell table: uptide_dfe_1 is listed twice"):
        rows((DFE, row("uptide_dfre_1"), DFE))


@pytest.mark.parametrize("followed", ["uptide_dfe_2", "nokit_dfe_1"])
def test_following_a_cell_that_is_no_other_cell_fails(followed):
    changed = replace(row("uptide_dfe_2"), follows=followed)
    others = tuple(changed if cell.name == "uptide_dfe_2" else cell for cell in table.TABLE)
    with pytest.raises(CellTableError, match=f"uptide_dfe_2: it follows {followed}, which is no other cell"):
        rows(others)


def test_every_followed_cell_is_a_central_cell():
    central = {cell.name for cell in table.TABLE if cell.release == "first, central"}
    assert {cell.follows for cell in table.TABLE if cell.follows} <= central
