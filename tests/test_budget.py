import io
import json
import shutil
from pathlib import Path

import pytest

from uptide import budget
from uptide.budget import (BudgetError, Inputs, core_cells, main, pending_row, project, read_configuration,
                           read_report, read_runs, read_stages, verdict, write)

CASES = Path(__file__).parent / "cases" / "budget"
FIXTURES = Path(__file__).parent / "fixtures" / "budget"
DRAWN = ("uptide_dfe_1", "uptide_dfre_1", "uptide_dfs_1")

# Fixed runs and searches a corner of the nine core cells, as the plan's table gives them
COUNTS = {"uptide_dfe_1": (57, 114), "uptide_dfre_1": (106, 141), "uptide_dfs_1": (106, 69),
          "uptide_sdfre_1": (106, 249), "uptide_dfe_2": (57, 114), "uptide_dfre_2": (106, 141),
          "uptide_dfse_1": (106, 141), "uptide_sdfe_1": (57, 222), "uptide_dfr_4": (106, 69)}
CORES = {"uptide_dfe_1": "uptide_dfe_1", "uptide_dfre_1": "uptide_dfre_1", "uptide_dfs_1": "uptide_dfs_1",
         "uptide_sdfre_1": "uptide_dfre_1", "uptide_dfe_2": "uptide_dfe_1", "uptide_dfre_2": "uptide_dfre_1",
         "uptide_dfse_1": "uptide_dfs_1", "uptide_sdfe_1": "uptide_dfe_1", "uptide_dfr_4": "uptide_dfre_1"}


def count(row):
    return COUNTS[row.name]


def inputs(stages=CASES / "stages.tsv", runs=CASES / "runs.csv", report=CASES / "report.json",
           configuration=CASES / "uptide.toml"):
    return Inputs(budget.load(read_stages, stages), budget.load(read_runs, runs), budget.load(read_report, report),
                  budget.load(read_configuration, configuration, CASES), DRAWN, tuple(core_cells()), count)


def printed(text, start):
    """The fields after `start` on the last printed line that begins with it."""
    found = [line[len(start):].split() for line in text.splitlines() if line.startswith(start + " ")]
    assert found, start
    return found[-1]


def parts_by_name(found):
    return {part.name: part for part in project(found)[0]}


def run(pending="pending_without_row", **paths):
    arguments = {"stages": CASES / "stages.tsv", "runs": CASES / "runs.csv", "report": CASES / "report.json",
                 "config": CASES / "uptide.toml", "pending": CASES / pending}
    arguments.update(paths)
    return main([item for key, value in arguments.items() for item in (f"--{key}", str(value))])


@pytest.fixture(autouse=True)
def case_inputs(monkeypatch):
    """main reads the case configuration's include from the case folder, and counts with COUNTS."""
    monkeypatch.setattr(budget, "ROOT", CASES)
    monkeypatch.setattr(budget, "planned", count)
    monkeypatch.setattr(budget, "CELLS", list(DRAWN))


# HAND-WORKED PROJECTION

def test_hand_worked_projection():
    # stages.tsv, CPU as user + sys
    install, tests, checks = 12.0 + 18.0, 150.0, 2.0 + 1.0
    block_flow, block_drc, pin_access, signoff = 240.0, 120.0, 90.0, 600.0

    # report.json seconds, 400 in all; uptide.toml has 5 benches, 1 of them side_by_side_*
    per_second = signoff / 400.0
    library = (0 + 40 + 39 + 10 + 1 + 0) * per_second
    faults = 28 * per_second
    spec = 100 * per_second
    kit_reference = spec / 5
    per_cell = ((20 + 5 + 5 + 1 + 1 + 50 + 100) * per_second + spec - kit_reference) / 3 * 9

    # runs.csv over both corners: transients in searches over searches, and CPU over transients
    rates = {"uptide_dfe_1": (800 / 200, 600 / 1000), "uptide_dfre_1": (600 / 200, 400 / 1000),
             "uptide_dfs_1": (500 / 100, 120 / 600)}
    characterisation = 2 * sum((fixed + searches * rates[CORES[name]][0]) * rates[CORES[name]][1]
                               for name, (fixed, searches) in COUNTS.items())
    assert characterisation == pytest.approx(4649.2)

    wanted = {
        "install, gds, lef, extract": (install, install),
        "tests": (tests, tests),
        "kit check, path through D": (checks, checks),
        "block flow": (block_flow, block_flow / 2),
        "block DRC, sign-off block and library checks": (block_drc + library, (block_drc + library) / 2),
        "kit reference flops": (kit_reference, kit_reference / 2),
        "planted faults": (faults, faults / 2),
        "characterisation": (characterisation, characterisation / 2),
        "pin access": (pin_access / 3 * 9, pin_access / 3 * 9),
        "sign-off, per cell": (per_cell, per_cell / 2),
    }
    found = parts_by_name(inputs())
    assert list(found) == list(wanted)
    for name, (cpu, two_cores) in wanted.items():
        assert found[name].error is None, name
        assert found[name].cpu == pytest.approx(cpu), name
        assert found[name].two_cores == pytest.approx(two_cores), name
    total = sum(two_cores for _, two_cores in wanted.values()) / 60
    assert total == pytest.approx(3650.6 / 60)
    assert sum(part.minutes for part in found.values()) == pytest.approx(total)


