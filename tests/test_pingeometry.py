from pathlib import Path

import pytest

from uptide.pingeometry import GeometryError, main, problems, read

CASES = Path(__file__).parent / "cases" / "pingeometry"


def check(name):
    return problems(*read(CASES / name))


def test_pin_at_the_span_and_metal2_at_the_clearance_pass():
    assert check("good.lef") == []


def test_pin_just_short_of_the_span_fails():
    assert check("short_pin.lef") == ["pin A: Metal1 spans 0.625 um in x, under 0.63"]


@pytest.mark.parametrize("case", ["widest_first.lef", "widest_last.lef"])
def test_the_widest_rectangle_of_a_pin_counts_in_either_order(case):
    assert check(case) == []


@pytest.mark.parametrize("case, gap", [("near_right.lef", "0.405"), ("near_left.lef", "0.405")])
def test_metal2_just_inside_the_clearance_fails_on_either_side(case, gap):
    found = check(case)
    assert len(found) == 1 and f"stands {gap} um from its x-span, under 0.41" in found[0]


def test_pin_without_metal1_fails():
    assert check("no_metal.lef") == ["pin A: no Metal1 shape"]


def test_garbled_rectangle_fails_with_its_line():
    with pytest.raises(GeometryError, match=r"garbled.lef:9: cannot read"):
        read(CASES / "garbled.lef")


def test_missing_file_fails(tmp_path):
    with pytest.raises(GeometryError, match="absent.lef: not found"):
        read(tmp_path / "absent.lef")


def test_command_fails_on_a_bad_lef_and_passes_a_good_one(capsys):
    assert main([str(CASES / "good.lef")]) == 0
    assert main([str(CASES / "good.lef"), str(CASES / "short_pin.lef")]) == 1
    assert "fail" in capsys.readouterr().out
