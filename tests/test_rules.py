import json
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from uptide import kit
from uptide.rules import LAYERS, REQUIRED, SPACING_RULES, RuleError, Rules, kit_rules

CASES = Path(__file__).parent / "cases" / "rules"
LAYER_MAP = CASES / "layers.lyp"


@pytest.fixture(scope="module")
def rules():
    return kit_rules()


@pytest.fixture(scope="module")
def kit_table():
    return json.loads(kit.rule_table().read_text())


def write_table(folder, table, **changes):
    """Copy of the kit's table with rules changed, or removed where the value is ...."""
    values = dict(table["drc_rules"])
    for name, value in changes.items():
        if value is ...:
            del values[name]
        else:
            values[name] = value
    path = folder / "table.json"
    path.write_text(json.dumps({**table, "drc_rules": values}))
    return path


# RULE TABLE

def test_kit_table_loads(rules):
    assert rules["M1_b"] == pytest.approx(0.18)
    assert rules.source == str(kit.rule_table())


def test_case_layer_map_loads(kit_table, tmp_path):
    loaded = Rules.load(write_table(tmp_path, kit_table), LAYER_MAP)
    assert {name: loaded.layer(name) for name in LAYERS} == {name: kit_rules().layer(name) for name in LAYERS}


@pytest.mark.parametrize("name", REQUIRED)
def test_missing_rule_fails(kit_table, tmp_path, name):
    table = write_table(tmp_path, kit_table, **{name: ...})
    with pytest.raises(RuleError, match=f"rule {name} is missing"):
        Rules.load(table, LAYER_MAP)


@pytest.mark.parametrize("value", ["0.18um", "0.18", None, True, False, [0.18], {"value": 0.18}, float("nan"), float("inf")])
@pytest.mark.parametrize("name", ["M1_b", "Mn_e_cr", "grid"])
def test_non_numeric_rule_fails(kit_table, tmp_path, name, value):
    table = write_table(tmp_path, kit_table, **{name: value})
    with pytest.raises(RuleError, match=f"rule {name}: value .* is not a number"):
        Rules.load(table, LAYER_MAP)


@pytest.mark.parametrize("name, value", [("M1_b", -0.18), ("M1_a", 0), ("grid", 0)])
def test_non_positive_rule_fails(kit_table, tmp_path, name, value):
    table = write_table(tmp_path, kit_table, **{name: value})
    with pytest.raises(RuleError, match=name):
        Rules.load(table, LAYER_MAP)


def test_integer_rule_is_accepted(kit_table, tmp_path):
    loaded = Rules.load(write_table(tmp_path, kit_table, M1_f_w=10), LAYER_MAP)
    assert loaded["M1_f_w"] == 10.0
    assert isinstance(loaded["M1_f_w"], float)


def test_missing_table_fails(tmp_path):
    with pytest.raises(RuleError, match="not found"):
        Rules.load(tmp_path / "none.json", LAYER_MAP)


def test_invalid_json_fails():
    with pytest.raises(RuleError, match="is not valid JSON"):
        Rules.load(CASES / "invalid.json", LAYER_MAP)


@pytest.mark.parametrize("case", ["no_drc_rules.json", "drc_rules_list.json"])
def test_table_without_drc_rules_fails(case):
    with pytest.raises(RuleError, match="has no drc_rules section"):
        Rules.load(CASES / case, LAYER_MAP)


def test_unknown_rule_fails(rules):
    with pytest.raises(RuleError, match="rule M1_zz is missing"):
        rules["M1_zz"]


# LAYER MAP

def test_layer_map_without_metal2_pin_fails(kit_table, tmp_path):
    with pytest.raises(RuleError, match=r"layer Metal2\.pin is missing"):
        Rules.load(write_table(tmp_path, kit_table), CASES / "layers_no_metal2_pin.lyp")


@pytest.mark.parametrize("name", LAYERS)
def test_layer_map_without_drawn_layer_fails(kit_table, tmp_path, name):
    tree = ElementTree.parse(LAYER_MAP)
    root = tree.getroot()
    for entry in root.findall("properties"):
        if entry.findtext("name") == name:
            root.remove(entry)
    tree.write(tmp_path / "layers.lyp")
    with pytest.raises(RuleError, match=f"layer {name} is missing"):
        Rules.load(write_table(tmp_path, kit_table), tmp_path / "layers.lyp")


def test_garbled_layer_source_fails(kit_table, tmp_path):
    with pytest.raises(RuleError, match=r"layer Metal1\.drawing has a garbled source '8/drawing@1'"):
        Rules.load(write_table(tmp_path, kit_table), CASES / "layers_garbled_source.lyp")


def test_layer_source_without_datatype_fails(kit_table, tmp_path):
    # An entry without a slash is skipped, so this fails as a missing layer
    # rather than as a garbled source.
    with pytest.raises(RuleError, match=r"Metal1\.drawing"):
        Rules.load(write_table(tmp_path, kit_table), CASES / "layers_no_datatype.lyp")


def test_unreadable_layer_map_fails(kit_table, tmp_path):
    with pytest.raises(RuleError, match="is not readable"):
        Rules.load(write_table(tmp_path, kit_table), CASES / "layers_broken.lyp")


def test_missing_layer_map_fails(kit_table, tmp_path):
    with pytest.raises(RuleError, match="not found"):
        Rules.load(write_table(tmp_path, kit_table), tmp_path / "none.lyp")


# UNITS AND LAYERS

def test_nm(rules):
    assert rules.nm("M1_b") == 180
    assert rules.nm("M1_e_cr") == 1000
    assert rules.nm("Mn_f_w") == 10000
    assert all(isinstance(rules.nm(name), int) for name in REQUIRED)


