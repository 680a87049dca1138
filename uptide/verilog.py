import argparse
import re
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from uptide.cells import CELLS
from uptide.cells import table as celltable
from uptide.kitcheck import LibertyError, parse_liberty

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "uptide_typ_1p20V_25C.lib"
VERILOG = ROOT / "verilog"


class ModelError(Exception):
    pass


# TABLE AXES

def points(text):
    return tuple(Decimal(word) for word in text.split(", "))


SLEW = points("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074")  # ns
LOAD = points("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3")  # pF
CONSTRAINT = points("0.0186, 0.51636, 2.5074")  # ns
POINT = 1  # entry taken on every axis

DELAY = (("input_net_transition", SLEW), ("total_output_net_capacitance", LOAD))
CHECK = (("constrained_pin_transition", CONSTRAINT), ("related_pin_transition", CONSTRAINT))
WIDTH = (("related_pin_transition", CONSTRAINT),)


# CELL FUNCTIONS

@dataclass(frozen=True)
class Model:
    title: str  # first line of the file, one short sentence
    ports: tuple
    clock: str
    output: str
    data: tuple  # pins checked for setup and hold, the first is the path's data source
    body: str
    asynchronous: tuple = ()  # celltable.Asynchronous, active low


ASSERTED = {"clear": "1'b0", "preset": "1'b1"}


def model(name, table=celltable.TABLE):
    try:
        cell = celltable.check(celltable.row(name, table))
    except celltable.CellTableError as error:
        raise ModelError(str(error)) from None
    if cell.scan:
        pins = [pin for pin in cell.inputs if pin in cell.scan]
        raise ModelError(f"no Verilog model for {name}: the benches of its "
                         f"{'pins' if len(pins) > 1 else 'pin'} {', '.join(pins)} are not built yet")
    if cell.clear and cell.preset:
        raise ModelError(f"no Verilog model for {name}: a cell with both a clear "
                         f"({cell.clear.pin}) and a preset ({cell.preset.pin}) is not modelled yet")
    for pin in cell.asynchronous:
        if pin.sense != "low":
            raise ModelError(f"no Verilog model for {name}: its asynchronous pin {pin.pin} is "
                             "active high, and only active-low pins are modelled")

    output = cell.output
    state = re.sub(rf"\b{celltable.STATE}\b", output, cell.next_state)
    lines = [
        f"\tinput {', '.join(cell.inputs)};",
        f"\toutput {output};",
        f"\treg {output};",
        "",
    ]
    if cell.asynchronous:
        pin = cell.asynchronous[0]
        lines += [
            f"\talways @(posedge {cell.clock} or negedge {pin.pin})",
            f"\t\tif (!{pin.pin})",
            f"\t\t\t{output} <= {ASSERTED[pin.effect]};",
            "\t\telse",
            f"\t\t\t{output} <= {state};",
        ]
    else:
        lines += [
            f"\talways @(posedge {cell.clock})",
            f"\t\t{output} <= {state};",
        ]
    body = "\n".join(lines) + "\n"
    return Model(cell.title, cell.signals, cell.clock, output, cell.data, body, cell.asynchronous)


# LIBERTY TABLES

@dataclass
class Timing:
    rise: Decimal
    fall: Decimal
    checks: dict  # data pin: (setup rise, hold rise, setup fall, hold fall)
    high: Decimal
    low: Decimal
    asynchronous: tuple = ()  # AsynchronousTiming


@dataclass
class AsynchronousTiming:
    pin: str
    effect: str  # clear or preset
    delay: Decimal  # to the asserted level of Q
    recovery: Decimal
    removal: Decimal
    width: Decimal  # the asserting pulse


# asserting arc of an active-low pin: its table, the table it must not have, its sense
ARC = {"clear": ("cell_fall", "cell_rise", "positive_unate"),
       "preset": ("cell_rise", "cell_fall", "negative_unate")}
RELEASE, ASSERTION = "rise_constraint", "fall_constraint"  # edges of an active-low pin


def complex_attribute(group, name, label):
    found = [a for a in group.attributes if a.name == name]
    if len(found) > 1:
        raise LibertyError(f"{group.where(found[1].line)}: {label}: {name} given twice")
    if found and not isinstance(found[0].value, list):
        raise LibertyError(f"{group.where(found[0].line)}: {label}: {name} is not a list")
    return found[0] if found else None


def numbers(text, where, label, name):
    try:
        values = tuple(Decimal(word.strip()) for word in text.split(","))
    except InvalidOperation:
        values = ()
    if not values or not all(value.is_finite() for value in values):
        raise LibertyError(f"{where}: {label}: cannot read {name} \"{text}\"")
    return values


