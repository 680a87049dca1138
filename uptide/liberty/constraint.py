import math

from uptide.liberty import search as searching
from uptide.liberty.bench import (CONSTRAINT, CONSTRAINT_STEP, FIRST_RUNS, FIRST_WIDTH, NEXT_RUNS,
                                    NEXT_WIDTH, PUSH_OUT, RAIL, SETTLED, settle)
from uptide.liberty.spice import SimulationError
from uptide.liberty.waves import FAST, RAMP


class Constraints:
    def capture(self, pin, kind, edge, held, data_slew, clock_slew, offset):
        """One run of the constraint bench: Q first loads `held`, then the pin makes its `edge`
        (rise or fall) `offset` ns before (setup) or after (hold) the test edge of CLK.
        Returns the CLK to Q delay in ns (None where Q did not cross), the value Q should
        take, the value it held before, and the measured values."""
        ramp = RAMP * max(clock_slew, data_slew)
        gap = ramp + settle(0.0) + SETTLED
        load_edge = 0.5 + RAMP * clock_slew
        fall_0 = load_edge + gap
        test = fall_0 + 2 * gap
        prepare = fall_0 + gap / 2  # data moves to its starting level while the master is open
        at = test - offset if kind == "setup" else test + offset
        stop = max(test, at) + gap
        if at - RAMP * data_slew / 2 < fall_0 + RAMP * clock_slew:
            raise SimulationError(f"{pin} {kind} offset {offset:.4g} ns reaches back past the clock's fall")
        start = 0 if edge == "rise" else 1  # the pin's level before its edge
        if pin == "D":
            # the clock takes the new level when setup is met and the old one when hold is;
            # Q first holds the other value, so that meeting the constraint moves Q
            expect = 1 - start if kind == "setup" else start
            held = 1 - expect
            edges_d = ([(prepare, FAST)] if start != held else []) + [(at, data_slew)]
            waves = {"D": self.wave(held, edges_d), "DE": self.wave(1, [])}
        else:
            # D takes the other value after Q has loaded `held`, so DE chooses between the two
            edges_d = [(prepare, FAST)]
            edges_de = ([(prepare, FAST)] if start != 1 else []) + [(at, data_slew)]
            waves = {"D": self.wave(held, edges_d), "DE": self.wave(1, edges_de)}
            selected = 1 - start if kind == "setup" else start  # the DE level that the clock sees
            expect = 1 - held if selected else held
        clock = self.wave(0, [(load_edge, clock_slew), (fall_0, clock_slew), (test, clock_slew)])
        waves["CLK"] = clock
        v = self.vdd
        ns = 1e-9
        before = test - RAMP * clock_slew
        direction = "RISE" if expect == 1 else "FALL"
        measures = {
            "delay": f"TRIG v(clk) VAL={v / 2} RISE=2 TARG v(q) VAL={v / 2} {direction}=1 TD={before * ns}",
            "held": f"FIND v(q) AT={before * ns}",
            "final": f"FIND v(q) AT={(stop - 0.05) * ns}",
            "high": f"MAX v(q) FROM={before * ns} TO={(stop - 0.05) * ns}",
            "low": f"MIN v(q) FROM={before * ns} TO={(stop - 0.05) * ns}",
        }
        values = self.run(waves, 0.0, stop, measures, step=CONSTRAINT_STEP)
        for name in ("held", "final", "high", "low"):
            if values.get(name) is None:
                raise SimulationError(f"{self.session.folder}/session.log: {pin} {kind} run gave no {name}")
        if abs(values["held"] - held * v) > RAIL * v:
            raise SimulationError(f"{self.session.folder}/session.log: {pin} {kind}: Q did not load {held}")
        delay = values["delay"] / ns if values["delay"] is not None else None
        return delay, expect, held, values

    def constraint_passes(self, pin, kind, edge, held, data_slew, clock_slew, settled):
        def passes(offset):
            delay, expect, loaded, values = self.capture(pin, kind, edge, held, data_slew, clock_slew, offset)
            v = self.vdd
            at_rail = abs(values["final"] - expect * v) <= RAIL * v
            if expect == loaded:
                # Q must not move: the old value stays, with no swing past half the supply
                return at_rail and (values["high"] < v / 2 if loaded == 0 else values["low"] > v / 2)
            return at_rail and delay is not None and delay <= PUSH_OUT * settled
        return passes

    def settled_delay(self, pin, kind, edge, held, data_slew, clock_slew):
        delay, expect, loaded, values = self.capture(pin, kind, edge, held, data_slew, clock_slew, SETTLED)
        if expect == loaded:
            return None
        if delay is None:
            raise SimulationError(f"{self.session.folder}/session.log: {pin} {kind} {edge}: Q does not switch "
                                  f"{SETTLED} ns from the clock")
        return delay

    def constraint_table(self, pin, kind, edge, helds):
        """3 by 3 table (data slew by clock slew) of the least offset, the worse of the held levels,
        and each level's offset at every point searched at more than one."""
        table = [[None] * len(CONSTRAINT) for _ in CONSTRAINT]
        levels = []
        for row, data_slew in enumerate(CONSTRAINT):
            for column, clock_slew in enumerate(CONSTRAINT):
                values = []
                for held in helds:
                    settled = self.settled_delay(pin, kind, edge, held, data_slew, clock_slew)
                    cliff = settled is None
                    passes = self.constraint_passes(pin, kind, edge, held, data_slew, clock_slew, settled)
                    neighbour = table[row][column - 1] if column else (table[row - 1][0] if row else None)
                    result = None
                    if neighbour is not None:
                        try:
                            result = searching.search(passes, neighbour, NEXT_WIDTH, NEXT_RUNS, cliff)
                        except searching.SearchError:
                            result = None
                    if result is None:
                        guess = neighbour if neighbour is not None else (0.1 if kind == "setup" else 0.0)
                        result = searching.search(passes, guess, FIRST_WIDTH, FIRST_RUNS, cliff)
                        if cliff and result.passing - result.failing > searching.guard(result.passing):
                            raise searching.SearchError(f"{pin} {kind} {edge}: bracket too wide")
                    values.append(result.value)
                table[row][column] = worse(values, f"{pin} {kind} {edge} at {data_slew} and {clock_slew} ns")
                if len(helds) > 1:
                    levels += [{"pin": pin, "kind": kind, "edge": edge, "data_slew": data_slew,
                                "clock_slew": clock_slew, "held": held, "value": value,
                                "written": value == table[row][column]} for held, value in zip(helds, values)]
        return table, levels


def worse(values, point):
    """The greatest offset of the held levels at one point."""
    if not values or any(value is None or not math.isfinite(value) for value in values):
        raise searching.SearchError(f"{point}: held levels gave {values}")
    return max(values)
