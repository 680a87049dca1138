from pathlib import Path

import pytest

from uptide import composite
from uptide.composite import CompositeError, Library, figures, interpolate

CASES = Path(__file__).parent / "cases" / "composite"
SMALL = CASES / "small.lib"


def test_interpolation_is_exact_on_the_grid_and_straight_between():
    rows = [[1.0, 3.0], [5.0, 9.0]]
    assert interpolate([0.0, 1.0], [0.0, 2.0], rows, 1.0, 2.0) == pytest.approx(9.0)
    assert interpolate([0.0, 1.0], [0.0, 2.0], rows, 0.5, 1.0) == pytest.approx(4.5)


def test_interpolation_goes_straight_on_beyond_the_grid():
    assert interpolate([0.0, 1.0], [0.0, 1.0], [[0.0, 0.0], [1.0, 1.0]], 2.0, 0.5) == pytest.approx(2.0)


def test_paths_at_the_reference_point_match_a_hand_calculation():
    # t = 0.0966 / 0.2 along slews, u = 0.0234 / 0.04 along loads and 0.002 / 0.04 at the D pin
    t, u, pin = 0.483, 0.585, 0.05
    setup = 0.1 + 0.2 * t
    clock_to_q = 0.4 + 0.4 * u
    mux = 0.1 + 0.1 * t + 0.2 * pin
    mux_slew = 0.02 + 0.08 * pin
    kit_setup = 0.1 + 0.2 * (mux_slew / 0.2) - 0.1 * t
    kit_clock_to_q = 0.2 + 0.4 * u
    found = figures(Library(SMALL), Library(SMALL), "uptide_dfe_1")
    assert found["ours_rise_ns"] == pytest.approx(setup + clock_to_q)
    assert found["composite_rise_ns"] == pytest.approx(mux + kit_setup + kit_clock_to_q)
    assert found["path_ratio_rise"] == pytest.approx((setup + clock_to_q) / (mux + kit_setup + kit_clock_to_q))


@pytest.mark.parametrize("rise, fall", [(1.2, 1.1), (1.1, 1.2)])
def test_path_ratio_is_the_worse_edge_in_either_order(monkeypatch, rise, fall):
    monkeypatch.setattr(composite, "ours", lambda library, name: {"rise": rise, "fall": fall})
    monkeypatch.setattr(composite, "composite", lambda library: {"rise": 1.0, "fall": 1.0})
    assert figures(None, None, "uptide_dfe_1")["path_ratio"] == pytest.approx(1.2)


def test_missing_arc_fails_with_the_cell_and_pin_named(tmp_path):
    text = SMALL.read_text().replace("timing_type : setup_rising;\n        rise_constraint (constraint_2x2) {\n"
                                     "          values (\"0.1, 0.1\"", "timing_type : hold_rising;\n"
                                     "        rise_constraint (constraint_2x2) {\n          values (\"0.1, 0.1\"")
    (tmp_path / "cut.lib").write_text(text)
    with pytest.raises(CompositeError, match="uptide_dfe_1 D from CLK, setup_rising rise_constraint: 0 tables"):
        figures(Library(tmp_path / "cut.lib"), Library(SMALL), "uptide_dfe_1")


def test_garbled_values_fail(tmp_path):
    (tmp_path / "garbled.lib").write_text(SMALL.read_text().replace('"0.4, 0.8", "0.4, 0.8"', '"0.4, x", "0.4, 0.8"'))
    with pytest.raises(CompositeError, match="cannot read"):
        figures(Library(tmp_path / "garbled.lib"), Library(SMALL), "uptide_dfe_1")


def test_table_that_does_not_fit_its_index_fails(tmp_path):
    (tmp_path / "short.lib").write_text(SMALL.read_text().replace('"0.4, 0.8", "0.4, 0.8"', '"0.4, 0.8"'))
    with pytest.raises(CompositeError, match="do not fit"):
        figures(Library(tmp_path / "short.lib"), Library(SMALL), "uptide_dfe_1")


def test_missing_file_and_unknown_corner_fail(tmp_path, capsys):
    with pytest.raises(CompositeError, match="absent.lib: not found"):
        Library(tmp_path / "absent.lib")
    assert composite.main(["--corner", "nokit_corner", "--lib", str(SMALL)]) == 1
    assert "no sg13g2_stdcell Liberty file for the corner nokit_corner" in capsys.readouterr().err


def test_kit_composite_at_the_typical_corner_adds_up():
    kit = Library(composite.kit_library("typ_1p20V_25C"))
    found = composite.composite(kit)
    assert 0.3 < found["rise"] < 0.7 and 0.3 < found["fall"] < 0.7


def test_exchanged_template_variables_fail(tmp_path):
    text = SMALL.read_text().replace("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                                     "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")
    (tmp_path / "exchanged.lib").write_text(text)
    with pytest.raises(CompositeError, match="template variables"):
        figures(Library(tmp_path / "exchanged.lib"), Library(SMALL), "uptide_dfe_1")
