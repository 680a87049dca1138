import re
from dataclasses import dataclass, field
from pathlib import Path

from uptide.netlist import SUPPLIES, NetlistError, read_cdl

ROOT = Path(__file__).resolve().parent.parent.parent
CDL = ROOT / "cells"
STATE = "IQ"  # the stored value in a next-state function
SENSES = ("low", "high")
EFFECTS = ("clear", "preset")
RELEASES = ("first, central", "first", "next")
BOTH = ("L", "H")
FUNCTION = re.compile(r"[A-Za-z0-9_\s?:&|!()]+")  # operators that read the same in Verilog
DIRECTIONS = {"I": "an input", "O": "the output", "B": "a supply"}


class CellTableError(Exception):
    pass


@dataclass(frozen=True)
class Asynchronous:
    pin: str
    sense: str  # the level that asserts it
    effect: str  # clear or preset


@dataclass(frozen=True)
class Cell:
    name: str
    title: str  # one sentence, the first line of the Verilog model
    ports: tuple  # CDL order, supplies included
    next_state: str  # DE ? D : IQ, with ? :, &, |, ! and parentheses
    release: str
    kit: tuple  # nearest kit cells, for the datasheet
    clock: str = "CLK"
    output: str = "Q"
    asynchronous: tuple = ()
    both: str = None  # Q with clear and preset both asserted (L or H)
    scan: tuple = ()  # (scan enable, scan input)
    follows: str = None  # a cell characterised before it whose tables start its searches (same latches or same input stages)
    drawn: bool = False
    signals: tuple = field(init=False)
    inputs: tuple = field(init=False)
    drive: int = field(init=False)

    def __post_init__(self):
        found = re.search(r"_(\d+)$", self.name)
        if not found:
            raise CellTableError(f"cell table, {self.name}: the name ends in no drive")
        object.__setattr__(self, "drive", int(found.group(1)))
        signals = tuple(port for port in self.ports if port not in SUPPLIES)
        object.__setattr__(self, "signals", signals)
        object.__setattr__(self, "inputs", tuple(port for port in signals if port != self.output))

    @property
    def clear(self):
        return next((pin for pin in self.asynchronous if pin.effect == "clear"), None)

    @property
    def preset(self):
        return next((pin for pin in self.asynchronous if pin.effect == "preset"), None)

    @property
    def selects(self):
        """Select pins of the next-state function, in port order (DE, SE)."""
        return tuple(pin for pin in self.inputs if pin in selects_of(self.next_state))

    @property
    def data(self):
        """Synchronous inputs other than the clock, in port order."""
        asynchronous = {pin.pin for pin in self.asynchronous}
        return tuple(pin for pin in self.inputs if pin != self.clock and pin not in asynchronous)


def names_in(function):
    return re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function)


def selects_of(function):
    return set(re.findall(r"([A-Za-z_][A-Za-z0-9_]*)\s*\?", function))


