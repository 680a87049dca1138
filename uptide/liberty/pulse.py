from uptide.liberty import search as searching
from uptide.liberty.constraint import start
from uptide.liberty.bench import CONSTRAINT, LOAD_HIGH, LOADED, PREPARE, PREPARE_LEAD, RAIL, START
from uptide.liberty.spice import SimulationError
from uptide.liberty.waves import FAST, RAMP

FIRST_WIDTH = 0.15  # ns, the first run at the fastest slew
FIRST_STEP = 0.05  # ns


def width_start(starts, found, widths, index, bound):
    """First run and step of a pulse-width search. Widths are carried from table to table as
    the part above `bound`, the narrowest pulse that the ramps form, since the ramps do not
    scale with the corner. Where the reference table's width lay within a guard of its
    bound, the search starts just above the bound, where the ramps alone set the width."""
    floor = bound + searching.guard(bound) / 2
    margin = starts.typical.get(None, {}).get((index,)) if starts is not None else None
    if index and margin is not None and margin <= searching.guard(bound):
        return floor, searching.guard(floor)
    begun, _ = start(starts, None, None, found, (index,), CONSTRAINT[index])
    if begun:
        return max(bound + begun[0], floor), begun[1]
    if widths:
        return max(widths[-1], floor), searching.guard(floor)
    return max(FIRST_WIDTH, bound + FIRST_STEP), FIRST_STEP


class PulseWidth:
    def formable(self, clock_slew):
        """Narrowest pulse whose two ramps do not overlap."""
        return RAMP * clock_slew + FAST

    def pulse_measure(self, level, clock_slew):
        """A CLK pulse at `level` (1: high, 0: low) of a given width must carry a 1 and then a 0
        to Q; both pulses are in one run. A pulse too narrow to form fails without a run."""
        clock, data = self.row.clock, self.row.data[0]
        settle = 2 * max(delay for (slew, edge), delay in self.settled.items() if slew == clock_slew)
        half = RAMP * clock_slew / 2

        def measure(width):
            if width <= self.formable(clock_slew):
                return False, None
            if level == 1:
                # CLK low opens the master to D, and the pulse must pass it through the slave
                open_at = START + LOAD_HIGH
                clock_edges = [(START, FAST), (open_at, FAST)]
                data_edges = [(open_at + PREPARE, FAST)]
                time = max(open_at + PREPARE + PREPARE_LEAD, START + LOADED)
            else:
                # D moves while CLK is high, and the low pulse must let the master take it
                clock_edges = [(START, FAST)]
                data_edges = [(START + LOAD_HIGH, FAST)]
                time = max(START + LOAD_HIGH + PREPARE_LEAD, START + LOADED)
            # every run at this level makes the same edges up to `ready`
            ready = time
            checks = []
            for value in (1, 0):
                begin = time + half
                clock_edges += [(begin, clock_slew), (begin + width, clock_slew)]
                check = begin + width + settle
                checks.append((value, check))
                if value == 1:
                    # after a high pulse CLK is low and the slave holds, so D may move at once;
                    # after a low pulse CLK is high and D waits until Q has been read
                    ended = begin + width + half
                    moved = ended + PREPARE if level == 1 else max(check, ended) + 0.05
                    data_edges.append((moved, FAST))
                    time = max(check + 0.05, moved + PREPARE_LEAD)
            stop = checks[-1][1] + 0.1
            waves = {clock: self.wave(0, clock_edges), data: self.wave(0, data_edges)}
            waves.update({name: self.wave(1, []) for name in self.selects})
            key = ("pulse", level)
            origin = self.resumed(key, ready)
            measures = {f"q{index}": f"FIND v(q) AT={(check - origin) * 1e-9}"
                        for index, (value, check) in enumerate(checks)}
            values = self.run(waves, 0.0, stop, measures, step=self.search_step(clock_slew), key=key, ready=ready)
            passed = True
            for index, (value, check) in enumerate(checks):
                if values.get(f"q{index}") is None:
                    raise SimulationError(f"{self.session.folder}/session.log: pulse run gave no q{index}")
                passed &= abs(values[f"q{index}"] - value * self.vdd) <= RAIL * self.vdd
            return passed, None
        return measure

    def pulse_table(self, level, starts=None):
        """Least CLK pulse at `level` on each constraint slew, with the searches and the
        passing end of each above its bound."""
        widths, searches, found = [], [], {}
        for index, clock_slew in enumerate(CONSTRAINT):
            bound = self.formable(clock_slew)
            guess, step = width_start(starts, found, widths, index, bound)
            where = f"{self.row.name} CLK {'high' if level else 'low'} pulse at {clock_slew} ns"
            before = self.transients
            result = searching.find(self.pulse_measure(level, clock_slew), guess, step, where, cliff=True)
            result.transients = self.transients - before
            searches.append(result)
            widths.append(result.value)
            found[(index,)] = result.passing - bound
        return widths, searches, {"values": {None: found}, "slopes": {}}
