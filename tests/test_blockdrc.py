import shutil
from pathlib import Path

import klayout.db
import pytest

from uptide import blockdrc, kit
from uptide.blockdrc import (DrcError, Marker, Outcome, Table, collect, coverage, deck_tables,
                             inspect_gds, lyrdb_path, main, marker_lines, marker_rules, read_lyrdb,
                             read_pending, run_table, runner_python, split_extra)
from uptide.rules import read_layer_map

CASES = Path(__file__).parent / "cases" / "blockdrc"
TOP = "tiny"


def write_gds(path, shapes, top=TOP):
    """Metal1 boxes in um, as (layer, datatype, x1, y1, x2, y2)."""
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, datatype, *box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(klayout.db.DBox(*box))
    layout.write(str(path))
    return path


def table(name="metal1"):
    return Table(name, ("--table", name))


def ran(name, rules):
    return Outcome(table(name), ran=True, rules=rules)


def markers(count, cell=TOP):
    return [Marker(cell, [f"box: ({index},0;{index + 1},1)"]) for index in range(count)]


# RESULTS DATABASE

def test_clean_database_lists_rules_without_markers():
    database = read_lyrdb(CASES / "clean.lyrdb")
    assert database.top == TOP
    assert list(database.rules) == ["M1.a", "M1.b"]
    assert database.markers() == {}


def test_markers_of_two_rules():
    database = read_lyrdb(CASES / "markers.lyrdb")
    assert list(database.rules) == ["M1.a", "M1.b", "V1.a"]
    assert database.markers() == {"M1.b": 2, "V1.a": 1}
    first, second = database.rules["M1.b"]
    assert first.location() == (1.0, 0.0, 1.1, 1.0)
    assert second.describe(TOP) == "(2.500, 0.200)-(2.600, 0.800) um in cell leaf"
    assert database.rules["V1.a"][0].describe(TOP) == "(3.000, 3.000)-(3.200, 3.200) um"


def test_garbled_database_fails():
    with pytest.raises(DrcError, match="does not parse"):
        read_lyrdb(CASES / "garbled.lyrdb")


def test_marker_of_unlisted_rule_fails():
    with pytest.raises(DrcError, match="V2.a"):
        read_lyrdb(CASES / "unknown_rule.lyrdb")


def test_missing_database_fails(tmp_path):
    with pytest.raises(DrcError, match="not found"):
        read_lyrdb(tmp_path / "none.lyrdb")


def test_category_references():
    assert blockdrc.category_path("'M1.b'", "here") == ("M1.b",)
    assert blockdrc.category_path("group.'M1.b'", "here") == ("group", "M1.b")
    with pytest.raises(DrcError, match="garbled"):
        blockdrc.category_path("'M1.b", "here")


# ONE RUN OF RUN_DRC.PY

def place(folder, case, name="metal1"):
    folder.mkdir(exist_ok=True)
    shutil.copy(CASES / case, lyrdb_path(folder, "block.gds", TOP, table(name)))


def test_clean_run_passes(tmp_path):
    place(tmp_path, "clean.lyrdb")
    outcome = collect(table(), tmp_path, "block.gds", TOP, 0, "KLayout DRC Check Passed")
    assert outcome.failure == "" and outcome.markers() == {}


def test_run_with_markers_is_read(tmp_path):
    place(tmp_path, "markers.lyrdb")
    outcome = collect(table(), tmp_path, "block.gds", TOP, 1, "Violations were detected")
    assert outcome.failure == "" and outcome.markers() == {"M1.b": 2, "V1.a": 1}


def test_missing_database_of_a_run_fails(tmp_path):
    outcome = collect(table(), tmp_path, "block.gds", TOP, 0, "KLayout DRC Check Passed")
    assert outcome.ran and "not found" in outcome.failure


def test_garbled_database_of_a_run_fails(tmp_path):
    place(tmp_path, "garbled.lyrdb")
    outcome = collect(table(), tmp_path, "block.gds", TOP, 1, "Violations were detected")
    assert "does not parse" in outcome.failure


@pytest.mark.parametrize("case, returncode, output, failure", [
    ("clean.lyrdb", 1, "KLayout did not generate any result database", "without reporting violations"),
    ("markers.lyrdb", 1, "KLayout DRC Check Failed", "without reporting violations"),
    ("markers.lyrdb", 0, "KLayout DRC Check Passed", "holds 3 markers"),
    ("clean.lyrdb", 2, "usage: run_drc.py", "exited 2"),
    ("clean.lyrdb", -9, "", "exited -9"),
    ("markers.lyrdb", 1, "Traceback (most recent call last)\nViolations were detected", "reported an error"),
    ("clean.lyrdb", 0, "metal1 generated an exception", "reported an error"),
])
def test_run_that_did_not_finish_fails(tmp_path, case, returncode, output, failure):
    place(tmp_path, case)
    assert failure in collect(table(), tmp_path, "block.gds", TOP, returncode, output).failure


