import random
import re
import shutil
import subprocess
from dataclasses import replace

import pytest

from uptide import cells as recipes
from uptide import kit, lef, template
from uptide.build import ROOT, CellLayout, build
from uptide.devices import ACTIV, METAL1, METAL1_PIN, METAL2, VIA1, Primitives, Rect, draw_rows
from uptide.lef import LefError
from uptide.netlist import Cell, Device, read_cdl
from uptide.placer import Diffusion, Placement, place
from uptide.router import RoutingError
from uptide.rules import kit_rules

TECH_LEF = kit.stdcell_dir() / "lef" / "sg13g2_tech.lef"
KIT_LEF = kit.stdcell_dir() / "lef" / "sg13g2_stdcell.lef"


# HAND-MADE CELLS
# An inverter two sites wide. Every number is in nm and is chosen by hand, so
# that the expected LEF can be worked out on paper.

def inverter(ports=("A", "Y", "VDD", "VSS"), directions=None):
    mn = Device("MN", "n", "Y", "A", "VSS", "VSS", 420, 130)
    mp = Device("MP", "p", "Y", "A", "VDD", "VDD", 640, 130)
    cell = Cell("uptide_inv", list(ports), [mn, mp], dict(directions or {}))
    diffusions = [
        Diffusion("n", 100, 415, "VSS", True, None, mn, 0),
        Diffusion("n", 545, 860, "Y", True, mn, None, 0),
        Diffusion("p", 100, 415, "VDD", True, None, mp, 0),
        Diffusion("p", 545, 860, "Y", True, mp, None, 0),
    ]
    shapes = [
        Rect(ACTIV, 100, 480, 860, 900, "nrun0"),
        Rect(METAL1, 0, -220, 960, 220, "VSS"),
        Rect(METAL1, 0, 3560, 960, 4000, "VDD"),
        Rect(METAL1, 235, -220, 395, 900, "VSS"),
        Rect(METAL1, 235, 2800, 395, 4000, "VDD"),
        Rect(METAL1, 625, 300, 785, 3400, "Y"),
        Rect(METAL1, 100, 1600, 500, 1900, "A"),
        Rect(VIA1, 355, 2150, 545, 2340, "A"),
        Rect(METAL2, 300, 1000, 500, 2500, "A"),
    ]
    pins = {
        "VSS": [Rect(METAL1_PIN, 0, -220, 960, 220, "VSS")],
        "Y": [Rect(METAL1_PIN, 625, 1500, 785, 2200, "Y")],
        "A": [Rect(METAL1_PIN, 100, 1600, 500, 1900, "A")],
        "VDD": [Rect(METAL1_PIN, 0, 3560, 960, 4000, "VDD")],
    }
    placement = Placement(cell, [], 960, diffusions, 0)
    return CellLayout("uptide_inv", cell, 960, shapes, pins, {}, placement, None)


def nand2(wide_first=False):
    """Y joins two P devices of unequal width, so its shared diffusion has a notch."""
    mp_a = Device("MP_A", "p", "Y", "A", "VDD", "VDD", 420, 130)
    mp_b = Device("MP_B", "p", "Y", "B", "VDD", "VDD", 640, 130)
    mn_a = Device("MN_A", "n", "Y", "A", "n1", "VSS", 420, 130)
    mn_b = Device("MN_B", "n", "n1", "B", "VSS", "VSS", 420, 150)
    cell = Cell("uptide_nand2", ["A", "B", "Y", "VDD", "VSS"], [mp_a, mp_b, mn_a, mn_b])
    diffusions = [
        Diffusion("p", 100, 415, "VDD", True, None, mp_a, 0),
        Diffusion("p", 545, 895, "Y", True, *((mp_b, mp_a) if wide_first else (mp_a, mp_b)), 0),
        Diffusion("p", 1025, 1340, "VDD", True, mp_b, None, 0),
        Diffusion("n", 100, 415, "Y", True, None, mn_a, 0),
        Diffusion("n", 545, 895, "n1", False, mn_a, mn_b, 0),
        Diffusion("n", 1025, 1340, "VSS", True, mn_b, None, 0),
    ]
    shapes = [
        Rect(METAL1, 0, -220, 1440, 220, "VSS"),
        Rect(METAL1, 0, 3560, 1440, 4000, "VDD"),
        Rect(METAL1, 100, 1600, 400, 1900, "A"),
        Rect(METAL1, 600, 1600, 900, 1900, "B"),
        Rect(METAL1, 1000, 1000, 1200, 2600, "Y"),
    ]
    pins = {
        "A": [Rect(METAL1_PIN, 100, 1600, 400, 1900, "A")],
        "B": [Rect(METAL1_PIN, 600, 1600, 900, 1900, "B")],
        "Y": [Rect(METAL1_PIN, 1000, 1000, 1200, 2600, "Y")],
        "VDD": [Rect(METAL1_PIN, 0, 3560, 1440, 4000, "VDD")],
        "VSS": [Rect(METAL1_PIN, 0, -220, 1440, 220, "VSS")],
    }
    return CellLayout("uptide_nand2", cell, 1440, shapes, pins, {}, Placement(cell, [], 1440, diffusions, 0), None)


