from uptide.liberty import search as searching
from uptide.liberty.bench import (CONSTRAINT, CONSTRAINT_STEP, FIRST_RUNS, FIRST_WIDTH, NEXT_RUNS,
                                    NEXT_WIDTH, RAIL, SETTLED, settle)
from uptide.liberty.spice import SimulationError
from uptide.liberty.waves import FAST, RAMP


class PulseWidth:
    def pulse_passes(self, level, value, clock_slew):
        """A CLK pulse at `level` (1: high, 0: low) of the given width still moves `value` to Q."""
        def passes(width):
            ramp = RAMP * clock_slew
            gap = ramp + settle(0.0) + SETTLED
            load_edge = 0.5 + ramp
            fall_0 = load_edge + gap
            if level == 1:
                begin = fall_0 + gap
                clock_edges = [(load_edge, clock_slew), (fall_0, clock_slew), (begin, clock_slew),
                               (begin + width, clock_slew)]
                data_at = fall_0 + gap / 2
            else:
                rise_1 = fall_0 + gap
                begin = rise_1 + gap
                clock_edges = [(load_edge, clock_slew), (fall_0, clock_slew), (rise_1, clock_slew),
                               (begin, clock_slew), (begin + width, clock_slew)]
                data_at = rise_1 + gap / 2
            if width <= RAMP * clock_slew + FAST:
                return False
            stop = begin + width + gap
            waves = {"CLK": self.wave(0, clock_edges), "D": self.wave(1 - value, [(data_at, FAST)]),
                     "DE": self.wave(1, [])}
            values = self.run(waves, 0.0, stop, {"final": f"FIND v(q) AT={(stop - 0.05) * 1e-9}"},
                              step=CONSTRAINT_STEP)
            if values["final"] is None:
                raise SimulationError(f"{self.session.folder}/session.log: pulse run gave no final")
            return abs(values["final"] - value * self.vdd) <= RAIL * self.vdd
        return passes

    def pulse_table(self, level):
        widths = []
        for clock_slew in CONSTRAINT:
            worst = None
            for value in (0, 1):
                passes = self.pulse_passes(level, value, clock_slew)
                start = widths[-1] if widths else 0.1
                result = None
                if widths:
                    try:
                        result = searching.search(passes, start, NEXT_WIDTH, NEXT_RUNS, cliff=True)
                    except searching.SearchError:
                        result = None
                if result is None:
                    result = searching.search(passes, max(start, RAMP * clock_slew + FIRST_WIDTH), FIRST_WIDTH,
                                              FIRST_RUNS, cliff=True)
                worst = result.value if worst is None else max(worst, result.value)
            widths.append(worst)
        return widths