def check(cell, cdl_folder=CDL):
    """A row that names a pin it lacks, or that its CDL does not have, stops with both named."""
    # Imported here because the kit check reads this table
    from uptide.kitcheck import Function, LibertyError

    where = f"cell table, {cell.name}"
    if cell.release not in RELEASES:
        raise CellTableError(f"{where}: release '{cell.release}' is none of {', '.join(RELEASES)}")

    # ports
    for port in cell.ports:
        if cell.ports.count(port) > 1:
            raise CellTableError(f"{where}: port {port} is listed twice")
    for port in (cell.clock, cell.output, *SUPPLIES):
        if port not in cell.ports:
            raise CellTableError(f"{where}: pin {port} is not among its ports")
    if cell.output == cell.clock:
        raise CellTableError(f"{where}: pin {cell.clock} is both the clock and the output")

    # next state
    if not FUNCTION.fullmatch(cell.next_state):
        raise CellTableError(f"{where}: the next-state function '{cell.next_state}' uses an "
                             "operator other than ? :, &, |, ! and parentheses")
    try:
        Function(cell.next_state, where)
    except LibertyError as error:
        raise CellTableError(str(error)) from None
    named = names_in(cell.next_state)
    asynchronous = [pin.pin for pin in cell.asynchronous]
    for name in named:
        if name == cell.output:
            raise CellTableError(f"{where}: the next-state function names the output {name}, "
                                 f"where the stored value is {STATE}")
        if name != STATE and name not in cell.inputs:
            raise CellTableError(f"{where}: the next-state function names the unknown pin {name}")
        if name == cell.clock:
            raise CellTableError(f"{where}: the next-state function names the clock {name}")
        if name in asynchronous:
            raise CellTableError(f"{where}: the next-state function names the asynchronous "
                                 f"pin {name}")
    for pin in cell.data:
        if pin not in named:
            raise CellTableError(f"{where}: pin {pin} is not read by the next-state function")

    # asynchronous pins
    for pin in cell.asynchronous:
        if pin.pin not in cell.inputs:
            raise CellTableError(f"{where}: the asynchronous pin {pin.pin} is not among its ports")
        if pin.sense not in SENSES or pin.effect not in EFFECTS:
            raise CellTableError(f"{where}: asynchronous pin {pin.pin} has sense '{pin.sense}' "
                                 f"and effect '{pin.effect}'")
        if [other.effect for other in cell.asynchronous].count(pin.effect) > 1:
            raise CellTableError(f"{where}: more than one asynchronous pin has effect {pin.effect}")
    if cell.clear and cell.preset:
        if cell.both not in BOTH:
            raise CellTableError(f"{where}: with clear {cell.clear.pin} and preset "
                                 f"{cell.preset.pin}, both must be one of {', '.join(BOTH)}")
    elif cell.both is not None:
        raise CellTableError(f"{where}: both is given, but the cell lacks a clear or a preset")

    # scan pins
    if cell.scan:
        if len(cell.scan) != 2:
            raise CellTableError(f"{where}: scan must be (scan enable, scan input), "
                                 f"not {', '.join(cell.scan)}")
        for pin in cell.scan:
            if pin not in cell.data:
                raise CellTableError(f"{where}: the scan pin {pin} is not among its data pins")
        if cell.scan[0] not in selects_of(cell.next_state):
            raise CellTableError(f"{where}: the scan enable {cell.scan[0]} selects nothing "
                                 "in the next-state function")

    # schematic
    if cell.drawn:
        path = Path(cdl_folder) / f"{cell.name}.cdl"
        try:
            netlist = read_cdl(path)
        except (OSError, UnicodeDecodeError, NetlistError) as error:
            raise CellTableError(f"{where}: {path}: {error}") from None
        if netlist.name != cell.name:
            raise CellTableError(f"{where}: {path.name} holds the subcircuit {netlist.name}")
        for port in cell.ports:
            if port not in netlist.ports:
                raise CellTableError(f"{where}: port {port} is missing from {path.name}")
        for port in netlist.ports:
            if port not in cell.ports:
                raise CellTableError(f"{where}: port {port} of {path.name} is not in the table")
        if tuple(netlist.ports) != cell.ports:
            raise CellTableError(f"{where}: ports {' '.join(cell.ports)} are not in the order of "
                                 f"{path.name} ({' '.join(netlist.ports)})")
        for port in cell.ports:
            wanted = ("a supply" if port in SUPPLIES else
                      "the output" if port == cell.output else "an input")
            given = netlist.directions.get(port)
            if DIRECTIONS.get(given, wanted) != wanted:
                raise CellTableError(f"{where}: {path.name} marks pin {port} {given}, "
                                     f"where the table makes it {wanted}")
    return cell


ENABLE = "DE ? D : IQ"
SCAN_ENABLE = "SE ? SI : (DE ? D : IQ)"
RESET = (Asynchronous("RESET_B", "low", "clear"),)
SET = (Asynchronous("SET_B", "low", "preset"),)

