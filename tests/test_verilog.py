import re
import shutil
import subprocess
from dataclasses import replace
from decimal import Decimal
from pathlib import Path

import pytest

from uptide.cells import table as celltable
from uptide.kitcheck import LibertyError
from uptide.powerup import model_levels
from uptide.verilog import AsynchronousTiming, ModelError, Timing, build, main, model as cell_model, render

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "verilog"
COMMITTED = ROOT / "verilog" / "uptide_dfe_1.v"
CELL = "uptide_dfe_1"

SPECIFY = """\
	specify
		// CLK slew 0.0966 ns, Q load 0.0234 pF
		(posedge CLK => (Q : D)) = (1.11, 2.11);

		// data and CLK slew 0.51636 ns
		$setuphold(posedge CLK, posedge D, 5.11, -7.11);
		$setuphold(posedge CLK, negedge D, 6.11, -8.11);
		$setuphold(posedge CLK, posedge DE, 9.11, -11.11);
		$setuphold(posedge CLK, negedge DE, 10.11, 12.11);

		// CLK slew 0.51636 ns
		// Hidden from Yosys, because Yosys 0.69 rejects $width under read_verilog -specify
`ifndef YOSYS
		$width(posedge CLK, 13.1);
		$width(negedge CLK, 14.1);
`endif
	endspecify
"""


CLEAR_SPECIFY = """\
	specify
		// CLK slew 0.0966 ns, Q load 0.0234 pF
		(posedge CLK => (Q : D)) = (1.11, 2.11);

		// RESET_B slew 0.0966 ns, Q load 0.0234 pF
		(negedge RESET_B => (Q : 1'b0)) = 15.11;

		// data and CLK slew 0.51636 ns, checked while RESET_B is high
		$setuphold(posedge CLK &&& RESET_B, posedge D, 5.11, -7.11);
		$setuphold(posedge CLK &&& RESET_B, negedge D, 6.11, -8.11);
		$setuphold(posedge CLK &&& RESET_B, posedge DE, 9.11, -11.11);
		$setuphold(posedge CLK &&& RESET_B, negedge DE, 10.11, 12.11);

		// RESET_B and CLK slew 0.51636 ns
		$recovery(posedge RESET_B, posedge CLK, 16.11);
		$removal(posedge RESET_B, posedge CLK, 17.11);

		// CLK and RESET_B slew 0.51636 ns
		// Hidden from Yosys, because Yosys 0.69 rejects $width under read_verilog -specify
`ifndef YOSYS
		$width(posedge CLK, 13.1);
		$width(negedge CLK, 14.1);
		$width(negedge RESET_B, 18.1);
`endif
	endspecify
"""

CLEAR_FUNCTION = """\
	always @(posedge CLK or negedge RESET_B)
		if (!RESET_B)
			Q <= 1'b0;
		else
			Q <= DE ? D : Q;
"""

PRESET = "uptide_dfs_1"
CLEAR = "uptide_dfre_1"


def model(name="dfe", cell=CELL):
    return build([cell], CASES / f"{name}.lib")[cell]


def without_timing(text):
    lines = text.splitlines()
    while lines and lines[0].startswith("//"):
        lines.pop(0)
    if "\tspecify" in lines:
        start, end = lines.index("\tspecify"), lines.index("\tendspecify")
        if lines[start - 1] == "":
            start -= 1
        del lines[start:end + 1]
    return lines


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the model cannot be checked")
    return path


def run(*command):
    return subprocess.run(command, capture_output=True, text=True)


def yosys(path, *commands, cell=CELL):
    script = "; ".join((f"read_verilog -specify {path}", f"hierarchy -top {cell}") + commands)
    return run(tool("yosys"), "-p", script)


def specrules(log):
    rules = set()
    for chunk in log.split("cell $specrule")[1:]:
        fields = dict(re.findall(r"(?:parameter(?: real| signed)?|connect) \\(\w+) (\S+)", chunk))
        rules.add((fields["TYPE"], fields["SRC"], fields["SRC_EN"], fields["DST"], fields["DST_POL"],
                   fields["T_LIMIT_TYP"], fields["T_LIMIT2_TYP"]))
    return rules


