from pathlib import Path

from uptide import template
from uptide.devices import METAL1, METAL1_PIN, METAL2, Primitives, Rect, RowGeometry
from uptide.netlist import SUPPLIES
from uptide.rules import kit_rules

SITE = "CoreSite"  # the site of the kit's sg13g2_stdcell and of the ORFS platform
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}  # *.PININFO letters
OBSTRUCTED = {METAL1: "Metal1", METAL2: "Metal2"}
PIN_LAYER = "Metal1"


class LefError(Exception):
    pass


# NUMBERS
def decimal(value, places):
    """An integer count of 10**-places units, written as the kit writes it (3.78, 0, -0.22)."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise LefError(f"{value!r} is not a whole number of nm")
    sign = "-" if value < 0 else ""
    whole, part = divmod(abs(value), 10 ** places)
    fraction = f"{part:0{places}d}".rstrip("0")
    return f"{sign}{whole}.{fraction}" if fraction else f"{sign}{whole}"


def um(value):
    return decimal(value, 3)


def um2(value):
    return decimal(value, 6)


# REGIONS
def _union(spans):
    """Sorted spans with the overlapping and touching ones joined."""
    joined = []
    for low, high in sorted(spans):
        if joined and low <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], high))
        else:
            joined.append((low, high))
    return joined


def _minus(spans, cuts):
    left = []
    for low, high in spans:
        for cut_low, cut_high in cuts:
            if cut_high <= low or cut_low >= high:
                continue
            if cut_low > low:
                left.append((low, cut_low))
            low = max(low, cut_high)
            if low >= high:
                break
        if low < high:
            left.append((low, high))
    return left


def region(boxes, holes=()):
    """Rectangles without overlaps that cover the boxes less the holes.

    Boxes are (x0, y0, x1, y1). The area is cut into bands at every y edge, and
    an x span is carried up through the bands for as long as it repeats.
    """
    edges = sorted({y for box in (*boxes, *holes) for y in (box[1], box[3])})
    found = []
    started = {}  # (x0, x1): y where it began
    for low, high in zip(edges, edges[1:]):
        spans = _union((box[0], box[2]) for box in boxes if box[1] <= low and box[3] >= high)
        cuts = _union((box[0], box[2]) for box in holes if box[1] <= low and box[3] >= high)
        band = set(_minus(spans, cuts))
        for span in [span for span in started if span not in band]:
            found.append((span[0], started.pop(span), span[1], low))
        for span in band:
            started.setdefault(span, low)
    for span, start in started.items():
        found.append((span[0], start, span[1], edges[-1]))
    return sorted(found, key=lambda box: (box[1], box[0], box[3], box[2]))


def _box(rect):
    return rect.x0, rect.y0, rect.x1, rect.y1


# CHECKS
def _check_layout(layout):
    for attribute in ("name", "cell", "width", "shapes", "pins", "placement"):
        if not hasattr(layout, attribute):
            raise LefError(f"{layout!r:.60} is not a cell layout: it has no {attribute}")
    cell = layout.cell
    if not isinstance(layout.name, str) or not layout.name or len(layout.name.split()) != 1:
        raise LefError(f"cell name {layout.name!r} cannot name a LEF macro")
    if getattr(cell, "name", None) != layout.name:
        raise LefError(f"{layout.name}: the layout holds the netlist of {getattr(cell, 'name', None)!r}")
    ports = list(getattr(cell, "ports", None) or ())
    if not ports:
        raise LefError(f"{layout.name}: the netlist has no ports")
    if len(set(ports)) != len(ports):
        raise LefError(f"{layout.name}: a port is listed twice in {' '.join(ports)}")
    for supply in SUPPLIES:
        if supply not in ports:
            raise LefError(f"{layout.name}: no port {supply}")
    if not getattr(cell, "devices", None):
        raise LefError(f"{layout.name}: the netlist has no devices")
    width = layout.width
    if isinstance(width, bool) or not isinstance(width, int) or width <= 0 or width % template.SITE:
        raise LefError(f"{layout.name}: width {width!r} nm is no whole number of {template.SITE} nm sites")
    if not isinstance(layout.pins, dict):
        raise LefError(f"{layout.name}: the pins are not a table of port rectangles")
    if not isinstance(layout.shapes, (list, tuple)) or not layout.shapes:
        raise LefError(f"{layout.name}: the layout has no shapes")
    for shape in layout.shapes:
        if not isinstance(shape, Rect):
            raise LefError(f"{layout.name}: {shape!r:.60} is not a rectangle")
    if not hasattr(layout.placement, "diffusions"):
        raise LefError(f"{layout.name}: the placement has no diffusions")


def _check_pins(layout, grid):
    ports = layout.cell.ports
    for port in ports:
        if not layout.pins.get(port):
            raise LefError(f"{layout.name}: port {port} has no pin shape in the layout")
    for key, rects in layout.pins.items():
        if key not in ports:
            raise LefError(f"{layout.name}: pin {key} is no port of the netlist ({' '.join(ports)})")
        if not isinstance(rects, (list, tuple)):
            raise LefError(f"{layout.name}: pin {key} holds {rects!r:.60}, not a list of rectangles")
        for rect in rects:
            if not isinstance(rect, Rect):
                raise LefError(f"{layout.name}: pin {key} holds {rect!r:.60}, which is not a rectangle")
            where = f"{layout.name}: pin rectangle at ({rect.x0}, {rect.y0}) to ({rect.x1}, {rect.y1})"
            if rect.net != key:
                raise LefError(f"{where} is on net {rect.net or '(none)'}, not on the port {key}")
            if rect.layer != METAL1_PIN:
                raise LefError(f"{where} is on {rect.layer}, not on {METAL1_PIN}")
            if any(value % grid for value in _box(rect)):
                raise LefError(f"{where} is off the {grid} nm grid")
            if rect.x0 < 0 or rect.x1 > layout.width:
                raise LefError(f"{where} reaches outside the cell's width of {layout.width} nm")
            if key not in SUPPLIES and (rect.y0 < 0 or rect.y1 > template.HEIGHT):
                raise LefError(f"{where} reaches outside the row height of {template.HEIGHT} nm")
            metal = [_box(shape) for shape in layout.shapes if shape.layer == METAL1 and shape.net == key]
            if region([_box(rect)], metal):
                raise LefError(f"{where} is not wholly on Metal1 of {key}")


# DIRECTIONS AND ANTENNAS
def directions(cell):
    """{port: LEF direction}, from *.PININFO where the netlist has it, else from the devices."""
    reached = {net for device in cell.devices for net in device.diffusion_nets()}
    gated = {device.gate for device in cell.devices}
    given = getattr(cell, "directions", None) or {}
    found = {}
    for port in cell.ports:
        if port in SUPPLIES:
            found[port] = "INOUT"
            continue
        if port in given:
            letter = str(given[port]).upper()
            if letter not in DIRECTIONS:
                raise LefError(f"{cell.name}: port {port} has the direction {given[port]!r}, not one of "
                               f"{', '.join(DIRECTIONS)}")
            found[port] = DIRECTIONS[letter]
        elif port in reached:
            found[port] = "OUTPUT"
        elif port in gated:
            found[port] = "INPUT"
        else:
            raise LefError(f"{cell.name}: port {port} reaches no device")
        if found[port] in ("OUTPUT", "INOUT") and port not in reached:
            raise LefError(f"{cell.name}: port {port} is an {found[port].lower()} but reaches no diffusion")
        if found[port] == "INPUT" and port not in gated | reached:
            raise LefError(f"{cell.name}: port {port} reaches no device")
    return found


def gate_area(cell, net):
    """Drawn gate area on a net, nm2."""
    return sum(device.width * device.length for device in cell.devices if device.gate == net)


def diffusion_area(placement, net, rules):
    """Drawn Activ area of the net's sources and drains, nm2, with the notch that draw_rows cuts
    where a diffusion joins two devices of unequal width."""
    geometry = RowGeometry(rules)
    prims = Primitives(rules)
    total = 0
    for diffusion in placement.diffusions:
        if diffusion.net != net:
            continue
        heights = [high - low for low, high in
                   (geometry.span(device) for device in (diffusion.left, diffusion.right) if device is not None)]
        length = diffusion.x1 - diffusion.x0
        total += length * min(heights)
        if max(heights) != min(heights):
            total += (length - prims.poly_to_activ) * (max(heights) - min(heights))
    return total


# WRITER
def text(layout, rules=None):
    _check_layout(layout)
    rules = rules or kit_rules()
    grid = rules.nm("grid")
    _check_pins(layout, grid)
    cell = layout.cell
    name = layout.name
    kinds = directions(cell)

    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(layout.width)} BY {um(template.HEIGHT)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]

    # PINS
    for port in cell.ports:
        direction = kinds[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;"]
        if port in SUPPLIES:
            lines += [f"    USE {SUPPLY_USE[port]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
            if direction in ("OUTPUT", "INOUT"):
                area = diffusion_area(layout.placement, port, rules)
                if not area:
                    raise LefError(f"{name}: output {port} has no diffusion in the placement")
                lines.append(f"    ANTENNADIFFAREA {um2(area)} LAYER {PIN_LAYER} ;")
            if direction in ("INPUT", "INOUT") and gate_area(cell, port):
                lines += ["    ANTENNAMODEL OXIDE1 ;",
                          f"      ANTENNAGATEAREA {um2(gate_area(cell, port))} LAYER {PIN_LAYER} ;"]
        lines += ["    PORT", f"      LAYER {PIN_LAYER} ;"]
        lines += [f"        RECT {' '.join(um(value) for value in _box(rect))} ;" for rect in layout.pins[port]]
        lines += ["    END", f"  END {port}"]

    # OBSTRUCTIONS
    # Obstructions are cut back to the pin edges, because a router takes any OBS over a pin for a
    # blockage and then finds no access point on that pin.
    holes = [_box(rect) for rects in layout.pins.values() for rect in rects]
    obstructions = []
    for layer, lef_layer in OBSTRUCTED.items():
        boxes = [_box(shape) for shape in layout.shapes if shape.layer == layer]
        pieces = region(boxes, holes if layer == METAL1 else ())
        if pieces:
            obstructions += [f"    LAYER {lef_layer} ;"]
            obstructions += [f"      RECT {' '.join(um(value) for value in piece)} ;" for piece in pieces]
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]

    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(layout, path, rules=None):
    content = text(layout, rules)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(content)
    return path
