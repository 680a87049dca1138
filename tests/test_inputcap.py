import shutil
from pathlib import Path

import pytest

from uptide.inputcap import EPSILON_0, InputCapError, agreement, hand_capacitance, main, total
from uptide.kit import kit_root

CASES = Path(__file__).parent / "cases" / "inputcap"
MODELS = CASES / "models"
OXIDE = EPSILON_0 * 4.0 / 2e-9  # F/m2 of the case cards


def terms(rows, device):
    return {term.split(",")[0]: farad for part, term, farad, _ in rows if part.startswith(device + " ")}


def edited_models(tmp_path, old, new):
    folder = tmp_path / "models"
    shutil.copytree(MODELS, folder)
    card = folder / "sg13g2_moslv_parm.lib"
    text = card.read_text()
    assert old in text
    card.write_text(text.replace(old, new, 1))
    return folder


# PSP SCALING
def test_inverter_terms_follow_psp_scaling():
    rows = hand_capacitance(CASES / "inverter.spice", "A", {"Y"}, MODELS, "mos_tt")
    nmos = terms(rows, "X0")
    assert nmos["COX"] == pytest.approx(OXIDE * 0.42e-6 * 0.09e-6)
    assert nmos["CGOV"] == pytest.approx(OXIDE * 0.42e-6 * 2e-8)
    assert nmos["CFR"] == pytest.approx(2e-16 * 0.42)
    pmos = terms(rows, "X1")
    assert pmos["COX"] == pytest.approx(OXIDE * 0.41e-6 * 0.04e-6)
    assert pmos["CGOV"] == pytest.approx(OXIDE * 0.41e-6 * 1e-8)
    assert pmos["CFR"] == pytest.approx(1e-16 * 0.43)
    assert pmos["CGBOV"] == pytest.approx(1e-17 * 0.08)


def test_output_side_and_wiring_to_the_output_count_twice():
    rows = hand_capacitance(CASES / "inverter.spice", "A", {"Y"}, MODELS, "mos_tt")
    weights = {(part, term): weight for part, term, _, weight in rows}
    assert weights[("X0 sg13_lv_nmos", "CGOV, overlap to Y")] == 2
    assert weights[("X0 sg13_lv_nmos", "CGOV, overlap to VSS")] == 1
    assert weights[("wiring", "A to Y")] == 2
    assert weights[("wiring", "A to VSS")] == 1
    held = hand_capacitance(CASES / "inverter.spice", "A", set(), MODELS, "mos_tt")
    assert total(rows) > total(held)


def test_corner_thickens_the_oxide():
    typical = terms(hand_capacitance(CASES / "inverter.spice", "A", {"Y"}, MODELS, "mos_tt"), "X0")
    slow = terms(hand_capacitance(CASES / "inverter.spice", "A", {"Y"}, MODELS, "mos_ss"), "X0")
    assert slow["COX"] == pytest.approx(typical["COX"] / 1.1)


def test_wrapper_default_applies_without_pre_layout(tmp_path):
    netlist = tmp_path / "schematic.spice"
    netlist.write_text((CASES / "inverter.spice").read_text().replace(" pre_layout=0", ""))
    nmos = terms(hand_capacitance(netlist, "A", {"Y"}, MODELS, "mos_tt"), "X0")
    assert nmos["COX"] == pytest.approx(OXIDE * 0.42e-6 * 0.10e-6)


def test_channel_below_a_nanometre_is_clipped(tmp_path):
    models = edited_models(tmp_path, "dlq = -1e-07", "dlq = -2e-07")
    pmos = terms(hand_capacitance(CASES / "inverter.spice", "A", {"Y"}, models, "mos_tt"), "X1")
    assert pmos["COX"] == pytest.approx(OXIDE * 0.41e-6 * 1e-9)


def test_kit_cards_give_what_ngspice_reports():
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    rows = hand_capacitance(CASES / "inverter.spice", "A", {"Y"}, models, "mos_tt")
    nmos, pmos = terms(rows, "X0"), terms(rows, "X1")
    assert nmos["COX"] == pytest.approx(2.48091e-16, rel=1e-5)
    assert nmos["CGOV"] == pytest.approx(1.35355e-16, rel=1e-5)
    assert nmos["CFR"] == pytest.approx(8.2e-17, rel=1e-5)
    assert pmos["COX"] == pytest.approx(1.76593e-16, rel=1e-5)
    assert pmos["CGOV"] == pytest.approx(1.1643e-16, rel=1e-4)
    assert pmos["CFR"] == pytest.approx(4.35e-17, rel=1e-5)
    assert pmos["CGBOV"] == pytest.approx(1.64799e-18, rel=1e-5)


