import argparse
import hashlib
import math
import re
import shlex
import shutil
import subprocess
import sys
from copy import deepcopy
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from uptide.cells import recipe, table
from uptide.devices import RowGeometry
from uptide.kit import KitError, kit_root, stdcell_dir
from uptide.liberty import spice
from uptide.netlist import NetlistError, read_cdl
from uptide.rules import kit_rules

ROOT = Path(__file__).resolve().parent.parent
CELLS = table.CDL
EXTRACTIONS = ROOT / "build" / "extracted"
CELL = table.drawn()[0]  # default: the first drawn cell of the table
CDL = CELLS / f"{CELL}.cdl"
EXTRACTED = EXTRACTIONS / f"{CELL}.spice"
RUN = ROOT / "build" / "sizing" / "run"
DOC = ROOT / "doc" / "sizing.md"
COMMAND = "python -m uptide.sizing"

# CORNER AND BENCH SETTINGS
PROCESS = "mos_tt"
VDD = 1.2
TEMPERATURE = 25
FANOUTS = (1, 2, 3, 4, 5, 6)
FO4 = 4
STEP_PS = 0.5  # maximum time step of every run
LOAD_FF = 20.0
SLEW_PS = 50.0  # 20 to 80 percent
RAMP_PS = SLEW_PS / 0.6
LIMIT = 0.30

# Edge starts of the clock bench in ns. D moves while CLK is low, so the master
# is transparent and the data path can be timed in the same run.
CLOCK_RISES = (1.0, 5.0, 9.0)
CLOCK_FALLS = (3.0, 7.0)
DATA_RISE = 3.5
DATA_FALL = 7.5
BENCH_END = 11.0
EDGE_START = {("clock", "rise"): 5.0, ("clock", "fall"): 9.0,
              ("data", "rise"): DATA_RISE, ("data", "fall"): DATA_FALL}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class SizingError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# UNIT OF DELAY

@dataclass
class Unit:
    wn: float  # um, kit inverter N width
    wp: float  # um, kit inverter P width
    p_inv: float
    c_inv_ff: float
    tau_ps: float

    @property
    def c_ref(self):
        return self.wn + self.wp

    @property
    def ff_per_um(self):
        return self.c_inv_ff / self.c_ref