def with_pins(layout, **pins):
    """The layout with some ports' pin lists replaced, or removed where the value is None."""
    table = dict(layout.pins)
    for port, rects in pins.items():
        if rects is None:
            del table[port]
        else:
            table[port] = rects
    return replace(layout, pins=table)


# READING BACK

def read(text):
    """The macro's header statements, its pins in file order and its obstructions by layer."""
    macro = {"pins": {}, "obs": {}}
    pin = None
    in_obs = False
    layer = None  # rectangles of the current OBS layer
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if not words:
            continue
        head = words[0]
        if head == "PIN":
            pin = macro["pins"][words[1]] = {"rects": []}
        elif head == "END" and pin is not None and words[1:] == [next(reversed(macro["pins"]))]:
            pin = None
        elif head == "OBS":
            in_obs = True
        elif head == "LAYER" and in_obs:
            layer = macro["obs"].setdefault(words[1], [])
        elif head == "RECT":
            (layer if in_obs else pin["rects"]).append(tuple(float(word) for word in words[1:]))
        elif pin is not None and head not in ("PORT", "LAYER", "END"):
            pin[head] = " ".join(words[1:])
        elif pin is None and not in_obs:
            macro.setdefault(head, " ".join(words[1:]))
    return macro


@pytest.fixture(scope="module")
def rules():
    return kit_rules()


# NUMBERS

@pytest.mark.parametrize("value, written", [(0, "0"), (3780, "3.78"), (-220, "-0.22"), (5, "0.005"),
                                            (-5, "-0.005"), (960, "0.96"), (12000, "12")])
def test_lengths_in_um(value, written):
    assert lef.um(value) == written


def test_areas_in_um2():
    assert lef.um2(137800) == "0.1378"
    assert lef.um2(1) == "0.000001"


@pytest.mark.parametrize("value", [0.5, 960.0, "960", None, True])
def test_length_not_whole_nm_fails(value):
    with pytest.raises(LefError, match="not a whole number of nm"):
        lef.um(value)


# REGIONS

def area(boxes):
    return sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)


def overlapping(boxes):
    return any(a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]
               for index, a in enumerate(boxes) for b in boxes[index + 1:])


@pytest.mark.parametrize("boxes", [
    [(0, 0, 100, 50), (50, 0, 150, 50)],
    [(50, 0, 150, 50), (0, 0, 100, 50)],
])
def test_region_joins_overlapping_boxes_in_either_order(boxes):
    assert lef.region(boxes) == [(0, 0, 150, 50)]


def test_region_of_a_cross_has_no_overlaps():
    cross = [(0, 40, 100, 60), (40, 0, 60, 100)]
    pieces = lef.region(cross)
    assert not overlapping(pieces)
    assert area(pieces) == 100 * 20 + 20 * 100 - 20 * 20
    assert pieces == [(40, 0, 60, 40), (0, 40, 100, 60), (40, 60, 60, 100)]


def test_region_joins_touching_boxes():
    assert lef.region([(0, 0, 10, 10), (10, 0, 20, 10), (0, 10, 20, 30)]) == [(0, 0, 20, 30)]


def test_region_cuts_holes():
    assert lef.region([(0, 0, 100, 100)], [(0, 40, 100, 60)]) == [(0, 0, 100, 40), (0, 60, 100, 100)]
    assert lef.region([(0, 0, 100, 10)], [(30, 0, 40, 10)]) == [(0, 0, 30, 10), (40, 0, 100, 10)]
    assert lef.region([(0, 0, 10, 10)], [(-5, -5, 15, 15)]) == []