TABLE = (
    Cell("uptide_dfe_1", "Positive-edge D flip-flop with data enable.",
         ("CLK", "D", "DE", "Q", "VDD", "VSS"), ENABLE, "first, central",
         ("sg13g2_mux2_1", "sg13g2_dfrbpq_1"), drawn=True),
    Cell("uptide_dfre_1", "D flip-flop with data enable and active-low reset.",
         ("CLK", "D", "DE", "RESET_B", "Q", "VDD", "VSS"), ENABLE, "first, central",
         ("sg13g2_mux2_1", "sg13g2_dfrbpq_1"), asynchronous=RESET, follows="uptide_dfe_1", drawn=True),
    Cell("uptide_dfs_1", "D flip-flop with active-low set.",
         ("CLK", "D", "SET_B", "Q", "VDD", "VSS"), "D", "first, central",
         ("sg13g2_inv_1", "sg13g2_dfrbpq_1", "sg13g2_inv_1"), asynchronous=SET, drawn=True),
    Cell("uptide_sdfre_1", "Scan D flip-flop with data enable and active-low reset.",
         ("CLK", "D", "DE", "SE", "SI", "RESET_B", "Q", "VDD", "VSS"), SCAN_ENABLE, "first, central",
         ("sg13g2_mux2_1", "sg13g2_sdfrbpq_1"), asynchronous=RESET, scan=("SE", "SI"),
         follows="uptide_dfre_1"),
    Cell("uptide_dfe_2", "Positive-edge D flip-flop with data enable.",
         ("CLK", "D", "DE", "Q", "VDD", "VSS"), ENABLE, "first",
         ("sg13g2_mux2_1", "sg13g2_dfrbpq_2"), follows="uptide_dfe_1"),
    Cell("uptide_dfre_2", "D flip-flop with data enable and active-low reset.",
         ("CLK", "D", "DE", "RESET_B", "Q", "VDD", "VSS"), ENABLE, "first",
         ("sg13g2_mux2_1", "sg13g2_dfrbpq_2"), asynchronous=RESET, follows="uptide_dfre_1"),
    Cell("uptide_dfse_1", "D flip-flop with data enable and active-low set.",
         ("CLK", "D", "DE", "SET_B", "Q", "VDD", "VSS"), ENABLE, "first",
         ("sg13g2_mux2_1", "sg13g2_inv_1", "sg13g2_dfrbpq_1", "sg13g2_inv_1"), asynchronous=SET,
         follows="uptide_dfs_1"),
    Cell("uptide_sdfe_1", "Scan D flip-flop with data enable.",
         ("CLK", "D", "DE", "SE", "SI", "Q", "VDD", "VSS"), SCAN_ENABLE, "first",
         ("sg13g2_sdfrbpq_1", "sg13g2_mux2_1"), scan=("SE", "SI"), follows="uptide_dfe_1"),
    Cell("uptide_dfr_4", "D flip-flop with active-low reset.",
         ("CLK", "D", "RESET_B", "Q", "VDD", "VSS"), "D", "first",
         ("sg13g2_dfrbpq_2", "sg13g2_buf_4"), asynchronous=RESET, follows="uptide_dfre_1"),
    Cell("uptide_dfrs_1", "D flip-flop with active-low reset and set.",
         ("CLK", "D", "RESET_B", "SET_B", "Q", "VDD", "VSS"), "D", "next",
         ("sg13g2_sdfbbp_1",), asynchronous=RESET + SET, both="L"),
    Cell("uptide_sdfs_1", "Scan D flip-flop with active-low set.",
         ("CLK", "D", "SE", "SI", "SET_B", "Q", "VDD", "VSS"), "SE ? SI : D", "next",
         ("sg13g2_sdfrbpq_1", "sg13g2_inv_1", "sg13g2_inv_1", "sg13g2_inv_1"),
         asynchronous=SET, scan=("SE", "SI")),
    Cell("uptide_dfe_4", "Positive-edge D flip-flop with data enable.",
         ("CLK", "D", "DE", "Q", "VDD", "VSS"), ENABLE, "next",
         ("sg13g2_mux2_1", "sg13g2_dfrbpq_2", "sg13g2_buf_4")),
    Cell("uptide_dfre_4", "D flip-flop with data enable and active-low reset.",
         ("CLK", "D", "DE", "RESET_B", "Q", "VDD", "VSS"), ENABLE, "next",
         ("sg13g2_mux2_1", "sg13g2_dfrbpq_2", "sg13g2_buf_4"), asynchronous=RESET),
)


def rows(table=TABLE, cdl_folder=CDL):
    """Every row, checked; a name given twice stops the build."""
    seen = set()
    for cell in table:
        if cell.name in seen:
            raise CellTableError(f"cell table: {cell.name} is listed twice")
        seen.add(cell.name)
        check(cell, cdl_folder)
    for cell in table:
        if cell.follows is not None and (cell.follows == cell.name or cell.follows not in seen):
            raise CellTableError(f"cell table, {cell.name}: it follows {cell.follows}, which is no other cell "
                                 "of the table")
    return table


def row(name, table=TABLE):
    for cell in table:
        if cell.name == name:
            return cell
    raise CellTableError(f"cell table: no cell {name}")


def drawn(table=TABLE):
    return [cell.name for cell in table if cell.drawn]