def kit_inverter(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: not found")
    match = re.search(r"^\.subckt\s+sg13g2_inv_1\s+(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SizingError(f"{path}: no subcircuit sg13g2_inv_1")
    widths = {}
    for line in match.group(1).splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}.get(words[5] if len(words) > 5 else "")
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if kind is None or kind in widths or "w" not in params:
            raise SizingError(f"{path}: cannot read sg13g2_inv_1 line {line.strip()!r}")
        try:
            widths[kind] = spice_number(params["w"]) * 1e6
        except ValueError:
            raise SizingError(f"{path}: cannot read the width in {line.strip()!r}")
    if set(widths) != {"n", "p"}:
        raise SizingError(f"{path}: sg13g2_inv_1 needs one N and one P device")
    return widths["n"], widths["p"]


def fit_inverter(delays):
    """tau in ps and p_inv from the (rise, fall) delays in ps at each fanout"""
    fanouts = sorted(delays)
    if len(fanouts) < 2:
        raise SizingError("the fit needs at least two fanouts")
    means = [sum(delays[h]) / 2 for h in fanouts]
    slope, intercept = np.polyfit(fanouts, means, 1)
    if slope <= 0:
        raise SizingError(f"delay does not grow with fanout (slope {slope:.3g} ps)")
    return float(slope), float(intercept / slope)


# STAGES

@dataclass(frozen=True)
class Stage:
    label: str
    node: str
    edge: str  # of the node: "rise" or "fall"
    conducting: tuple  # devices that carry the edge, in series or in parallel
    own: tuple  # devices of the gate
    inputs: tuple = ()  # devices gated by the path input
    through: tuple = ()  # nodes behind an on pass gate that move with the node
    load_ff: float = 0.0
    optional: tuple = ()  # devices of a reset input, which cells without one lack


@dataclass
class Row:
    stage: Stage
    resistance: float
    c_in: float
    load: float
    own_diffusion: float
    g: float
    h: float
    f: float
    p: float

    @property
    def d(self):
        return self.f + self.p


def _inverter(label, node, edge, n, p, reset=None, **extra):
    """An inverter, or a NAND2 whose other input is a reset pin held high (reset: its N and P devices)."""
    if reset is None:
        conducting = (n,) if edge == "fall" else (p,)
        return Stage(label, node, edge, conducting, (n, p), inputs=(n, p), **extra)
    reset_n, reset_p = reset
    conducting = (n, reset_n) if edge == "fall" else (p,)
    return Stage(label, node, edge, conducting, (n, p, reset_n, reset_p), inputs=(n, p),
                 optional=(reset_n, reset_p), **extra)


# The master forward gate of a reset cell is a NAND2 of m and RESET_B, whose N side may be
# folded into parallel stacks of fingers; in a cell without reset it is an inverter.
MASTER_RESET = ("MN_MNR", "MP_MNR")
MASTER_SET = ("MN_MNS", "MP_MNS")
B1_RESET = ("MN_B1R", "MP_B1R")
# the last letter of the devices gated by an asynchronous pin
PIN_SUFFIX = {"RESET_B": "R", "SET_B": "S"}


def _suffix(pin):
    if pin not in PIN_SUFFIX:
        raise SizingError(f"no forcing devices known for a pin {pin}")
    return PIN_SUFFIX[pin]


def _output_stages(s_edge, output, load_ff):
    """From s to Q: one inverter from s, two from s_n (cells without mux) or three from b1."""
    flip = {"rise": "fall", "fall": "rise"}
    stages = []
    if output in ("b1", "s_n"):
        stages.append(_inverter("s_n inverter", "s_n", flip[s_edge], "MN_SN", "MP_SN"))
    if output == "b1":
        stages.append(_inverter("b1 stage", "b1", s_edge, "MN_B1", "MP_B1", reset=B1_RESET))
    elif output not in ("s", "s_n"):
        raise SizingError(f"no output structure {output}")
    q_edge = s_edge if output == "s_n" else flip[s_edge]
    stages.append(_inverter("Q stage", "Q", q_edge, "MN_Q", "MP_Q", load_ff=load_ff))
    return stages


def clock_path(edge, output="s", load_ff=LOAD_FF):
    """CLK to Q for a rising or falling Q, with Q driven from s, s_n or b1"""
    flip = {"rise": "fall", "fall": "rise"}
    s_edge = edge if output == "s_n" else flip[edge]
    stages = [_inverter("clkn inverter", "clkn", "fall", "MN_CLKN", "MP_CLKN")]
    if s_edge == "fall":
        stages.append(_inverter("clkp inverter", "clkp", "rise", "MN_CLKP", "MP_CLKP"))
        stages.append(Stage("slave gate", "s", "fall", ("MN_MN", MASTER_RESET[0], MASTER_SET[0], "MN_STG"),
                            ("MN_STG", "MP_STG"), inputs=("MN_STG",), optional=(MASTER_RESET[0], MASTER_SET[0])))
    else:
        stages.append(Stage("slave gate", "s", "rise", ("MP_MN", "MP_STG"), ("MN_STG", "MP_STG"),
                            inputs=("MP_STG",)))
    stages += _output_stages(s_edge, output, load_ff)
    return "CLK", stages


def through_mux(edge, label, source, first, side):
    """From an inverter through one side of the enable mux and the master gate to m."""
    flip = {"rise": "fall", "fall": "rise"}
    x_edge = flip[edge]
    n_mux, p_mux = f"MN_MUX{side}", f"MP_MUX{side}"
    mux = (n_mux,) if x_edge == "fall" else (p_mux,)
    master = ("MN_MTG",) if edge == "fall" else ("MP_MTG",)
    reset = B1_RESET if first == "b1" else None
    return source, [
        _inverter(label, first, x_edge, f"MN_{first.upper()}", f"MP_{first.upper()}", reset=reset, through=("x",)),
        Stage("mux" if side == "D" else "mux hold gate", "x", x_edge, mux, (n_mux, p_mux)),
        _inverter("restoring inverter", "dm", edge, "MN_D", "MP_D", through=("m",)),
        Stage("master gate", "m", edge, master, ("MN_MTG", "MP_MTG")),
    ]


def hold_path(edge):
    """The mux's hold input from b1 to the master node m, with DE low and CLK low"""
    return through_mux(edge, "b1 stage", "s_n", "b1", "H")


def reset_path(phase, output="s", load_ff=LOAD_FF, reset="RESET_B"):
    """An active-low pin falling to Q, with CLK held low or high. CLK low has the keeper's
    unclocked P device pull s up; CLK high has the master NAND raise m_n, which the open slave
    gate passes to s. Q follows s through one stage (Q falls), through s_n (a set cell without
    mux, Q rises) or through s_n and b1 (Q falls). RESET_B gates the devices ending in R,
    SET_B those ending in S."""
    if phase not in reset_path.cases:
        raise SizingError(f"no clock phase {phase}")
    if output not in ("s", "b1", "s_n"):
        raise SizingError(f"no output structure {output}")
    suffix = _suffix(reset)
    keeper = f"MP_SF{suffix}"
    master = (f"MN_MN{suffix}", f"MP_MN{suffix}")
    if phase == "low":
        stages = [Stage("slave keeper", "s", "rise", (keeper,), ("MN_SFD", "MP_SFC", keeper),
                        inputs=(f"MN_SF{suffix}", keeper))]
    else:
        stages = [Stage("master NAND", "m_n", "rise", (master[1],), ("MN_MN", "MP_MN") + master[1:],
                        inputs=master, through=("s",)),
                  Stage("slave gate", "s", "rise", ("MP_STG",), ("MN_STG", "MP_STG"))]
    stages += _output_stages("rise", output, load_ff)
    return reset, stages


reset_path.cases = ("low", "high")  # CLK held low or high


def cases_of(builder):
    return getattr(builder, "cases", ("rise", "fall"))


def has_mux(cell):
    """Whether an input mux feeds the master; without one the input inverter drives it."""
    return bool(fingers(cell, "MN_MUXD"))


def output_of(cell):
    """The node that drives Q: s for one stage after the slave, b1 for three, and in a cell
    without mux, whose latch nodes have the other polarity, s_n."""
    gate = cell.device("MN_Q").gate
    if has_mux(cell):
        if gate not in ("s", "b1") or cell.device("MP_Q").gate != gate:
            raise SizingError(f"{cell.name}: Q is driven from {gate}, neither s nor b1")
    elif gate != "s_n" or cell.device("MP_Q").gate != gate:
        raise SizingError(f"{cell.name}: Q is driven from {gate}, not s_n as in a cell without mux")
    return gate


def data_path(edge, mux=True):
    """D to the master node m, with DE high and CLK low. Without mux, the input inverter
    drives the master gate, so m moves against D."""
    if mux:
        return through_mux(edge, "input inverter", "D", "dn", "D")
    master = ("MN_MTG",) if edge == "fall" else ("MP_MTG",)
    return "D", [_inverter("input inverter", "dn", edge, "MN_DN", "MP_DN", through=("m",)),
                 Stage("master gate", "m", edge, master, ("MN_MTG", "MP_MTG"))]


def _width(device):
    return device.width / 1000.0


def finger_table(cell):
    """Each name that fingers() may be asked for, with its devices in netlist order: a
    device's own name and every head of it that a run of decimal digits ends."""
    table = {}
    for device in cell.devices:
        name = device.name
        table.setdefault(name, []).append(device)
        cut = len(name)
        while cut > 0 and name[cut - 1].isdecimal():
            cut -= 1
            table.setdefault(name[:cut], []).append(device)
    return table


def fingers(cell, name, table=None):
    """The device of that name, or its fingers NAME1, NAME2 and on, which are one device
    drawn as several and are sized together. `table` is the cell's finger_table, which a
    caller that asks for many names builds once."""
    if table is None:
        table = finger_table(cell)
    found = list(table.get(name, ()))
    if len({(device.kind, device.gate) for device in found}) > 1:
        raise SizingError(f"{cell.name}: the fingers of {name} differ in kind or gate")
    return found


def _devices(cell, stage, names, table=None):
    found = []
    for name in names:
        devices = fingers(cell, name, table)
        if not devices and name not in stage.optional:
            cell.device(name)  # fails with the device named
        found += devices
    return found


def network_resistance(devices, start, end, resistance_of):
    """Resistance between two nets of a network of on devices, from the node voltages
    with one unit of current driven in at start and out at end."""
    reached = {end}
    grown = True
    while grown:
        grown = False
        for device in devices:
            nets = set(device.diffusion_nets())
            if nets & reached and not nets <= reached:
                reached |= nets
                grown = True
    if start not in reached:
        return None
    nets = sorted(reached - {end})
    index = {net: number for number, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    for device in devices:
        first, second = device.diffusion_nets()
        if first not in reached or first == second:
            continue
        conductance = 1.0 / resistance_of(device)
        for net, other in ((first, second), (second, first)):
            if net in index:
                matrix[index[net], index[net]] += conductance
                if other in index:
                    matrix[index[net], index[other]] -= conductance
    current = np.zeros(len(nets))
    current[index[start]] = 1.0
    return float(np.linalg.solve(matrix, current)[index[start]])


def _check_stage(cell, stage, previous, table=None):
    for name in stage.conducting + stage.own + stage.inputs:
        _devices(cell, stage, (name,), table)
    kind = "p" if stage.edge == "rise" else "n"
    for device in _devices(cell, stage, stage.conducting, table):
        if device.kind != kind:
            raise SizingError(f"{stage.label}: {device.name} cannot carry a {stage.edge} on {stage.node}")
    for device in _devices(cell, stage, stage.inputs, table):
        if device.gate != previous:
            raise SizingError(f"{stage.label}: {device.name} is not gated by {previous}")


def evaluate(cell, start, stages, unit, wiring=None):
    """logical effort of each stage, capacitance in um of gate, delay in tau"""
    rows = []
    previous = start
    table = finger_table(cell)
    for stage in stages:
        _check_stage(cell, stage, previous, table)
        conducting = _devices(cell, stage, stage.conducting, table)
        # a gate pulls its node to the rail, a pass gate from the node before it
        end = previous if not stage.inputs else "VDD" if stage.edge == "rise" else "VSS"
        resistance = network_resistance(conducting, stage.node, end,
                                        lambda device: (unit.wn if device.kind == "n" else unit.wp) / _width(device))
        if resistance is None:
            raise SizingError(f"{stage.label}: {', '.join(device.name for device in conducting)} "
                              f"do not join {stage.node} to {end}")
        nodes = (stage.node,) + stage.through
        gates = sum(_width(device) for device in cell.devices if device.gate in nodes)
        own_names = {device.name for device in _devices(cell, stage, stage.own, table)}
        own = other = 0.0
        for device in cell.devices:
            terminals = (device.source in nodes) + (device.drain in nodes)
            if not terminals:
                continue
            if device.name in own_names:
                own += terminals * _width(device)
            else:
                other += terminals * _width(device)
        external = stage.load_ff + sum((wiring or {}).get(node.lower(), 0.0) for node in nodes)
        load = gates + unit.p_inv * other + external / unit.ff_per_um
        c_in = sum(_width(device) for device in _devices(cell, stage, stage.inputs, table))
        f = resistance * load / unit.c_ref
        p = resistance * unit.p_inv * own / unit.c_ref
        g = resistance * c_in / unit.c_ref if c_in else math.nan
        h = load / c_in if c_in else math.nan
        rows.append(Row(stage, resistance, c_in, load, own, g, h, f, p))
        previous = stage.node
    return rows


def path_summary(rows):
    """stage count, path effort, parasitic delay, delay and best delay, in tau"""
    count = len(rows)
    effort = math.prod(row.f for row in rows)
    parasitic = sum(row.p for row in rows)
    delay = sum(row.d for row in rows)
    best = count * effort ** (1.0 / count) + parasitic
    return count, effort, parasitic, delay, best


def compare(predicted, simulated, limit=LIMIT):
    """error of the prediction relative to ngspice, and whether it lies within the limit"""
    if not simulated > 0:
        raise SizingError(f"ngspice delay {simulated} is not positive")
    error = (predicted - simulated) / simulated
    return error, abs(error) <= limit


# SIZING

GRID_UM = 0.02
LEAST_UM = 0.42  # the least width in the kit's flops
# Each entry is sized as one: the devices of a tuple keep the width ratios given, with the
# P side of an inverter at the kit inverter's ratio. The clock inverters carry only one edge
# each on the CLK to Q path, so without the tie the other edge would shrink to the least width.
KIT_RATIO = "kit"
# A name stands for the device or all its fingers, and a group whose devices the cell lacks
# is left out. The reset devices of the master NAND carry the m_n fall of the CLK to Q path,
# so they are sized with it, and those of the keeper and the b1 NAND with the reset path.
CLOCK_DEVICES = ((("MN_CLKN", 1.0), ("MP_CLKN", KIT_RATIO)), (("MN_CLKP", 1.0), ("MP_CLKP", KIT_RATIO)),
                 (("MN_MN", 1.0),), (("MN_MNR", 1.0),), (("MN_MNS", 1.0),), (("MP_MN", 1.0),), (("MN_STG", 1.0),),
                 (("MP_STG", 1.0),))
SLAVE_INVERTER = ((("MN_SN", 1.0),), (("MP_SN", 1.0),))  # on the CLK to Q path where Q is driven from s_n
DATA_DEVICES = ((("MN_DN", 1.0), ("MP_DN", 1.0)), (("MN_MUXD", 1.0),), (("MP_MUXD", 1.0),),
                (("MN_D", 1.0),), (("MP_D", 1.0),), (("MN_MTG", 1.0),), (("MP_MTG", 1.0),))
HOLD_DEVICES = ((("MN_B1", 1.0),), (("MN_B1R", 1.0),), (("MP_B1", 1.0),))
RESET_DEVICES = ((("MP_SFR", 1.0),), (("MP_MNR", 1.0),), (("MP_B1R", 1.0),), (("MP_SFS", 1.0),), (("MP_MNS", 1.0),))
SIZING_LOAD_FF = 23.4  # the kit's reference load
OUTPUTS = ("b1", "s")  # Q three stages after the slave node (from b1), or one (from s)
PLAIN_OUTPUTS = ("s_n",)  # without mux: Q two stages after the slave node


def _clone(item):
    """A shallow copy of a plain dataclass instance, faster than copy.copy."""
    clone = object.__new__(type(item))
    clone.__dict__.update(item.__dict__)
    return clone


def with_widths(cell, widths):
    """A copy of the cell with the given widths in um."""
    # The sizing search copies the cell for every trial, which deepcopy makes slow. Every field
    # of a device is a string or an integer, so copying each device is a full copy.
    copy = _clone(cell)
    copy.ports = list(cell.ports)
    copy.directions = dict(cell.directions)
    copy.devices = [_clone(device) for device in cell.devices]
    for device in copy.devices:
        if device.name in widths:
            device.width = round(widths[device.name] * 1000)
    return copy


def gate_width(cell, net):
    return sum(_width(device) for device in cell.devices if device.gate == net)


def case_delays(cell, builder, unit, **options):
    """Delay in tau of each case of a path (edges, or clock phases for a reset)."""
    return {case: sum(row.d for row in evaluate(cell, *builder(case, **options), unit)) for case in cases_of(builder)}


def worst(delays):
    """The slowest case and its delay."""
    case = max(delays, key=lambda name: delays[name])
    return case, delays[case]


def path_delay(cell, builder, unit, **options):
    """The worse edge of a path, in tau."""
    return worst(case_delays(cell, builder, unit, **options))[1]


def expand_groups(cell, groups, unit):
    """Groups by device name, with fingers in and the devices the cell lacks out."""
    found = []
    for group in groups:
        members = tuple((device.name, unit.wp / unit.wn if ratio == KIT_RATIO else ratio)
                        for name, ratio in group for device in fingers(cell, name))
        if members:
            found.append(members)
    return found


def size_path(cell, builder, groups, unit, bounds, pin=None, limit=None, sweeps=40, pins=None, **options):
    """Widths on the rows' grid for the least worse-edge delay of one path, which in the
    stage model is equal stage effort where no bound holds. Each group in turn takes its
    best width, the gate on `pin` at most `limit` um and on each pin of `pins` at most its
    value, until a sweep moves nothing."""
    groups = expand_groups(cell, groups, unit)
    limits = dict(pins or {})
    if pin:
        limits[pin] = limit

    def widths_of(group, width):
        # a device past its bound stays at it while the others of its group grow
        return {name: min(round(round(width * ratio / GRID_UM) * GRID_UM, 3), bounds[name]) for name, ratio in group}

    def over(sized):
        return [net for net, most in limits.items() if gate_width(sized, net) > most + 1e-9]

    def fits(trial):
        sized = with_widths(cell, trial)
        return None if over(sized) else sized

    # delay of each trial that fits, None for one that does not
    delays = {}

    def trial_delay(trial):
        key = tuple(sorted(trial.items()))
        if key not in delays:
            sized = fits(trial)
            delays[key] = None if sized is None else path_delay(sized, builder, unit, **options)
        return delays[key]

    def descend(widths):
        best = path_delay(with_widths(cell, widths), builder, unit, **options)
        for _ in range(sweeps):
            moved = False
            for group in groups:
                top = max(bounds[name] / ratio for name, ratio in group)
                for step in range(int(round((top - LEAST_UM) / GRID_UM)) + 1):
                    trial = dict(widths, **widths_of(group, LEAST_UM + step * GRID_UM))
                    delay = trial_delay(trial)
                    if delay is None:
                        continue
                    if delay < best - 1e-9:
                        best, widths, moved = delay, trial, True
            if not moved:
                return widths, best
        raise SizingError(f"{builder.__name__}: widths still move after {sweeps} sweeps")

    # from the least widths and from the widest that fit, and the better end is taken
    ends = []
    for start in (LEAST_UM, max(bounds.values())):
        widths = {}
        for group in groups:
            widths.update(widths_of(group, start))
        while not fits(widths) and start > LEAST_UM:
            start = round(start - GRID_UM, 3)
            widths = {}
            for group in groups:
                widths.update(widths_of(group, start))
        if not fits(widths):
            raise SizingError(f"{builder.__name__}: the least widths put " + " and ".join(
                f"more than {limits[net]} um of gate on {net}" for net in over(with_widths(cell, widths))))
        ends.append(descend(widths))
    return min(ends, key=lambda end: end[1])


def _kit_subcircuit(path, cell):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: not found") from None
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SizingError(f"{path}: no subcircuit {cell}")
    return match.group(1)


def kit_flop(path, candidates, clock):
    """The first of the nearest kit cells that has the clock pin."""
    for name in candidates:
        if clock in _kit_subcircuit(path, name).splitlines()[0].split():
            return name
    raise SizingError(f"{path}: none of {', '.join(candidates)} has a pin {clock}")


def kit_pin_gates(path, pins, cell):
    """um of gate on each pin of the kit flop, from the kit's CDL."""
    gates = {pin: 0.0 for pin in pins}
    for line in _kit_subcircuit(path, cell).splitlines()[1:]:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("M") or words[2] not in gates:
            continue
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            gates[words[2]] += spice_number(params["w"]) * 1e6 * int(params.get("m", "1"))
        except (KeyError, ValueError):
            raise SizingError(f"{path}: cannot read the width in {line.strip()!r}") from None
    missing = [pin for pin, width in gates.items() if not width]
    if missing:
        raise SizingError(f"{path}: no gate on {', '.join(missing)} of {cell}")
    return gates


@dataclass
class Sized:
    output: str
    widths: dict  # um, every device the sizing set
    delays: dict  # path family: worse-edge delay in tau
    cell: object
    error: str = None  # why the sizing stopped


def sizing_plan(output, reset=None, mux=True):
    """(family, builder, groups, options) in the order the paths are sized."""
    if mux:
        plan = [("clock", clock_path, CLOCK_DEVICES, {"output": output, "load_ff": SIZING_LOAD_FF}),
                ("data", data_path, DATA_DEVICES, {}),
                ("hold", hold_path, HOLD_DEVICES, {})]
    else:
        plan = [("clock", clock_path, CLOCK_DEVICES + SLAVE_INVERTER, {"output": output, "load_ff": SIZING_LOAD_FF}),
                ("data", data_path, DATA_DEVICES, {"mux": False})]
    if reset:
        plan.append(("reset", reset_path, RESET_DEVICES, {"output": output, "load_ff": SIZING_LOAD_FF, "reset": reset}))
    return plan


def pin_floors(cell, plan, unit):
    """um of gate on each net with every device that the plan sizes at the least width."""
    sized = {name for _, _, groups, _ in plan for group in expand_groups(cell, groups, unit) for name, _ in group}
    floors = {}
    for device in cell.devices:
        width = LEAST_UM if device.name in sized else _width(device)
        floors[device.gate] = floors.get(device.gate, 0.0) + width
    return floors


def check_floors(cell, plan, unit, limits):
    """A pin whose gate is over its limit with the sized devices at the least width fails."""
    floors = pin_floors(cell, plan, unit)
    for pin, limit in limits.items():
        if floors.get(pin, 0.0) > limit + 1e-9:
            count = sum(device.gate == pin for device in cell.devices)
            raise SizingError(f"{pin} reaches {count} gates, {floors[pin]:.2f} um with each sized device at "
                              f"{LEAST_UM:g} um, more than the {limit:.2f} um limit")
    return floors


def size_cell(cell, unit, bounds, limits, output, reset=None, mux=True):
    """Clock path first, then D to the master at the master's new load, then the hold input,
    and the reset or set path last. Every pin of `limits` holds its limit on every path."""
    widths = {"MN_Q": unit.wn, "MP_Q": unit.wp}  # the drive: the kit's sg13g2_inv_1
    plan = sizing_plan(output, reset, mux)
    check_floors(cell, plan, unit, limits)
    # A device on a limited pin starts at the least width, so that no path loses its
    # share of the pin to the widths a later path has in the schematic.
    sized_names = {name for _, _, groups, _ in plan for group in expand_groups(cell, groups, unit)
                   for name, _ in group}
    for device in cell.devices:
        if device.gate in limits and device.name in sized_names:
            widths[device.name] = LEAST_UM
    sized = with_widths(cell, widths)
    delays = {}
    for family, builder, groups, options in plan:
        found, delays[family] = size_path(sized, builder, groups, unit, bounds, pins=limits, **options)
        widths.update(found)
        sized = with_widths(cell, widths)
    return Sized(output, widths, delays, sized)


def restructured(cell, output):
    """The cell with Q driven from `output` (s or b1)."""
    copy = deepcopy(cell)
    for name in ("MN_Q", "MP_Q"):
        copy.device(name).gate = output
    return copy


def write_widths(path, widths):
    """Set the w= of the named devices in a CDL, keeping every other character."""
    text = Path(path).read_text()
    for name, width in widths.items():
        text, count = re.subn(rf"^({name} .*?\bw=)[0-9.]+u", lambda match: f"{match.group(1)}{width:g}u", text,
                              flags=re.M)
        if count != 1:
            raise SizingError(f"{path}: {name} is not on exactly one line")
    Path(path).write_text(text)


# FORCING WITH THE RESET PIN HELD LOW

RAILS = {"VDD": 1, "VSS": 0}
FORCED_NODES = ("m", "m_n", "s", "s_n", "b1", "Q")
# CLK, clkn and clkp at each step of an edge. clkn moves before clkp, so both transmission
# gates are half open in the middle step.
EDGES = {
    "CLK rising": ((1, 1, 0), (1, 0, 0), (1, 0, 1)),
    "CLK falling": ((0, 0, 1), (0, 1, 1), (0, 1, 0)),
}


@dataclass
class Forced:
    case: str
    levels: dict  # node -> 0 or 1, None where it depends on D, DE or the stored value
    forcing: dict  # node -> reset devices that join it to its rail, None where that varies


def switch_levels(cell, held, levels=None, limit=100):
    """Levels of every net with the nets of `held` at their levels. Nets joined by on devices
    form a group, which takes the level of the held nets it reaches, or keeps its own.
    Returns the levels, each net's group, and the groups that reach both levels (nets, and
    the held nets they reach), which are left unknown."""
    fixed = dict(RAILS, **held)
    levels = dict(levels or {}, **fixed)
    free = {net for device in cell.devices for net in device.diffusion_nets()} - set(fixed)
    for _ in range(limit):
        on = [device for device in cell.devices if levels.get(device.gate) == (1 if device.kind == "n" else 0)]
        group = {net: {net} for net in free}
        for device in on:
            first, second = device.diffusion_nets()
            if first in free and second in free and group[first] is not group[second]:
                merged = group[first] | group[second]
                for net in merged:
                    group[net] = merged
        new = dict(levels)
        fights = []
        for net in free:
            members = group[net]
            reached = {other for device in on for here, other in (device.diffusion_nets(), device.diffusion_nets()[::-1])
                       if here in members and other in fixed}
            values = {fixed[other] for other in reached}
            if len(values) > 1:
                # a group of a passing step, while an inverted input still follows, may reach both
                fights.append((members, reached))
                new[net] = None
            elif values:
                new[net] = values.pop()
            else:
                kept = {levels.get(other) for other in members}
                new[net] = kept.pop() if len(kept) == 1 else None
        if new == levels:
            unique = {frozenset(members): reached for members, reached in fights}
            return levels, group, [(sorted(members), sorted(reached)) for members, reached in unique.items()]
        levels = new
    raise SizingError(f"{cell.name}: the levels do not settle in {limit} steps")


def forcing_table(cell, pin, asserted=0):
    """Node levels and their forcing devices with the reset or set pin held low: with CLK held
    low, held high and at each step of each edge, for every stored value, D and DE where the
    cell has it. Q must stay at `asserted` (0 for a reset, 1 for a set). A forcing gate that fights a conducting transmission gate shows as a group of
    joined nets that reaches both levels with a reset device on it, which fails in every
    step; a group without one is the latches' own clock overlap, which fails only while
    the clock is held. Returns the Forced rows and the overlaps."""
    reset_devices = [device for device in cell.devices if device.gate == pin]
    nodes = tuple(node for node in FORCED_NODES if node in cell.nets())
    enables = (0, 1) if "DE" in cell.ports else (None,)
    seen, overlaps = {}, {}

    def on(device, levels):
        return levels.get(device.gate) == (1 if device.kind == "n" else 0)

    def settle(held, levels, case, where):
        levels, group, fights = switch_levels(cell, held, levels)
        for members, reached in fights:
            forcing = [device.name for device in reset_devices
                       if on(device, levels) and set(device.diffusion_nets()) & set(members)]
            if forcing or "," not in case:
                raise SizingError(f"{cell.name}: {', '.join(members)} joined to both levels through "
                                  f"{', '.join(reached)} with {pin} low, {case}, {where}"
                                  + (f" ({', '.join(forcing)} on)" if forcing else ""))
            overlaps.setdefault((case, tuple(members)), []).append(where)
        if levels.get("Q") != asserted:
            raise SizingError(f"{cell.name}: Q is {levels.get('Q')} with {pin} low, {case}, {where}")
        forcing = {}
        for node in nodes:
            members = group.get(node, {node})
            forcing[node] = tuple(device.name for device in reset_devices if on(device, levels)
                                  and set(device.diffusion_nets()) & members
                                  and set(device.diffusion_nets()) & set(RAILS))
        entry = seen.setdefault(case, Forced(case, {node: levels.get(node) for node in nodes}, forcing))
        for node in nodes:
            if entry.levels[node] != levels.get(node):
                entry.levels[node] = None
            if entry.forcing[node] != forcing[node]:
                entry.forcing[node] = None
        return levels

    for stored in (0, 1):
        keep = {"D": stored, pin: 1}
        if enables != (None,):
            keep["DE"] = 1
        levels, _, _ = switch_levels(cell, dict(keep, CLK=0))
        levels, _, _ = switch_levels(cell, dict(keep, CLK=1), levels)
        low, _, _ = switch_levels(cell, dict(keep, CLK=0), levels)
        high, _, _ = switch_levels(cell, dict(keep, CLK=1), low)
        for start in (low, high):
            if start.get("Q") != stored:
                raise SizingError(f"{cell.name}: Q is {start.get('Q')} after storing {stored}")
        for data in (0, 1):
            for enable in enables:
                where = f"stored {stored}, D {data}" + ("" if enable is None else f", DE {enable}")
                inputs = {"D": data, pin: 0}
                if enable is not None:
                    inputs["DE"] = enable
                for phase, start, edges in ((0, low, ("CLK rising", "CLK falling")),
                                            (1, high, ("CLK falling", "CLK rising"))):
                    levels = settle(dict(inputs, CLK=phase), start, f"CLK {('low', 'high')[phase]}", where)
                    for case in edges:
                        for step in EDGES[case]:
                            held = dict(inputs, CLK=step[0], clkn=step[1], clkp=step[2])
                            levels = settle(held, levels, f"{case}, clkn {step[1]}, clkp {step[2]}", where)
                        final = EDGES[case][-1][0]
                        levels = settle(dict(inputs, CLK=final), levels, f"CLK {('low', 'high')[final]}", where)
    return list(seen.values()), overlaps


# EXTRACTED NETLIST

def read_wiring(path, cell=CELL):
    """capacitance in fF that the extraction hangs on each net (lower case)"""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: not found (run signoff extract signoff/uptide.toml {cell})")
    ports = None
    wiring = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "cC":
            try:
                if len(words) < 4:
                    raise ValueError(line)
                value = spice_number(words[3]) * 1e15
            except ValueError:
                raise SizingError(f"{path}:{number}: cannot read the capacitor {line.strip()!r}")
            for net in words[1:3]:
                wiring[net.lower()] = wiring.get(net.lower(), 0.0) + value
    if ports is None:
        raise SizingError(f"{path}: no .subckt line")
    return ports, wiring


# NGSPICE RUNS

def read_measures(path, names):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: not found")
    values = {}
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("Error") or "simulation interrupted" in stripped.lower():
            raise SizingError(f"{path}: ngspice reports {stripped!r}")
        match = re.match(r"(\w+)\s*=\s*(\S+)", stripped)
        if match and match.group(1).lower() in names and match.group(1).lower() not in values:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SizingError(f"{path}: cannot read {match.group(1)} = {match.group(2)!r}")
    missing = [name for name in names if name not in values]
    if missing:
        raise SizingError(f"{path}: no value for {', '.join(missing)}")
    return values


def prepare_run(folder, kit):
    folder.mkdir(parents=True, exist_ok=True)
    for old in list(folder.glob("*.sp")) + list(folder.glob("*.log")):
        old.unlink()
    # ngspice reads .spiceinit from its working folder: the characteriser's, with the
    # OSDI models and one thread
    (folder / ".spiceinit").write_text(spice.spiceinit())


def run_ngspice(folder, name, deck):
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    with log_path.open("w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SizingError(f"{log_path}: ngspice exited with {result.returncode}")
    return log_path


def ngspice_version():
    try:
        output = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH")
    match = re.search(r"ngspice-\S+", output)
    if not match:
        raise SizingError("cannot read the ngspice version")
    return match.group(0)


def _models(kit):
    """The characteriser's model sections at the typical corner, and the supplies."""
    corner = spice.Corner("typ", "tt", VDD, TEMPERATURE)
    return spice.models(corner).splitlines() + [f"vdd vdd 0 {VDD}", "vss vss 0 0"]


def fanout_deck(fanout, kit, cells):
    half = VDD / 2
    ramp = RAMP_PS
    lines = [f"* sg13g2_inv_1 chain at fanout {fanout}"] + _models(kit) + [
        f".include {cells}",
        f"vin n0 0 pwl(0 0 100p 0 {100 + ramp:.3f}p {VDD} 1100p {VDD} {1100 + ramp:.3f}p 0)",
    ]
    # Stage 3 is measured, and the sense source carries the input charge of stage 4.
    for stage in range(1, 7):
        source = "n3s" if stage == 4 else f"n{stage - 1}"
        lines.append(f"x{stage} n{stage} {source} vdd vss sg13g2_inv_1 m={fanout ** (stage - 1)}")
        if stage == 3:
            lines.append("vsense n3 n3s 0")
    lines += [
        ".control",
        f"tran {STEP_PS}p 2n 0 {STEP_PS}p",
        f"meas tran fall TRIG v(n2) VAL={half} RISE=1 TARG v(n3) VAL={half} FALL=1",
        f"meas tran rise TRIG v(n2) VAL={half} FALL=1 TARG v(n3) VAL={half} RISE=1",
        "meas tran charge_fall INTEG i(vsense) FROM=0 TO=1n",
        "meas tran charge_rise INTEG i(vsense) FROM=1n TO=2n",
        "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _pwl(edges, start_level):
    points = [(0.0, start_level)]
    level = start_level
    for start in edges:
        points.append((start * 1000, level))
        level = VDD - level
        points.append((start * 1000 + RAMP_PS, level))
    return "pwl(" + " ".join(f"{time:.3f}p {value}" for time, value in points) + ")"


def timed_nodes(output="s", mux=True):
    """(measure name, node, edge, bench time) for every crossing the clock bench reports"""
    flip = {"rise": "fall", "fall": "rise"}
    items = []
    for family in ("clock", "data"):
        for edge in ("rise", "fall"):
            if family == "clock":
                start, stages = clock_path(edge, output=output)
                start_edge = "rise"
            else:
                start, stages = data_path(edge, mux=mux)
                start_edge = edge if mux else flip[edge]
            nodes = [(start, start_edge)] + [(stage.node, stage.edge) for stage in stages]
            # clkp is timed on both edges, also where the slave gate opens on clkn
            if family == "clock" and ("clkp", "rise") not in nodes:
                nodes.insert(2, ("clkp", "rise"))
            moved = edge if family == "clock" else start_edge
            for node, node_edge in nodes:
                items.append((f"{family}_{edge}_{node.lower()}", node, node_edge, EDGE_START[family, moved]))
    return items


def clock_deck(kit, netlist, ports, cell=CELL, held=(), output="s", mux=True):
    """held: asynchronous pins with the level that releases them, "high" or "low"."""
    wanted = {"CLK": "clk", "D": "d", **({"DE": "de"} if mux else {}), "Q": "q", "VDD": "vdd", "VSS": "vss"}
    wanted.update({pin.upper(): "vdd" if level == "high" else "vss" for pin, level in held})
    if sorted(port.upper() for port in ports) != sorted(wanted):
        raise SizingError(f"{netlist}: ports {' '.join(ports)} are not {' '.join(wanted)}")
    clock_edges = sorted(CLOCK_RISES + CLOCK_FALLS)
    lines = [f"* {cell} CLK to Q at {LOAD_FF:g} fF and D to m"] + _models(kit) + [
        f".include {netlist}",
        f"vclk clk 0 {_pwl(clock_edges, 0.0)}",
        f"vd d 0 {_pwl((DATA_RISE, DATA_FALL), 0.0)}",
    ] + ([f"vde de 0 {VDD}"] if mux else []) + [
        f"xdut {' '.join(wanted[port.upper()] for port in ports)} {cell}",
        f"cload q 0 {LOAD_FF:g}f",
        ".control",
        f"tran {STEP_PS}p {BENCH_END:g}n 0 {STEP_PS}p",
    ]
    for name, node, edge, start in timed_nodes(output, mux):
        probe = f"v({node.lower()})" if node in ports else f"v(xdut.{node})"
        lines.append(f"meas tran {name} WHEN {probe}={VDD / 2} TD={start:g}n {edge.upper()}=1")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# STUDY

@dataclass
class Study:
    unit: Unit
    fanout_delays: dict
    fo4_ps: float
    paths: dict  # (family, edge) -> rows
    wired: dict  # (family, edge) -> rows with extracted wiring
    crossings: dict  # measure name -> time in ps, None without an extracted netlist
    version: str
    hashes: dict
    sized: dict  # output structure -> Sized, by logical effort
    chosen: Sized  # the committed schematic in the same model
    limits: dict  # um of gate on CLK, D and the reset pin of the kit flop
    bounds: dict  # um, the widest width of each device
    name: str = CELL
    kit_flop: str = None
    reset: str = None  # the active-low reset pin
    netlist: Path = None
    drawn: bool = True
    forcing: list = None  # Forced, with the reset pin held low
    asserted: int = 0  # Q with the pin low: 0 for a reset, 1 for a set
    mux: bool = True  # an input mux feeds the master


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def load_cell(name, folder=CELLS, cdl=None):
    """The table row and the schematic of a cell, from its CDL in `folder` or from `cdl`."""
    try:
        row = table.row(name)
    except table.CellTableError as error:
        raise SizingError(str(error)) from None
    path = Path(cdl) if cdl else Path(folder) / f"{name}.cdl"
    cell = read_cdl(path)
    if cell.name != name:
        raise SizingError(f"{path}: holds the subcircuit {cell.name}, not {name}")
    return row, cell, path


def reset_pin(row):
    """The active-low reset or set pin of a cell, or None. A set is sized only in a cell
    without mux, whose latch nodes have the polarity that puts its forcing gates where a
    reset cell with mux has them."""
    if row.preset and row.clear:
        raise SizingError(f"{row.name}: no sizing for both a reset and a set pin")
    if row.preset:
        if row.preset.sense != "low":
            raise SizingError(f"{row.name}: no sizing for a set pin that is active high ({row.preset.pin})")
        if row.next_state != "D":
            raise SizingError(f"{row.name}: no sizing for a set pin ({row.preset.pin}) in a cell with an input "
                              "mux, whose forcing gates differ")
        return row.preset.pin
    if row.clear and row.clear.sense != "low":
        raise SizingError(f"{row.name}: no sizing for a reset pin that is active high ({row.clear.pin})")
    return row.clear.pin if row.clear else None


def run_study(name=CELL, netlist=None, folder=RUN, cdl=None):
    row, cell, cdl = load_cell(name, cdl=cdl)
    reset = reset_pin(row)
    asserted = 1 if row.preset else 0
    mux = has_mux(cell)
    output = output_of(cell)
    netlist = Path(netlist) if netlist else EXTRACTIONS / f"{name}.spice"
    kit = kit_root()
    cells = stdcell_dir() / "spice" / "sg13g2_stdcell.spice"
    wn, wp = kit_inverter(cells)
    extracted = netlist.is_file()
    if extracted:
        ports, wiring = read_wiring(netlist, name)
    version = ngspice_version()
    prepare_run(folder, kit)

    # delay unit
    delays = {}
    charge = None
    for fanout in FANOUTS:
        log = run_ngspice(folder, f"fanout{fanout}", fanout_deck(fanout, kit, cells))
        values = read_measures(log, ["rise", "fall", "charge_rise", "charge_fall"])
        delays[fanout] = (values["rise"] * 1e12, values["fall"] * 1e12)
        if fanout == FO4:
            charge = (abs(values["charge_rise"]) + abs(values["charge_fall"])) / 2
    tau, p_inv = fit_inverter(delays)
    c_inv_ff = charge / VDD / FO4 ** 3 * 1e15
    unit = Unit(wn, wp, p_inv, c_inv_ff, tau)

    # ngspice on the extracted cell, with the reset pin released
    crossings = None
    if extracted:
        held = ((reset, "high"),) if reset else ()
        log = run_ngspice(folder, "clock", clock_deck(kit, netlist, ports, name, held, output, mux))
        names = [measure for measure, *_ in timed_nodes(output, mux)]
        crossings = {measure: value * 1e12 for measure, value in read_measures(log, names).items()}

    paths, wired = {}, {}
    for family, builder in (("clock", clock_path), ("data", data_path)):
        for edge in ("rise", "fall"):
            start, stages = builder(edge, output=output) if family == "clock" else builder(edge, mux=mux)
            paths[family, edge] = evaluate(cell, start, stages, unit)
            if extracted:
                wired[family, edge] = evaluate(cell, start, stages, unit, wiring)
    if reset:
        for phase in reset_path.cases:
            paths["reset", phase] = evaluate(cell, *reset_path(phase, output=output, reset=reset), unit)
    hashes = {cdl: _digest(cdl)}
    if extracted:
        hashes[netlist] = _digest(netlist)

    # sizing by logical effort, for both output structures
    kit_cdl = stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl"
    flop = kit_flop(kit_cdl, row.kit, row.clock)
    # a set pin is held to the kit flop's RESET_B, the kit's one asynchronous pin of the drive
    kit_pins = {pin: "RESET_B" if pin == "SET_B" else pin for pin in (row.clock, "D") + ((reset,) if reset else ())}
    kit_gates = kit_pin_gates(kit_cdl, tuple(kit_pins.values()), flop)
    limits = {pin: kit_gates[kit_pin] for pin, kit_pin in kit_pins.items()}
    geometry = RowGeometry(kit_rules())
    rows = {"n": (geometry.n_limit - geometry.n_base) / 1000, "p": (geometry.p_base - geometry.p_limit) / 1000}
    bounds = {device.name: rows[device.kind] for device in cell.devices}
    drawn = name in table.drawn()
    if drawn:
        bounds.update(getattr(recipe(name), "WIDEST", {}))
    sized = {}
    for structure in OUTPUTS if mux else PLAIN_OUTPUTS:
        try:
            sized[structure] = size_cell(restructured(cell, structure), unit, bounds, limits, structure, reset, mux)
        except (SizingError, NetlistError) as error:
            if not reset:
                raise
            sized[structure] = Sized(structure, {}, {}, None, str(error))
    chosen = Sized(output, {}, {family: path_delay(cell, builder, unit, **options)
                                for family, builder, _, options in sizing_plan(output, reset, mux)}, cell)
    forcing = forcing_table(cell, reset, asserted) if reset else None
    return Study(unit, delays, sum(delays[FO4]) / 2, paths, wired, crossings, version, hashes, sized, chosen,
                 limits, bounds, name, flop, reset, netlist, drawn, forcing, asserted, mux)


def simulated(study, family, edge):
    """per-stage and whole-path ngspice delays in ps"""
    if family == "clock":
        start, stages = clock_path(edge, output=study.chosen.output)
    else:
        start, stages = data_path(edge, mux=study.mux)
    times = {node: study.crossings[f"{family}_{edge}_{node.lower()}"] for node in
             [start] + [stage.node for stage in stages]}
    steps = []
    previous = start
    for stage in stages:
        steps.append(times[stage.node] - times[previous])
        previous = stage.node
    return steps, times[stages[-1].node] - times[start]


# DOCUMENT

def _relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def _number(value, digits=2):
    return "" if math.isnan(value) else f"{value:.{digits}f}"


def _signed(error):
    return f"{error * 100:+.0f}%"


def _stage_table(rows, steps, tau):
    body = []
    for row, step in zip(rows, steps or [None] * len(rows)):
        stage = row.stage
        body.append([stage.label, f"{stage.node} {stage.edge}", _number(row.resistance),
                     _number(row.c_in) if row.c_in else "pass", _number(row.load),
                     _number(row.g), _number(row.h), _number(row.f), _number(row.p), _number(row.d)]
                    + ([_number(step / tau)] if steps else []))
    return _table(["stage", "node", "R", "C_in (um)", "C_load (um)", "g", "h", "f", "p", "d (tau)"]
                  + (["ngspice (tau)"] if steps else []), body)


def render(study, command=COMMAND):
    if study.crossings is None:
        raise SizingError(f"{study.netlist}: not found (run signoff extract signoff/uptide.toml {study.name})")
    unit = study.unit
    tau = unit.tau_ps
    load_um = LOAD_FF / unit.ff_per_um
    lines = [
        f"<!-- Generated by `{command}`. Do not edit by hand. -->",
        "",
        f"# Sizing of {study.name}",
        "",
        f"We check the sizing of {study.name} by logical effort, from the device widths of its schematic netlist. "
        "We count each stage of the clock and data paths in units of tau, the delay unit of the kit's "
        "sg13g2_inv_1, and compare the predicted CLK to Q delay with ngspice on the extracted netlist. "
        f"Every figure in this note comes from one run of `{command}`, described under Runs.",
        "",
        "## Delay unit",
        "",
        f"We simulate chains of sg13g2_inv_1 in which each stage drives {FANOUTS[0]} to {FANOUTS[-1]} "
        "copies of itself (a device multiplier that grows by the fanout h at every stage). The third stage "
        "is measured, so its input edge comes from a stage of the same fanout and its load switches like a "
        "real one. Its delay is the mean of the rising and falling 50% delays. A straight line "
        "d = tau (h + p_inv) through the points gives tau as the slope and p_inv as the intercept over the slope.",
        "",
    ]
    body = []
    for fanout in sorted(study.fanout_delays):
        rise, fall = study.fanout_delays[fanout]
        body.append([str(fanout), f"{rise:.1f}", f"{fall:.1f}", f"{(rise + fall) / 2:.1f}",
                     f"{tau * (fanout + unit.p_inv):.1f}"])
    lines += _table(["fanout h", "rise (ps)", "fall (ps)", "mean (ps)", "line (ps)"], body)
    lines += [
        "",
        "The input capacitance of the inverter is the charge drawn by the stage after the measured one, "
        "over the swing, in the fanout-of-4 run. It therefore includes the Miller charge of a switching load, "
        "as the fit does.",
        "",
    ]
    lines += _table(["figure", "value"], [
        ["tau", f"{tau:.2f} ps"],
        ["p_inv", f"{unit.p_inv:.2f}"],
        ["fanout-of-4 delay", f"{study.fo4_ps:.1f} ps ({study.fo4_ps / tau:.2f} tau)"],
        ["input capacitance of sg13g2_inv_1", f"{unit.c_inv_ff:.2f} fF ({unit.ff_per_um:.2f} fF per um of gate)"],
        [f"{LOAD_FF:g} fF load", f"{load_um:.2f} um of gate ({LOAD_FF / unit.c_inv_ff:.2f} inverters)"],
    ])
    lines += [
        "",
        "## Stage model",
        "",
        f"- A device of width W counts {unit.wn:.2f}/W units of resistance (N) or {unit.wp:.2f}/W (P), "
        "so the kit inverter is one unit in both directions.",
        "- Capacitance is counted in um of gate. A source or drain counts p_inv per um, which gives "
        "the kit inverter a parasitic delay of exactly p_inv.",
        "- A transmission gate conducts through its strong device only, the N device for a falling node "
        "and the P device for a rising one.",
        "- A stage's delay is its series resistance times the capacitance behind it. An inverter that drives "
        "an on pass gate also charges the node beyond the gate, and the row of the gate carries only the "
        "gate's own resistance.",
        "- The slave gate is fed by the master's forward inverter, whose node m_n holds its level, so only that "
        "inverter's resistance is added to the gate's.",
        "- The slave gate opens on the clock of its strong device. A falling s (Q rising) waits for clkp, "
        "while a rising s (Q falling) starts with clkn. The clkp stage is therefore off the path of the "
        "falling edge, but its gates still load clkn.",
        f"- With C_inv = {unit.c_ref:.2f} um, g = R C_in / C_inv, h = C_load / C_in, f = g h, "
        "p = R C_own p_inv / C_inv and d = f + p. Diffusion of other gates on the node is load, not parasitic.",
        "",
        "R is in units of the kit inverter's resistance, capacitance in um of gate. A pass gate row carries data "
        "through its channel, so it has no input capacitance and no g. The ngspice column is the delay between "
        "the 50% crossings of the row's node and of the node before it.",
        "",
        "## Sizing by logical effort",
        "",
        f"Each path is sized on its own, in the stage model above, from the load and the pin it starts at. Q is "
        f"the drive's output stage, the kit's sg13g2_inv_1 ({unit.wn:.2f} um N, {unit.wp:.2f} um P), with "
        f"{SIZING_LOAD_FF:g} fF on it. The CLK to Q path is sized first, with at most "
        f"{study.limits['CLK']:.2f} um of gate on CLK, the gate of the kit's {study.kit_flop} CLK pin. D to the master "
        f"follows at the master's new load, with at most {study.limits['D']:.2f} um on D, and then the hold input "
        "from b1. A path takes the widths with the least delay of its worse edge, on a grid of "
        f"{GRID_UM:g} um from {LEAST_UM:g} um up to what one finger of the row holds "
        f"({study.bounds['MN_D']:.2f} um N, {study.bounds['MP_D']:.2f} um P) and what the channel routes. "
        "In this model that is equal stage effort wherever no bound holds. The clock inverters keep the kit "
        "inverter's P to N ratio, because the path uses only one edge of each.",
        "",
    ]
    widest = {name: width for name, width in study.bounds.items() if width < study.bounds["MN_D"] - 1e-9
              or (name.startswith("MP_") and width < study.bounds["MP_D"] - 1e-9)}
    if widest:
        lines += ["The channel routes no wider " + ", ".join(f"{name} than {width:g} um" for name, width in
                                                             sorted(widest.items())) + ".", ""]
    names = sorted({name for sized in study.sized.values() for name in sized.widths},
                   key=lambda name: [device.name for device in study.chosen.cell.devices].index(name))
    header = ["device"] + [f"Q from {output}, sized" for output in OUTPUTS] + ["committed (Q from "
                                                                              f"{study.chosen.output})"]
    lines += _table(header, [[name] + [f"{study.sized[output].widths[name]:.2f}" for output in OUTPUTS]
                             + [f"{_width(study.chosen.cell.device(name)):.2f}"] for name in names])
    lines += ["", "Widths in um. The worse edge of each path, in the same model:", ""]
    rows = []
    for family, title in (("clock", "CLK to Q"), ("data", "D to the master"), ("hold", "b1 to the master")):
        rows.append([title] + [f"{study.sized[output].delays[family] * tau:.0f} ps" for output in OUTPUTS]
                    + [f"{study.chosen.delays[family] * tau:.0f} ps"])
    lines += _table(["path"] + header[1:], rows)
    lines += [
        "",
        "The one-stage output saves two inverters between s and Q, so it is the faster at its own sizing, "
        "and the committed schematic takes it. Its widths were then set on the extracted cell beside the kit "
        "flop (doc/output_stage.md). There the CLK pin is held to the kit flop's pin as the characteriser "
        "measures both, which the result above exceeds with the kit pin's gate, so the committed clkn "
        "inverter is smaller. b1 stays at the least width until the reset cells, whose short pulse it "
        "carries, are sized.",
        "",
        "## CLK to Q",
        "",
        f"The clock bench drives CLK with a straight ramp of {SLEW_PS:g} ps from 20% to 80% and loads Q with "
        f"{LOAD_FF:g} fF. DE is high, and D is set while CLK is low so that Q rises on one rising edge and falls "
        "on the next.",
        "",
    ]
    for edge, title in (("rise", "Q rising"), ("fall", "Q falling")):
        rows = study.paths["clock", edge]
        steps, total = simulated(study, "clock", edge)
        count, effort, parasitic, delay, best = path_summary(rows)
        lines += [f"### {title}", ""]
        lines += _stage_table(rows, steps, tau)
        lines += [
            "",
            f"The path has {count} stages, an effort F of {effort:.1f} and a parasitic delay P of "
            f"{parasitic:.2f}. Its delay is {delay:.2f} tau ({delay * tau:.0f} ps) against "
            f"{total / tau:.2f} tau ({total:.0f} ps) in ngspice. With the same stage count the best stage "
            f"effort would be {effort ** (1 / count):.2f} and the delay {best:.2f} tau.",
            "",
        ]
    fall_times = {node: study.crossings[f"clock_fall_{node}"] for node in ("clkn", "clkp", "s")}
    lines += [
        f"On the falling edge, s crosses {fall_times['s'] - fall_times['clkn']:.0f} ps after clkn and "
        f"{fall_times['s'] - fall_times['clkp']:.0f} ps after clkp in ngspice.",
        "",
        "## D to the master",
        "",
        "With DE high the mux passes dn, and with CLK low the master gate passes dm, so the path from D to "
        "the master node m is two inverters, each followed by an on transmission gate. The ngspice figures "
        f"come from the same bench, where D moves {(DATA_RISE - CLOCK_FALLS[0]) * 1000:.0f} ps after CLK "
        "has started to fall.",
        "",
    ]
    for edge, title in (("rise", "m rising (D rising)"), ("fall", "m falling (D falling)")):
        rows = study.paths["data", edge]
        steps, total = simulated(study, "data", edge)
        delay = sum(row.d for row in rows)
        lines += [f"### {title}", ""]
        lines += _stage_table(rows, steps, tau)
        lines += ["", f"The path delay is {delay:.2f} tau ({delay * tau:.0f} ps) against "
                  f"{total / tau:.2f} tau ({total:.0f} ps) in ngspice.", ""]
    lines += [
        "## Check against ngspice",
        "",
        f"The predicted CLK to Q delay must lie within {LIMIT * 100:.0f}% of the ngspice figure. The last "
        "column repeats the prediction with the wiring capacitance of the extracted netlist added to each "
        "node, which the schematic sizes leave out.",
        "",
    ]
    body, verdicts, errors, wired_errors = [], [], [], []
    for edge, title in (("rise", "Q rising"), ("fall", "Q falling")):
        predicted = sum(row.d for row in study.paths["clock", edge]) * tau
        with_wiring = sum(row.d for row in study.wired["clock", edge]) * tau
        _, total = simulated(study, "clock", edge)
        error, inside = compare(predicted, total)
        wired_error, _ = compare(with_wiring, total)
        verdicts.append(inside)
        errors.append(_signed(error))
        wired_errors.append(_signed(wired_error))
        body.append([title, f"{predicted:.0f}", f"{total:.0f}", _signed(error), "yes" if inside else "no",
                     f"{with_wiring:.0f} ({_signed(wired_error)})"])
    lines += _table(["edge", "predicted (ps)", "ngspice (ps)", "error", f"within {LIMIT * 100:.0f}%",
                     "with wiring (ps)"], body)
    lines += [""]
    verdict = "Both edges are within the limit." if all(verdicts) else \
        "At least one edge is outside the limit, and the sizing must be revisited before the cell is characterised."
    lines += [f"{verdict} The schematic sizes carry no wiring. With the extracted wiring added, the error moves "
              f"from {errors[0]} and {errors[1]} to {wired_errors[0]} and {wired_errors[1]}.", ""]
    lines += [
        "## Runs",
        "",
        f"- Command `{command}`, with {study.version}, one thread and a maximum time step of {STEP_PS:g} ps.",
        f"- Corner tt, {VDD:.2f} V, {TEMPERATURE} C, with the model sections and OSDI models that the "
        f"characteriser loads (cornerMOSlv.lib section {PROCESS}).",
        "- sg13g2_inv_1 from the kit's sg13g2_stdcell SPICE netlist "
        f"({unit.wn:.2f} um N, {unit.wp:.2f} um P).",
    ]
    for path, digest in study.hashes.items():
        lines.append(f"- {_relative(path)}, SHA-256 {digest}.")
    lines += [f"- Decks and logs in {_relative(RUN)}.", ""]
    return "\n".join(lines), all(verdicts)


# The NAND2 gates of a reset cell: node, data input, N devices of the fall, P devices of the
# rise from the data input and from the reset pin
NANDS = (
    ("master forward NAND", "m_n", "m", ("MN_MN", "MN_MNR"), ("MP_MN",), ("MP_MNR",)),
    ("slave keeper NAND", "s", "s_n", ("MN_SFD", "MN_SFR", "MN_SFC"), ("MP_SFD", "MP_SFC"), ("MP_SFR",)),
    ("b1 NAND", "b1", "s_n", ("MN_B1", "MN_B1R"), ("MP_B1",), ("MP_B1R",)),
)


def nand_efforts(cell, unit, node, data, pin, fall, rise_data, rise_reset):
    """Input width and logical effort of each input of a NAND2, for its falling and rising output."""
    def devices(names):
        return [device for name in names for device in fingers(cell, name)]

    def resistance(names, rail):
        found = network_resistance(devices(names), node, rail,
                                   lambda device: (unit.wn if device.kind == "n" else unit.wp) / _width(device))
        if found is None:
            raise SizingError(f"{cell.name}: {', '.join(names)} do not join {node} to {rail}")
        return found

    r_fall = resistance(fall, "VSS")
    efforts = {}
    for net, rise in ((data, rise_data), (pin, rise_reset)):
        gated = [device for device in devices(fall + rise_data + rise_reset) if device.gate == net]
        c_in = sum(_width(device) for device in gated)
        r_rise = resistance(rise, "VDD")
        efforts[net] = (c_in, r_fall * c_in / unit.c_ref, r_rise * c_in / unit.c_ref)
    return efforts


def _level(value):
    return "input" if value is None else str(value)


def _family_title(family, case, reset):
    return {("clock", "rise"): "CLK to Q, Q rising", ("clock", "fall"): "CLK to Q, Q falling",
            ("data", "rise"): "D to the master, m rising", ("data", "fall"): "D to the master, m falling",
            ("reset", "low"): f"{reset} to Q, CLK low", ("reset", "high"): f"{reset} to Q, CLK high"}[family, case]


def render_reset(study, command):
    """The section of a cell with an active-low reset. Returns the text and whether every
    check ran and passed."""
    unit = study.unit
    tau = unit.tau_ps
    pin = study.reset
    cell = study.chosen.cell
    rows_of = study.forcing[0]
    overlaps = study.forcing[1]
    nands = [entry for entry in NANDS if any(fingers(cell, name) for name in entry[5])]
    described = {"m_n": "the master forward gate (m_n)",
                 "s": f"the slave keeper (s, clocked, with an unclocked P device from {pin})",
                 "b1": "b1"}
    b1_nand = any(entry[1] == "b1" for entry in nands)
    lines = [
        f"<!-- Generated by `{command}`. Do not edit by hand. -->",
        "",
        f"# Sizing of {study.name}",
        "",
        f"{study.name} is an enable flop with an active-low {pin}, built as the one above. NAND2 gates with {pin} take the "
        "place of inverters in " + " and ".join(described[entry[1]] for entry in nands) + "."
        + ("" if b1_nand else " b1 stays an inverter from s_n.")
        + f" Q is one inverter from s. The stage model is the one above, with a network "
        "of on devices counted by its resistance between the node and the rail, so parallel stacks of fingers "
        f"and series devices add as resistors do. tau is {tau:.2f} ps and p_inv {unit.p_inv:.2f} in this run. "
        f"Every figure in this section comes from one run of `{command}`, described under its Runs.",
        "",
        f"## Forcing with {pin} low",
        "",
        f"A switch-level evaluation of the schematic holds {pin} low from every stored value, with D and DE at "
        "each level, and steps CLK through both edges. clkn moves before clkp, so each edge has a middle step in "
        "which both transmission gates are half open. An entry gives the node's level and the reset devices that "
        "join it to its rail, and \"input\" marks a level that follows D, DE or the stored value.",
        "",
    ]
    body = []
    for entry in rows_of:
        cells = []
        for node in FORCED_NODES:
            text = _level(entry.levels[node])
            if entry.forcing[node]:
                text += f" ({', '.join(entry.forcing[node])})"
            cells.append(text)
        body.append([entry.case] + cells)
    lines += _table(["CLK"] + list(FORCED_NODES), body)
    lines += [
        "",
        "While CLK is low the keeper's unclocked P device holds s at 1 and the slave gate is shut, so the master "
        "NAND's m_n = 1 meets no other driver. While CLK is high the slave gate joins m_n and s, and both the "
        "master NAND and the keeper's reset device pull that pair to 1, while the keeper's N stack is cut by its "
        f"own {pin} device. In the middle step of each edge the pair is joined by the half-open gate and still "
        "driven to 1 from both sides. No group of joined nets with a reset device on it reaches both levels in "
        "any step, so no forcing gate fights a conducting transmission gate. "
        + ("The b1 NAND drives the hold input of the mux to 1. " if b1_nand else
           "b1 follows s through s_n, so the hold input of the mux is 1 two gates after s. ")
        + "While CLK is high the master's clocked feedback from m_n = 1 sets m to 0, so the master holds the "
        "reset value when the pin is released.",
        "",
    ]
    if overlaps:
        groups = sorted({members for _, members in overlaps})
        inputs = sorted({where.split(", ", 1)[1] for wheres in overlaps.values() for where in wheres})
        lines += [
            "One group without a reset device reaches both levels, the latches' own clock overlap: "
            + "; ".join(f"{', '.join(members)} at {case}" for case, members in sorted(overlaps))
            + f" ({' and '.join(inputs)}). There the master gate opens on clkn while the master feedback, "
            "driven from the forced m_n = 1, is still on through clkp, and the restoring inverter drives D = 1 "
            "into m against it. The same overlap occurs at any falling edge where D differs from the stored "
            f"value, with or without {pin}, and it ends when clkp falls. "
            + ", ".join(groups[0]) + " take the level of D once it ends.",
            "",
        ]

    lines += [
        "## Paths of the schematic",
        "",
        f"Each path is evaluated at the widths of the schematic, with {LOAD_FF:g} fF on Q. {pin} to Q is timed "
        f"from {pin} falling to Q falling. With CLK low the keeper's reset device alone pulls s up. With CLK high "
        "the path runs through the master NAND, whose m_n also charges s through the open slave gate, and then "
        "the gate itself. The keeper's reset device pulls s up in that phase too, which the path leaves out, so "
        "its figure is an upper bound.",
        "",
    ]
    for (family, case), rows in study.paths.items():
        steps = None
        if study.crossings is not None and family in ("clock", "data"):
            steps, _ = simulated(study, family, case)
        delay = sum(row.d for row in rows)
        lines += [f"### {_family_title(family, case, pin)}", ""]
        lines += _stage_table(rows, steps, tau)
        lines += ["", f"The path delay is {delay:.2f} tau ({delay * tau:.0f} ps).", ""]
    reset_delays = {phase: sum(row.d for row in study.paths["reset", phase]) for phase in reset_path.cases}
    phase, slowest = worst(reset_delays)
    lines += [f"{pin} to Q is slowest with CLK {phase}, {slowest:.2f} tau ({slowest * tau:.0f} ps).", ""]

    lines += [
        "## Asymmetric NAND gates",
        "",
        "A NAND2 on a data path favours its data input: the data device is sized for a logical effort close to an "
        f"inverter's, and the {pin} device in series with it is the larger, so it adds little resistance and "
        "loads only the reset pin. A NAND in a feedback loop is a keeper and stays small. The table gives the "
        "logical effort of each input at the schematic's widths, for a falling and a rising output (an inverter "
        "has 1 for both).",
        "",
    ]
    body = []
    master = None
    for label, node, data, fall, rise_data, rise_reset in nands:
        efforts = nand_efforts(cell, unit, node, data, pin, fall, rise_data, rise_reset)
        for net, (c_in, g_fall, g_rise) in efforts.items():
            body.append([label, net, f"{c_in:.2f}", _number(g_fall), _number(g_rise)])
        if node == "m_n":
            master = efforts[data]
    lines += _table(["gate", "input", "C_in (um)", "g, output falling", "g, output rising"], body)
    lines += [""]
    if master:
        data_n = sum(_width(device) for device in fingers(cell, "MN_MN"))
        reset_n = sum(_width(device) for device in fingers(cell, MASTER_RESET[0]))
        others = [entry[0] for entry in nands if entry[1] != "m_n"]
        lines += [
            "The master NAND sits on the CLK to Q path, where m_n falls through its N side for a rising Q. With "
            f"{data_n:.2f} um of m over {reset_n:.2f} um of {pin} in the schematic, the m input has a logical effort "
            f"of {master[1]:.2f} for a falling m_n and {master[2]:.2f} for a rising one. The "
            + " and the ".join(others) + (" carry" if len(others) > 1 else " carries") + " no CLK to Q edge.",
            "",
        ]
        finger = study.bounds.get(fingers(cell, MASTER_RESET[0])[0].name, 0.0)
        if reset_n <= data_n + 1e-9 and reset_n >= finger - 1e-9:
            lines += [f"The {pin} device is no wider than the m device, since each holds the {finger:.2f} um of one "
                      "finger of the row. It can be the larger only when it is folded into fingers, and its gate "
                      f"then counts against the {pin} limit below.", ""]

    # sizing
    gates = {net: gate_width(cell, net) for net in study.limits}
    floors = pin_floors(cell, sizing_plan(study.chosen.output, pin), unit)
    lines += [
        "## Sizing by logical effort",
        "",
        f"The sizing is that of the enable flop above, with the {pin} to Q path sized last, at {SIZING_LOAD_FF:g} fF "
        f"on Q. Each pin's gate is held to that of the same pin of the kit's {study.kit_flop} on every path, and "
        "the devices of a limited pin start at the least width, so the path sized first does not take a later "
        "path's share. Fingers of one device keep equal widths.",
        "",
    ]
    titles = (("clock", "CLK to Q"), ("data", "D to the master"), ("hold", "b1 to the master"),
              ("reset", f"{pin} to Q"))
    lines += sized_tables(study, gates, floors, titles, OUTPUTS, study.limits.items())
    stopped = {output: sized.error for output, sized in study.sized.items() if sized.error}

    # check
    lines += ["## Check against ngspice", ""]
    inside = not stopped
    if study.crossings is None:
        inside = False
        lines += [f"There is no extracted netlist ({_relative(study.netlist)}), so the CLK to Q check against "
                  "ngspice has not run, and the command ends with a failure.", ""]
    else:
        lines += [f"The clock bench above runs on the extracted cell with {pin} tied high, and the ngspice columns "
                  f"of the CLK to Q and D tables come from it. The predicted CLK to Q delay at {LOAD_FF:g} fF must "
                  f"lie within {LIMIT * 100:.0f}% of ngspice. The {pin} to Q paths have no ngspice figure yet.", ""]
        check, within = clock_check(study, tau)
        lines += check
        inside = inside and within
    lines += runs_list(study, command)
    return "\n".join(lines), inside


# The NAND2 gates of a set cell without mux, as NANDS
SET_NANDS = (
    ("master forward NAND", "m_n", "m", ("MN_MN", "MN_MNS"), ("MP_MN",), ("MP_MNS",)),
    ("slave keeper NAND", "s", "s_n", ("MN_SFD", "MN_SFS", "MN_SFC"), ("MP_SFD", "MP_SFC"), ("MP_SFS",)),
)


def _set_title(family, case, pin):
    return {("clock", "rise"): "CLK to Q, Q rising", ("clock", "fall"): "CLK to Q, Q falling",
            ("data", "rise"): "D to the master, m rising (D falling)",
            ("data", "fall"): "D to the master, m falling (D rising)",
            ("reset", "low"): f"{pin} to Q, CLK low", ("reset", "high"): f"{pin} to Q, CLK high"}[family, case]


def render_set(study, command):
    """The section of a cell without mux with an active-low set. Returns the text and whether
    every check ran and passed."""
    unit = study.unit
    tau = unit.tau_ps
    pin = study.reset
    cell = study.chosen.cell
    rows_of, overlaps = study.forcing
    nodes = [node for node in FORCED_NODES if node in rows_of[0].levels]
    keeper = f"MP_SF{_suffix(pin)}"
    lines = [
        f"<!-- Generated by `{command}`. Do not edit by hand. -->",
        "",
        f"# Sizing of {study.name}",
        "",
        f"{study.name} is a D flop with an active-low {pin} and no mux. The input inverter on D drives the master "
        "gate, so the latch nodes have the opposite polarity to the enable cells (m = 0, m_n = 1, s = 1 and "
        "s_n = 0 for a stored 1), and Q is one inverter from s_n. NAND2 gates with "
        f"{pin} take the place of inverters in the master forward gate (m_n, with m next to the output and {pin} "
        f"at the rail) and the slave keeper (s, clocked, with the unclocked P device {keeper}). The stage model is "
        "that of uptide_dfe_1, with a network of on devices counted by its resistance between the node and the "
        f"rail, as for uptide_dfre_1. tau is {tau:.2f} ps and p_inv {unit.p_inv:.2f} in this run. Every figure "
        f"in this section comes from one run of `{command}`, described under its Runs.",
        "",
        f"## Forcing with {pin} low",
        "",
        f"A switch-level evaluation of the schematic holds {pin} low from every stored value, with D at each "
        "level, and steps CLK through both edges. clkn moves before clkp, so each edge has a middle step in which "
        "both transmission gates are half open. An entry gives the node's level and the set devices that join "
        "it to its rail, and \"input\" marks a level that follows D or the stored value.",
        "",
    ]
    body = []
    for entry in rows_of:
        cells = []
        for node in nodes:
            text = _level(entry.levels[node])
            if entry.forcing[node]:
                text += f" ({', '.join(entry.forcing[node])})"
            cells.append(text)
        body.append([entry.case] + cells)
    lines += _table(["CLK"] + nodes, body)
    lines += [
        "",
        f"While CLK is low the keeper's unclocked P device holds s at 1 and the slave gate is shut, so the master "
        "NAND's m_n = 1 meets no other driver. While CLK is high the slave gate joins m_n and s, and both the "
        f"master NAND and {keeper} pull that pair to 1, while the keeper's N stack is cut by its own {pin} "
        "device. In the middle step of each edge the pair is joined by the half-open gate and still driven to 1 "
        "from both sides. No group of joined nets with a set device on it reaches both levels in any step, so no "
        "forcing gate fights a conducting transmission gate, and Q stays at 1 in every step of both edges. "
        "Because m_n is forced in both phases, the slave gate has no old master value to pass onto s at a rising "
        "edge, which is the glitch of the enable cells with set in design review R10. While CLK is high the "
        "master's clocked feedback from m_n = 1 sets m to 0, so the master holds the set value when the pin is "
        "released.",
        "",
    ]
    if overlaps:
        inputs = sorted({where.split(", ", 1)[1] for wheres in overlaps.values() for where in wheres})
        lines += [
            "One group without a set device reaches both levels, the latches' own clock overlap: "
            + "; ".join(f"{', '.join(members)} at {case}" for case, members in sorted(overlaps))
            + f" ({' and '.join(inputs)}). There the master gate opens on clkn while the master feedback, "
            "driven from the forced m_n = 1, is still on through clkp, and the input inverter drives dn = 1 into "
            "m against it. The same overlap occurs at any falling edge where D differs from the stored value, "
            f"with or without {pin}, and it ends when clkp falls, after which m follows dn.",
            "",
        ]

    lines += [
        "## Paths of the schematic",
        "",
        f"Each path is evaluated at the widths of the schematic, with {LOAD_FF:g} fF on Q. Q rises when s rises, "
        "so the slave gate opens on clkn for a rising Q and waits for clkp for a falling one. D to the master is "
        "the input inverter followed by the master gate, so m moves against D. "
        f"{pin} to Q is timed from {pin} falling to Q rising. With CLK low {keeper} alone pulls s up, and s_n and "
        "Q follow. With CLK high the path runs through the master NAND, whose m_n also charges s through the "
        f"open slave gate, and then the gate itself. {keeper} pulls s up in that phase too, which the path "
        "leaves out, so its figure is an upper bound.",
        "",
    ]
    for (family, case), rows in study.paths.items():
        steps = None
        if study.crossings is not None and family in ("clock", "data"):
            steps, _ = simulated(study, family, case)
        delay = sum(row.d for row in rows)
        lines += [f"### {_set_title(family, case, pin)}", ""]
        lines += _stage_table(rows, steps, tau)
        lines += ["", f"The path delay is {delay:.2f} tau ({delay * tau:.0f} ps).", ""]
    set_delays = {phase: sum(row.d for row in study.paths["reset", phase]) for phase in reset_path.cases}
    phase, slowest = worst(set_delays)
    lines += [f"{pin} to Q is slowest with CLK {phase}, {slowest:.2f} tau ({slowest * tau:.0f} ps).", ""]

    lines += [
        "## Asymmetric NAND gates",
        "",
        "A NAND2 on a data path favours its data input: the data device is sized for a logical effort close to an "
        f"inverter's, and the {pin} device in series with it is the larger, so it adds little resistance and "
        "loads only the set pin. A NAND in a feedback loop is a keeper and stays small. The table gives the "
        "logical effort of each input at the schematic's widths, for a falling and a rising output (an inverter "
        "has 1 for both).",
        "",
    ]
    body = []
    efforts = {}
    for label, node, data, fall, rise_data, rise_reset in SET_NANDS:
        efforts[node] = nand_efforts(cell, unit, node, data, pin, fall, rise_data, rise_reset)
        for net, (c_in, g_fall, g_rise) in efforts[node].items():
            body.append([label, net, f"{c_in:.2f}", _number(g_fall), _number(g_rise)])
    lines += _table(["gate", "input", "C_in (um)", "g, output falling", "g, output rising"], body)
    master = efforts["m_n"]["m"]
    data_n = sum(_width(device) for device in fingers(cell, "MN_MN"))
    set_n = sum(_width(device) for device in fingers(cell, MASTER_SET[0]))
    lines += [
        "",
        "The master NAND sits on the CLK to Q path, where m_n falls through its N side before a falling Q. With "
        f"{data_n:.2f} um of m over {set_n:.2f} um of {pin} in the schematic, the m input has a logical effort of "
        f"{master[1]:.2f} for a falling m_n and {master[2]:.2f} for a rising one. The slave keeper NAND carries no "
        "CLK to Q edge.",
        "",
    ]
    finger = study.bounds.get(fingers(cell, MASTER_SET[0])[0].name, 0.0)
    if set_n <= data_n + 1e-9 and set_n >= finger - 1e-9:
        lines += [f"The {pin} device is no wider than the m device, since each holds the {finger:.2f} um of one "
                  "finger of the row. It can be the larger only when it is folded into fingers, and its gate then "
                  f"counts against the {pin} limit below.", ""]

    # sizing
    gates = {net: gate_width(cell, net) for net in study.limits}
    floors = pin_floors(cell, sizing_plan(study.chosen.output, pin, study.mux), unit)
    lines += [
        "## Sizing by logical effort",
        "",
        "The sizing is that of uptide_dfe_1, with no hold input and with the s_n inverter sized on the CLK to Q "
        f"path, and the {pin} to Q path sized last, at {SIZING_LOAD_FF:g} fF on Q. Each pin's gate is held to "
        f"that of the same pin of the kit's {study.kit_flop} on every path, and {pin} to that of its RESET_B, "
        "as RESET_B is for uptide_dfre_1. The devices of a limited pin start at the least width, so the path "
        "sized first does not take a later path's share.",
        "",
    ]
    # the SET_B limit is the kit flop's RESET_B gate, and says so
    limits = [(net, f"{limit:.2f}" + (" (RESET_B)" if net == pin else "")) for net, limit in study.limits.items()]
    titles = (("clock", "CLK to Q"), ("data", "D to the master"), ("reset", f"{pin} to Q"))
    lines += sized_tables(study, gates, floors, titles, list(study.sized), limits)
    stopped = {output: sized.error for output, sized in study.sized.items() if sized.error}

    # check
    lines += ["## Check against ngspice", ""]
    inside = not stopped
    if study.crossings is None:
        inside = False
        lines += [f"There is no extracted netlist ({_relative(study.netlist)}), so the CLK to Q check against "
                  "ngspice has not run, and the command ends with a failure.", ""]
    else:
        lines += [f"The clock bench of uptide_dfe_1 runs on the extracted cell with {pin} tied high and without DE, "
                  "and the ngspice columns of the CLK to Q and D tables come from it. D rises while CLK is low, so "
                  "m falls, and Q rises at the next rising edge. The predicted CLK to Q delay at "
                  f"{LOAD_FF:g} fF must lie within {LIMIT * 100:.0f}% of ngspice. The {pin} to Q paths have no "
                  "ngspice figure yet.", ""]
        check, within = clock_check(study, tau)
        lines += check
        inside = inside and within
    lines += runs_list(study, command)
    return "\n".join(lines), inside


def sized_tables(study, gates, floors, titles, outputs, limits):
    """Pin gates against their limits, and the sized widths and path delays beside the schematic's,
    for a cell with set or reset. `limits` gives each limited pin and its limit as written."""
    cell = study.chosen.cell
    tau = study.unit.tau_ps
    lines = _table(["pin", "schematic (um)", "least (um)", f"{study.kit_flop} (um)"],
                   [[net, f"{gates[net]:.2f}", f"{floors.get(net, 0.0):.2f}",
                     limit if isinstance(limit, str) else f"{limit:.2f}"] for net, limit in limits])
    lines += ["", "The least gate is that with every device that the sizing sets at "
              f"{LEAST_UM:g} um and the others at their schematic widths.", ""]
    if not study.drawn:
        lines += [f"{study.name} has not been drawn, so no channel limit bounds the widths beyond one finger of "
                  "the row.", ""]
    stopped = {output: sized.error for output, sized in study.sized.items() if sized.error}
    for output, error in stopped.items():
        lines += [f"With Q from {output} the sizing stops: {error}.", ""]
    done = [output for output in outputs if output not in stopped]
    if done:
        names = sorted({name for output in done for name in study.sized[output].widths},
                       key=lambda name: [device.name for device in cell.devices].index(name))
        header = ["device"] + [f"Q from {output}, sized" for output in done] + [
            f"schematic (Q from {study.chosen.output})"]
        lines += _table(header, [[name] + [f"{study.sized[output].widths[name]:.2f}" for output in done]
                                 + [f"{_width(cell.device(name)):.2f}"] for name in names])
        lines += ["", "Widths in um.", ""]
    lines += [f"The worse edge or clock phase of each path, at {SIZING_LOAD_FF:g} fF on Q:", ""]
    lines += _table(["path"] + [f"Q from {output}, sized" for output in done]
                    + [f"schematic (Q from {study.chosen.output})"],
                    [[title] + [f"{study.sized[output].delays[family] * tau:.0f} ps" for output in done]
                     + [f"{study.chosen.delays[family] * tau:.0f} ps"] for family, title in titles])
    return lines + [""]


def clock_check(study, tau):
    """The predicted CLK to Q of each edge against ngspice, and whether both are within the limit."""
    body, verdicts = [], []
    for edge, title in (("rise", "Q rising"), ("fall", "Q falling")):
        predicted = sum(row.d for row in study.paths["clock", edge]) * tau
        _, total = simulated(study, "clock", edge)
        error, within = compare(predicted, total)
        verdicts.append(within)
        body.append([title, f"{predicted:.0f}", f"{total:.0f}", _signed(error), "yes" if within else "no"])
    lines = _table(["edge", "predicted (ps)", "ngspice (ps)", "error", f"within {LIMIT * 100:.0f}%"], body)
    lines += ["", "Both edges are within the limit." if all(verdicts) else
              "At least one edge is outside the limit, and the sizing must be revisited.", ""]
    return lines, all(verdicts)


def runs_list(study, command):
    lines = [
        "## Runs",
        "",
        f"- Command `{command}`, with {study.version}, one thread and a maximum time step of {STEP_PS:g} ps, "
        f"at corner tt, {VDD:.2f} V, {TEMPERATURE} C, for the delay unit.",
    ]
    for path, digest in study.hashes.items():
        lines.append(f"- {_relative(path)}, SHA-256 {digest}.")
    return lines + [f"- Decks and logs in {_relative(RUN)}.", ""]


def write_section(path, name, text):
    """Put a cell's section into the document, in place of its old one or after the others."""
    path = Path(path)
    old = path.read_text() if path.is_file() else ""
    sections = re.split(r"(?m)^(?=<!-- Generated by `)", old)
    sections = [section for section in sections if section.strip()]
    heading = re.compile(rf"(?m)^# Sizing of {re.escape(name)}$")
    body = text if text.endswith("\n") else text + "\n"
    for index, section in enumerate(sections):
        if heading.search(section):
            sections[index] = body
            break
    else:
        sections.append(body)
    path.write_text("\n".join(section.rstrip("\n") + "\n" for section in sections))


# COMMAND

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND, description="Logical-effort sizing study of a cell of the table.")
    parser.add_argument("--cell", default=CELL, help=f"cell of the table (default {CELL})")
    parser.add_argument("--cdl", type=Path, help="schematic to read in place of cells/CELL.cdl")
    parser.add_argument("--netlist", type=Path, help="extracted netlist (default build/extracted/CELL.spice)")
    parser.add_argument("--doc", type=Path, default=DOC, help="document whose section of the cell is written")
    args = parser.parse_args(argv)
    command = shlex.join([*COMMAND.split(), *argv])

    try:
        study = run_study(args.cell, args.netlist, cdl=args.cdl)
        if study.reset and study.asserted:
            text, inside = render_set(study, command)
        elif study.reset:
            text, inside = render_reset(study, command)
        else:
            text, inside = render(study, command)
    except (SizingError, NetlistError, KitError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2

    print(f"tau {study.unit.tau_ps:.2f} ps, p_inv {study.unit.p_inv:.2f}, "
          f"inverter input {study.unit.c_inv_ff:.2f} fF")
    for (family, edge), rows in study.paths.items():
        for row in rows:
            print(f"{family:5} {edge:4} {row.stage.label:18} g {_number(row.g):>5} h {_number(row.h):>5} "
                  f"f {row.f:5.2f} p {row.p:5.2f} d {row.d:5.2f}")
        delay = sum(row.d for row in rows)
        simulated_text = ""
        if study.crossings is not None and family in ("clock", "data"):
            simulated_text = f", ngspice {simulated(study, family, edge)[1]:.0f} ps"
        print(f"{family:5} {edge:4} path {delay:.2f} tau = {delay * study.unit.tau_ps:.0f} ps{simulated_text}")
    write_section(args.doc, study.name, text)
    print(f"wrote the {study.name} section of {args.doc}")
    if not inside:
        for output, sized in study.sized.items():
            if sized.error:
                print(f"sizing: Q from {output}: {sized.error}", file=sys.stderr)
        if study.crossings is None:
            print(f"sizing: {study.netlist}: not found, so the CLK to Q check against ngspice has not run",
                  file=sys.stderr)
        else:
            print(f"sizing: CLK to Q prediction is outside {LIMIT * 100:.0f}% of ngspice", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