def test_database_of_another_top_cell_fails(tmp_path):
    shutil.copy(CASES / "clean.lyrdb", lyrdb_path(tmp_path, "block.gds", "other", table()))
    outcome = collect(table(), tmp_path, "block.gds", "other", 0, "KLayout DRC Check Passed")
    assert "not 'other'" in outcome.failure


def test_extra_rules_lose_forbidden_and_pin():
    outcomes = {
        "forbidden": ran("forbidden", {"forbidden.nodrc": []}),
        "pin": ran("pin", {"Pin.a": markers(1)}),
        "sg13g2_maximal": ran("sg13g2_maximal", {"forbidden.nodrc": [], "Pin.a": markers(1),
                                                 "NW.a": markers(2)}),
    }
    split_extra(outcomes)
    extra = outcomes["sg13g2_maximal"]
    assert extra.failure == "" and list(extra.rules) == ["NW.a"]


@pytest.mark.parametrize("extra_rules, failure", [
    ({"forbidden.nodrc": [], "NW.a": []}, "Pin.a of table pin is missing"),
    ({"forbidden.nodrc": [], "Pin.a": markers(2), "NW.a": []}, "other markers"),
    ({"forbidden.nodrc": [], "Pin.a": markers(1)}, "no rule left"),
])
def test_extra_rules_that_do_not_split_fail(extra_rules, failure):
    outcomes = {
        "forbidden": ran("forbidden", {"forbidden.nodrc": []}),
        "pin": ran("pin", {"Pin.a": markers(1)}),
        "sg13g2_maximal": ran("sg13g2_maximal", extra_rules),
    }
    split_extra(outcomes)
    assert failure in outcomes["sg13g2_maximal"].failure


def test_extra_rules_fail_when_pin_failed():
    outcomes = {
        "forbidden": ran("forbidden", {"forbidden.nodrc": []}),
        "pin": Outcome(table("pin"), ran=True, failure="database lists no rule"),
        "sg13g2_maximal": ran("sg13g2_maximal", {"forbidden.nodrc": [], "NW.a": []}),
    }
    split_extra(outcomes)
    assert "table pin" in outcomes["sg13g2_maximal"].failure


# PENDING ROWS

def test_pending_rows_are_read():
    assert read_pending(CASES / "pending_rows") == {
        "M1.b": "the two Metal1 edges of the test case stand 0.1 um apart",
        "V1.a": "the test case holds one Via1 of 0.2 um",
    }


def test_project_pending_list_reads():
    read_pending(Path(__file__).parent.parent / "signoff" / "pending")


@pytest.mark.parametrize("case, failure", [
    ("pending_no_reason", "has no reason"),
    ("pending_twice", "second row"),
    ("no_such_pending", "not found"),
])
def test_bad_pending_list_fails(case, failure):
    with pytest.raises(DrcError, match=failure):
        read_pending(CASES / case)


def test_marker_rule_with_row_passes():
    assert coverage({"M1.b": 2, "V1.a": 1}, {"M1.b": "reason", "V1.a": "reason"}) == []


def test_marker_rule_without_row_fails():
    problems = coverage({"M1.b": 2, "V1.a": 1}, {"M1.b": "reason"})
    assert problems == ["V1.a: 1 marker and no row plan:block_drc:V1.a in the pending list"]


def test_row_without_markers_fails():
    problems = coverage({"M1.b": 2}, {"M1.b": "reason", "M1.a": "reason"})
    assert problems == ["M1.a: row plan:block_drc:M1.a in the pending list, "
                        "but the rule has no markers in the tables that ran"]


def test_row_of_rule_at_zero_fails():
    assert len(coverage({"M1.b": 0}, {"M1.b": "reason"})) == 1


# MARKER LISTING

@pytest.mark.parametrize("first, second", [(3, 1), (1, 3)])
def test_rule_with_most_markers_comes_first(first, second):
    outcomes = [ran("metal1", {"M1.b": markers(first)}), ran("via1", {"V1.a": markers(second)})]
    found = marker_rules(outcomes)
    assert found[0][2] == max(first, second)
    assert [entry[0] for entry in found] == (["M1.b", "V1.a"] if first > second else ["V1.a", "M1.b"])


def test_locations_stop_at_the_limit():
    at_limit = marker_lines("M1.b", "metal1", markers(blockdrc.LOCATIONS), TOP)
    past_limit = marker_lines("M1.b", "metal1", markers(blockdrc.LOCATIONS + 1), TOP)
    assert len(at_limit) == 1 + blockdrc.LOCATIONS
    assert past_limit[1:-1] == at_limit[1:] and past_limit[-1].strip() == "and 1 more"


