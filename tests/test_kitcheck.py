from pathlib import Path

import pytest

from uptide.cells import table
from uptide.kit import KitError, stdcell_libs
from uptide.kitcheck import (LibertyError, Function, compare, main, planned_flop,
                             read_kit, same_function, same_table)

CASES = Path(__file__).parent / "cases" / "kitcheck"


@pytest.fixture(scope="module")
def kit():
    return read_kit(stdcell_libs())


def kit_flop(kit, name):
    return next(f for f in kit.flops if f.name == name)


def row(rows, name):
    return next(r for r in rows if r.flop.name == name)


# REAL KIT

def test_kit_cell_found_at_its_own_drive(kit):
    flop = kit_flop(kit, "sg13g2_dfrbpq_1")
    assert "sg13g2_dfrbpq_1" in [k.name for k in same_function(flop, kit.flops, drive=1)]
    assert same_function(flop, kit.flops, drive=4) == []
    assert "sg13g2_dfrbpq_2" in [k.name for k in same_function(flop, kit.flops, drive=2)]


def test_kit_signatures(kit):
    flop = kit_flop(kit, "sg13g2_dfrbpq_1")
    assert (flop.edge(), flop.asynchronous(), flop.scan_in) == ("CLK rising", "RESET_B low clears", None)
    scan = kit_flop(kit, "sg13g2_sdfrbpq_1")
    assert (scan.scan_in, scan.scan_enable) == ("SCD", "SCE")
    both = kit_flop(kit, "sg13g2_sdfbbp_1")
    assert both.asynchronous() == "RESET_B low clears, SET_B low sets, set wins"
    assert both.dont_use


def test_kit_has_no_uptide_cell(kit):
    rows = compare(kit.flops)
    assert [r.flop.name for r in rows] == [cell.name for cell in table.rows()]
    assert len(rows) == 13
    assert all(r.same_drive == [] for r in rows)
    dfr_4 = row(rows, "uptide_dfr_4")
    assert "sg13g2_dfrbpq_2" in [k.name for k in dfr_4.other_drive]


def test_kit_run_passes_and_writes_table(tmp_path, capsys):
    doc = tmp_path / "kit_coverage.md"
    assert main(["--doc", str(doc)]) == 0
    text = doc.read_text()
    first = text.splitlines()[0]
    assert "python -m uptide.kitcheck" in first and "Do not edit" in first
    for cell in table.rows():
        assert f"| {cell.name} |" in text
    assert "| sg13g2_sdfbbp_1 | 1 |" in text
    assert "- uptide_sdfs_1 is sg13g2_sdfbbp_1 with RESET_B high." in text
    assert "in kit as" not in text


def test_check_holds_committed_doc_equal():
    assert main(["--check"]) == 0


def test_check_fails_on_changed_or_missing_doc(tmp_path, capsys):
    doc = tmp_path / "kit_coverage.md"
    assert main(["--doc", str(doc)]) == 0
    doc.write_text(doc.read_text().replace("not in kit", "not in kit.", 1))
    assert main(["--check", "--doc", str(doc)]) == 1
    assert "differs" in capsys.readouterr().err
    assert main(["--check", "--doc", str(tmp_path / "absent.md")]) == 1


