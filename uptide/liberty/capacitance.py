from uptide.liberty.bench import CONSTRAINT, PINS_STEP, released
from uptide.liberty.spice import SimulationError
from uptide.liberty.waves import RAMP

BEFORE, AFTER = 0.3, 0.8  # ns of the charge window either side of the edge's ramp


class Pins:
    def pins(self):
        """Capacitance (pF) and internal energy (pJ) of each input edge, Q held still."""
        v = self.vdd
        ns = 1e-9
        slew = CONSTRAINT[1]
        ramp = RAMP * slew
        spacing = BEFORE + ramp + AFTER
        # CLK loads the value that asserting an asynchronous pin keeps (0 without one); each
        # other pin then leaves its resting level and returns, so a select ends selecting its
        # data again and an asynchronous pin ends released
        clock = self.row.clock
        events = [(clock, "rise"), (clock, "fall"), (clock, "rise")]
        starts = {clock: 0}
        rests = {pin.pin: released(pin) for pin in self.row.asynchronous}
        rests.update({pin: 1 for pin in self.selects})
        for pin in self.row.inputs:
            if pin == clock:
                continue
            first = "fall" if rests.get(pin, self.quiet) else "rise"
            starts[pin] = 1 if first == "fall" else 0
            events += [(pin, first), (pin, "rise" if first == "fall" else "fall")]
        times = [spacing * (index + 1) for index in range(len(events))]
        edges = {pin: [] for pin in starts}
        for (pin, edge), time in zip(events, times):
            edges[pin].append((time, slew))
        stop = times[-1] + spacing
        waves = {pin: self.wave(starts[pin], edges[pin]) for pin in starts}
        measures = {}
        for index, time in enumerate(times):
            pin = events[index][0].lower()
            begin, end = time - ramp / 2 - BEFORE, time + ramp / 2 + AFTER
            measures[f"q{index}"] = f"INTEG i(v{pin}) FROM={begin * ns} TO={end * ns}"
            measures[f"e{index}"] = f"INTEG i(vvdd) FROM={begin * ns} TO={end * ns}"
            measures[f"l{index}"] = f"AVG i(vvdd) FROM={(begin - 0.2) * ns} TO={begin * ns}"
        values = self.run(waves, 0.001, stop, measures, step=PINS_STEP)
        missing = [name for name, value in values.items() if value is None]
        if missing:
            raise SimulationError(f"{self.session.folder}/session.log: pin run gave no {', '.join(missing)}")
        found = {}
        for index, (time, (pin, edge)) in enumerate(zip(times, events)):
            if index == 0:
                continue  # the first edge loads Q
            window = (ramp + BEFORE + AFTER) * ns
            capacitance = abs(values[f"q{index}"]) / v * 1e12
            energy = (-v * values[f"e{index}"] + v * values[f"l{index}"] * window) * 1e12
            found.setdefault(pin, {})[edge] = (capacitance, energy)
        return found
