import math
import re
from dataclasses import dataclass

from uptide.liberty.spice import Session, SimulationError, header
from uptide.liberty.waves import RAMP, SLEW_HIGH, SLEW_LOW, alter, later, pwl

SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]  # ns, the kit's delay index
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]  # pF
CONSTRAINT = [0.0186, 0.51636, 2.5074]  # ns, the kit's constraint points
PUSH_OUT = 1.05  # a constraint is met while CLK to Q stays within 5% of its settled value
SETTLED = 1.5  # ns of data before the clock for the settled CLK to Q
RAIL = 0.1  # share of vdd within which an output counts as at its rail

# SET-UP EDGES
START = 0.05  # ns, the first edge of a run
LOAD_HIGH = 0.4  # ns of CLK high that loads Q before the measured edges
LOADED = 0.9  # ns from the start by which Q has loaded, before any measured clock edge
OPEN_SETTLE = 0.15  # ns from the CLK fall to the first measured data edge
PREPARE = 0.1  # ns from the CLK fall to an edge that sets up a level
PREPARE_LEAD = 1.0  # ns from that edge to the next measured edge, past the setup time at every corner
LEAKAGE_SEGMENT = 4.0  # ns for each state of the leakage transient


@dataclass(frozen=True)
class Step:
    """Largest time step (ns) of a kind of run and the truncation tolerances that place the
    steps below it."""
    largest: float
    trtol: float
    chgtol: float

    def options(self):
        return [f"trtol={self.trtol:g}", f"chgtol={self.chgtol:g}"]


# STEP CONTROL (see doc/characterisation.md, Time step)
# The charge tolerance lies below the charge of the smallest device, so the truncation error
# sets short steps wherever a node moves, and the largest step only bounds the quiet stretches.
STEP = Step(0.030, 0.7, 1e-18)  # CLK and asynchronous pins to Q
# An asynchronous pin's ramp of more than 2 ns gives a Q slew 0.2 ps high under the error
# control, so those points take the uniform step of 5 ps
SLOW_PIN_STEP = Step(0.005, 7, 1e-14)
SLOW_PIN = 2.0  # ns of ramp
# Constraint, pulse and settled runs compare delays 5% apart. Where every ramp is short the
# uniform step costs fewer points than the error control does at the edges; a long ramp is
# cheaper to cross with the error control.
CONSTRAINT_STEP = Step(0.010, 7, 1e-14)  # ngspice's own tolerances
LONG_RAMP_STEP = Step(0.040, 1, 1e-16)
LONG_RAMP = 1.0  # ns of ramp from which a search run takes LONG_RAMP_STEP
# The settled CLK to Q is the limit of every run at its clock slew, and it takes 12 runs a corner
SETTLED_STEP = Step(0.005, 7, 1e-14)
PINS_STEP = Step(0.005, 7, 1e-14)  # pin capacitance and input energy, one run a corner
LEAKAGE_STEP = Step(0.200, 7, 1e-14)  # the walk through the states, which only sets up the operating points
SENSE = 0.02  # share of vdd over which the sense node of an output steps at each threshold
SAVED_LEAD = 0.05  # ns between the saved state and the first edge that follows it


def state_nodes(cell):
    """The nodes that hold the state of the cell: its inner nets and its outputs."""
    inner = sorted({net for device in cell.devices for net in (device.drain, device.gate, device.source)}
                   - set(cell.ports))
    outputs = [port.lower() for port in cell.ports if cell.directions.get(port) == "O"]
    return [f"xdut.{net}" for net in inner] + outputs


