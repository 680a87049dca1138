import json
import math
import xml.etree.ElementTree as ElementTree

from uptide import kit

# Rules that the generator reads. Every one must be present and numeric.
REQUIRED = (
    "grid",
    "NW_c", "NW_d", "NW_e",
    "Act_a", "Act_b", "Act_c",
    "Gat_a", "Gat_b", "Gat_c", "Gat_d",
    "pSD_c", "pSD_d", "pSD_i", "pSD_j",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f",
    "M1_a", "M1_b", "M1_c", "M1_c1", "M1_d", "M1_e", "M1_e_w", "M1_e_cr", "M1_f", "M1_f_w", "M1_f_cr",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "Mn_c", "Mn_d", "Mn_e", "Mn_e_w", "Mn_e_cr", "Mn_f", "Mn_f_w", "Mn_f_cr",
)

# Rules that the kit sets to zero; every other required rule must be positive
MAY_BE_ZERO = ("M1_c",)

# Layers that the generator draws, as named in the kit's layer properties
LAYERS = (
    "Activ.drawing", "GatPoly.drawing", "Cont.drawing", "nSD.drawing", "pSD.drawing", "NWell.drawing",
    "Metal1.drawing", "Metal1.pin", "Metal1.text", "Via1.drawing", "Metal2.drawing", "Metal2.pin",
    "prBoundary.boundary",
)

# Rule names of the wide-metal spacing per layer: base, wide and very wide
SPACING_RULES = {
    "Metal1": ("M1_b", "M1_e", "M1_f"),
    "Metal2": ("Mn_b", "Mn_e", "Mn_f"),
}


class RuleError(Exception):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"rule {name}: value {value!r} is not a number")
    return float(value)


class Rules:
    def __init__(self, values, layers, source="rule table"):
        self.source = source
        self._values = values
        self._layers = layers
        for name in REQUIRED:
            value = self[name]
            if value < 0 or (value == 0 and name not in MAY_BE_ZERO):
                raise RuleError(f"rule {name}: value {value} must be positive")
        for name in LAYERS:
            self.layer(name)

    @classmethod
    def load(cls, table=None, layer_map=None):
        table = table or kit.rule_table()
        layer_map = layer_map or kit.layer_map()
        try:
            with open(table) as handle:
                data = json.load(handle)
        except FileNotFoundError:
            raise RuleError(f"rule table {table} not found")
        except json.JSONDecodeError as error:
            raise RuleError(f"rule table {table} is not valid JSON: {error}")
        if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
            raise RuleError(f"rule table {table} has no drc_rules section")
        return cls(data["drc_rules"], read_layer_map(layer_map), source=str(table))

    def __getitem__(self, name):
        if name not in self._values:
            raise RuleError(f"rule {name} is missing from {self.source}")
        return _number(name, self._values[name])

    def layer(self, name):
        if "." not in name:
            name += ".drawing"
        if name not in self._layers:
            raise RuleError(f"layer {name} is missing from the layer map")
        return self._layers[name]

    def nm(self, name):
        """A length rule in integer nanometres, the unit of every drawn shape."""
        return round(self[name] * 1000)

    def snap_nm(self, value):
        """Round a length in nm up onto the manufacturing grid."""
        grid = self.nm("grid")
        return -(-int(math.ceil(value)) // grid) * grid

    def snap_up(self, value):
        grid = self["grid"]
        return math.ceil(round(value / grid, 6)) * grid

    def spacing(self, layer, width_a, width_b, run):
        """Least space between two wires of the given widths over a parallel run.

        A wire counts as wide only when it is wider than the threshold and the
        run is longer than the rule's run, as the kit's deck measures it.
        """
        if layer not in SPACING_RULES:
            raise RuleError(f"no spacing rule for layer {layer}")
        base, wide, very_wide = SPACING_RULES[layer]
        widest = max(width_a, width_b)
        space = self[base]
        for rule in (wide, very_wide):
            if widest > self[rule + "_w"] + 1e-9 and run > self[rule + "_cr"] + 1e-9:
                space = max(space, self[rule])
        return space

    def via1_landing(self):
        """Metal1 under a Via1: short side and long side."""
        return self["V1_a"] + 2 * self["V1_c"], self["V1_a"] + 2 * self["V1_c1"]

    def via1_cover(self):
        """Metal2 over a Via1: short side and long side."""
        # The table holds no Metal2 end cap of its own. The kit's technology LEF
        # asks the same 0.05 above Via1 as below it, so V1_c1 serves both.
        return self["V1_a"] + 2 * self["Mn_c"], self["V1_a"] + 2 * self["V1_c1"]


def read_layer_map(path):
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise RuleError(f"layer map {path} not found")
    except ElementTree.ParseError as error:
        raise RuleError(f"layer map {path} is not readable: {error}")
    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        if "/" not in source:
            raise RuleError(f"layer map {path}: layer {name} has a garbled source {source!r}")
        layer, _, datatype = source.split("@")[0].partition("/")
        try:
            layers[name] = (int(layer), int(datatype))
        except ValueError:
            raise RuleError(f"layer map {path}: layer {name} has a garbled source {source!r}")
    return layers


_cached = None


def kit_rules():
    global _cached
    if _cached is None:
        _cached = Rules.load()
    return _cached