def cells_of(boxes):
    return {(x, y) for x0, y0, x1, y1 in boxes for x in range(x0, x1) for y in range(y0, y1)}


def test_region_matches_a_raster():
    generator = random.Random(7)

    def boxes(count):
        found = []
        for _ in range(count):
            x0, y0 = generator.randrange(0, 40), generator.randrange(0, 40)
            found.append((x0, y0, x0 + generator.randrange(1, 15), y0 + generator.randrange(1, 15)))
        return found

    for _ in range(50):
        shapes, holes = boxes(12), boxes(4)
        pieces = lef.region(shapes, holes)
        assert not overlapping(pieces)
        assert cells_of(pieces) == cells_of(shapes) - cells_of(holes)


def test_empty_region():
    assert lef.region([]) == []


# THE MACRO

def test_header(rules):
    macro = read(lef.text(inverter(), rules))
    assert macro["VERSION"] == "5.7"
    assert macro["MACRO"] == "uptide_inv"
    assert macro["CLASS"] == "CORE"
    assert macro["ORIGIN"] == "0 0"
    assert macro["FOREIGN"] == "uptide_inv 0 0"
    assert macro["SIZE"] == "0.96 BY 3.78"
    assert macro["SYMMETRY"] == "X Y"
    assert macro["SITE"] == "CoreSite"
    assert lef.text(inverter(), rules).endswith("END uptide_inv\n\nEND LIBRARY\n")


def test_size_of_three_sites(rules):
    layout = replace(inverter(), width=1440)
    assert read(lef.text(layout, rules))["SIZE"] == "1.44 BY 3.78"


@pytest.mark.parametrize("width", [0, -480, 1000, 961, 959, 960.0])
def test_width_off_the_sites_fails(rules, width):
    with pytest.raises(LefError, match="no whole number of 480 nm sites"):
        lef.text(replace(inverter(), width=width), rules)


def test_kit_defines_the_site():
    text = KIT_LEF.read_text()
    match = re.search(r"\bSITE\s+CoreSite\b(.*?)\bEND\s+CoreSite", text, re.S)
    assert match, f"{KIT_LEF} defines no SITE CoreSite"
    size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", match.group(1)).groups()
    assert size == (lef.um(template.SITE), lef.um(template.HEIGHT))
    assert lef.SITE == "CoreSite"


# PINS

@pytest.mark.parametrize("ports", [("A", "Y", "VDD", "VSS"), ("VSS", "Y", "VDD", "A"), ("Y", "A", "VSS", "VDD")])
def test_pins_follow_the_port_order(rules, ports):
    layout = inverter(ports)
    assert list(layout.pins) != list(ports)
    assert list(read(lef.text(layout, rules))["pins"]) == list(ports)


def test_directions_from_the_devices(rules):
    pins = read(lef.text(inverter(), rules))["pins"]
    assert pins["A"]["DIRECTION"] == "INPUT" and pins["A"]["USE"] == "SIGNAL"
    assert pins["Y"]["DIRECTION"] == "OUTPUT" and pins["Y"]["USE"] == "SIGNAL"
    assert pins["VDD"]["DIRECTION"] == "INOUT" and pins["VDD"]["USE"] == "POWER"
    assert pins["VSS"]["DIRECTION"] == "INOUT" and pins["VSS"]["USE"] == "GROUND"
    assert pins["VDD"]["SHAPE"] == "ABUTMENT" and pins["VSS"]["SHAPE"] == "ABUTMENT"
    assert "SHAPE" not in pins["A"]


def test_directions_from_pininfo(rules):
    layout = inverter(directions={"A": "I", "Y": "B", "VDD": "B", "VSS": "B"})
    pins = read(lef.text(layout, rules))["pins"]
    assert pins["A"]["DIRECTION"] == "INPUT"
    assert pins["Y"]["DIRECTION"] == "INOUT"
    assert pins["Y"]["ANTENNADIFFAREA"] == "0.3339 LAYER Metal1"
    assert "ANTENNAGATEAREA" not in pins["Y"]


def test_unknown_pininfo_direction_fails(rules):
    with pytest.raises(LefError, match="port A has the direction 'X'"):
        lef.text(inverter(directions={"A": "X"}), rules)


