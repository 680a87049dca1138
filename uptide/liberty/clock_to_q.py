from uptide.liberty.bench import LOAD_HIGH, PREPARE, PREPARE_LEAD, START, settling
from uptide.liberty.spice import SimulationError
from uptide.liberty.waves import FAST, RAMP

LEAK_SPAN = 0.5  # ns at the end of a window over which the supply current gives the leakage
SETTLED_Q = 1e-4  # share of vdd within which Q must lie at the end of its window


def windows(found, load):
    """ns from the measured clock's 50% point to the end of Q's rising and falling windows."""
    return {edge: settling(found, load, edge, f"cell_{edge}", f"{edge}_transition") for edge in ("rise", "fall")}


class ClockToQ:
    def clock_to_q(self, slew, load):
        """Delay and slew of Q rising and falling, and the energy of each edge, at one point."""
        half = RAMP * slew / 2
        found = self.arcs.setdefault(slew, [])
        # the leakage is read once the clock ramp has been over for 0.3 ns
        window = {edge: max(length, half + 0.3 + LEAK_SPAN) for edge, length in windows(found, load).items()}
        clock, data = self.row.clock, self.row.data[0]
        # A clock pulse loads the value that Q holds in the operating point, so that Q does not
        # move at this load before the measured edges, and D then takes the other value. The
        # first measured edge is the one that this makes.
        waves = {clock: self.wave(0, []), data: self.wave(0, [])}
        waves.update({name: self.wave(1, []) for name in self.selects})
        resting = int(self.resting(waves) > self.vdd / 2)
        data_edges = [(START, FAST)] if resting else []
        pulse = START + PREPARE_LEAD if resting else START
        clock_edges = [(pulse, FAST), (pulse + LOAD_HIGH, FAST)]
        data_edges.append((pulse + LOAD_HIGH + PREPARE, FAST))
        ready = pulse + LOAD_HIGH + PREPARE + PREPARE_LEAD
        order = ("fall", "rise") if resting else ("rise", "fall")
        measured = {}
        ramp = ready
        for edge in order:
            at = ramp + half
            measured[edge] = (at - half - 0.05, at + window[edge])
            clock_edges.append((at, slew))
            if edge == order[0]:
                # CLK falls, D takes the other value, and the next edge comes once the master
                # has settled on it
                fall = at + window[edge] + FAST
                clock_edges.append((fall, FAST))
                data_edges.append((fall + PREPARE, FAST))
                ramp = fall + PREPARE + PREPARE_LEAD
        stop = measured[order[1]][1]
        waves = {clock: self.wave(0, clock_edges), data: self.wave(0, data_edges)}
        waves.update({name: self.wave(1, []) for name in self.selects})
        # every run of the table makes the same edges up to `ready`
        key = ("clock_to_q",)
        begin = self.resumed(key, ready)
        v = self.vdd
        ns = 1e-9
        clk = clock.lower()
        measures = {"before": f"FIND v(q) AT={(measured[order[0]][0] - begin) * ns}"}
        for edge, (start, end) in measured.items():
            word = edge.upper()
            low, high = (0.2 * v, 0.8 * v) if edge == "rise" else (0.8 * v, 0.2 * v)
            start, end = (start - begin) * ns, (end - begin) * ns
            tail = end - LEAK_SPAN * ns
            measures[f"delay_{edge}"] = (f"TRIG v({clk}) VAL={v / 2} RISE=1 TD={start} "
                                         f"TARG v(q) VAL={v / 2} {word}=1 TD={start}")
            measures[f"slew_{edge}"] = (f"TRIG v(q) VAL={low} {word}=1 TD={start} "
                                        f"TARG v(q) VAL={high} {word}=1 TD={start}")
            measures[f"begin_{edge}"] = f"FIND supply AT={start}"
            measures[f"tail_{edge}"] = f"FIND supply AT={tail}"
            measures[f"end_{edge}"] = f"FIND supply AT={end}"
            measures[f"q_tail_{edge}"] = f"FIND v(q) AT={tail}"
            measures[f"q_end_{edge}"] = f"FIND v(q) AT={end}"
        # Charges are read from the integral of the supply current over the run's own points,
        # since meas INTEG and AVG read an uneven step wrongly, and worked out in ngspice, where
        # the differences keep their digits. Over the end of the rise window the load's own
        # current is taken off the leakage; a falling Q discharges its load into ground.
        capacitance = load * 1e-12
        derived = {
            "charge_rise": "end_rise - begin_rise",
            "charge_fall": "end_fall - begin_fall",
            "leak_rise": (f"(end_rise - tail_rise + {capacitance:.6e} * (q_end_rise - q_tail_rise))"
                          f" / {LEAK_SPAN * ns:.6e}"),
            "leak_fall": f"(end_fall - tail_fall) / {LEAK_SPAN * ns:.6e}",
            "short_rise": f"{v:.6g} - q_end_rise",
            "short_fall": "q_end_fall",
        }
        values = self.run(waves, load, stop, measures, vectors={"supply": "integ(i(vvdd))"}, derived=derived,
                          key=key, ready=ready)
        where = f"{self.session.folder}/session.log: CLK to Q at {slew} ns, {load} pF"
        missing = [name for name, value in values.items() if value is None]
        if missing:
            raise SimulationError(f"{where}: no {', '.join(missing)}")
        if abs(values["before"] - resting * v) > SETTLED_Q * v:
            raise SimulationError(f"{where}: Q is {values['before']:.6g} V before the first measured edge, "
                                  f"not {resting * v:g} V")
        for edge in order:
            if abs(values[f"short_{edge}"]) > SETTLED_Q * v:
                raise SimulationError(f"{where}: Q is {values[f'short_{edge}']:.6g} V short of its rail at the "
                                      f"end of its {edge} window")
        energy = {}
        for edge, (opened, closed) in measured.items():
            energy[edge] = -v * values[f"charge_{edge}"] + v * values[f"leak_{edge}"] * (closed - opened) * ns
        # a rising Q still owes its load the charge to the rail, which the supply gives
        energy["rise"] -= capacitance * v * (v - values["short_rise"])
        result = {
            "cell_rise": values["delay_rise"] / ns, "cell_fall": values["delay_fall"] / ns,
            "rise_transition": values["slew_rise"] / ns, "fall_transition": values["slew_fall"] / ns,
            "rise_power": energy["rise"] * 1e12, "fall_power": energy["fall"] * 1e12,
        }
        found.append((load, result))
        return result
