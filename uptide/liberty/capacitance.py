from uptide.liberty.bench import CONSTRAINT
from uptide.liberty.spice import SimulationError


class Pins:
    def pins(self):
        """Capacitance (pF) and internal energy (pJ) of each input edge, Q held still."""
        v = self.vdd
        ns = 1e-9
        slew = CONSTRAINT[1]
        events = [("CLK", "rise", 2.0), ("CLK", "fall", 6.0), ("CLK", "rise", 10.0), ("D", "rise", 14.0),
                  ("D", "fall", 18.0), ("DE", "fall", 22.0), ("DE", "rise", 26.0)]
        stop = 30.0
        clock = self.wave(0, [(2.0, slew), (6.0, slew), (10.0, slew)])
        data = self.wave(0, [(14.0, slew), (18.0, slew)])
        enable = self.wave(1, [(22.0, slew), (26.0, slew)])
        measures = {}
        for index, (pin, edge, time) in enumerate(events):
            begin, end = time - 1.5, time + 2.0
            measures[f"q{index}"] = f"INTEG i(v{pin.lower()}) FROM={begin * ns} TO={end * ns}"
            measures[f"e{index}"] = f"INTEG i(vvdd) FROM={begin * ns} TO={end * ns}"
            measures[f"l{index}"] = f"AVG i(vvdd) FROM={(time - 1.9) * ns} TO={(time - 1.6) * ns}"
        values = self.run({"CLK": clock, "D": data, "DE": enable}, 0.001, stop, measures)
        missing = [name for name, value in values.items() if value is None]
        if missing:
            raise SimulationError(f"{self.session.folder}/session.log: pin run gave no {', '.join(missing)}")
        found = {}
        for index, (pin, edge, time) in enumerate(events[1:], 1):
            capacitance = abs(values[f"q{index}"]) / v * 1e12
            energy = (-v * values[f"e{index}"] + v * values[f"l{index}"] * 3.5 * ns) * 1e12
            found.setdefault(pin, {})[edge] = (capacitance, energy)
        return found