def test_output_without_diffusion_fails(rules):
    with pytest.raises(LefError, match="port A is an output but reaches no diffusion"):
        lef.text(inverter(directions={"A": "O"}), rules)


def test_output_missing_from_the_placement_fails(rules):
    layout = inverter()
    placement = replace(layout.placement, diffusions=[d for d in layout.placement.diffusions if d.net != "Y"])
    with pytest.raises(LefError, match="output Y has no diffusion in the placement"):
        lef.text(replace(layout, placement=placement), rules)


def test_port_on_no_device_fails(rules):
    layout = inverter(ports=("A", "Y", "Z", "VDD", "VSS"))
    layout = with_pins(layout, Z=[Rect(METAL1_PIN, 625, 1500, 785, 2200, "Z")])
    with pytest.raises(LefError, match="pin rectangle .* is not wholly on Metal1 of Z"):
        lef.text(layout, rules)
    shapes = layout.shapes + [Rect(METAL1, 625, 1500, 785, 2200, "Z")]
    with pytest.raises(LefError, match="port Z reaches no device"):
        lef.text(replace(layout, shapes=shapes), rules)


def test_pin_rectangles(rules):
    pins = read(lef.text(inverter(), rules))["pins"]
    assert pins["A"]["rects"] == [(0.1, 1.6, 0.5, 1.9)]
    assert pins["Y"]["rects"] == [(0.625, 1.5, 0.785, 2.2)]
    assert pins["VSS"]["rects"] == [(0, -0.22, 0.96, 0.22)]
    assert pins["VDD"]["rects"] == [(0, 3.56, 0.96, 4)]


@pytest.mark.parametrize("port", ["A", "Y", "VDD", "VSS"])
def test_port_without_pin_shape_fails(rules, port):
    with pytest.raises(LefError, match=f"port {port} has no pin shape"):
        lef.text(with_pins(inverter(), **{port: None}), rules)
    with pytest.raises(LefError, match=f"port {port} has no pin shape"):
        lef.text(with_pins(inverter(), **{port: []}), rules)


def test_pin_on_a_net_that_is_no_port_fails(rules):
    stray = Rect(METAL1_PIN, 625, 1500, 785, 2200, "n1")
    with pytest.raises(LefError, match="pin n1 is no port"):
        lef.text(with_pins(inverter(), n1=[stray]), rules)
    with pytest.raises(LefError, match="is on net n1, not on the port Y"):
        lef.text(with_pins(inverter(), Y=[stray]), rules)
    with pytest.raises(LefError, match=r"is on net \(none\), not on the port Y"):
        lef.text(with_pins(inverter(), Y=[stray.moved(net="")]), rules)


def test_pin_off_its_metal_fails(rules):
    # Just past the top of the Y wire, which ends at 3400
    with pytest.raises(LefError, match="not wholly on Metal1 of Y"):
        lef.text(with_pins(inverter(), Y=[Rect(METAL1_PIN, 625, 2800, 785, 3405, "Y")]), rules)
    lef.text(with_pins(inverter(), Y=[Rect(METAL1_PIN, 625, 2800, 785, 3400, "Y")]), rules)
    # On another net's metal
    with pytest.raises(LefError, match="not wholly on Metal1 of A"):
        lef.text(with_pins(inverter(), A=[Rect(METAL1_PIN, 625, 1500, 785, 2200, "A")]), rules)


def test_pin_on_the_wrong_layer_fails(rules):
    with pytest.raises(LefError, match="is on Metal1.drawing, not on Metal1.pin"):
        lef.text(with_pins(inverter(), A=[Rect(METAL1, 100, 1600, 500, 1900, "A")]), rules)


def test_pin_off_the_grid_fails(rules):
    shapes = inverter().shapes + [Rect(METAL1, 100, 1600, 502, 1900, "A")]
    layout = with_pins(replace(inverter(), shapes=shapes), A=[Rect(METAL1_PIN, 100, 1600, 502, 1900, "A")])
    with pytest.raises(LefError, match="off the 5 nm grid"):
        lef.text(layout, rules)