# RULE TABLES OF THE DECK

def fake_deck(root, orphans=True):
    decks = root / "rule_decks"
    tables = ["feol/5_5_activ", "beol/5_16_metal1", "beol/5_19_via1", "forbidden/3_2_forbidden",
              "pin/7_4_pin"]
    main_deck = ["# %include rule_decks/layers_def.drc"]
    for name in tables:
        (decks / name).parent.mkdir(parents=True, exist_ok=True)
        (decks / f"{name}.drc").write_text("")
        main_deck.append(f"# %include rule_decks/{name}.drc")
    (root / "run_drc.py").write_text("")
    (root / "ihp-sg13g2.drc").write_text("\n".join(main_deck) + "\n")
    for name in ("layers_def", "density", "antenna", "sg13g2_maximal"):
        (decks / f"{name}.drc").write_text("")
    if orphans:
        (decks / "nokit_extra.drc").write_text("")
        (decks / "beol" / "5_99_orphan.drc").write_text("")
    return root


def test_tables_come_from_the_deck_files(tmp_path):
    tables = {t.name: t for t in deck_tables(fake_deck(tmp_path))}
    assert sorted(tables) == ["activ", "antenna", "density", "forbidden", "metal1", "nokit_extra",
                              "orphan", "pin", "sg13g2_maximal", "via1"]
    assert tables["activ"].options == ("--table", "activ") and not tables["activ"].reason
    assert tables["antenna"].options == ("--antenna_only",)
    assert "--disable_extra_rules" not in tables["sg13g2_maximal"].options
    assert tables["orphan"].reason == "ihp-sg13g2.drc does not include it"
    assert tables["nokit_extra"].reason == "run_drc.py has no option that runs this deck"


def test_missing_deck_fails(tmp_path):
    fake_deck(tmp_path)
    (tmp_path / "ihp-sg13g2.drc").unlink()
    with pytest.raises(DrcError, match="ihp-sg13g2.drc not found"):
        deck_tables(tmp_path)


def test_kit_deck_has_all_its_tables():
    tables = {t.name: t for t in deck_tables(kit.klayout_tech() / "drc")}
    assert {"metal1", "density", "antenna", "sg13g2_maximal", "forbidden", "pin", "offgrid"} <= set(tables)
    assert "layers_def" not in tables
    assert all(not t.reason for t in tables.values())


# WHOLE CHECK ON A FAKE DECK

FAKE_RULES = {
    "activ": {"Act.a": []},
    "metal1": {"M1.a": [], "M1.b": markers(2)},
    "via1": {"V1.a": markers(1)},
    "forbidden": {"forbidden.nodrc": []},
    "pin": {"Pin.a": []},
    "sg13g2_maximal": {"forbidden.nodrc": [], "Pin.a": [], "NW.a": []},
    "density": {"M2.j": []},
    "antenna": {"Ant.a": []},
}


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    layer_map = kit.layer_map()
    fake_deck(tmp_path / "tech" / "drc", orphans=False)
    monkeypatch.setattr(kit, "klayout_tech", lambda *args: tmp_path / "tech")
    monkeypatch.setattr(kit, "layer_map", lambda *args: layer_map)
    monkeypatch.setattr(blockdrc, "run_table", lambda table, *args: Outcome(
        table, ran=True, rules=dict(FAKE_RULES[table.name])))
    return tmp_path / "tech" / "drc"


def test_check_passes_when_every_marker_rule_has_its_row(tmp_path, fake_kit, capsys):
    gds = write_gds(tmp_path / "tiny.gds", [(8, 0, 0, 0, 1, 1)])
    assert main(arguments(tmp_path, gds)) == 0
    report = (tmp_path / "report.md").read_text()
    assert "python -m uptide.blockdrc" in report.splitlines()[0]
    assert "| metal1 | yes | 2 | 2 | |" in report
    assert "| sg13g2_maximal | yes | 1 | 0 | |" in report
    assert "| M1.b | metal1 | 2 |  | plan:block_drc:M1.b the two Metal1" in report
    assert "The check passes" in report


def test_check_fails_without_rows(tmp_path, fake_kit, capsys):
    gds = write_gds(tmp_path / "tiny.gds", [(8, 0, 0, 0, 1, 1)])
    assert main(arguments(tmp_path, gds, CASES / "pending_none")) == 1
    assert "- M1.b: 2 markers and no row" in (tmp_path / "report.md").read_text()