# ENTRIES

def test_each_value_from_its_own_entry():
    # case entries are table.row column, so 1.11 is cell_rise [1][1]
    text = model()
    assert SPECIFY in text
    for transition in ("3.11", "4.11"):
        assert transition not in text


def test_clear_cell_values_from_their_own_entries():
    # the clear arc's fall_transition is 19.xx, and no entry of it may appear
    text = model("dfre", CLEAR)
    assert CLEAR_SPECIFY in text
    assert CLEAR_FUNCTION in text
    assert "19.11" not in text


def test_preset_cell_values_from_their_own_entries():
    # removal is negative in dfs.lib, so recovery and removal share one $recrem
    text = model("dfs", PRESET)
    assert "\t\t(negedge SET_B => (Q : 1'b1)) = 15.11;\n" in text
    assert "\t\t$setuphold(posedge CLK &&& SET_B, negedge D, 6.11, -8.11);\n" in text
    assert "\t\t$recrem(posedge SET_B, posedge CLK, 16.11, -17.11);\n" in text
    assert "$recovery(" not in text and "$removal(" not in text
    assert "\t\t$width(negedge SET_B, 18.1);\n" in text
    assert "\talways @(posedge CLK or negedge SET_B)\n\t\tif (!SET_B)\n\t\t\tQ <= 1'b1;\n" in text
    assert "19.11" not in text


@pytest.mark.parametrize("recovery, removal, checks", [
    ("0", "0", ["$recovery(posedge RESET_B, posedge CLK, 0);", "$removal(posedge RESET_B, posedge CLK, 0);"]),
    ("0.2", "-0.001", ["$recrem(posedge RESET_B, posedge CLK, 0.2, -0.001);"]),
    ("-0.001", "0.2", ["$recrem(posedge RESET_B, posedge CLK, -0.001, 0.2);"]),
])
def test_negative_recovery_or_removal_takes_recrem(recovery, removal, checks):
    arc = AsynchronousTiming("RESET_B", "clear", Decimal("0.1"), Decimal(recovery), Decimal(removal),
                             Decimal("0.3"))
    timing = Timing(Decimal(1), Decimal(1), {pin: (Decimal(0),) * 4 for pin in ("D", "DE")},
                    Decimal(1), Decimal(1), (arc,))
    text = render(CLEAR, cell_model(CLEAR), timing, "case")
    found = [line.strip() for line in text.splitlines() if re.match(r"\s*\$rec|\s*\$rem", line)]
    assert found == checks


def test_table_index_lines_override_the_template():
    # override.lib has the template's index lines exchanged and the tables' own right
    assert model("override").splitlines()[2:] == model().splitlines()[2:]


# FUNCTION AND HEADER

def test_function_kept_as_committed():
    assert without_timing(model()) == without_timing(COMMITTED.read_text())


def test_header_names_the_generator():
    first, second = model().splitlines()[:2]
    assert re.fullmatch(r"// [A-Z][^.]*\.", first) and len(first) < 60
    assert second == ("// Generated by python -m uptide.verilog from "
                      "tests/cases/verilog/dfe.lib. Do not edit by hand.")


# FAILURES

def fails(name, line, words, tmp_path, capsys, cell=CELL):
    path = CASES / f"{name}.lib"
    with pytest.raises(LibertyError) as error:
        build([cell], path)
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert words in str(error.value)
    assert main([cell, "--lib", str(path), "--out", str(tmp_path)]) == 2
    assert f"{path}:{line}: " in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name, line, words", [
    ("delay_variables_swapped", 36, "pin Q, rising_edge from CLK, cell_rise (delay_7x7): "
     "template delay_7x7 (line 8) has variable_1 total_output_net_capacitance, "
     "variable_2 input_net_transition, exchanged"),
    ("check_variables_swapped", 133, "pin D, setup_rising from CLK, rise_constraint "
     "(constraint_3x3): template constraint_3x3 (line 14) has variable_1 "
     "related_pin_transition, variable_2 constrained_pin_transition, exchanged"),
    ("table_index_swapped", 61, "cell_fall (delay_7x7): index_1 and index_2 are exchanged"),
    ("template_index_swapped", 11, "cell_rise (delay_7x7): index_1 and index_2 of "
     "template delay_7x7 are exchanged"),
])
def test_exchanged_axes_fail_naming_the_table(name, line, words, tmp_path, capsys):
    fails(name, line, words, tmp_path, capsys)


