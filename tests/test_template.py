import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from uptide import kit, measure_template, template
from uptide.measure_template import CELLS, NAMES, MeasureError
from uptide.rules import kit_rules

LAYERS = ("prBoundary.boundary", "Metal1.drawing", "NWell.drawing", "pSD.drawing", "Activ.drawing")
DFR = "sg13g2_dfrbpq_1"
SDFR = "sg13g2_sdfrbpq_1"


@pytest.fixture(scope="module")
def measured_cells():
    return measure_template.measure_cells()


@pytest.fixture(scope="module")
def kit_layout():
    layout = measure_template.open_layout()
    assert layout.dbu == pytest.approx(0.001)
    return layout


def write_copy(kit_layout, path, edit=None, drop_cell=None, drop_layer=None):
    """Flat copy of the measured layers of both cells, with one edit on sg13g2_dfrbpq_1.

    edit is (cell, layer, function of the merged region), drop_layer is (cell, layer).
    """
    rules = kit_rules()
    layout = db.Layout()
    layout.dbu = kit_layout.dbu
    for name in CELLS:
        if name == drop_cell:
            continue
        source = kit_layout.cell(name)
        cell = layout.create_cell(name)
        for layer_name in LAYERS:
            if drop_layer == (name, layer_name):
                continue
            number = rules.layer(layer_name)
            region = db.Region(source.begin_shapes_rec(kit_layout.find_layer(*number))).merged()
            if edit and edit[:2] == (name, layer_name):
                region = edit[2](region).merged()
            cell.shapes(layout.layer(*number)).insert(region)
    layout.write(str(path))
    return path


def grow(*box):
    return lambda region: region + db.Region(db.Box(*box))


def cut(*box):
    return lambda region: region - db.Region(db.Box(*box))


def widen(amount):
    return lambda region: region.sized(amount, 0, 2)


# KIT AGAINST TEMPLATE

@pytest.mark.parametrize("name", NAMES)
def test_template_matches_kit(measured_cells, name):
    cell = measure_template.SOURCE[name]
    assert measured_cells[cell][name] == getattr(template, name), f"{name} from {cell}"


def test_compare_finds_nothing(measured_cells):
    assert measure_template.compare(measure_template.pick(measured_cells)) == []


def test_source_cells_agree(measured_cells):
    # template.py states that sg13g2_sdfrbpq_1 agrees on the NWell and pSD edges beyond the sides
    assert measure_template.differences(measured_cells) == {}
    assert measured_cells[SDFR]["NWELL_Y"] == template.NWELL_Y
    assert measured_cells[SDFR]["PSD_P_Y"] == template.PSD_P_Y