def test_hand_worked_projection_prints_each_part_and_the_total():
    found = inputs()
    parts, projected = project(found)
    out = io.StringIO()
    assert not write(found, parts, projected, None, out)
    text = out.getvalue()
    assert "characterisation of the 9 core cells at 2 corners" in text
    assert printed(text, "uptide_sdfe_1")[:6] == ["uptide_dfe_1", "57", "222", "4.00", "0.600", "1,134.0"]
    assert printed(text, "pin access")[:4] == ["270.0", "whole", "4.5", "2.5"]
    assert printed(text, "total") == ["6,848.2", "60.8", "58", "limit", "60", "min"]
    assert "budget: fail: 60.8 min is over the limit of 60 min, and signoff/pending has no row plan:budget:ci" \
        in text


def test_cost_of_each_drawn_cell():
    rows = {row[0]: row[1:] for row in budget.cell_costs(inputs())}
    assert rows["uptide_dfe_1"] == pytest.approx((600.0, 100.0, 4.0, 0.6, 30.0, 393 / 3))
    assert rows["uptide_dfs_1"] == pytest.approx((120.0, 50.0, 5.0, 0.2, 30.0, 393 / 3))


# LIMIT AND PENDING ROW

def stages_with_tests(tmp_path, cpu):
    """The case's stages with the tests stage at this CPU; the rest take 3500.6 s on 2 cores."""
    text = (CASES / "stages.tsv").read_text().replace("tests\tserial\tpassed\t150.0", f"tests\tserial\tpassed\t{cpu}")
    path = tmp_path / "stages.tsv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("cpu, pending, passes", [
    (100.4, "pending_without_row", False),  # 60.02 min
    (100.4, "pending_with_row", True),
    (98.4, "pending_without_row", True),  # 59.98 min
    (98.4, "pending_with_row", False),
])
def test_just_over_and_just_under_the_limit(tmp_path, capsys, cpu, pending, passes):
    assert run(pending, stages=stages_with_tests(tmp_path, cpu)) == (0 if passes else 1)
    assert f"60.0 min is {'over' if cpu > 100 else 'within'} the limit" in capsys.readouterr().out


def test_verdict_at_the_limit_and_either_side():
    assert verdict(60.0, None)[0]
    assert not verdict(60.0, "reason")[0]
    assert not verdict(60.001, None)[0]
    assert verdict(60.001, "reason")[0]
    assert verdict(59.999, None)[0]
    assert not verdict(59.999, "reason")[0]


def test_pending_row_is_found_by_its_exact_key():
    assert pending_row(CASES / "pending_without_row") is None
    assert pending_row(CASES / "pending_with_row") == "the projection of the test case is over 60 min"


@pytest.mark.parametrize("name, message", [
    ("pending_twice", "stands twice"),
    ("pending_no_reason", "has no reason"),
    ("no_such_pending", "not found"),
])
def test_bad_pending_list_fails(name, message):
    with pytest.raises(BudgetError, match=message):
        pending_row(CASES / name)


def test_unreadable_pending_list_fails_the_stage(tmp_path, capsys):
    assert run("pending_twice", stages=stages_with_tests(tmp_path, 98.4)) == 1
    assert "budget: fail:" in capsys.readouterr().out


