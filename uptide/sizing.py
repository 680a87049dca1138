import argparse
import hashlib
import math
import re
import shutil
import subprocess
import sys
from copy import deepcopy
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from uptide.cells import recipe
from uptide.devices import RowGeometry
from uptide.kit import KitError, kit_root, stdcell_dir
from uptide.liberty import spice
from uptide.netlist import NetlistError, read_cdl
from uptide.rules import kit_rules

ROOT = Path(__file__).resolve().parent.parent
CELL = "uptide_dfe_1"
CDL = ROOT / "cells" / f"{CELL}.cdl"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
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
    conducting: tuple  # series devices that carry the edge
    own: tuple  # devices of the gate
    inputs: tuple = ()  # devices gated by the path input
    through: tuple = ()  # nodes behind an on pass gate that move with the node
    load_ff: float = 0.0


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


def _inverter(label, node, edge, n, p, **extra):
    conducting = (n,) if edge == "fall" else (p,)
    return Stage(label, node, edge, conducting, (n, p), inputs=(n, p), **extra)


def clock_path(edge, output="s", load_ff=LOAD_FF):
    """CLK to Q for a rising or falling Q, with Q driven from s or from b1"""
    flip = {"rise": "fall", "fall": "rise"}
    s_edge = flip[edge]
    stages = [_inverter("clkn inverter", "clkn", "fall", "MN_CLKN", "MP_CLKN")]
    if s_edge == "fall":
        stages.append(_inverter("clkp inverter", "clkp", "rise", "MN_CLKP", "MP_CLKP"))
        stages.append(Stage("slave gate", "s", "fall", ("MN_MN", "MN_STG"), ("MN_STG", "MP_STG"),
                            inputs=("MN_STG",)))
    else:
        stages.append(Stage("slave gate", "s", "rise", ("MP_MN", "MP_STG"), ("MN_STG", "MP_STG"),
                            inputs=("MP_STG",)))
    if output == "b1":
        stages.append(_inverter("s_n inverter", "s_n", flip[s_edge], "MN_SN", "MP_SN"))
        stages.append(_inverter("b1 stage", "b1", s_edge, "MN_B1", "MP_B1"))
    elif output != "s":
        raise SizingError(f"no output structure {output}")
    stages.append(_inverter("Q stage", "Q", edge, "MN_Q", "MP_Q", load_ff=load_ff))
    return "CLK", stages


def through_mux(edge, label, source, first, side):
    """From an inverter through one side of the enable mux and the master gate to m."""
    flip = {"rise": "fall", "fall": "rise"}
    x_edge = flip[edge]
    n_mux, p_mux = f"MN_MUX{side}", f"MP_MUX{side}"
    mux = (n_mux,) if x_edge == "fall" else (p_mux,)
    master = ("MN_MTG",) if edge == "fall" else ("MP_MTG",)
    return source, [
        _inverter(label, first, x_edge, f"MN_{first.upper()}", f"MP_{first.upper()}", through=("x",)),
        Stage("mux" if side == "D" else "mux hold gate", "x", x_edge, mux, (n_mux, p_mux)),
        _inverter("restoring inverter", "dm", edge, "MN_D", "MP_D", through=("m",)),
        Stage("master gate", "m", edge, master, ("MN_MTG", "MP_MTG")),
    ]


def hold_path(edge):
    """The mux's hold input from b1 to the master node m, with DE low and CLK low"""
    return through_mux(edge, "b1 stage", "s_n", "b1", "H")


def output_of(cell):
    """The node that drives Q: s for one stage after the slave, b1 for three."""
    gate = cell.device("MN_Q").gate
    if gate not in ("s", "b1") or cell.device("MP_Q").gate != gate:
        raise SizingError(f"{cell.name}: Q is driven from {gate}, neither s nor b1")
    return gate


def data_path(edge):
    """D to the master node m, with DE high and CLK low"""
    return through_mux(edge, "input inverter", "D", "dn", "D")


def _width(device):
    return device.width / 1000.0