def test_unknown_kit_fails(capsys):
    with pytest.raises(KitError):
        stdcell_libs("nokit")
    assert main(["--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


# CASES WE WROTE

def test_dfe_function_at_drive_1_fails(tmp_path, capsys):
    doc = tmp_path / "kit_coverage.md"
    assert main(["--lib", str(CASES / "dfe_drive1.lib"), "--doc", str(doc)]) == 1
    error = capsys.readouterr().err
    assert "uptide_dfe_1 duplicates kit cell mock_edfp_1" in error
    assert not doc.exists()


def test_dfe_function_at_drive_2_is_not_dfe_1(capsys):
    rows = compare(read_kit([CASES / "dfe_drive2.lib"]).flops)
    assert row(rows, "uptide_dfe_1").same_drive == []
    assert [k.name for k in row(rows, "uptide_dfe_1").other_drive] == ["mock_edfp_2"]

    # the plan has a dfe at drive 2, which the same cell does duplicate
    assert main(["--lib", str(CASES / "dfe_drive2.lib"), "--check"]) == 1
    error = capsys.readouterr().err
    assert "uptide_dfe_2 duplicates kit cell mock_edfp_2" in error
    assert "uptide_dfe_1 duplicates" not in error


def test_dfe_function_at_unplanned_drive_passes(tmp_path, capsys):
    doc = tmp_path / "kit_coverage.md"
    assert main(["--lib", str(CASES / "dfe_drive8.lib"), "--doc", str(doc)]) == 0
    assert "| uptide_dfe_1 | `DE ? D : IQ` | none | 1 | first, central | mock_edfp_8 |" in doc.read_text()


def test_scan_function_paired_by_role_fails(capsys):
    assert main(["--lib", str(CASES / "scan_drive1.lib"), "--check"]) == 1
    assert "uptide_sdfe_1 duplicates kit cell mock_sedfp_1" in capsys.readouterr().err


def test_near_misses_pass(tmp_path, capsys):
    # falling edge, swapped mux, inverted output only, active-high clear,
    # set wins, scan mux without test_cell, scan roles swapped
    kit = read_kit([CASES / "nearmiss.lib"])
    assert len(kit.flops) == 7
    assert all(r.same_drive == [] for r in compare(kit.flops))
    assert main(["--lib", str(CASES / "nearmiss.lib"), "--doc", str(tmp_path / "doc.md")]) == 0


@pytest.mark.parametrize("order, nearest", [("near_first", "mock_a_1"), ("far_first", "mock_b_1")])
def test_fewest_ties_listed_in_either_order(order, nearest):
    rows = compare(read_kit([CASES / f"{order}.lib"]).flops)
    related = row(rows, "uptide_dfs_1").related
    assert [(r.kit.name, r.kit_ties, r.our_ties) for r in related] == [
        (nearest, (("RESET_B", 1),), ())]


# GARBLED INPUT

@pytest.mark.parametrize("name, line, words", [
    ("garbled", 15, "cannot parse attribute next_state"),
    ("unclosed", 10, "'}' is missing"),
    ("extra_brace", 8, "closes no group"),
    ("bad_function", 15, "D &"),
    ("unterminated", 5, "unterminated string"),
    ("stray_pin", 10, "not an input pin"),
])
def test_garbled_liberty_names_file_and_line(name, line, words, capsys):
    path = CASES / f"{name}.lib"
    with pytest.raises(LibertyError) as error:
        read_kit([path])
    assert f"{path}:{line}:" in str(error.value)
    assert words in str(error.value)
    assert main(["--lib", str(path), "--check"]) == 2
    assert f"{path}:{line}:" in capsys.readouterr().err


def test_missing_liberty_fails(tmp_path, capsys):
    path = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match="absent.lib"):
        read_kit([path])
    assert main(["--lib", str(path), "--check"]) == 2


@pytest.mark.parametrize("first, second", [("corner_a", "corner_b"), ("corner_b", "corner_a")])
def test_corners_that_disagree_fail(first, second):
    with pytest.raises(LibertyError, match=f"{second}.lib:2: mock_dfrp_1 .*{first}.lib"):
        read_kit([CASES / f"{first}.lib", CASES / f"{second}.lib"])


# TRUTH TABLES

def test_spellings_of_one_next_state_compare_equal():
    assert same_table("(D&DE)|(IQ&!DE)", "DE?D:IQ")
    assert same_table("(E D) + (IQ E')", "E ? D : IQ")
    assert same_table("(SCE*SCD)+(!SCE*D)", "SCE ? SCD : D")


def test_swapped_mux_compares_unequal():
    assert not same_table("DE ? IQ : D", "DE ? D : IQ")
    assert not same_table("(D&DE)|(IQ&!DE)", "(IQ&DE)|(D&!DE)")


def test_operator_precedence():
    assert same_table("A B^C", "A&(B^C)")
    assert not same_table("A B^C", "(A&B)^C")
    assert same_table("A+B C", "A|(B&C)")
    assert same_table("!A'", "A")


@pytest.mark.parametrize("text", ["D &", "D E)", "(D", "D ? E", "D $ E", ""])
def test_garbled_function_fails(text):
    with pytest.raises(LibertyError):
        Function(text)


def test_planned_cells_have_their_drive():
    drives = {cell.name: planned_flop(cell).drive for cell in table.rows()}
    assert drives["uptide_dfr_4"] == 4 and drives["uptide_dfe_2"] == 2 and drives["uptide_sdfs_1"] == 1