def deck(cell, netlist, corner):
    """The cell with a PWL source on each input, a load on its output and vdd from vvdd."""
    inputs = [port for port in cell.ports if cell.directions.get(port) == "I"]
    outputs = [port for port in cell.ports if cell.directions.get(port) == "O"]
    nodes = " ".join(port.lower() for port in cell.ports)
    lines = [f"* {cell.name} at {corner.name}", header(corner, netlist), f"xdut {nodes} {cell.name}",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    # A run can start from a state that an earlier run saved: each state node is held at its
    # saved voltage through a switch, closed for the operating point and open from the first
    # picosecond on. Open, a switch leaks 1 fA.
    lines += ["vrestore restore 0 pwl(0 0 1 0)", ".model restoresw sw vt=0.5 vh=0 ron=1 roff=1e15"]
    for index, node in enumerate(state_nodes(cell)):
        lines += [f"vstate{index} state{index} 0 0", f"sstate{index} {node} state{index} restore 0 restoresw"]
    lines += [f"v{port.lower()} {port.lower()} 0 pwl(0 0 1 0)" for port in inputs]
    lines += [f"c{port.lower()} {port.lower()} 0 1f" for port in outputs]
    # The sense node of an output steps by a tanh at each measured threshold and charges a
    # capacitor, so the truncation error takes short steps while the output crosses a threshold
    # and the crossings are read from close points. Nothing of the cell connects to it.
    for port in outputs:
        node = port.lower()
        steps = " + ".join(f"tanh((v({node}) - {share * corner.vdd:.6g}) / {SENSE * corner.vdd:.6g})"
                           for share in (SLEW_LOW, 0.5, SLEW_HIGH))
        lines += [f"bsense_{node} sense_{node} 0 v = {steps}", f"csense_{node} sense_{node} 0 1p"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def asserted(pin):
    """Level of an asynchronous pin of the cell table that asserts it."""
    return 0 if pin.sense == "low" else 1


def released(pin):
    return 1 - asserted(pin)


def forced(pin):
    """The value Q takes while the pin is asserted."""
    return 0 if pin.effect == "clear" else 1


def settle(load):
    """ns after an edge for the output to settle, from the load in pF."""
    return 1.5 + 30.0 * load


# From its delay on, an output comes within 10 uV of its rail in about five slews of a rising
# edge and four of a falling one (doc/characterisation.md, Benches)
SETTLE_SLEWS = {"rise": 6, "fall": 4}


def settling(found, load, edge, delay, slew):
    """ns from an input's 50% point until the output has settled after its `edge` at `load` (pF),
    from `found`, the figures at other loads of the same input slew as (load, {name: ns}): delay
    and slew are straight lines in the load, so the two largest smaller loads give them. With
    fewer such loads, settle(load)."""
    smaller = sorted((point for point in found if point[0] < load), key=lambda point: point[0])
    if len(smaller) < 2:
        return settle(load)
    (before, far), (last, near) = smaller[-2:]

    def ahead(name):
        return near[name] + (near[name] - far[name]) * (load - last) / (last - before)
    return max(ahead(delay) + SETTLE_SLEWS[edge] * ahead(slew), settle(0.0))


class Bench:
    """Benches of a rising-edge flop whose next state is a data pin or a select between a
    data pin and the stored value (Q = DE ? D : Q)."""

    def __init__(self, row, cell, netlist, corner, folder):
        self.row = row
        self.selects = row.selects
        self.cell = cell
        self.corner = corner
        self.vdd = corner.vdd
        self.netlist = netlist
        self.session = Session(folder, deck(cell, netlist, corner))
        self.rest = {}  # Q at the operating point, by the levels the inputs start at
        self.state_nodes = state_nodes(cell)
        self.saved = {}  # voltages of the state nodes, by the key of the runs that share them
        self.arcs = {}  # CLK to Q points found so far, by clock slew

    @property
    def transients(self):
        return self.session.transients

    def close(self):
        self.session.close()

    def sources(self, waves, load):
        """alter lines for the inputs and the load; asynchronous pins that a bench leaves out
        stay released."""
        waves = dict(waves)
        for pin in self.row.asynchronous:
            waves.setdefault(pin.pin, self.wave(released(pin), []))
        setup = [alter(f"v{port.lower()}", points) for port, points in waves.items()]
        setup.append(f"alter cq = {load * 1e-12:.6e}")
        return setup

    def resumed(self, key, ready):
        """The time (ns) from which a run of `key` starts. Every run of a key makes the same
        edges before `ready` (ns). The first one saves the state of the cell a little before
        `ready`, and later ones start there from that state."""
        return round(ready - SAVED_LEAD, 3) if key in self.saved else 0.0

    def run(self, waves, load, stop, measures, step=None, vectors=None, derived=None, key=None, ready=None):
        """One run of the PWL `waves` (ns to `stop`), with measures at times from its start, which
        resumed(key, ready) gives where the run has a key."""
        start = self.resumed(key, ready) if key is not None else 0.0
        extra = {}
        if key is not None and not start:
            at = round(ready - SAVED_LEAD, 3)
            extra = {f"state{index}": f"FIND v({node}) AT={at * 1e-9}" for index, node in enumerate(self.state_nodes)}
        waves = {name: later(points, start) for name, points in waves.items()}
        setup = self.sources(waves, load)
        if start:
            setup.append("alter @vrestore[pwl] = [ 0 1 1e-12 1 2e-12 0 1 0 ]")
            state = [f"alter vstate{index} = {volts:.9g}" for index, volts in enumerate(self.saved[key])]
            if self.session.kept != state:
                self.session.keep(state)
        else:
            setup.append("alter @vrestore[pwl] = [ 0 0 1 0 ]")
        # ngspice stalls at a stop time that is a whole number of steps, so the stop
        # goes up to a whole 0.1 ns and then 0.5 ps on, clear of the 1 ps grid of the PWL corners
        stop = math.ceil((stop - start) * 10 + 0.5) / 10 + 0.0005
        step = step or STEP
        # With every state node held, the operating point converges in half the iterations when
        # it starts from the stepped conductance rather than from a plain Newton iteration
        options = step.options() + [f"noopiter={int(bool(start))}"]
        values = self.session.transient(setup, step.largest * 1e-9, stop * 1e-9, {**measures, **extra},
                                        tmax=step.largest * 1e-9, options=options, vectors=vectors,
                                        derived=derived)
        if extra:
            state = [values.pop(name) for name in extra]
            if any(volts is None for volts in state):
                raise SimulationError(f"{self.session.folder}/session.log: no state of the cell before {ready} ns")
            self.saved[key] = state
        return values

    def resting(self, waves):
        """Q at the operating point from which a run of these waves starts."""
        key = tuple(sorted((port, points[0][1]) for port, points in waves.items()))
        if key not in self.rest:
            setup = self.sources(waves, 0.0) + ["alter @vrestore[pwl] = [ 0 0 1 0 ]"]
            found = self.session.operating_point(setup, {"q": "v(q)"}).get("q")
            if found is None:
                raise SimulationError(f"{self.session.folder}/session.log: no operating point")
            self.rest[key] = found
        return self.rest[key]

    def arc_step(self, slew):
        """Step of a run of an asynchronous pin to Q whose pin has this slew (ns)."""
        return SLOW_PIN_STEP if RAMP * slew > SLOW_PIN else STEP

    def search_step(self, *slews, settled=False):
        """Step of a run of a search whose measured edges have these slews (ns), or of the run of
        a settled CLK to Q."""
        if max(RAMP * slew for slew in slews) > LONG_RAMP:
            return LONG_RAMP_STEP
        return SETTLED_STEP if settled else CONSTRAINT_STEP


    @property
    def quiet(self):
        """The value Q keeps while the asynchronous pins pulse: the forced one, else 0."""
        return forced(self.row.asynchronous[0]) if self.row.asynchronous else 0

    def data_of(self, select):
        """The input that `select` passes when high."""
        found = re.search(rf"\b{select}\s*\?\s*([A-Za-z_][A-Za-z0-9_]*)", self.row.next_state)
        if not found:
            raise SimulationError(f"{self.row.name}: no input selected by {select} in {self.row.next_state}")
        return found.group(1)

    def wave(self, level, edges):
        return pwl(level, edges, self.vdd)
