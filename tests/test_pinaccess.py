from pathlib import Path

import pytest

from uptide import pinaccess
from uptide.pinaccess import ORIENTATIONS, PinAccessError, failures, main, parse, run

CASES = Path(__file__).parent / "cases" / "pinaccess"
GAP = CASES / "gap.lef"
PAIR = CASES / "pair.lef"
PHASES = {f"{0.06 * k:.3f}" for k in range(7)}


def table(text, cell):
    return [line.split() for line in text.splitlines() if line.split()[:1] == [cell]]


def records(counts=None, done=True, cells=("c",)):
    counts = counts or {}
    lines = ["grid 1000 420 420 480 480"] + [f"cell {cell} 480 3 7 A,Y" for cell in cells]
    row = 0
    for cell in cells:
        for orient in ORIENTATIONS:
            for k in range(7):
                x = 17220 + k * 8 * 480
                for pin in ("A", "Y"):
                    count = counts.get((cell, orient, k, pin), 3)
                    lines.append(f"ap {cell} {orient} {k} {x} {15360 + row * 7680} {(x - 420) % 420} {pin} "
                                 f"{count} {min(count, 1)}")
            row += 1
    if done:
        lines.append(f"done {28 * len(cells)}")
    return "\n".join(lines) + "\n"


def fake_openroad(tmp_path, body):
    path = tmp_path / "openroad"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)
    return str(path)


# KIT CELL

def test_kit_inverter_has_access_at_every_phase(capsys):
    assert main([str(pinaccess.platform().cell_lef), "--cell", "sg13g2_inv_1"]) == 0
    out = capsys.readouterr().out
    rows = table(out, "sg13g2_inv_1")
    assert len(rows) == 4 * 7 * 2
    for orient in ORIENTATIONS:
        assert {row[3] for row in rows if row[1] == orient} == PHASES
    assert all(int(row[5]) > 0 for row in rows)
    assert "pin access: pass: sg13g2_inv_1, 2 signal pins" in out


# METAL2 GAP

def test_gap_passes_just_wide_enough_and_fails_just_too_narrow(capsys):
    assert main([str(GAP)]) == 1
    captured = capsys.readouterr()

    wide = table(captured.out, "gap800")
    assert len(wide) == 28 and all(int(row[5]) > 0 for row in wide)
    assert any(row[6] == "0" for row in wide)  # reached from a half track only
    assert "pin access: pass: gap800, the signal pin has access points in all 28 placements" in captured.out
    assert "gap800" not in captured.err

    narrow = table(captured.out, "gap790")
    assert len(narrow) == 28
    for orient in ORIENTATIONS:
        none = {row[3] for row in narrow if row[1] == orient and row[5] == "0"}
        assert none == ({"0.120", "0.300"} if orient in ("N", "FS") else {"0.120", "0.360"})
    assert "FAIL: gap790 pin A has no access point in 8 of 28 placements" in captured.err


# SEVERAL CELLS

def test_one_cell_without_access_among_several_is_named(capsys):
    kit = str(pinaccess.platform().cell_lef)
    assert main([kit, str(PAIR), "--cell", "sg13g2_inv_1", "--cell", "pair790"]) == 1
    captured = capsys.readouterr()

    assert len(table(captured.out, "sg13g2_inv_1")) == 56
    assert "pin access: pass: sg13g2_inv_1, 2 signal pins" in captured.out
    assert "sg13g2_inv_1" not in captured.err

    rows = table(captured.out, "pair790")
    assert len(rows) == 56
    assert all(int(row[5]) > 0 for row in rows if row[4] == "A")
    for orient in ORIENTATIONS:
        assert {row[3] for row in rows if row[1] == orient and row[4] == "B"} == PHASES
        none = {row[3] for row in rows if row[1] == orient and row[5] == "0"}
        assert none == ({"0.120", "0.300"} if orient in ("N", "FS") else {"0.120", "0.360"})
    assert "FAIL: pair790 pin B has no access point in 8 of 28 placements" in captured.err
    assert "pair790 pin A" not in captured.err and "pass: pair790" not in captured.out


# INPUTS

def test_missing_lef_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.lef")]) == 1
    assert "absent.lef not found" in capsys.readouterr().err
    assert main([str(GAP), str(tmp_path / "absent.lef"), "--cell", "gap800"]) == 1


def test_garbled_lef_fails(capsys):
    assert main([str(CASES / "garbled.lef")]) == 1
    err = capsys.readouterr().err
    assert "reading" in err and "garbled.lef" in err and "pass" not in err


def test_lef_without_macro_fails(capsys):
    assert main([str(CASES / "nomacro.lef")]) == 1
    assert "no MACRO" in capsys.readouterr().err


def test_cell_not_in_given_lef_fails(capsys):
    assert main([str(GAP), "--cell", "sg13g2_inv_1"]) == 1
    assert "cell sg13g2_inv_1 is not in" in capsys.readouterr().err
    assert main([str(GAP), "--cell", "nocell"]) == 1
    assert main([str(GAP), "--cell", "gap800", "--cell", "nocell"]) == 1
    assert "cell nocell is not in" in capsys.readouterr().err


