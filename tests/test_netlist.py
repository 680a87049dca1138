from pathlib import Path

import pytest

from uptide.netlist import NetlistError, read_cdl

CASES = Path(__file__).parent / "cases" / "netlist"


def test_good_cdl_reads_ports_devices_and_sizes_in_nm():
    cell = read_cdl(CASES / "good.cdl")
    assert cell.name == "nand2"
    assert cell.ports == ["A", "B", "Y", "VDD", "VSS"]
    assert cell.directions == {"A": "I", "B": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    assert [device.name for device in cell.devices] == ["MN_A", "MN_B", "MP_A", "MP_B"]

    series = cell.device("MN_A")
    assert (series.kind, series.drain, series.gate, series.source, series.bulk) == ("n", "Y", "A", "mid", "VSS")
    assert (series.width, series.length) == (420, 130)
    assert (cell.device("MN_B").width, cell.device("MN_B").length) == (420, 130)
    assert (cell.device("MP_A").kind, cell.device("MP_A").width) == ("p", 640)  # continued line
    assert (cell.device("MP_B").width, cell.device("MP_B").length) == (640, 130)


@pytest.mark.parametrize("case, line", [("multiplier.cdl", 2), ("fingers.cdl", 3)])
def test_repeated_or_folded_device_fails(case, line):
    with pytest.raises(NetlistError, match=f"{case}:{line}: write a repeated or folded device"):
        read_cdl(CASES / case)


def test_wrong_bulk_fails():
    with pytest.raises(NetlistError, match="wrong_bulk.cdl:2: MN bulk is VDD, the row ties it to VSS"):
        read_cdl(CASES / "wrong_bulk.cdl")


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="absent.cdl: not found"):
        read_cdl(tmp_path / "absent.cdl")


def test_garbled_line_fails_with_its_line():
    with pytest.raises(NetlistError, match="garbled.cdl:4: cannot read"):
        read_cdl(CASES / "garbled.cdl")


def test_unknown_model_fails():
    with pytest.raises(NetlistError, match="unknown_model.cdl:2: unknown model sg13_hv_nmos"):
        read_cdl(CASES / "unknown_model.cdl")


def test_nets_that_differ_only_in_case_fail():
    with pytest.raises(NetlistError, match="case_clash.cdl: nets A and a differ only in case"):
        read_cdl(CASES / "case_clash.cdl")


def test_subcircuit_without_a_name_fails_with_its_line():
    with pytest.raises(NetlistError, match="nameless.cdl:2: .SUBCKT without a name"):
        read_cdl(CASES / "nameless.cdl")
