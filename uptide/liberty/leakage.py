from itertools import product
from pathlib import Path

from uptide.liberty.bench import LEAKAGE_SEGMENT, LEAKAGE_STEP, RAIL, asserted, forced
from uptide.liberty.spice import Session, SimulationError, header
from uptide.liberty.waves import FAST


def leakage_states(row):
    """Levels of the inputs and Q, in port order, in which the cell can rest. An asserted
    asynchronous pin leaves Q one value only."""
    names = row.inputs
    forcing = {pin.pin: (asserted(pin), forced(pin)) for pin in row.asynchronous}
    return [state + (q,) for state in product((0, 1), repeat=len(names)) for q in (0, 1)
            if all(level != forcing[name][0] or q == forcing[name][1]
                   for name, level in zip(names, state) if name in forcing)]


class Leakage:
    def leakage(self):
        """Leakage power (pW) in every state of the inputs and Q.

        A transient walks through the states and records every node at the end of each.
        The held nodes settle through off devices for microseconds, so the power comes from
        operating points started from those voltages (.nodeset), all sources counted."""
        v = self.vdd
        ns = 1e-9
        clock, data = self.row.clock, self.row.data[0]
        names = self.row.inputs
        forcing = {pin.pin: (asserted(pin), forced(pin)) for pin in self.row.asynchronous}
        states = leakage_states(self.row)
        edges = {name: [] for name in names}
        levels = {name: 1 if name in self.selects else 0 for name in names}
        levels.update({name: 1 - on for name, (on, value) in forcing.items()})
        start = dict(levels)
        segment = LEAKAGE_SEGMENT
        ends = []
        time = 0.0

        def move(pin, target, at):
            if levels[pin] != target:
                edges[pin].append((at, FAST))
                levels[pin] = target

        for state in states:
            begin = time
            wanted = dict(zip(names, state))
            q = state[-1]
            # load q: the asynchronous pins released, the selects high, the data at q, a rising clock edge
            for name, (on, value) in forcing.items():
                move(name, 1 - on, begin + 0.1)
            if levels[clock] == 1:
                move(clock, 0, begin + 0.2)
            for name in self.selects:
                move(name, 1, begin + 0.4)
            move(data, q, begin + 0.4)
            move(clock, 1, begin + 0.8)
            move(clock, wanted[clock], begin + 1.6)
            for name in names:
                if name != clock:
                    move(name, wanted[name], begin + 2.0)
            ends.append(begin + segment - 0.2)
            time += segment
        waves = {name: self.wave(start[name], edges[name]) for name in names}
        inner = sorted({net for device in self.cell.devices for net in (device.drain, device.gate, device.source)}
                       - set(self.cell.ports))
        measures = {}
        for index, end in enumerate(ends):
            measures[f"q{index}"] = f"FIND v(q) AT={end * ns}"
            for number, net in enumerate(inner):
                measures[f"n{index}_{number}"] = f"FIND v(xdut.{net}) AT={end * ns}"
        values = self.run(waves, 0.001, time, measures, step=LEAKAGE_STEP)
        missing = [name for name, value in values.items() if value is None]
        if missing:
            raise SimulationError(f"{self.session.folder}/session.log: leakage run gave no {', '.join(missing[:4])}")

        # OPERATING POINTS
        nodes = " ".join(port.lower() for port in self.cell.ports)
        lines = [f"* {self.cell.name} leakage at {self.corner.name}", header(self.corner, self.netlist)]
        prints = {}
        for index, state in enumerate(states):
            if abs(values[f"q{index}"] - state[-1] * v) > RAIL * v:
                raise SimulationError(f"{self.session.folder}/session.log: leakage state {state} did not hold Q")
            levels = {name.lower(): level for name, level in zip(names, state)}
            lines.append(f".subckt state{index}")
            lines.append(f"xdut {nodes} {self.cell.name}")
            lines.append(f"vvdd vdd 0 {v:g}")
            lines.append("vvss vss 0 0")
            for pin, level in levels.items():
                lines.append(f"v{pin} {pin} 0 {level * v:g}")
            lines.append(".ends")
            lines.append(f"x{index} state{index}")
            lines.append(f".nodeset v(x{index}.q)={values[f'q{index}']:.6g}")
            for number, net in enumerate(inner):
                lines.append(f".nodeset v(x{index}.xdut.{net})={values[f'n{index}_{number}']:.6g}")
            terms = [f"v(x{index}.vdd) * i(v.x{index}.vvdd)"]
            terms += [f"v(x{index}.{pin}) * i(v.x{index}.v{pin})" for pin in levels]
            prints[f"p{index}"] = "-(" + " + ".join(terms) + ")"
            prints[f"o{index}"] = f"v(x{index}.q)"
        lines.append(".option klu abstol=1e-9 vntol=1e-5 itl1=1000")
        lines.append(".end")
        session = Session(Path(self.session.folder) / "leakage", "\n".join(lines) + "\n")
        try:
            found_values = session.operating_point([], prints)
        finally:
            session.close()
        found = {}
        for index, state in enumerate(states):
            power, q = found_values.get(f"p{index}"), found_values.get(f"o{index}")
            if power is None or q is None:
                raise SimulationError(f"{session.folder}/session.log: no operating point for {state}")
            if abs(q - state[-1] * v) > RAIL * v:
                raise SimulationError(f"{session.folder}/session.log: the operating point of {state} lost Q")
            found[state] = power * 1e12
        return found