def _check_stage(cell, stage, previous):
    for name in stage.conducting + stage.own + stage.inputs:
        cell.device(name)
    kind = "p" if stage.edge == "rise" else "n"
    for name in stage.conducting:
        if cell.device(name).kind != kind:
            raise SizingError(f"{stage.label}: {name} cannot carry a {stage.edge} on {stage.node}")
    if stage.node not in cell.device(stage.conducting[-1]).diffusion_nets():
        raise SizingError(f"{stage.label}: {stage.conducting[-1]} does not reach {stage.node}")
    for name in stage.inputs:
        if cell.device(name).gate != previous:
            raise SizingError(f"{stage.label}: {name} is not gated by {previous}")
    if not stage.inputs and previous not in cell.device(stage.conducting[0]).diffusion_nets():
        raise SizingError(f"{stage.label}: {stage.conducting[0]} does not pass {previous}")


def evaluate(cell, start, stages, unit, wiring=None):
    """logical effort of each stage, capacitance in um of gate, delay in tau"""
    rows = []
    previous = start
    for stage in stages:
        _check_stage(cell, stage, previous)
        resistance = sum((unit.wn if cell.device(name).kind == "n" else unit.wp) / _width(cell.device(name))
                         for name in stage.conducting)
        nodes = (stage.node,) + stage.through
        gates = sum(_width(device) for device in cell.devices if device.gate in nodes)
        own = other = 0.0
        for device in cell.devices:
            terminals = sum(net in nodes for net in device.diffusion_nets())
            if device.name in stage.own:
                own += terminals * _width(device)
            else:
                other += terminals * _width(device)
        external = stage.load_ff + sum((wiring or {}).get(node.lower(), 0.0) for node in nodes)
        load = gates + unit.p_inv * other + external / unit.ff_per_um
        c_in = sum(_width(cell.device(name)) for name in stage.inputs)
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
CLOCK_DEVICES = ((("MN_CLKN", 1.0), ("MP_CLKN", KIT_RATIO)), (("MN_CLKP", 1.0), ("MP_CLKP", KIT_RATIO)),
                 (("MN_MN", 1.0),), (("MP_MN", 1.0),), (("MN_STG", 1.0),), (("MP_STG", 1.0),))
DATA_DEVICES = ((("MN_DN", 1.0), ("MP_DN", 1.0)), (("MN_MUXD", 1.0),), (("MP_MUXD", 1.0),),
                (("MN_D", 1.0),), (("MP_D", 1.0),), (("MN_MTG", 1.0),), (("MP_MTG", 1.0),))
HOLD_DEVICES = ((("MN_B1", 1.0),), (("MP_B1", 1.0),))
KIT_FLOP = "sg13g2_dfrbpq_1"
SIZING_LOAD_FF = 23.4  # the kit's reference load
OUTPUTS = ("b1", "s")  # Q three stages after the slave node (from b1), or one (from s)


def with_widths(cell, widths):
    """A copy of the cell with the given widths in um."""
    copy = deepcopy(cell)
    for device in copy.devices:
        if device.name in widths:
            device.width = round(widths[device.name] * 1000)
    return copy


def gate_width(cell, net):
    return sum(_width(device) for device in cell.devices if device.gate == net)


def path_delay(cell, builder, unit, **options):
    """The worse edge of a path, in tau."""
    return max(sum(row.d for row in evaluate(cell, *builder(edge, **options), unit)) for edge in ("rise", "fall"))


def size_path(cell, builder, groups, unit, bounds, pin=None, limit=None, sweeps=40, **options):
    """Widths on the rows' grid for the least worse-edge delay of one path, which in the
    stage model is equal stage effort where no bound holds. Each group in turn takes its
    best width, the gate on `pin` at most `limit` um, until a sweep moves nothing."""
    groups = [tuple((name, unit.wp / unit.wn if ratio == KIT_RATIO else ratio) for name, ratio in group)
              for group in groups]

    def widths_of(group, width):
        # a device past its bound stays at it while the others of its group grow
        return {name: min(round(round(width * ratio / GRID_UM) * GRID_UM, 3), bounds[name]) for name, ratio in group}

    def fits(trial):
        sized = with_widths(cell, trial)
        return sized if not pin or gate_width(sized, pin) <= limit + 1e-9 else None

    def descend(widths):
        best = path_delay(with_widths(cell, widths), builder, unit, **options)
        for _ in range(sweeps):
            moved = False
            for group in groups:
                top = max(bounds[name] / ratio for name, ratio in group)
                for step in range(int(round((top - LEAST_UM) / GRID_UM)) + 1):
                    trial = dict(widths, **widths_of(group, LEAST_UM + step * GRID_UM))
                    sized = fits(trial)
                    if sized is None:
                        continue
                    delay = path_delay(sized, builder, unit, **options)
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
            raise SizingError(f"{builder.__name__}: the least widths put more than {limit} um of gate on {pin}")
        ends.append(descend(widths))
    return min(ends, key=lambda end: end[1])


