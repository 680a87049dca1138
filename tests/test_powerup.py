import re
from pathlib import Path

import pytest

from uptide.cells.table import row as table_row
from uptide.liberty.spice import corners, models
from uptide.powerup import (RAIL, READ, PowerUpError, contradicts, figures, level, main, model_levels,
                            netlist_levels)

ROOT = Path(__file__).resolve().parent.parent
CELL = "uptide_dfe_1"


def schematic(tmp_path, name=CELL):
    """The schematic stands in for the extracted cell, with its MOS lines as the kit's subcircuits."""
    netlist = tmp_path / f"{name}.sp"
    netlist.write_text(re.sub(r"^M", "X", (ROOT / "cells" / f"{name}.cdl").read_text(), flags=re.MULTILINE))
    header = tmp_path / "header.sp"
    header.write_text(models(corners()[0]) + "\n")
    return header, netlist


def arguments(tmp_path, model, name=CELL):
    header, netlist = schematic(tmp_path, name)
    return ["--cell", name, "--model", str(model), "--header", str(header), "--netlist", str(netlist),
            "--vdd", "1.2", "--folder", str(tmp_path / "run")]


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, flags=re.MULTILINE)
    assert len(found) == 1, output
    return float(found[0])


# LEVEL OF Q

@pytest.mark.parametrize("share, expected", [(0.0, "0"), (RAIL, "0"), (1 - RAIL, "1"), (1.0, "1")])
def test_q_at_a_rail(share, expected):
    assert level(share * 1.2, 1.2, "run") == expected


@pytest.mark.parametrize("share", [RAIL + 1e-6, 1 - RAIL - 1e-6, 0.5])
def test_q_just_off_a_rail_fails(share):
    with pytest.raises(PowerUpError, match="at no rail"):
        level(share * 1.2, 1.2, "run")


def test_q_not_measured_fails():
    with pytest.raises(PowerUpError, match="not measured"):
        level(None, 1.2, "run")


# JUDGEMENT

@pytest.mark.parametrize("model, cell, expected", [
    ("0", "1", True), ("1", "0", True), ("z", "0", True), ("z", "1", True),
    ("x", "0", False), ("x", "1", False), ("0", "0", False), ("1", "1", False),
])
def test_a_defined_model_level_must_match_the_cell(model, cell, expected):
    assert contradicts(model, cell) is expected


@pytest.mark.parametrize("first, second", [("0", "x"), ("x", "0")])
def test_contradictions_counted_over_both_ramps(first, second):
    cell = {10.0: (1.2, "1"), 10000.0: (1.2, "1")}
    found = figures(cell, {10.0 + READ: first, 10000.0 + READ: second})
    assert found["contradicted"] == 1
    assert found["contradicted_10ns"] == int(first == "0")
    assert found["contradicted_10000ns"] == int(second == "0")
    assert found["model_defined_10ns"] + found["model_defined_10000ns"] == 1


# MISSING OR GARBLED INPUT

def test_missing_netlist_fails(tmp_path):
    header, _ = schematic(tmp_path)
    with pytest.raises(PowerUpError, match="no netlist"):
        netlist_levels(table_row(CELL), header, tmp_path / "absent.sp", 1.2, tmp_path)


def test_missing_model_fails(tmp_path, capsys):
    assert main(arguments(tmp_path, tmp_path / "absent.v")) == 1
    assert "no model" in capsys.readouterr().err


def test_model_that_does_not_compile_fails(tmp_path):
    model = tmp_path / "broken.v"
    model.write_text((ROOT / "verilog" / f"{CELL}.v").read_text().replace("endmodule", ""))
    with pytest.raises(PowerUpError, match="iverilog failed"):
        model_levels(table_row(CELL), model, tmp_path, [11.0])


def test_model_whose_q_cannot_be_read_fails(tmp_path):
    model = tmp_path / "silent.v"
    model.write_text(f"module {CELL} (CLK, D, DE, Q);\n\tinput CLK, D, DE;\n\toutput Q;\n"
                     "\tinitial $finish;\nendmodule\n")
    with pytest.raises(PowerUpError, match="cannot read Q"):
        model_levels(table_row(CELL), model, tmp_path, [11.0])


def test_garbled_netlist_fails(tmp_path, capsys):
    command = arguments(tmp_path, ROOT / "verilog" / f"{CELL}.v")
    Path(command[command.index("--netlist") + 1]).write_text(".subckt uptide_dfe_1 CLK D\nR1 CLK\n.ends\n")
    assert main(command) == 1
    assert "powerup:" in capsys.readouterr().err


def test_run_outside_signoff_needs_its_inputs(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        main(["--cell", CELL])


# SCHEMATIC AGAINST THE MODEL

def test_committed_model_does_not_contradict_the_schematic(tmp_path, capsys):
    assert main(arguments(tmp_path, ROOT / "verilog" / f"{CELL}.v")) == 0
    output = capsys.readouterr().out
    assert figure(output, "contradicted") == 0
    assert figure(output, "model_defined_10ns") == 0


def test_model_with_q_defined_at_the_other_rail_is_caught(tmp_path, capsys):
    # the typical schematic powers up with Q high after either ramp
    model = tmp_path / f"{CELL}.v"
    model.write_text((ROOT / "verilog" / f"{CELL}.v").read_text().replace("\treg Q;\n", "\treg Q;\n\tinitial Q = 1'b0;\n"))
    assert main(arguments(tmp_path, model)) == 0
    output = capsys.readouterr().out
    assert figure(output, "q_10ns_v") > (1 - RAIL) * 1.2
    assert figure(output, "contradicted") == 2