def axis_text(values):
    return ", ".join(str(value) for value in values)


class Tables:
    def __init__(self, library):
        self.templates = {}
        for template in library.sub("lu_table_template"):
            if len(template.args) != 1:
                raise LibertyError(f"{template.where()}: lu_table_template needs one name")
            if template.args[0] in self.templates:
                raise LibertyError(f"{template.where()}: lu_table_template {template.args[0]} "
                                   "given twice")
            self.templates[template.args[0]] = template

    def entry(self, timing, kind, label, axes):
        tables = timing.sub(kind)
        if not tables:
            raise LibertyError(f"{timing.where()}: {label}: no {kind} table")
        if len(tables) > 1:
            raise LibertyError(f"{tables[1].where()}: {label}: {kind} given twice")
        table = tables[0]
        name = table.args[0] if len(table.args) == 1 else "no template"
        label = f"{label}, {kind} ({name})"
        template = self.templates.get(name)
        if template is None:
            raise LibertyError(f"{table.where()}: {label}: no lu_table_template {name}")

        # variables
        wanted = [variable for variable, _ in axes]
        found = [template.value(f"variable_{n}") for n in (1, 2, 3)]
        if found[:len(axes)] != wanted or any(found[len(axes):]):
            given = ", ".join(f"variable_{n} {v}" for n, v in enumerate(found, 1) if v)
            exchanged = len(axes) == 2 and found[:2] == wanted[::-1] and not found[2]
            raise LibertyError(
                f"{table.where()}: {label}: template {name} (line {template.line}) has "
                f"{given or 'no variables'}" + (", exchanged" if exchanged else
                f", expected {', '.join(wanted)}"))

        # indices, the table's own before the template's
        indices, lines, owners = [], [], []
        for n in range(1, 4):
            own = complex_attribute(table, f"index_{n}", label)
            held = own or complex_attribute(template, f"index_{n}", label)
            if n > len(axes):
                if held:
                    raise LibertyError(f"{table.where(held.line)}: {label}: "
                                       f"index_{n} on a table of {len(axes)} axes")
                continue
            if held is None:
                raise LibertyError(f"{table.where()}: {label}: no index_{n}")
            if len(held.value) != 1:
                raise LibertyError(f"{table.where(held.line)}: {label}: index_{n} "
                                   "needs one quoted list")
            where = table.where(held.line)
            indices.append(numbers(held.value[0], where, label, f"index_{n}"))
            lines.append(where)
            owners.append("" if own else f" of template {name}")
        grids = [grid for _, grid in axes]
        if len(axes) == 2 and indices == grids[::-1] and grids[0] != grids[1]:
            owner = owners[0] if owners[0] == owners[1] else ""
            raise LibertyError(f"{lines[0]}: {label}: index_1 and index_2{owner} are exchanged")
        for n, (index, grid) in enumerate(zip(indices, grids), 1):
            if index != grid:
                raise LibertyError(f"{lines[n - 1]}: {label}: index_{n}{owners[n - 1]} is "
                                   f"({axis_text(index)}), expected ({axis_text(grid)})")

        # values
        held = complex_attribute(table, "values", label)
        if held is None:
            raise LibertyError(f"{table.where()}: {label}: no values")
        where = table.where(held.line)
        rows = [numbers(text, where, label, "values") for text in held.value]
        shape = (len(indices[0]), len(indices[1])) if len(axes) == 2 else (1, len(indices[0]))
        if len(rows) != shape[0]:
            raise LibertyError(f"{where}: {label}: {len(rows)} rows of values, "
                               f"expected {shape[0]}")
        for position, row in enumerate(rows, 1):
            if len(row) != shape[1]:
                raise LibertyError(f"{where}: {label}: row {position} has {len(row)} values, "
                                   f"expected {shape[1]}")
        if len(axes) == 2:
            return rows[POINT][POINT], f"{label} entry [{POINT}][{POINT}]", where
        return rows[0][POINT], f"{label} entry [{POINT}]", where


def single(groups, what, where):
    if not groups:
        raise LibertyError(f"{where}: no {what}")
    if len(groups) > 1:
        raise LibertyError(f"{groups[1].where()}: {what} given twice")
    return groups[0]


def timing_group(pin, timing_type, related, label):
    found = [t for t in pin.sub("timing")
             if t.value("timing_type") == timing_type and t.value("related_pin") == related]
    return single(found, f"{timing_type} timing from {related} on {label}", pin.where())