def kit_pin_gates(path, pins, cell=KIT_FLOP):
    """um of gate on each pin of the kit flop, from the kit's CDL."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: not found") from None
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SizingError(f"{path}: no subcircuit {cell}")
    gates = {pin: 0.0 for pin in pins}
    for line in match.group(1).splitlines()[1:]:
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


def size_cell(cell, unit, bounds, limits, output):
    """Clock path first, then D to the master at the master's new load, then the hold input."""
    widths = {"MN_Q": unit.wn, "MP_Q": unit.wp}  # the drive: the kit's sg13g2_inv_1
    sized = with_widths(cell, widths)
    delays = {}
    found, delays["clock"] = size_path(sized, clock_path, CLOCK_DEVICES, unit, bounds, "CLK", limits["CLK"],
                                       output=output, load_ff=SIZING_LOAD_FF)
    widths.update(found)
    sized = with_widths(cell, widths)
    found, delays["data"] = size_path(sized, data_path, DATA_DEVICES, unit, bounds, "D", limits["D"])
    widths.update(found)
    sized = with_widths(cell, widths)
    found, delays["hold"] = size_path(sized, hold_path, HOLD_DEVICES, unit, bounds)
    widths.update(found)
    return Sized(output, widths, delays, with_widths(cell, widths))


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


# EXTRACTED NETLIST

def read_wiring(path):
    """capacitance in fF that the extraction hangs on each net (lower case)"""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: not found (run signoff extract signoff/uptide.toml {CELL})")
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


def timed_nodes():
    """(measure name, node, edge, bench time) for every crossing the clock bench reports"""
    items = []
    for family, builder in (("clock", clock_path), ("data", data_path)):
        for edge in ("rise", "fall"):
            start, stages = builder(edge)
            start_edge = "rise" if family == "clock" else edge
            nodes = [(start, start_edge)] + [(stage.node, stage.edge) for stage in stages]
            if family == "clock" and edge == "fall":
                nodes.insert(2, ("clkp", "rise"))
            for node, node_edge in nodes:
                items.append((f"{family}_{edge}_{node.lower()}", node, node_edge, EDGE_START[family, edge]))
    return items