def test_table_not_run_fails_and_is_listed(tmp_path, fake_kit, capsys):
    (fake_kit / "rule_decks" / "beol" / "5_99_orphan.drc").write_text("")
    gds = write_gds(tmp_path / "tiny.gds", [(8, 0, 0, 0, 1, 1)])
    assert main(arguments(tmp_path, gds)) == 1
    report = (tmp_path / "report.md").read_text()
    assert "| orphan | no | | | ihp-sg13g2.drc does not include it |" in report
    assert "- table orphan was not run" in report


def test_failed_table_fails_and_is_listed(tmp_path, fake_kit, monkeypatch, capsys):
    monkeypatch.setattr(blockdrc, "run_table", lambda table, *args: Outcome(
        table, ran=True, rules=dict(FAKE_RULES[table.name]),
        failure="results database not found" if table.name == "via1" else ""))
    gds = write_gds(tmp_path / "tiny.gds", [(8, 0, 0, 0, 1, 1)])
    assert main(arguments(tmp_path, gds)) == 1
    report = (tmp_path / "report.md").read_text()
    assert "| via1 | failed | | | results database not found |" in report
    assert "V1.a: row plan:block_drc:V1.a" in report  # its markers are not counted


def test_report_is_the_same_on_a_second_run(tmp_path, fake_kit, capsys):
    gds = write_gds(tmp_path / "tiny.gds", [(8, 0, 0, 0, 1, 1)])
    main(arguments(tmp_path, gds))
    first = (tmp_path / "report.md").read_text()
    main(arguments(tmp_path, gds))
    assert (tmp_path / "report.md").read_text() == first


# GDS AND COMMAND LINE

def test_top_cell_not_in_gds_fails(tmp_path):
    gds = write_gds(tmp_path / "tiny.gds", [(8, 0, 0, 0, 1, 1)])
    with pytest.raises(DrcError, match="is not in"):
        inspect_gds(gds, "other", read_layer_map(kit.layer_map()))


def test_pins_at_unread_datatype_fail(tmp_path):
    gds = write_gds(tmp_path / "tiny.gds", [(8, 0, 0, 0, 1, 1), (8, 16, 0, 0, 1, 1)])
    with pytest.raises(DrcError, match="8/16"):
        inspect_gds(gds, TOP, read_layer_map(kit.layer_map()))


def test_pins_at_kit_datatype_are_counted(tmp_path):
    gds = write_gds(tmp_path / "tiny.gds", [(8, 0, 0, 0, 1, 1), (8, 2, 0, 0, 1, 1)])
    assert inspect_gds(gds, TOP, read_layer_map(kit.layer_map())) == {"8/2": 1}


def arguments(tmp_path, gds, pending=CASES / "pending_rows"):
    return ["--gds", str(gds), "--top", TOP, "--run", str(tmp_path / "run"),
            "--report", str(tmp_path / "report.md"), "--pending", str(pending)]


def test_missing_pending_list_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "tiny.gds", [(8, 0, 0, 0, 1, 1)])
    assert main(arguments(tmp_path, gds, tmp_path / "pending")) == 1
    assert "pending list" in capsys.readouterr().out
    assert not (tmp_path / "report.md").exists()


def test_missing_gds_fails(tmp_path, capsys):
    assert main(arguments(tmp_path, tmp_path / "none.gds")) == 1
    assert "not found" in capsys.readouterr().out


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    gds = write_gds(tmp_path / "tiny.gds", [(8, 0, 0, 0, 1, 1)])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert main(arguments(tmp_path, gds)) == 1
    assert "not found" in capsys.readouterr().out


# REAL RUN OF ONE TABLE

def test_real_metal1_table_on_tiny_gds(tmp_path):
    gds = write_gds(tmp_path / "tiny.gds", [(8, 0, 0, 0, 1, 1), (8, 0, 1.1, 0, 2.1, 1)])
    deck = kit.klayout_tech() / "drc"
    metal1 = next(t for t in deck_tables(deck) if t.name == "metal1")
    outcome = run_table(metal1, runner_python(), deck / "run_drc.py", gds, TOP, tmp_path / "run")
    assert outcome.failure == ""
    assert outcome.markers() == {"M1.b": 1}
    assert outcome.rules["M1.b"][0].location() == pytest.approx((1.0, 0.0, 1.1, 1.0))


def test_marker_text_is_listed():
    density = Marker(TOP, ["polygon: (0,0;0,150;150,150;150,0)", "text: 'Global Density Violation'",
                           "text: 'ratio_percent     : 11.833'", "text: 'limit_percent     : 35.000 (min)'"])
    found = marker_rules([ran("density", {"AFil.g": [density]})])
    assert found == [("AFil.g", "density", 1, "Global Density Violation; ratio_percent : 11.833; limit_percent : 35.000 (min)")]
    assert marker_rules([ran("metal1", {"M1.b": markers(1)})])[0][3] == ""