def positive(found, what):
    value, label, where = found
    if value <= 0:
        raise LibertyError(f"{where}: {label} is {value}, not a positive {what}")
    return value


def check_units(library):
    time_unit = library.value("time_unit")
    if time_unit != "1ns":
        raise LibertyError(f"{library.where()}: time_unit is {time_unit or 'not given'}, "
                           "expected 1ns")
    load = complex_attribute(library, "capacitive_load_unit", "library")
    args = load.value if load else []
    try:
        good = len(args) == 2 and Decimal(args[0]) == 1 and args[1].lower() == "pf"
    except InvalidOperation:
        good = False
    if not good:
        given = f"({', '.join(args)})" if load else "not given"
        raise LibertyError(f"{library.where(load.line if load else None)}: "
                           f"capacitive_load_unit is {given}, expected (1, pf)")


def read_timing(library, name, model):
    tables = Tables(library)
    cells = [c for c in library.sub("cell") if c.args == [name]]
    cell = single(cells, f"cell {name}", library.path)
    pins = {}
    for pin in cell.sub("pin"):
        for pin_name in pin.args:
            if pin_name in pins:
                raise LibertyError(f"{pin.where()}: {name} pin {pin_name} given twice")
            pins[pin_name] = pin
    if set(pins) != set(model.ports):
        raise LibertyError(f"{cell.where()}: {name} has pins {', '.join(sorted(pins))}, "
                           f"the model has {', '.join(sorted(model.ports))}")
    clock = model.clock

    # clock to output
    label = f"{name} pin {model.output}, rising_edge from {clock}"
    timing = timing_group(pins[model.output], "rising_edge", clock, f"{name} pin {model.output}")
    rise = positive(tables.entry(timing, "cell_rise", label, DELAY), "delay")
    fall = positive(tables.entry(timing, "cell_fall", label, DELAY), "delay")

    # setup and hold
    checks = {}
    for pin in model.data:
        found = {}
        for timing_type in ("setup_rising", "hold_rising"):
            label = f"{name} pin {pin}, {timing_type} from {clock}"
            timing = timing_group(pins[pin], timing_type, clock, f"{name} pin {pin}")
            for kind in ("rise_constraint", "fall_constraint"):
                found[timing_type, kind] = tables.entry(timing, kind, label, CHECK)[0]
        checks[pin] = (found["setup_rising", "rise_constraint"],
                       found["hold_rising", "rise_constraint"],
                       found["setup_rising", "fall_constraint"],
                       found["hold_rising", "fall_constraint"])

    # pulse width
    label = f"{name} pin {clock}, min_pulse_width"
    timing = timing_group(pins[clock], "min_pulse_width", clock, f"{name} pin {clock}")
    high = positive(tables.entry(timing, "rise_constraint", label, WIDTH), "width")
    low = positive(tables.entry(timing, "fall_constraint", label, WIDTH), "width")

    asynchronous = tuple(read_asynchronous(tables, pins, name, model, pin)
                         for pin in model.asynchronous)
    return Timing(rise, fall, checks, high, low, asynchronous)


def only(tables, timing, kind, wrong, label, axes, why):
    stray = timing.sub(wrong)
    if stray:
        raise LibertyError(f"{stray[0].where()}: {label}: {wrong} {why}")
    return tables.entry(timing, kind, label, axes)


def read_asynchronous(tables, pins, name, model, asynchronous):
    pin, effect, clock, output = asynchronous.pin, asynchronous.effect, model.clock, model.output
    kind, wrong, sense = ARC[effect]

    # asserting arc
    label = f"{name} pin {output}, {effect} from {pin}"
    timing = timing_group(pins[output], effect, pin, f"{name} pin {output}")
    given = timing.attr("timing_sense")
    if given is None or given.value != sense:
        raise LibertyError(f"{timing.where(given.line if given else None)}: {label}: timing_sense "
                           f"is {given.value if given else 'not given'}, expected {sense} for a "
                           f"{effect} on {pin} low")
    moves = "falls" if effect == "clear" else "rises"
    delay = positive(only(tables, timing, kind, wrong, label, DELAY,
                          f"on a {effect} arc, where {output} only {moves}"), "delay")

    # release against the clock
    limits = []
    for timing_type in ("recovery_rising", "removal_rising"):
        label = f"{name} pin {pin}, {timing_type} from {clock}"
        timing = timing_group(pins[pin], timing_type, clock, f"{name} pin {pin}")
        limits.append(only(tables, timing, RELEASE, ASSERTION, label, CHECK,
                           f"on an arc where {pin} is released by rising")[0])

    # asserting pulse
    label = f"{name} pin {pin}, min_pulse_width"
    timing = timing_group(pins[pin], "min_pulse_width", pin, f"{name} pin {pin}")
    width = positive(only(tables, timing, ASSERTION, RELEASE, label, WIDTH,
                          f"where the pulse of {pin} is low"), "width")
    return AsynchronousTiming(pin, effect, delay, *limits, width)