def test_pin_outside_the_cell_fails(rules):
    shapes = inverter().shapes + [Rect(METAL1, 0, 3560, 965, 4000, "VDD")]
    layout = with_pins(replace(inverter(), shapes=shapes), VDD=[Rect(METAL1_PIN, 0, 3560, 965, 4000, "VDD")])
    with pytest.raises(LefError, match="outside the cell's width"):
        lef.text(layout, rules)
    shapes = inverter().shapes + [Rect(METAL1, 625, 3000, 785, 3785, "Y")]
    layout = with_pins(replace(inverter(), shapes=shapes), Y=[Rect(METAL1_PIN, 625, 3000, 785, 3785, "Y")])
    with pytest.raises(LefError, match="outside the row height"):
        lef.text(layout, rules)
    lef.text(with_pins(layout, Y=[Rect(METAL1_PIN, 625, 3000, 785, 3780, "Y")]), rules)


# ANTENNAS

def test_inverter_antennas(rules):
    pins = read(lef.text(inverter(), rules))["pins"]
    # A: 420 x 130 + 640 x 130 = 137800 nm2
    assert pins["A"]["ANTENNAMODEL"] == "OXIDE1"
    assert pins["A"]["ANTENNAGATEAREA"] == "0.1378 LAYER Metal1"
    assert "ANTENNADIFFAREA" not in pins["A"]
    # Y: 315 x 420 (N) + 315 x 640 (P) = 333900 nm2
    assert pins["Y"]["ANTENNADIFFAREA"] == "0.3339 LAYER Metal1"
    assert "ANTENNAGATEAREA" not in pins["Y"]
    for supply in ("VDD", "VSS"):
        assert not {key for key in pins[supply] if key.startswith("ANTENNA")}


@pytest.mark.parametrize("wide_first", [False, True])
def test_nand2_antennas(rules, wide_first):
    assert rules.nm("Gat_d") == 70
    pins = read(lef.text(nand2(wide_first), rules))["pins"]
    # A: 420 x 130 + 420 x 130 = 109200 nm2; B: 640 x 130 + 420 x 150 = 146200 nm2
    assert pins["A"]["ANTENNAGATEAREA"] == "0.1092 LAYER Metal1"
    assert pins["B"]["ANTENNAGATEAREA"] == "0.1462 LAYER Metal1"
    # Y: P shared diffusion 350 x 420, and its wider part (350 - 70) x (640 - 420),
    # N end diffusion 315 x 420; 147000 + 61600 + 132300 = 340900 nm2
    assert pins["Y"]["ANTENNADIFFAREA"] == "0.3409 LAYER Metal1"


def test_diffusion_areas_match_the_drawn_rows(rules):
    cell = read_cdl(ROOT / "cells" / "uptide_dfe_1.cdl")
    recipe = recipes.recipe("uptide_dfe_1")
    placement = place(cell, recipe.GROUPS, rules, reorder=recipe.REORDER)
    shapes, _, _ = draw_rows(placement, rules, Primitives(rules))
    assert any(region.left and region.right and region.left.width != region.right.width
               for region in placement.diffusions), "no diffusion between devices of unequal width"
    drawn = lef.region([(s.x0, s.y0, s.x1, s.y1) for s in shapes if s.layer == ACTIV])
    channels = sum(device.width * device.length for device in cell.devices)
    diffusions = sum(lef.diffusion_area(placement, net, rules) for net in {d.net for d in placement.diffusions})
    assert diffusions + channels == area(drawn)


# OBSTRUCTIONS

def test_obstructions(rules):
    obs = read(lef.text(inverter(), rules))["obs"]
    # the rail straps and the Y wire, cut back to the rails and to the Y pin
    assert obs["Metal1"] == [
        (0.235, 0.22, 0.395, 0.9),
        (0.625, 0.3, 0.785, 1.5),
        (0.625, 2.2, 0.785, 3.4),
        (0.235, 2.8, 0.395, 3.56),
    ]
    assert obs["Metal2"] == [(0.3, 1, 0.5, 2.5)]
    assert set(obs) == {"Metal1", "Metal2"}


def test_obstructions_and_pins_cover_all_metal(rules):
    layout = inverter()
    macro = read(lef.text(layout, rules))
    for layer, name in ((METAL1, "Metal1"), (METAL2, "Metal2")):
        cover = macro["obs"][name] + ([rect for pin in macro["pins"].values() for rect in pin["rects"]]
                                      if name == "Metal1" else [])
        cover = [tuple(round(value * 1000) for value in box) for box in cover]
        metal = [(s.x0, s.y0, s.x1, s.y1) for s in layout.shapes if s.layer == layer]
        assert lef.region(metal, cover) == []
        assert not overlapping([tuple(round(v * 1000) for v in box) for box in macro["obs"][name]])


