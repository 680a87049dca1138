import argparse
import bisect
import os
import sys
from pathlib import Path

from uptide.cells.table import row as table_row
from uptide.kit import KitError, stdcell_libs
from uptide.kitcheck import LibertyError, parse_liberty

ROOT = Path(__file__).resolve().parent.parent
SLEW = 0.0966  # ns, the kit's reference input slew
LOAD = 0.0234  # pF, the kit's reference load
MUX, MUX_INPUT, MUX_OUTPUT = "sg13g2_mux2_1", "A0", "X"
FLOP = "sg13g2_dfrbpq_1"
VARIABLES = {"delay": ("input_net_transition", "total_output_net_capacitance"),
             "constraint": ("constrained_pin_transition", "related_pin_transition")}


class CompositeError(Exception):
    pass


# LIBERTY TABLES

def numbers(text, where):
    try:
        values = [float(word) for word in text.replace("\\", "").split(",") if word.strip()]
    except ValueError:
        raise CompositeError(f"{where}: cannot read \"{text}\"") from None
    if not values:
        raise CompositeError(f"{where}: no values")
    return values


def attribute_list(group, name):
    found = [attribute for attribute in group.attributes if attribute.name == name]
    return found[0].value if found else None


class Library:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise CompositeError(f"{path}: not found")
        try:
            self.library = parse_liberty(path)
        except LibertyError as error:
            raise CompositeError(str(error)) from None
        self.path = path
        self.templates = {template.args[0]: template for template in self.library.sub("lu_table_template")}

    def cell(self, name):
        for cell in self.library.sub("cell"):
            if cell.args and cell.args[0] == name:
                return cell
        raise CompositeError(f"{self.path}: no cell {name}")

    def pin(self, cell, name):
        for pin in self.cell(cell).sub("pin"):
            if pin.args and pin.args[0] == name:
                return pin
        raise CompositeError(f"{self.path}: {cell} has no pin {name}")

    def capacitance(self, cell, pin):
        found = self.pin(cell, pin).attr("capacitance")
        if found is None:
            raise CompositeError(f"{self.path}: {cell} pin {pin} has no capacitance")
        return numbers(found.value, f"{self.path}: {cell} pin {pin}")[0]

    def table(self, cell, pin, related, timing_type, kind):
        """Index 1, index 2 and rows of one table of one timing group."""
        label = f"{self.path}: {cell} {pin} from {related}, {timing_type} {kind}"
        groups = [timing for timing in self.pin(cell, pin).sub("timing")
                  if timing.attr("related_pin") and timing.attr("related_pin").value == related
                  and (timing.attr("timing_type").value if timing.attr("timing_type") else "combinational")
                  == timing_type]
        tables = [table for timing in groups for table in timing.sub(kind)]
        if len(tables) != 1:
            raise CompositeError(f"{label}: {len(tables)} tables")
        table = tables[0]
        template = self.templates.get(table.args[0]) if table.args else None
        wanted = VARIABLES["constraint" if kind.endswith("_constraint") else "delay"]
        found = tuple(template.attr(f"variable_{n}").value if template and template.attr(f"variable_{n}") else None
                      for n in (1, 2))
        if found != wanted:
            raise CompositeError(f"{label}: template variables {found}, expected {wanted}")
        axes = []
        for name in ("index_1", "index_2"):
            found = attribute_list(table, name) or (attribute_list(template, name) if template else None)
            if not found:
                raise CompositeError(f"{label}: no {name}")
            axes.append(numbers(found[0], label))
        rows = attribute_list(table, "values")
        if not rows:
            raise CompositeError(f"{label}: no values")
        rows = [numbers(text, label) for text in rows]
        if len(rows) != len(axes[0]) or any(len(values) != len(axes[1]) for values in rows):
            raise CompositeError(f"{label}: {len(rows)} rows do not fit its {len(axes[0])} by {len(axes[1])} index")
        return axes[0], axes[1], rows


def interpolate(first, second, rows, x, y):
    """Bilinear between the grid points around (x, y), straight on beyond the grid's ends."""
    def bracket(axis, value):
        index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])
    i, t = bracket(first, x)
    j, u = bracket(second, y)
    return ((1 - t) * (1 - u) * rows[i][j] + t * (1 - u) * rows[i + 1][j]
            + (1 - t) * u * rows[i][j + 1] + t * u * rows[i + 1][j + 1])


def value(library, cell, pin, related, timing_type, kind, x, y):
    return interpolate(*library.table(cell, pin, related, timing_type, kind), x, y)


# PATHS THROUGH D

def ours(library, name):
    """Setup of D plus CLK to Q at the reference point, for D rising and falling (ns)."""
    row = table_row(name)
    data, clock, output = row.data[0], row.clock, row.output
    found = {}
    for edge in ("rise", "fall"):
        setup = value(library, name, data, clock, "setup_rising", f"{edge}_constraint", SLEW, SLEW)
        delay = value(library, name, output, clock, "rising_edge", f"cell_{edge}", SLEW, LOAD)
        found[edge] = setup + delay
    return found


def composite(library):
    """The kit's mux2_1 from A0 into dfrbpq_1: the mux delay at the flop's D pin, the flop's
    setup at the mux's output slew, and its CLK to Q, for D rising and falling (ns)."""
    load = library.capacitance(FLOP, "D")
    found = {}
    for edge in ("rise", "fall"):
        mux = value(library, MUX, MUX_OUTPUT, MUX_INPUT, "combinational", f"cell_{edge}", SLEW, load)
        slew = value(library, MUX, MUX_OUTPUT, MUX_INPUT, "combinational", f"{edge}_transition", SLEW, load)
        setup = value(library, FLOP, "D", "CLK", "setup_rising", f"{edge}_constraint", slew, SLEW)
        delay = value(library, FLOP, "Q", "CLK", "rising_edge", f"cell_{edge}", SLEW, LOAD)
        found[edge] = mux + setup + delay
    return found


def figures(our_library, kit_library, name):
    mine, theirs = ours(our_library, name), composite(kit_library)
    result = {}
    for edge in ("rise", "fall"):
        result[f"ours_{edge}_ns"] = mine[edge]
        result[f"composite_{edge}_ns"] = theirs[edge]
        result[f"path_ratio_{edge}"] = mine[edge] / theirs[edge]
    result["path_ratio"] = max(result["path_ratio_rise"], result["path_ratio_fall"])
    return result


def kit_library(corner):
    try:
        libraries = stdcell_libs()
    except KitError as error:
        raise CompositeError(str(error)) from None
    found = [path for path in libraries if path.name == f"sg13g2_stdcell_{corner}.lib"]
    if not found:
        raise CompositeError(f"the kit has no sg13g2_stdcell Liberty file for the corner {corner}")
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uptide.composite",
                                     description="Setup plus CLK to Q through D beside the kit's mux2_1 and dfrbpq_1")
    parser.add_argument("--cell", default="uptide_dfe_1")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--lib", help="our Liberty file (default: lib/uptide_CORNER.lib)")
    parser.add_argument("--kit-lib", help="the kit's Liberty file (default: the kit's file of the corner)")
    args = parser.parse_args(argv)
    if not args.corner:
        parser.error("no corner: give --corner or set SIGNOFF_CORNER")
    try:
        ours_path = args.lib or ROOT / "lib" / f"uptide_{args.corner}.lib"
        kit_path = args.kit_lib or kit_library(args.corner)
        found = figures(Library(ours_path), Library(kit_path), args.cell)
    except CompositeError as error:
        print(f"composite: {error}", file=sys.stderr)
        return 1
    for name, number in found.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