# RUNS.CSV

def test_runs_are_summed_over_the_corners():
    cells, corners = read_runs(CASES / "runs.csv")
    assert corners == ["slow_1p08V_125C", "typ_1p20V_25C"]
    assert cells["uptide_dfe_1"].runs_per_search == pytest.approx(4.0)
    assert cells["uptide_dfe_1"].cpu_per_transient == pytest.approx(0.6)
    assert cells["uptide_dfre_1"].fixed == pytest.approx(200.0)


def test_runs_csv_with_a_missing_column_fails(capsys):
    with pytest.raises(BudgetError, match="no column search_transients"):
        read_runs(CASES / "runs_missing_column.csv")
    assert run(runs=CASES / "runs_missing_column.csv") == 1
    out = capsys.readouterr().out
    assert printed(out, "characterisation")[:7] == ["-", "-", "-", "22", "cannot", "be", "read:"]
    assert "no projection" in out


def test_runs_csv_with_a_garbled_number_fails(capsys):
    with pytest.raises(BudgetError, match="runs_garbled.csv:5, cpu_s: '25O.0' is no number"):
        read_runs(CASES / "runs_garbled.csv")
    assert run(runs=CASES / "runs_garbled.csv") == 1
    assert "cannot be read: " in capsys.readouterr().out


@pytest.mark.parametrize("old, new, message", [
    ("400.0,0.667", "nan,0.667", "'nan' is no number"),
    ("400.0,0.667", "-400.0,0.667", "is no number"),
    ("400.0,0.667", ",0.667", "'' is no number"),
    ("uptide_dfs_1,slow_1p08V_125C,300,50,250,5.00,60.0,0.200\n", "", "uptide_dfs_1 has no row at slow"),
    ("uptide_dfs_1,slow_1p08V_125C", "uptide_dfs_1,typ_1p20V_25C", "uptide_dfs_1 at typ_1p20V_25C is listed twice"),
    ("400,100,300,3.00", "400,100,500,5.00", "more transients in searches"),
    ("400,100,300,3.00,200.0,0.500", "400,100,300,3.00,200.0", "does not have the header's 8 fields"),
])
def test_bad_runs_csv_fails(tmp_path, old, new, message):
    text = (CASES / "runs.csv").read_text()
    assert old in text
    path = tmp_path / "runs.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(BudgetError, match=message):
        read_runs(path)


def test_missing_or_empty_runs_csv_fails(tmp_path):
    with pytest.raises(BudgetError, match="not found"):
        read_runs(tmp_path / "runs.csv")
    (tmp_path / "runs.csv").write_text((CASES / "runs.csv").read_text().splitlines()[0] + "\n")
    with pytest.raises(BudgetError, match="no rows"):
        read_runs(tmp_path / "runs.csv")


def test_cell_whose_followed_cell_was_not_characterised_fails(tmp_path):
    text = "".join(line for line in (CASES / "runs.csv").read_text().splitlines(keepends=True)
                   if not line.startswith("uptide_dfs_1"))
    (tmp_path / "runs.csv").write_text(text)
    found = parts_by_name(inputs(runs=tmp_path / "runs.csv"))
    assert found["characterisation"].error == "runs.csv: uptide_dfs_1 was not characterised in this run"
    measured, _ = read_runs(tmp_path / "runs.csv")
    with pytest.raises(BudgetError, match="neither uptide_dfse_1 nor uptide_dfs_1, which it follows, was characterised"):
        budget.source(budget.celltable.row("uptide_dfse_1"), measured)


def test_cell_the_characteriser_cannot_count_fails_that_part():
    def uncounted(row):
        raise budget.CharacterisationError(f"{row.name}: no count for the table nokit_table")

    found = inputs()
    found.count = uncounted
    part = parts_by_name(found)["characterisation"]
    assert part.error == "uptide_dfe_1: no count for the table nokit_table"
    assert part.cpu is None


def test_row_order_in_runs_csv_does_not_matter(tmp_path):
    header, *rows = (CASES / "runs.csv").read_text().splitlines(keepends=True)
    (tmp_path / "runs.csv").write_text(header + "".join(reversed(rows)))
    forward = parts_by_name(inputs())["characterisation"].cpu
    assert parts_by_name(inputs(runs=tmp_path / "runs.csv"))["characterisation"].cpu == pytest.approx(forward)