def clock_deck(kit, netlist, ports):
    wanted = {"CLK": "clk", "D": "d", "DE": "de", "Q": "q", "VDD": "vdd", "VSS": "vss"}
    if sorted(port.upper() for port in ports) != sorted(wanted):
        raise SizingError(f"{netlist}: ports {' '.join(ports)} are not {' '.join(wanted)}")
    clock_edges = sorted(CLOCK_RISES + CLOCK_FALLS)
    lines = [f"* {CELL} CLK to Q at {LOAD_FF:g} fF and D to m"] + _models(kit) + [
        f".include {netlist}",
        f"vclk clk 0 {_pwl(clock_edges, 0.0)}",
        f"vd d 0 {_pwl((DATA_RISE, DATA_FALL), 0.0)}",
        f"vde de 0 {VDD}",
        f"xdut {' '.join(wanted[port.upper()] for port in ports)} {CELL}",
        f"cload q 0 {LOAD_FF:g}f",
        ".control",
        f"tran {STEP_PS}p {BENCH_END:g}n 0 {STEP_PS}p",
    ]
    for name, node, edge, start in timed_nodes():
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
    crossings: dict  # measure name -> time in ps
    version: str
    hashes: dict
    sized: dict  # output structure -> Sized, by logical effort
    chosen: Sized  # the committed schematic in the same model
    limits: dict  # um of gate on CLK and D of the kit flop
    bounds: dict  # um, the widest width of each device


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def run_study(netlist=EXTRACTED, folder=RUN, cdl=CDL):
    kit = kit_root()
    cells = stdcell_dir() / "spice" / "sg13g2_stdcell.spice"
    wn, wp = kit_inverter(cells)
    cell = read_cdl(cdl)
    ports, wiring = read_wiring(netlist)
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

    # ngspice on the extracted cell
    log = run_ngspice(folder, "clock", clock_deck(kit, netlist, ports))
    names = [name for name, *_ in timed_nodes()]
    crossings = {name: value * 1e12 for name, value in read_measures(log, names).items()}

    paths, wired = {}, {}
    for family, builder in (("clock", clock_path), ("data", data_path)):
        for edge in ("rise", "fall"):
            start, stages = builder(edge, output=output_of(cell)) if family == "clock" else builder(edge)
            paths[family, edge] = evaluate(cell, start, stages, unit)
            wired[family, edge] = evaluate(cell, start, stages, unit, wiring)
    hashes = {cdl: _digest(cdl), netlist: _digest(netlist)}

    # sizing by logical effort, for both output structures
    limits = kit_pin_gates(stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl", ("CLK", "D"))
    geometry = RowGeometry(kit_rules())
    rows = {"n": (geometry.n_limit - geometry.n_base) / 1000, "p": (geometry.p_base - geometry.p_limit) / 1000}
    bounds = {device.name: rows[device.kind] for device in cell.devices}
    bounds.update(getattr(recipe(CELL), "WIDEST", {}))
    sized = {output: size_cell(restructured(cell, output), unit, bounds, limits, output) for output in OUTPUTS}
    output = output_of(cell)
    chosen = Sized(output, {}, {family: path_delay(cell, builder, unit, **options) for family, builder, options in
                                (("clock", clock_path, {"output": output, "load_ff": SIZING_LOAD_FF}),
                                 ("data", data_path, {}),
                                 ("hold", hold_path, {}))}, cell)
    return Study(unit, delays, sum(delays[FO4]) / 2, paths, wired, crossings, version, hashes, sized, chosen,
                 limits, bounds)


def simulated(study, family, edge):
    """per-stage and whole-path ngspice delays in ps"""
    start, stages = (clock_path if family == "clock" else data_path)(edge)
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
    for row, step in zip(rows, steps):
        stage = row.stage
        body.append([stage.label, f"{stage.node} {stage.edge}", _number(row.resistance),
                     _number(row.c_in) if row.c_in else "pass", _number(row.load),
                     _number(row.g), _number(row.h), _number(row.f), _number(row.p), _number(row.d),
                     _number(step / tau)])
    return _table(["stage", "node", "R", "C_in (um)", "C_load (um)", "g", "h", "f", "p", "d (tau)",
                   "ngspice (tau)"], body)


def render(study, command=COMMAND):
    unit = study.unit
    tau = unit.tau_ps
    load_um = LOAD_FF / unit.ff_per_um
    lines = [
        f"<!-- Generated by `{command}`. Do not edit by hand. -->",
        "",
        f"# Sizing of {CELL}",
        "",
        f"We check the sizing of {CELL} by logical effort, from the device widths of its schematic netlist. "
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
        f"{study.limits['CLK']:.2f} um of gate on CLK, the gate of the kit's {KIT_FLOP} CLK pin. D to the master "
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


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=f"Logical-effort sizing study of {CELL}.")
    parser.add_argument("--netlist", type=Path, default=EXTRACTED, help="extracted netlist of the cell")
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)

    try:
        study = run_study(args.netlist)
        text, inside = render(study)
    except (SizingError, NetlistError, KitError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2

    print(f"tau {study.unit.tau_ps:.2f} ps, p_inv {study.unit.p_inv:.2f}, "
          f"inverter input {study.unit.c_inv_ff:.2f} fF")
    for (family, edge), rows in study.paths.items():
        for row in rows:
            print(f"{family:5} {edge:4} {row.stage.label:18} g {_number(row.g):>5} h {_number(row.h):>5} "
                  f"f {row.f:5.2f} p {row.p:5.2f} d {row.d:5.2f}")
        _, total = simulated(study, family, edge)
        delay = sum(row.d for row in rows)
        print(f"{family:5} {edge:4} path {delay:.2f} tau = {delay * study.unit.tau_ps:.0f} ps, "
              f"ngspice {total:.0f} ps")
    args.doc.write_text(text)
    print(f"wrote {args.doc}")
    if not inside:
        print(f"sizing: CLK to Q prediction is outside {LIMIT * 100:.0f}% of ngspice", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