# VERILOG

def number(value):
    return format(value, "f")


def render(name, model, timing, source):
    clock, output = model.clock, model.output
    released = [arc.pin for arc in timing.asynchronous]
    lines = [
        f"// {model.title}",
        f"// Generated by python -m uptide.verilog from {source}. Do not edit by hand.",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {name} ({', '.join(model.ports)});",
        *model.body.splitlines(),
        "",
        "\tspecify",
        f"\t\t// {clock} slew {SLEW[POINT]} ns, {output} load {LOAD[POINT]} pF",
        f"\t\t(posedge {clock} => ({output} : {model.data[0]})) = "
        f"({number(timing.rise)}, {number(timing.fall)});",
    ]
    for arc in timing.asynchronous:
        lines += [
            "",
            f"\t\t// {arc.pin} slew {SLEW[POINT]} ns, {output} load {LOAD[POINT]} pF",
            f"\t\t(negedge {arc.pin} => ({output} : {ASSERTED[arc.effect]})) = "
            f"{number(arc.delay)};",
        ]
    lines += [
        "",
        f"\t\t// data and {clock} slew {CONSTRAINT[POINT]} ns"
        + "".join(f", checked while {pin} is high" for pin in released),
    ]
    reference = f"posedge {clock}" + "".join(f" &&& {pin}" for pin in released)
    for pin in model.data:
        setup_rise, hold_rise, setup_fall, hold_fall = timing.checks[pin]
        lines += [
            f"\t\t$setuphold({reference}, posedge {pin}, "
            f"{number(setup_rise)}, {number(hold_rise)});",
            f"\t\t$setuphold({reference}, negedge {pin}, "
            f"{number(setup_fall)}, {number(hold_fall)});",
        ]
    for arc in timing.asynchronous:
        events = f"posedge {arc.pin}, posedge {clock}"
        lines += ["", f"\t\t// {arc.pin} and {clock} slew {CONSTRAINT[POINT]} ns"]
        if arc.recovery < 0 or arc.removal < 0:
            lines += [
                "\t\t// One check, because $recovery and $removal take no negative limit",
                f"\t\t$recrem({events}, {number(arc.recovery)}, {number(arc.removal)});",
            ]
        else:
            lines += [
                f"\t\t$recovery({events}, {number(arc.recovery)});",
                f"\t\t$removal({events}, {number(arc.removal)});",
            ]
    lines += [
        "",
        f"\t\t// {' and '.join([clock, *released])} slew {CONSTRAINT[POINT]} ns",
        "\t\t// Hidden from Yosys, because Yosys 0.69 rejects $width under read_verilog -specify",
        "`ifndef YOSYS",
        f"\t\t$width(posedge {clock}, {number(timing.high)});",
        f"\t\t$width(negedge {clock}, {number(timing.low)});",
        *(f"\t\t$width(negedge {arc.pin}, {number(arc.width)});" for arc in timing.asynchronous),
        "`endif",
        "\tendspecify",
        "endmodule",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def build(cells, liberty):
    models = {cell: model(cell) for cell in cells}
    library = parse_liberty(liberty)
    check_units(library)
    return {cell: render(cell, models[cell], read_timing(library, cell, models[cell]),
                         shown(liberty))
            for cell in cells}


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m uptide.verilog",
        description="Write the Verilog models with timing from the Liberty file.")
    parser.add_argument("cells", nargs="*", help="cells to write (default: every cell)")
    parser.add_argument("--lib", type=Path, default=LIBERTY)
    parser.add_argument("--out", type=Path, default=VERILOG, help="folder of the models")
    parser.add_argument("--check", action="store_true",
                        help="fail if a model differs from the rebuilt one")
    args = parser.parse_args(argv)

    try:
        texts = build(args.cells or CELLS, args.lib)
    except (LibertyError, ModelError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 2

    stale = []
    for cell, text in texts.items():
        path = args.out / f"{cell}.v"
        if args.check:
            try:
                held = path.read_text()
            except OSError as error:
                print(f"verilog: {path}: {error.strerror}", file=sys.stderr)
                return 1
            if held != text:
                stale.append(path)
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")
    for path in stale:
        print(f"verilog: {path} differs from the rebuilt model; run python -m uptide.verilog",
              file=sys.stderr)
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