# AGREEMENT WITH THE BENCH
@pytest.mark.parametrize("hand, bench, within", [
    (1.0, 1.299, True), (1.299, 1.0, True), (1.0, 1.301, False), (1.301, 1.0, False)])
def test_agreement_holds_to_thirty_percent_either_way(hand, bench, within):
    assert agreement(hand, bench)[1] is within


def test_agreement_of_a_zero_figure_fails():
    with pytest.raises(InputCapError, match="positive"):
        agreement(0.0, 1.0)


def test_command_fails_past_the_tolerance(capsys):
    arguments = [str(CASES / "inverter.spice"), "--pin", "A", "--opposite", "Y", "--models", str(MODELS)]
    rows = hand_capacitance(CASES / "inverter.spice", "A", {"Y"}, MODELS, "mos_tt")
    hand = total(rows) * 1e15
    assert main(arguments + ["--bench", f"{hand / 1.29:.6f}"]) == 0
    assert main(arguments + ["--bench", f"{hand / 1.31:.6f}"]) == 1
    assert "fail: the figures differ" in capsys.readouterr().out


# INPUTS THAT MUST FAIL
def test_pin_on_a_diffusion_fails():
    with pytest.raises(InputCapError, match="A reaches a diffusion of X1"):
        hand_capacitance(CASES / "diffusion.spice", "A", {"Y"}, MODELS, "mos_tt")


def test_pin_without_a_gate_fails():
    with pytest.raises(InputCapError, match="no gate on A"):
        hand_capacitance(CASES / "no_gate.spice", "A", {"Y"}, MODELS, "mos_tt")


def test_unread_netlist_line_fails():
    with pytest.raises(InputCapError, match=r"garbled.spice:4: cannot read 'R0 A Y 10'"):
        hand_capacitance(CASES / "garbled.spice", "A", {"Y"}, MODELS, "mos_tt")


def test_garbled_width_fails():
    with pytest.raises(InputCapError, match="cannot read number '0.4x2u'"):
        hand_capacitance(CASES / "bad_width.spice", "A", {"Y"}, MODELS, "mos_tt")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(InputCapError, match="absent.spice: not found"):
        hand_capacitance(tmp_path / "absent.spice", "A", {"Y"}, MODELS, "mos_tt")


def test_missing_model_folder_fails(tmp_path):
    with pytest.raises(InputCapError, match="cornerMOSlv.lib: not found"):
        hand_capacitance(CASES / "inverter.spice", "A", {"Y"}, tmp_path, "mos_tt")


def test_missing_corner_section_fails():
    with pytest.raises(InputCapError, match="no complete section mos_absent"):
        hand_capacitance(CASES / "inverter.spice", "A", {"Y"}, MODELS, "mos_absent")


def test_model_without_overlap_length_fails(tmp_path):
    models = edited_models(tmp_path, "+ lov = 2e-08 cgbovl = 0.0", "+ cgbovl = 0.0")
    with pytest.raises(InputCapError, match="model has no lov"):
        hand_capacitance(CASES / "inverter.spice", "A", {"Y"}, models, "mos_tt")


@pytest.mark.parametrize("expression, message", [
    ("lov = '2e-08 *'", "cannot evaluate"), ("lov = '2e-08*nokit_lov'", "nokit_lov is not defined")])
def test_garbled_expression_fails(tmp_path, expression, message):
    models = edited_models(tmp_path, "lov = 2e-08", expression)
    with pytest.raises(InputCapError, match=message):
        hand_capacitance(CASES / "inverter.spice", "A", {"Y"}, models, "mos_tt")


def test_asymmetric_junctions_fail(tmp_path):
    models = edited_models(tmp_path, "swjunasym = 0.0", "swjunasym = 1.0")
    with pytest.raises(InputCapError, match="swjunasym 0"):
        hand_capacitance(CASES / "inverter.spice", "A", {"Y"}, models, "mos_tt")