@pytest.mark.parametrize("first, second", [("uptide_dfe_1", "uptide_dfs_1"), ("uptide_dfs_1", "uptide_dfe_1")])
def test_each_cell_takes_the_figures_of_the_cell_it_follows_in_either_order(tmp_path, first, second):
    # the two measured cells swap their rows, so every cell that takes their figures swaps its r and t
    text = (CASES / "runs.csv").read_text()
    swapped = text.replace(first, "placeholder").replace(second, first).replace("placeholder", second)
    (tmp_path / "runs.csv").write_text(swapped)
    rates = {"uptide_dfe_1": (4.0, 0.6), "uptide_dfre_1": (3.0, 0.4), "uptide_dfs_1": (5.0, 0.2)}
    rates[first], rates[second] = rates[second], rates[first]
    _, projected = project(inputs(runs=tmp_path / "runs.csv"))
    for cell in projected:
        assert cell.source == CORES[cell.cell]
        assert (cell.runs_per_search, cell.cpu_per_transient) == pytest.approx(rates[CORES[cell.cell]])


@pytest.mark.parametrize("typical, slow", [((400, 300, 200.0), (600, 500, 400.0)),
                                           ((600, 500, 400.0), (400, 300, 200.0))])
def test_unequal_corners_pool_in_either_order(tmp_path, typical, slow):
    lines = (CASES / "runs.csv").read_text().splitlines(keepends=True)
    for index, (corner, (transients, in_searches, cpu)) in enumerate(
            (("typ_1p20V_25C", typical), ("slow_1p08V_125C", slow)), 1):
        lines[index] = f"uptide_dfe_1,{corner},{transients},100,{in_searches},0,{cpu},0\n"
    (tmp_path / "runs.csv").write_text("".join(lines))
    cells, _ = read_runs(tmp_path / "runs.csv")
    assert cells["uptide_dfe_1"].runs_per_search == pytest.approx(4.0)
    assert cells["uptide_dfe_1"].cpu_per_transient == pytest.approx(0.6)


# STAGE TIMES

@pytest.mark.parametrize("old, new, message", [
    ("tests\tserial\tpassed\t150.0", "tests\tserial\tpassed\t15O.0", "user_s: '15O.0' is no number"),
    ("tests\tserial", "tests\tboth", "mode 'both'"),
    ("tests\tserial", "lint\tserial", "stage lint belongs to no part"),
    ("kitcheck\tserial", "tests\tserial", "stage tests is listed twice"),
    ("\t151.0\n", "\n", "5 fields where the header has 6"),
    ("stage\tmode", "name\tmode", "is not the header"),
])
def test_bad_stage_times_fail(tmp_path, old, new, message):
    text = (CASES / "stages.tsv").read_text()
    assert old in text
    (tmp_path / "stages.tsv").write_text(text.replace(old, new, 1))
    with pytest.raises(BudgetError, match=message):
        read_stages(tmp_path / "stages.tsv")


def test_missing_stage_times_fail_every_part(tmp_path, capsys):
    assert run(stages=tmp_path / "stages.tsv") == 1
    out = capsys.readouterr().out
    assert "budget: fail: 10 of 10 parts cannot be read" in out
    assert out.count("cannot be read: stage times") == 10


@pytest.mark.parametrize("name, part", [("pin access", "pin access"), ("block flow", "block flow"),
                                        ("signoff", "planted faults")])
def test_failed_or_missing_stage_is_no_measure(tmp_path, name, part):
    text = (CASES / "stages.tsv").read_text()
    (tmp_path / "failed.tsv").write_text(text.replace(f"{name}\tserial\tpassed", f"{name}\tserial\tfailed")
                                         .replace(f"{name}\tparallel\tpassed", f"{name}\tparallel\tfailed"))
    (tmp_path / "missing.tsv").write_text("".join(line for line in text.splitlines(keepends=True)
                                                  if not line.startswith(name + "\t")))
    failed = parts_by_name(inputs(stages=tmp_path / "failed.tsv"))[part]
    assert failed.error == f"stage {name} failed, so its CPU is no measure"
    assert failed.cpu is None
    assert parts_by_name(inputs(stages=tmp_path / "missing.tsv"))[part].error == f"stage {name} did not run"