def test_no_obstruction_over_a_pin(rules):
    macro = read(lef.text(inverter(), rules))
    pins = [rect for pin in macro["pins"].values() for rect in pin["rects"]]
    for box in macro["obs"]["Metal1"]:
        for pin in pins:
            assert not overlapping([box, pin]), (box, pin)


def test_cell_without_metal2(rules):
    macro = read(lef.text(nand2(), rules))
    assert macro["obs"] == {}
    assert "OBS" not in lef.text(nand2(), rules)


# GARBLED INPUT

@pytest.mark.parametrize("layout", [None, "uptide_inv", 7, {}, []])
def test_not_a_layout_fails(rules, layout):
    with pytest.raises(LefError, match="is not a cell layout"):
        lef.text(layout, rules)


def test_empty_layout_fails(rules):
    layout = inverter()
    cases = {
        "cannot name a LEF macro": replace(layout, name=""),
        "the netlist has no ports": replace(layout, cell=replace(layout.cell, ports=[]), name="uptide_inv"),
        "the netlist has no devices": replace(layout, cell=replace(layout.cell, devices=[])),
        "the layout has no shapes": replace(layout, shapes=[]),
        "not a table of port rectangles": replace(layout, pins=None),
        "the placement has no diffusions": replace(layout, placement=None),
        "holds the netlist of 'uptide_nand2'": replace(layout, cell=nand2().cell),
        "no port VDD": replace(layout, cell=replace(layout.cell, ports=["A", "Y", "VSS"])),
        "a port is listed twice": replace(layout, cell=replace(layout.cell, ports=["A", "Y", "A", "VDD", "VSS"])),
    }
    for message, case in cases.items():
        with pytest.raises(LefError, match=message):
            lef.text(case, rules)


def test_garbled_shape_fails(rules):
    layout = inverter()
    with pytest.raises(LefError, match="is not a rectangle"):
        lef.text(replace(layout, shapes=layout.shapes + [(0, 0, 10, 10)]), rules)
    with pytest.raises(LefError, match="holds 'A', which is not a rectangle"):
        lef.text(with_pins(layout, A=["A"]), rules)
    with pytest.raises(LefError, match="not a list of rectangles"):
        lef.text(with_pins(layout, A=layout.pins["A"][0]), rules)


# FILES

def test_write_makes_the_folder(tmp_path, rules):
    path = lef.write(inverter(), tmp_path / "new" / "uptide_inv.lef", rules)
    assert path.read_text() == lef.text(inverter(), rules)


def test_openroad_reads_the_abstract(tmp_path, rules):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    path = lef.write(inverter(("Y", "A", "VSS", "VDD")), tmp_path / "uptide_inv.lef", rules)
    script = tmp_path / "read.tcl"
    script.write_text(f"""
read_lef {TECH_LEF}
read_lef {KIT_LEF}
read_lef {path}
set master [[ord::get_db] findMaster uptide_inv]
puts "MASTER [$master getWidth] [$master getHeight] [[$master getSite] getName] [$master getType]"
foreach mterm [$master getMTerms] {{
  set boxes [llength [[lindex [$mterm getMPins] 0] getGeometry]]
  puts "PIN [$mterm getName] [$mterm getIoType] [$mterm getSigType] $boxes"
}}
puts "OBS [llength [$master getObstructions]]"
""")
    run = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    ours = [line for line in log.splitlines() if re.search(r"\[(WARNING|ERROR)", line) and "uptide_inv" in line]
    assert not ours, log
    assert "MASTER 960 3780 CoreSite CORE" in log, log
    pins = re.findall(r"^PIN (\S+) (\S+) (\S+) (\d+)$", log, re.M)
    assert pins == [("Y", "OUTPUT", "SIGNAL", "1"), ("A", "INPUT", "SIGNAL", "1"),
                    ("VSS", "INOUT", "GROUND", "1"), ("VDD", "INOUT", "POWER", "1")], log
    assert "OBS 5" in log, log


# THE GENERATED CELL

def test_dfe_1(rules):
    layout = build("uptide_dfe_1")
    macro = read(lef.text(layout, rules))
    assert list(macro["pins"]) == layout.cell.ports
    assert macro["SIZE"] == f"{lef.um(layout.width)} BY 3.78"