def test_index_just_off_fails(tmp_path, capsys):
    fails("index_off", 62, "cell_fall (delay_7x7): index_2 is (0.001, 0.0235,", tmp_path, capsys)


@pytest.mark.parametrize("name, line, words", [
    ("missing_table", 156, "pin DE, hold_rising from CLK: no fall_constraint table"),
    ("missing_width", 86, "no min_pulse_width timing from CLK on uptide_dfe_1 pin CLK"),
])
def test_missing_table_fails(name, line, words, tmp_path, capsys):
    fails(name, line, words, tmp_path, capsys)


@pytest.mark.parametrize("name, line, words", [
    ("garbled", 60, "cannot parse the arguments of cell_fall"),
    ("bad_number", 63, "cell_fall (delay_7x7): cannot read values \"2.10, 2.1l,"),
    ("short_row", 37, "cell_rise (delay_7x7): row 2 has 6 values, expected 7"),
    ("negative_delay", 37, "cell_rise (delay_7x7) entry [1][1] is -1.11, not a positive delay"),
    ("time_unit", 1, "time_unit is 1ps, expected 1ns"),
    ("load_unit", 3, "capacitive_load_unit is (1, ff), expected (1, pf)"),
])
def test_garbled_liberty_fails_naming_file_and_line(name, line, words, tmp_path, capsys):
    fails(name, line, words, tmp_path, capsys)


@pytest.mark.parametrize("name, line, words", [
    ("dfre_no_arc", 28, "no clear timing from RESET_B on uptide_dfre_1 pin Q"),
    ("dfre_sense", 82, "pin Q, clear from RESET_B: timing_sense is negative_unate, "
     "expected positive_unate for a clear on RESET_B low"),
    ("dfre_rises", 84, "pin Q, clear from RESET_B: cell_rise on a clear arc, where Q only falls"),
    ("dfre_short_row", 85, "clear from RESET_B, cell_fall (delay_7x7): row 2 has 6 values, expected 7"),
    ("dfre_no_removal", 204, "no removal_rising timing from CLK on uptide_dfre_1 pin RESET_B"),
    ("dfre_release_falls", 210, "pin RESET_B, recovery_rising from CLK: fall_constraint on an arc "
     "where RESET_B is released by rising"),
    ("dfre_high_pulse", 232, "pin RESET_B, min_pulse_width: rise_constraint where the pulse of "
     "RESET_B is low"),
])
def test_missing_or_garbled_clear_arc_fails(name, line, words, tmp_path, capsys):
    fails(name, line, words, tmp_path, capsys, cell=CLEAR)


def test_clear_cell_absent_from_liberty_fails(tmp_path, capsys):
    path = CASES / "dfe.lib"
    with pytest.raises(LibertyError, match=f"^{path}: no cell {CLEAR}$"):
        build([CLEAR], path)
    assert main([CLEAR, "--lib", str(path), "--out", str(tmp_path)]) == 2
    assert f"{path}: no cell {CLEAR}" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_missing_liberty_fails(tmp_path, capsys):
    path = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match=f"{path}: cannot read Liberty file"):
        build([CELL], path)
    out = tmp_path / "verilog"
    assert main(["--lib", str(path), "--out", str(out)]) == 2
    assert str(path) in capsys.readouterr().err
    assert not out.exists()


def test_cell_without_function_fails(tmp_path):
    with pytest.raises(ModelError, match="nocell"):
        build(["nocell"], CASES / "dfe.lib")
    assert main(["nocell", "--lib", str(CASES / "dfe.lib"), "--out", str(tmp_path)]) == 2


