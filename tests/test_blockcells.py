import shutil
from pathlib import Path

import pytest

from uptide import blockcells
from uptide.blockcells import BlockError

CASES = Path(__file__).parent / "cases" / "blockcells"
OURS = Path(__file__).parents[1] / "lib" / "uptide_typ_1p20V_25C.lib"


def run(tmp_path, final="final.v", rtl="regs.v", readme="README.md", config="library.toml", write=False):
    copy = tmp_path / "README.md"
    shutil.copy(CASES / readme, copy)
    argv = ["--top", "regs", "--rtl", str(CASES / rtl), "--synthesised", str(CASES / "synth.v"),
            "--final", str(CASES / final), "--config", str(CASES / config), "--liberty", str(OURS),
            "--readme", str(copy)] + (["--write"] if write else [])
    return blockcells.main(argv), copy.read_text()


# NETLIST READER

def test_reads_flat_netlist():
    cells = blockcells.read_netlist(CASES / "final.v", "regs")
    assert blockcells.counts(cells) == {"sg13g2_buf_4": 1, "uptide_dfe_1": 2, "sg13g2_dfrbpq_1": 1, "sg13g2_buf_1": 1, "sg13g2_fill_1": 1}
    assert cells["q[1]$_DFFE_PP_"] == ("uptide_dfe_1", {"CLK": "clknet_0_clk", "D": "d[1]", "DE": "net1", "Q": "q[1]"})


def test_reads_yosys_attributes():
    assert blockcells.counts(blockcells.read_netlist(CASES / "synth.v", "regs")) == {"uptide_dfe_1": 2, "sg13g2_dfrbpq_1": 1}


@pytest.mark.parametrize("text, message", [
    ("module regs (a);\n input a;\n sg13g2_inv_1 u1 (a, b);\nendmodule\n", "not by name"),
    ("module regs (a);\n input a;\n sg13g2_inv_1 u1 (.A(a), .A(b));\nendmodule\n", "connected twice"),
    ("module regs (a);\n input a;\n sg13g2_inv_1 u1 (.A(a)\nendmodule\n", "not closed"),
    ("module regs (a);\n input a;\n always @(posedge a) b <= a;\nendmodule\n", "cannot read"),
    ("module regs (a);\n input a;\n sg13g2_inv_1 u1 (.A(a));\n", "no endmodule"),
    ("module regs (a);\n input a;\nendmodule\n", "no instance"),
    ("module other (a);\n input a;\n sg13g2_inv_1 u1 (.A(a));\nendmodule\n", "no module regs"),
    ("module regs (a);\n input a;\n sg13g2_inv_1 u1 (.A(a)); # \nendmodule\n", "cannot read '#'"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "bad.v"
    path.write_text(text)
    with pytest.raises(BlockError, match=message):
        blockcells.read_netlist(path, "regs")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BlockError, match="cannot read the netlist"):
        blockcells.read_netlist(tmp_path / "none.v", "regs")


# LIBRARY

def test_holding_cells():
    assert blockcells.enable_cells(CASES / "holding.lib") == {"hold_1"}
    assert blockcells.enable_cells(OURS) == {"uptide_dfe_1"}


def test_flop_without_next_state_fails():
    with pytest.raises(BlockError, match="without its state or next_state"):
        blockcells.enable_cells(CASES / "no_state.lib")


def test_library_without_cells_fails():
    with pytest.raises(BlockError, match="no list of cells"):
        blockcells.library_cells(CASES / "library_empty.toml")


# ENABLE REGISTERS

def test_enable_bits_of_rtl():
    assert blockcells.enable_bits([CASES / "regs.v"], "regs") == 2
    assert blockcells.enable_bits([CASES / "regs_reset_enable.v"], "regs") == 2


def test_rtl_that_does_not_read_fails(tmp_path):
    path = tmp_path / "broken.v"
    path.write_text("module regs (input clk;\n")
    with pytest.raises(BlockError, match="yosys could not read the RTL"):
        blockcells.enable_bits([path], "regs")


def test_missing_yosys_fails():
    with pytest.raises(BlockError, match="not on PATH"):
        blockcells.enable_bits([CASES / "regs.v"], "regs", yosys="nosuchyosys")


@pytest.mark.parametrize("bits, count, passes", [(2, 2, True), (2, 1, False), (1, 2, False)])
def test_enable_count_must_match(bits, count, passes):
    problems = blockcells.judge([("uptide_dfe_1", "inferred", count)], bits, count)
    assert (problems == []) == passes


# WHOLE RUN

def test_block_passes(tmp_path):
    assert run(tmp_path)[0] == 0


def test_missing_cell_fails(tmp_path, capsys):
    code, _ = run(tmp_path, final="final_mux.v", rtl="regs_reset_enable.v")
    assert code == 1
    error = capsys.readouterr().err
    assert "uptide_dfe_1 is not in the final netlist" in error
    assert "2 register bits with an enable and the final netlist 0 Uptide enable cells" in error


def test_one_enable_on_kit_flop_fails(tmp_path, capsys):
    code, _ = run(tmp_path, final="final_one_mux.v")
    assert code == 1
    error = capsys.readouterr().err
    assert "not in the final netlist" not in error
    assert "so 1 landed on a kit flop behind a mux" in error


def test_stale_table_fails_and_write_mends_it(tmp_path, capsys):
    stale = tmp_path / "stale.md"
    stale.write_text((CASES / "README.md").read_text().replace("| 2 |", "| 3 |"))
    argv = ["--top", "regs", "--rtl", str(CASES / "regs.v"), "--synthesised", str(CASES / "synth.v"),
            "--final", str(CASES / "final.v"), "--config", str(CASES / "library.toml"), "--liberty", str(OURS),
            "--readme", str(stale)]
    assert blockcells.main(argv) == 1
    assert "differs from the final netlist" in capsys.readouterr().err
    assert blockcells.main(argv + ["--write"]) == 0
    assert stale.read_text() == (CASES / "README.md").read_text()
    assert blockcells.main(argv) == 0


def test_readme_without_markers_fails(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("# Block\n")
    with pytest.raises(BlockError, match="must lie between"):
        blockcells.readme_table(path)


def test_named_cell_is_instantiated():
    synthesised = blockcells.read_netlist(CASES / "synth.v", "regs")
    final = blockcells.read_netlist(CASES / "final.v", "regs")
    assert blockcells.entries([CASES / "regs_named.v"], synthesised, final, ["uptide_dfe_1"]) == [("uptide_dfe_1", "instantiated", 2)]
    assert blockcells.entries([CASES / "regs.v"], synthesised, final, ["uptide_dfe_1"]) == [("uptide_dfe_1", "inferred", 2)]
    assert blockcells.entries([CASES / "regs.v"], {}, final, ["uptide_dfe_1"]) == [("uptide_dfe_1", "replaced", 2)]
    assert blockcells.entries([CASES / "regs.v"], {}, {}, ["uptide_dfe_1"]) == [("uptide_dfe_1", "missing", 0)]