def test_nm_rounds_to_whole_nm(kit_table, tmp_path):
    loaded = Rules.load(write_table(tmp_path, kit_table, M1_b=0.1799999, M1_a=0.1600001), LAYER_MAP)
    assert (loaded.nm("M1_b"), loaded.nm("M1_a")) == (180, 160)


def test_nm_of_missing_rule_fails(rules):
    with pytest.raises(RuleError, match="rule M1_zz is missing"):
        rules.nm("M1_zz")


def test_layer_with_purpose(rules):
    assert rules.layer("Metal1.pin") == (8, 2)
    assert rules.layer("Metal1.text") == (8, 25)
    assert rules.layer("prBoundary.boundary") == (189, 4)


def test_layer_without_purpose_is_drawing(rules):
    assert rules.layer("Metal1") == rules.layer("Metal1.drawing") == (8, 0)
    assert rules.layer("NWell") == (31, 0)


@pytest.mark.parametrize("name", ["Metal99", "Metal1.bogus", "metal1"])
def test_unknown_layer_fails(rules, name):
    expected = name if "." in name else name + ".drawing"
    with pytest.raises(RuleError, match=f"layer {expected} is missing"):
        rules.layer(name)


# SPACING

def spacing_cases():
    """(layer, wide width, run, expected rule) just below and just above each threshold."""
    rules = kit_rules()
    step = rules["grid"]
    cases = []
    for layer, (base, wide, very_wide) in SPACING_RULES.items():
        for rule, below in ((wide, base), (very_wide, wide)):
            width, run = rules[rule + "_w"], rules[rule + "_cr"]
            cases += [
                (layer, width - step, run + step, below, f"{rule}_w below"),
                (layer, width, run + step, below, f"{rule}_w at"),
                (layer, width + step, run + step, rule, f"{rule}_w above"),
                (layer, width + step, run - step, below, f"{rule}_cr below"),
                (layer, width + step, run, below, f"{rule}_cr at"),
                (layer, width + step, run + step, rule, f"{rule}_cr above"),
            ]
    return cases


CASE_LIST = spacing_cases()
NARROW = {"Metal1": "M1_a", "Metal2": "Mn_a"}


@pytest.mark.parametrize("layer, width, run, expected, label", CASE_LIST, ids=[case[4] for case in CASE_LIST])
def test_spacing_thresholds(rules, layer, width, run, expected, label):
    narrow = rules[NARROW[layer]]
    assert rules.spacing(layer, width, narrow, run) == rules[expected]
    assert rules.spacing(layer, narrow, width, run) == rules[expected]


@pytest.mark.parametrize("layer", SPACING_RULES)
def test_spacing_of_two_wide_wires(rules, layer):
    base, wide, very_wide = SPACING_RULES[layer]
    run = rules[very_wide + "_cr"] + rules["grid"]
    assert rules.spacing(layer, rules[wide + "_w"] + 0.1, rules[very_wide + "_w"] + 0.1, run) == rules[very_wide]
    assert rules.spacing(layer, rules[very_wide + "_w"] + 0.1, rules[wide + "_w"] + 0.1, run) == rules[very_wide]
    assert rules.spacing(layer, rules[NARROW[layer]], rules[NARROW[layer]], run) == rules[base]


def test_spacing_beside_rail(rules):
    assert rules.spacing("Metal1", 0.16, 0.44, 1.2) == pytest.approx(0.22)
    assert rules.spacing("Metal1", 0.44, 0.16, 1.2) == pytest.approx(0.22)
    assert rules.spacing("Metal1", 0.16, 0.44, 0.9) == pytest.approx(0.18)
    assert rules.spacing("Metal1", 0.44, 0.16, 0.9) == pytest.approx(0.18)


@pytest.mark.parametrize("layer", ["Metal3", "GatPoly", "metal1", ""])
def test_spacing_without_rule_fails(rules, layer):
    with pytest.raises(RuleError, match=f"no spacing rule for layer {layer}"):
        rules.spacing(layer, 0.2, 0.2, 2.0)


def deck_violations(rules, layer, width, narrow, run, space):
    """Edge pairs that the kit deck's space, wide and very wide checks flag between two wires.

    The two checks are written as the Metal1 and Metaln decks write them: the
    wide part is the metal opened by half the width threshold, and the run is a
    projection of at least the rule's run plus 1 nm.
    """
    base, wide, very_wide = SPACING_RULES[layer]
    nm = rules.nm
    width, narrow, run, space = (round(value * 1000) for value in (width, narrow, run, space))
    metal = db.Region()
    metal.insert(db.Box(-1000, 0, run + 1000, width))
    metal.insert(db.Box(0, width + space, run, width + space + narrow))
    found = metal.space_check(nm(base)).count()
    for rule in (wide, very_wide):
        half = nm(rule + "_w") // 2
        wide_part = metal.sized(-half).sized(half)
        found += metal.separation_check(wide_part, nm(rule), False, db.Metrics.Euclidian, None, nm(rule + "_cr") + 1, None).count()
    return found


@pytest.mark.parametrize("layer, width, run, expected, label", CASE_LIST, ids=[case[4] for case in CASE_LIST])
def test_spacing_agrees_with_deck(rules, layer, width, run, expected, label):
    narrow = rules[NARROW[layer]]
    space = rules.spacing(layer, width, narrow, run)
    assert deck_violations(rules, layer, width, narrow, run, space) == 0
    assert deck_violations(rules, layer, width, narrow, run, space - rules["grid"]) > 0