@pytest.mark.parametrize("cell, words", [
    ("uptide_sdfe_1", "the benches of its pins SE, SI are not built yet"),
    ("uptide_dfrs_1", "a cell with both a clear (RESET_B) and a preset (SET_B) is not modelled yet"),
])
def test_cell_without_a_model_fails(cell, words, tmp_path):
    with pytest.raises(ModelError, match=re.escape(f"no Verilog model for {cell}: {words}")):
        build([cell], CASES / "dfre.lib")
    assert main([cell, "--lib", str(CASES / "dfre.lib"), "--out", str(tmp_path)]) == 2
    assert list(tmp_path.iterdir()) == []


def test_active_high_pin_fails():
    row = celltable.row(CLEAR)
    high = replace(row, asynchronous=(celltable.Asynchronous("RESET_B", "high", "clear"),))
    with pytest.raises(ModelError, match="pin RESET_B is active high"):
        cell_model(CLEAR, table=(high,))


# COMMAND

def test_command_writes_and_checks(tmp_path, capsys):
    arguments = [CELL, "--lib", str(CASES / "dfe.lib"), "--out", str(tmp_path)]
    assert main(arguments) == 0
    path = tmp_path / f"{CELL}.v"
    assert path.read_text() == model()
    assert main(arguments + ["--check"]) == 0

    path.write_text(model().replace("13.1", "13.2"))
    assert main(arguments + ["--check"]) == 1
    assert "differs from the rebuilt model" in capsys.readouterr().err
    path.unlink()
    assert main(arguments + ["--check"]) == 1


def test_committed_model_matches_liberty():
    assert main(["--check"]) == 0


# TOOLS

def test_iverilog_applies_rise_and_fall_delays(tmp_path):
    path = tmp_path / f"{CELL}.v"
    path.write_text(model())
    simulation = tmp_path / "tb_dfe.vvp"
    compiled = run(tool("iverilog"), "-gspecify", "-o", str(simulation), str(path),
                   str(CASES / "tb_dfe.v"))
    assert compiled.returncode == 0, compiled.stderr
    result = run(tool("vvp"), "-n", str(simulation))
    assert result.returncode == 0, result.stderr

    # CLK rises at 20 ns with D high and at 60 ns with D low
    changes = [line for line in result.stdout.splitlines() if line.startswith("Q ")]
    assert changes[-2:] == ["Q 1 at 21.110", "Q 0 at 62.110"]


@pytest.mark.parametrize("name, cell, bench, changes", [
    # clear at 50 ns, released at 80 ns with DE low until 120 ns; CLK rises every 40 ns from 20 ns
    ("dfre", CLEAR, "tb_dfre.v", ["Q 1 at 21.110", "Q 0 at 65.110", "Q 1 at 141.110"]),
    # set at 50 ns with D low, released at 80 ns
    ("dfs", PRESET, "tb_dfs.v", ["Q 0 at 22.110", "Q 1 at 65.110", "Q 0 at 102.110"]),
])
def test_iverilog_clears_and_sets(name, cell, bench, changes, tmp_path):
    path = tmp_path / f"{cell}.v"
    path.write_text(model(name, cell))
    simulation = tmp_path / "bench.vvp"
    compiled = run(tool("iverilog"), "-gspecify", "-o", str(simulation), str(path), str(CASES / bench))
    assert compiled.returncode == 0, compiled.stderr
    result = run(tool("vvp"), "-n", str(simulation))
    assert result.returncode == 0, result.stderr
    # Q leaves x at the first rising edge of CLK
    assert [line for line in result.stdout.splitlines() if line.startswith("Q ")] == changes


# The kit's flop models start unknown, and the drawn cells power up at either level
@pytest.mark.parametrize("name, cell", [("dfe", CELL), ("dfre", CLEAR), ("dfs", PRESET)])
def test_q_is_unknown_until_an_input_sets_it(name, cell, tmp_path):
    built, committed = tmp_path / "built" / f"{cell}.v", ROOT / "verilog" / f"{cell}.v"
    built.parent.mkdir()
    built.write_text(model(name, cell))
    for path in (built, committed):
        assert model_levels(celltable.row(cell), path, tmp_path / path.parent.name, [0.5, 11.0]) == \
            {0.5: "x", 11.0: "x"}, path