def test_missing_platform_or_tool_fails(tmp_path, monkeypatch):
    with pytest.raises(PinAccessError, match="no ORFS platform config"):
        run([GAP], flow_home=tmp_path)
    with pytest.raises(PinAccessError, match="not found on PATH"):
        run([GAP], openroad=str(tmp_path / "openroad"))
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(PinAccessError, match="FLOW_HOME is not set"):
        run([GAP])


# RESULT RECORDS

def test_complete_records_pass():
    result = parse(records())
    assert len(result.access) == 56 and failures(result) == []


def test_no_access_found_first_or_last():
    first = failures(parse(records({("c", "N", 0, "A"): 0})))
    last = failures(parse(records({("c", "S", 6, "Y"): 0})))
    assert [(a.orient, a.offset, a.pin) for a in first] == [("N", 0, "A")]
    assert [(a.orient, a.offset, a.pin) for a in last] == [("S", 6, "Y")]


@pytest.mark.parametrize("cell", ["c1", "c2", "c3"])
def test_no_access_in_one_cell_of_several(cell):
    result = parse(records({(cell, "FN", 3, "Y"): 0}, cells=("c1", "c2", "c3")))
    assert len(result.access) == 3 * 56
    assert [(a.cell, a.orient, a.offset, a.pin) for a in failures(result)] == [(cell, "FN", 3, "Y")]


@pytest.mark.parametrize("change, message", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ap c2 ")), "c2 N\\+0 lacks pins"),
    (lambda text: text.replace("ap c3 S 6 ", "ap c3 S 6 garbled ", 1), "cannot parse"),
    (lambda text: text.replace("ap c2 N 0 ", "ap c9 N 0 ", 1), "unknown placement"),
    (lambda text: text.replace("done 84", "done 56"), "done record counts 56"),
    (lambda text: text.replace("cell c3 480 3 7 A,Y\n", ""), "unknown placement"),
])
def test_bad_records_of_several_cells_fail(change, message):
    with pytest.raises(PinAccessError, match=message):
        parse(change(records(cells=("c1", "c2", "c3"))))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("done 28\n", ""), "no done record"),
    (lambda text: text.replace("done 28", "done 27"), "done record counts 27"),
    (lambda text: text.replace("ap c N 3 ", "ap c N 3 x", 1), "cannot parse"),
    (lambda text: text.replace("cell c", "warning something\ncell c"), "cannot parse"),
    (lambda text: text + "\n", "line after the done record"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ap c FN 4 ")), "lacks pins"),
    (lambda text: text.replace("ap c S 6 ", "ap c S 5 "), "repeated access record"),
    (lambda text: text.replace("A 3 1", "A 3 4", 1), "inconsistent counts"),
    (lambda text: text.replace("cell c 480 3 7", "cell c 480 3 6"), "6 phases"),
    (lambda text: text.replace("done 28", "error cell c has no SITE"), "cell c has no SITE"),
])
def test_bad_records_fail(change, message):
    with pytest.raises(PinAccessError, match=message):
        parse(change(records()))


def test_fake_run_passes_only_with_clean_exit(tmp_path):
    path = tmp_path / "records.txt"
    path.write_text(records())
    assert len(run([GAP], openroad=fake_openroad(tmp_path, f'cp {path} "$UPTIDE_PA_RESULT"\n')).access) == 56
    with pytest.raises(PinAccessError, match="exited with status 3"):
        run([GAP], openroad=fake_openroad(tmp_path, f'cp {path} "$UPTIDE_PA_RESULT"\nexit 3\n'))


@pytest.mark.parametrize("body, message", [
    ("exit 0\n", "no done record"),
    ('printf "grid 1000 420\\0\\377 done" > "$UPTIDE_PA_RESULT"\n', "cannot parse"),
])
def test_missing_or_garbled_result_fails(tmp_path, body, message):
    with pytest.raises(PinAccessError, match=message):
        run([GAP], openroad=fake_openroad(tmp_path, body))


def test_crash_fails(tmp_path):
    path = tmp_path / "records.txt"
    path.write_text(records(done=False))
    body = f'cp {path} "$UPTIDE_PA_RESULT"\nkill -SEGV $$\n'
    with pytest.raises(PinAccessError, match="crashed with signal 11"):
        run([GAP], openroad=fake_openroad(tmp_path, body))


def test_unparsed_output_fails(tmp_path):
    path = tmp_path / "records.txt"
    path.write_text(records().replace("ap c N 1 ", "ap c N 1 unexpected ", 1))
    with pytest.raises(PinAccessError, match="cannot parse"):
        run([GAP], openroad=fake_openroad(tmp_path, f'cp {path} "$UPTIDE_PA_RESULT"\n'))


def test_hung_run_fails(tmp_path):
    with pytest.raises(PinAccessError, match="did not finish within 1 s"):
        run([GAP], openroad=fake_openroad(tmp_path, "exec sleep 30\n"), time_limit=1)