def test_budget_stage_is_counted_nowhere(tmp_path):
    text = (CASES / "stages.tsv").read_text() + "budget\tserial\tpassed\t900.0\t0.0\t900.0\n"
    (tmp_path / "stages.tsv").write_text(text)
    with_budget = sum(part.two_cores for part in project(inputs(stages=tmp_path / "stages.tsv"))[0])
    assert with_budget == pytest.approx(3650.6)


# REPORT.JSON AND CONFIGURATION

def test_report_of_a_ci_run_gives_the_seconds_of_each_check():
    # trimmed from build/signoff/uptide/report.json of a CI run at 7ec9391
    seconds = read_report(FIXTURES / "report.json")
    assert seconds["arcs"] == pytest.approx(186.2)
    assert seconds["faults"] == pytest.approx(67.4)
    assert sum(seconds.values()) == pytest.approx(664.5)


def edited_report(tmp_path, edit):
    report = json.loads((FIXTURES / "report.json").read_text())
    edit(report)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda report: report.pop("checks"), "no section checks"),
    (lambda report: report["checks"].pop("faults"), "no check faults"),
    (lambda report: report["checks"]["arcs"].pop("seconds"), "check arcs gives no seconds"),
    (lambda report: report["checks"]["arcs"].update(seconds="186.2"), "check arcs gives no seconds"),
    (lambda report: report["checks"]["arcs"].update(seconds=-1.0), "check arcs gives no seconds"),
    (lambda report: report["checks"].update(timing={"seconds": 1.0}), "check timing belongs to no part"),
    (lambda report: [check.update(seconds=0.0) for check in report["checks"].values()], "give no split|0 s"),
])
def test_report_with_a_missing_or_bad_section_fails(tmp_path, edit, message):
    with pytest.raises(BudgetError, match=message):
        read_report(edited_report(tmp_path, edit))


def test_missing_report_section_fails_the_sign_off_parts(tmp_path, capsys):
    path = edited_report(tmp_path, lambda report: report.pop("checks"))
    assert run("pending_with_row", report=path) == 1
    out = capsys.readouterr().out
    assert out.count("cannot be read: ") == 4
    assert "budget: fail: 4 of 10 parts cannot be read, so there is no projection" in out
    for name in ("block DRC, sign-off block and library checks", "kit reference flops", "planted faults",
                 "sign-off, per cell"):
        assert printed(out, name)[4:7] == ["cannot", "be", "read:"]


def test_garbled_or_missing_report_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"checks": {')
    with pytest.raises(BudgetError, match="does not parse"):
        read_report(tmp_path / "report.json")
    with pytest.raises(BudgetError, match="not found"):
        read_report(tmp_path / "none.json")


def test_configuration_reads_its_include():
    found = read_configuration(CASES / "uptide.toml", CASES)
    assert found.cells == DRAWN
    assert found.benches[-1] == "storage_uptide_dfs_1"
    assert len(found.benches) == 5


def test_configuration_without_a_kit_reference_bench_fails_that_part():
    found = parts_by_name(inputs(configuration=CASES / "no_kit_bench.toml"))
    assert "no bench named side_by_side_*" in found["kit reference flops"].error


@pytest.mark.parametrize("text, message", [
    ('[library]\ncells = ["uptide_dfe_1"]\n', "no \\[\\[bench\\]\\]"),
    ('[[bench]]\nname = "side_by_side_uptide_dfe_1"\n', "no library cells"),
    ('[library\n', "does not parse"),
    ('include = "none.toml"\n', "No such file"),
])
def test_bad_configuration_fails(tmp_path, text, message):
    (tmp_path / "uptide.toml").write_text(text)
    with pytest.raises(BudgetError, match=message):
        read_configuration(tmp_path / "uptide.toml", tmp_path)


def test_real_report_with_the_case_configuration_projects(tmp_path):
    shutil.copy(FIXTURES / "report.json", tmp_path / "report.json")
    found = parts_by_name(inputs(report=tmp_path / "report.json"))
    assert all(part.error is None for part in found.values())
    # 600 s of sign-off CPU over 664.5 s of checks, faults 67.4 s
    assert found["planted faults"].cpu == pytest.approx(600 * 67.4 / 664.5)