@pytest.mark.parametrize("name, cell, flop", [("dfre", CLEAR, "$_DFFE_PN0P_"), ("dfs", PRESET, "$_DFF_PN1_")])
def test_yosys_infers_the_flop_type(name, cell, flop, tmp_path):
    path = tmp_path / f"{cell}.v"
    path.write_text(model(name, cell))
    result = yosys(path, "proc", "opt", "techmap", "opt", f"select -assert-count 1 t:{flop}",
                   "select -assert-count 1 t:$_DFF*", cell=cell)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr


def test_yosys_reads_clear_paths_and_checks(tmp_path):
    path = tmp_path / f"{CLEAR}.v"
    path.write_text(model("dfre", CLEAR))
    result = yosys(path, "select -assert-count 2 t:$specify3", "select -assert-count 6 t:$specrule",
                   "dump t:$specify3 t:$specrule", cell=CLEAR)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert "connect \\SRC \\RESET_B\n    connect \\DST \\Q\n    connect \\DAT 1'0" in result.stdout
    assert '\\T_FALL_TYP "15.110000"' in result.stdout
    assert specrules(result.stdout) == {
        ('"$setuphold"', "\\CLK", "\\RESET_B", "\\D", "1'1", '"5.110000"', '"-7.110000"'),
        ('"$setuphold"', "\\CLK", "\\RESET_B", "\\D", "1'0", '"6.110000"', '"-8.110000"'),
        ('"$setuphold"', "\\CLK", "\\RESET_B", "\\DE", "1'1", '"9.110000"', '"-11.110000"'),
        ('"$setuphold"', "\\CLK", "\\RESET_B", "\\DE", "1'0", '"10.110000"', '"12.110000"'),
        ('"$recovery"', "\\RESET_B", "1'1", "\\CLK", "1'1", '"16.110000"', "0"),
        ('"$removal"', "\\RESET_B", "1'1", "\\CLK", "1'1", '"17.110000"', "0"),
    }


def test_yosys_reads_recrem(tmp_path):
    path = tmp_path / f"{PRESET}.v"
    path.write_text(model("dfs", PRESET))
    result = yosys(path, "select -assert-count 1 t:$specrule r:TYPE=$recrem %i", "dump t:$specrule",
                   cell=PRESET)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert ('"$recrem"', "\\SET_B", "1'1", "\\CLK", "1'1", '"16.110000"', '"-17.110000"') \
        in specrules(result.stdout)


def test_yosys_reads_paths_and_checks(tmp_path):
    path = tmp_path / f"{CELL}.v"
    path.write_text(model())
    result = yosys(path, "select -assert-count 1 t:$specify3",
                   "select -assert-count 4 t:$specrule", "dump t:$specify3 t:$specrule")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert '\\T_RISE_TYP "1.110000"' in result.stdout
    assert '\\T_FALL_TYP "2.110000"' in result.stdout

    rules = {rule[3:] for rule in specrules(result.stdout)}
    assert rules == {
        ("\\D", "1'1", '"5.110000"', '"-7.110000"'),
        ("\\D", "1'0", '"6.110000"', '"-8.110000"'),
        ("\\DE", "1'1", '"9.110000"', '"-11.110000"'),
        ("\\DE", "1'0", '"10.110000"', '"12.110000"'),
    }


@pytest.mark.xfail(strict=True, reason="Yosys 0.69 rejects $width under read_verilog -specify")
def test_yosys_reads_width_checks(tmp_path):
    path = tmp_path / f"{CELL}.v"
    path.write_text("".join(line for line in model().splitlines(keepends=True)
                            if line.strip() not in ("`ifndef YOSYS", "`endif")))
    result = yosys(path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr


def test_committed_model_read_by_iverilog_and_yosys(tmp_path):
    compiled = run(tool("iverilog"), "-gspecify", "-o", str(tmp_path / "model.vvp"), str(COMMITTED))
    assert compiled.returncode == 0, compiled.stderr
    result = yosys(COMMITTED)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
