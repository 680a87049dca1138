import sys
from pathlib import Path

import klayout.db as db

from uptide import kit, template
from uptide.rules import kit_rules

CELLS = template.SOURCE_CELLS

NAMES = (
    "HEIGHT", "VSS_RAIL", "VDD_RAIL", "NWELL_Y", "NWELL_PAST",
    "PSD_P_Y", "PSD_TIE_Y", "PSD_PAST", "VSS_TIE_Y", "VDD_TIE_Y",
)

# Cell each constant is taken from, as template.py states
SOURCE = dict.fromkeys(NAMES, "sg13g2_dfrbpq_1")


class MeasureError(Exception):
    pass


def open_layout(gds=None):
    path = Path(gds or kit.stdcell_gds())
    if not path.is_file():
        raise MeasureError(f"layout {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"layout {path} is not readable: {error}")
    return layout


class _Cell:
    def __init__(self, layout, name, rules):
        self.layout = layout
        self.name = name
        self.rules = rules
        self.cell = layout.cell(name) if layout.has_cell(name) else None
        if self.cell is None:
            raise MeasureError(f"cell {name} not found in the layout")
        self.scale = layout.dbu * 1000  # database units to nm

    def region(self, layer_name):
        number = self.rules.layer(layer_name)
        index = self.layout.find_layer(*number)
        region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        if region.is_empty():
            raise MeasureError(f"{self.name}: layer {layer_name} {number[0]}/{number[1]} is empty")
        return region

    def nm(self, value):
        return round(value * self.scale)


def _full_width_bands(region, left, right):
    """Y intervals over which the region covers the whole span from left to right."""
    edges = sorted({edge.p1.y for edge in region.edges()} | {edge.p2.y for edge in region.edges()})
    bands = []
    for low, high in zip(edges, edges[1:]):
        strip = db.Region(db.Box(left, low, right, high))
        if not (strip - region).is_empty():
            continue
        if bands and bands[-1][1] == low:
            bands[-1] = (bands[-1][0], high)
        else:
            bands.append((low, high))
    return bands


def _band_across(cell, region, layer_name, box, y):
    for low, high in _full_width_bands(region, box.left, box.right):
        if low < y < high:
            return low, high
    raise MeasureError(f"{cell.name}: no full-width {layer_name} across the cell edge at y = {cell.nm(y - box.bottom)} nm")


def _end_band(cell, region, layer_name, box, past, y):
    """Y interval of the region beyond both sides of the cell, where a neighbour meets it."""
    found = {}
    for side, left, right in (("left", box.left - past, box.left), ("right", box.right, box.right + past)):
        bands = [band for band in _full_width_bands(region, left, right) if band[0] < y < band[1]]
        if not bands:
            raise MeasureError(f"{cell.name}: no {layer_name} beyond the {side} side at y = {cell.nm(y - box.bottom)} nm")
        found[side] = bands[0]
    if found["left"] != found["right"]:
        low, high = (tuple(cell.nm(value - box.bottom) for value in found[side]) for side in ("left", "right"))
        raise MeasureError(f"{cell.name}: {layer_name} spans y = {low} nm beyond the left side and {high} nm beyond the right")
    return found["left"]


def _past(cell, layer_name, shape_box, box):
    left = cell.nm(box.left - shape_box.left)
    right = cell.nm(shape_box.right - box.right)
    if left != right:
        raise MeasureError(f"{cell.name}: {layer_name} passes the cell by {left} nm on the left and {right} nm on the right")
    return left


def measure_cell(layout, name, rules=None):
    """Template numbers of one kit cell, in nm from its boundary's lower edge."""
    rules = rules or kit_rules()
    cell = _Cell(layout, name, rules)
    box = cell.region("prBoundary.boundary").bbox()

    def y_range(low, high):
        return cell.nm(low - box.bottom), cell.nm(high - box.bottom)

    result = {"HEIGHT": cell.nm(box.height())}

    # RAILS
    metal1 = cell.region("Metal1.drawing")
    result["VSS_RAIL"] = y_range(*_band_across(cell, metal1, "Metal1.drawing", box, box.bottom))
    result["VDD_RAIL"] = y_range(*_band_across(cell, metal1, "Metal1.drawing", box, box.top))

    # NWELL
    # Edges are taken beyond the cell sides, where the neighbour meets them.
    # Inside the kit's flops the well dips lower than at the sides.
    upper = box.bottom + box.height() * 3 // 4
    nwell = cell.region("NWell.drawing")
    result["NWELL_PAST"] = _past(cell, "NWell.drawing", nwell.bbox(), box)
    result["NWELL_Y"] = y_range(*_end_band(cell, nwell, "NWell.drawing", box, result["NWELL_PAST"], upper))

    # PSD
    # The substrate tie implant crosses the lower edge. The implant over the
    # P devices is every other pSD shape that touches NWell.
    psd = cell.region("pSD.drawing")
    tie = db.Region()
    devices = db.Region()
    for polygon in psd.each():
        if polygon.bbox().bottom < box.bottom < polygon.bbox().top:
            tie.insert(polygon)
        elif not db.Region(polygon).interacting(nwell).is_empty():
            devices.insert(polygon)
    if tie.is_empty():
        raise MeasureError(f"{name}: no pSD.drawing over the substrate tie at the lower edge")
    if devices.is_empty():
        raise MeasureError(f"{name}: no pSD.drawing over the P devices in NWell")
    result["PSD_TIE_Y"] = y_range(tie.bbox().bottom, tie.bbox().top)
    past_devices = _past(cell, "pSD.drawing over the P devices", devices.bbox(), box)
    past_tie = _past(cell, "pSD.drawing over the substrate tie", tie.bbox(), box)
    if past_devices != past_tie:
        raise MeasureError(f"{name}: pSD.drawing passes the cell by {past_devices} nm over the P devices and {past_tie} nm over the tie")
    result["PSD_PAST"] = past_devices
    result["PSD_P_Y"] = y_range(*_end_band(cell, devices, "pSD.drawing", box, past_devices, upper))

    # TIE STRIPS
    active = cell.region("Activ.drawing")
    result["VSS_TIE_Y"] = y_range(*_band_across(cell, active, "Activ.drawing", box, box.bottom))
    result["VDD_TIE_Y"] = y_range(*_band_across(cell, active, "Activ.drawing", box, box.top))
    return result


def measure_cells(gds=None, rules=None):
    layout = open_layout(gds)
    return {name: measure_cell(layout, name, rules) for name in CELLS}


def pick(per_cell):
    return {name: per_cell[SOURCE[name]][name] for name in NAMES}


def measure(gds=None, rules=None):
    return pick(measure_cells(gds, rules))


def differences(per_cell):
    """Constants on which the source cells disagree, with each cell's value."""
    return {
        name: {cell: values[name] for cell, values in per_cell.items()}
        for name in NAMES
        if len({values[name] for values in per_cell.values()}) > 1
    }


def compare(measured, constants=template):
    """Constants whose template value differs from the measurement: name, template, measured."""
    return [
        (name, getattr(constants, name, None), measured[name])
        for name in NAMES
        if getattr(constants, name, None) != measured[name]
    ]


def main():
    try:
        per_cell = measure_cells()
    except MeasureError as error:
        print(f"measure_template: {error}", file=sys.stderr)
        return 1
    measured = pick(per_cell)
    for name in NAMES:
        print(f"{name} = {measured[name]!r}  # {SOURCE[name]}")
    for name, values in differences(per_cell).items():
        print(f"# {name} differs: " + ", ".join(f"{cell} {value!r}" for cell, value in values.items()))
    for name, written, found in compare(measured):
        print(f"# {name} in template.py is {written!r}, measured {found!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