def test_edges_are_those_beyond_the_sides(measured_cells):
    # Both flops dip their NWell and pSD lower inside the cell than at the sides
    layout = measure_template.open_layout()
    rules = kit_rules()
    for layer_name, constant in (("NWell.drawing", "NWELL_Y"), ("pSD.drawing", "PSD_P_Y")):
        index = layout.find_layer(*rules.layer(layer_name))
        lowest = min(polygon.bbox().bottom for polygon in db.Region(layout.cell(DFR).begin_shapes_rec(index)).merged().each()
                     if polygon.bbox().top > template.HEIGHT // 2)
        assert lowest < measured_cells[DFR][constant][0]


def test_site_and_height_match_core_site():
    lef = (kit.stdcell_dir() / "lef" / "sg13g2_stdcell.lef").read_text()
    site = re.search(r"^SITE\s+CoreSite\b.*?\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.S | re.M)
    assert site, "CoreSite SIZE not found in the kit's LEF"
    assert (round(float(site[1]) * 1000), round(float(site[2]) * 1000)) == (template.SITE, template.HEIGHT)


def test_track_pitches_match_platform():
    tracks = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "make_tracks.tcl"
    pitch = {}
    for line in tracks.read_text().splitlines():
        words = line.split()
        if words[:1] == ["make_tracks"]:
            options = dict(zip(words[2::2], words[3::2]))
            pitch[words[1]] = (round(float(options["-x_pitch"]) * 1000), round(float(options["-y_pitch"]) * 1000))
    assert pitch["Metal2"][0] == template.TRACK_X
    assert pitch["Metal1"][1] == template.TRACK_Y


def test_every_constant_is_checked():
    checked_elsewhere = {"SOURCE_CELLS", "SITE", "TRACK_X", "TRACK_Y"}
    constants = {name for name in vars(template) if name.isupper()}
    assert constants == set(NAMES) | checked_elsewhere
    assert template.SOURCE_CELLS == CELLS


def test_command_prints_constants(capsys, measured_cells):
    assert measure_template.main() == 0
    printed = {}
    exec(capsys.readouterr().out, {}, printed)
    assert printed == measure_template.pick(measured_cells)


# CHANGED COPIES

def test_unchanged_copy_matches(kit_layout, tmp_path):
    path = write_copy(kit_layout, tmp_path / "copy.gds")
    assert measure_template.compare(measure_template.measure(path)) == []


EDITS = {
    "HEIGHT": ("prBoundary.boundary", grow(0, 3780, 12960, 3790)),
    "VSS_RAIL": ("Metal1.drawing", grow(0, 220, 12960, 230)),
    "VDD_RAIL": ("Metal1.drawing", cut(0, 3560, 12960, 3570)),
    "NWELL_Y": ("NWell.drawing", grow(-240, 4170, 13200, 4180)),
    "NWELL_PAST": ("NWell.drawing", widen(10)),
    "PSD_P_Y": ("pSD.drawing", grow(-70, 1750, 13030, 1760)),
    "PSD_TIE_Y": ("pSD.drawing", cut(-70, 170, 13030, 180)),
    "PSD_PAST": ("pSD.drawing", widen(10)),
    "VSS_TIE_Y": ("Activ.drawing", cut(0, -150, 12960, -140)),
    "VDD_TIE_Y": ("Activ.drawing", grow(0, 3930, 12960, 3940)),
}


@pytest.mark.parametrize("name", NAMES)
def test_moved_edge_is_a_mismatch(kit_layout, tmp_path, name):
    layer, function = EDITS[name]
    path = write_copy(kit_layout, tmp_path / "moved.gds", edit=(DFR, layer, function))
    found = measure_template.compare(measure_template.measure(path))
    assert [entry[0] for entry in found] == [name]


@pytest.mark.parametrize("layer, box", [
    ("NWell.drawing", (2000, 1600, 9000, 1750)),
    ("pSD.drawing", (2000, 1500, 9000, 1760)),
])
def test_notch_inside_the_cell_leaves_the_template(kit_layout, tmp_path, layer, box):
    path = write_copy(kit_layout, tmp_path / "notch.gds", edit=(DFR, layer, grow(*box)))
    assert measure_template.compare(measure_template.measure(path)) == []


@pytest.mark.parametrize("layer, side, edit", [
    ("NWell.drawing", "left", (-240, 1740, 0, 1750)),
    ("NWell.drawing", "right", (12960, 1740, 13200, 1750)),
    ("pSD.drawing", "left", (-70, 1750, 0, 1760)),
    ("pSD.drawing", "right", (12960, 1750, 13030, 1760)),
])
def test_edge_lower_on_one_side_fails(kit_layout, tmp_path, layer, side, edit):
    path = write_copy(kit_layout, tmp_path / "side.gds", edit=(DFR, layer, grow(*edit)))
    low = edit[1]
    with pytest.raises(MeasureError, match=f"{DFR}: {layer} spans y = .* beyond the left side and .* beyond the right") as caught:
        measure_template.measure(path)
    left, right = re.findall(r"\((\d+), \d+\)", str(caught.value))
    assert (int(left) == low) == (side == "left") and (int(right) == low) == (side == "right")


def test_moved_edge_in_other_cell_is_reported(kit_layout, tmp_path):
    path = write_copy(kit_layout, tmp_path / "moved.gds", edit=(SDFR, "Metal1.drawing", grow(0, 220, 16800, 230)))
    per_cell = measure_template.measure_cells(path)
    assert measure_template.compare(measure_template.pick(per_cell)) == []
    assert measure_template.differences(per_cell)["VSS_RAIL"] == {DFR: (-220, 220), SDFR: (-220, 230)}


# BROKEN INPUTS

@pytest.mark.parametrize("cell", CELLS)
def test_missing_cell_fails(kit_layout, tmp_path, cell):
    path = write_copy(kit_layout, tmp_path / "short.gds", drop_cell=cell)
    with pytest.raises(MeasureError, match=f"cell {cell} not found"):
        measure_template.measure(path)


@pytest.mark.parametrize("layer", LAYERS)
def test_empty_layer_fails(kit_layout, tmp_path, layer):
    path = write_copy(kit_layout, tmp_path / "empty.gds", drop_layer=(SDFR, layer))
    with pytest.raises(MeasureError, match=f"{SDFR}: layer {re.escape(layer)} .* is empty"):
        measure_template.measure(path)


def test_broken_rail_fails(kit_layout, tmp_path):
    path = write_copy(kit_layout, tmp_path / "gap.gds", edit=(DFR, "Metal1.drawing", cut(6000, -220, 6200, 220)))
    with pytest.raises(MeasureError, match=f"{DFR}: no full-width Metal1.drawing .* y = 0 nm"):
        measure_template.measure(path)


def test_missing_tie_strip_fails(kit_layout, tmp_path):
    path = write_copy(kit_layout, tmp_path / "gap.gds", edit=(DFR, "Activ.drawing", cut(100, 3600, 200, 3950)))
    with pytest.raises(MeasureError, match=f"{DFR}: no full-width Activ.drawing .* y = 3780 nm"):
        measure_template.measure(path)


def test_one_sided_well_fails(kit_layout, tmp_path):
    path = write_copy(kit_layout, tmp_path / "side.gds", edit=(DFR, "NWell.drawing", grow(13200, 1750, 13210, 4170)))
    with pytest.raises(MeasureError, match=f"{DFR}: NWell.drawing passes the cell by 240 nm on the left and 250 nm on the right"):
        measure_template.measure(path)


def test_unequal_psd_overhang_fails(kit_layout, tmp_path):
    path = write_copy(kit_layout, tmp_path / "side.gds", edit=(DFR, "pSD.drawing", grow(-80, -180, -70, 180)))
    with pytest.raises(MeasureError, match=f"{DFR}: pSD.drawing over the substrate tie passes the cell by 80 nm"):
        measure_template.measure(path)


def test_psd_without_tie_fails(kit_layout, tmp_path):
    path = write_copy(kit_layout, tmp_path / "notie.gds", edit=(DFR, "pSD.drawing", cut(-70, -180, 13030, 180)))
    with pytest.raises(MeasureError, match=f"{DFR}: no pSD.drawing over the substrate tie"):
        measure_template.measure(path)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        measure_template.measure(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 8)
    with pytest.raises(MeasureError, match="not readable"):
        measure_template.measure(path)
