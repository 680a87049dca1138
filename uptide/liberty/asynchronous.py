import math

from uptide.liberty import search as searching
from uptide.liberty.bench import (CONSTRAINT, LOAD_HIGH, LOADED, OPEN_SETTLE, PREPARE,
                                    PREPARE_LEAD, PUSH_OUT, RAIL, START, asserted, forced, settle,
                                    settling)
from uptide.liberty.constraint import FIRST_STEP_SHARE, ORDER, predict, start
from uptide.liberty.pulse import width_start
from uptide.liberty.spice import SimulationError
from uptide.liberty.waves import FAST, RAMP

RELEASES = {"recovery": "setup", "removal": "hold"}  # the constraint each one is placed like
# A table's first point starts on the passing side, near where the drawn reset and set cells
# release at the fastest point (recovery 3 to 9 ps, removal 76 ps, settled CLK to Q 132 ps)
FIRST_RELEASE = {"recovery": 0.2, "removal": 0.8}  # share of the settled CLK to Q
CASES = ("recovery", "clock_low", "clock_high")  # how a pulse of the pin ends


def edge_word(level):
    return "RISE" if level else "FALL"


class AsynchronousPins:
    def asynchronous_pin(self, name):
        for pin in self.row.asynchronous:
            if pin.pin == name:
                return pin
        raise SimulationError(f"{self.row.name}: {name} is no asynchronous pin")

    # ASSERTING ARC

    def asynchronous_to_q(self, name, slew, load):
        """Delay and slew of Q as the pin asserts, once with CLK low and once with CLK high.
        Each figure takes the slower of the two clock states."""
        pin = self.asynchronous_pin(name)
        value, on = forced(pin), asserted(pin)
        half = RAMP * slew / 2
        found = self.arcs.setdefault((name, slew), [])
        # Q settles after the pin in a window that follows its delay and slew at smaller loads
        # (see clock_to_q); the clock edge that loads the other value gets settle(load)
        window = max(settling(found, load, edge_word(value).lower(), "delay", "transition"), half + 0.3)
        waves = {self.row.clock: self.wave(0, []), self.row.data[0]: self.wave(1 - value, []),
                 name: self.wave(1 - on, [])}
        waves.update({select: self.wave(1, []) for select in self.selects})
        # The first CLK edge loads the other value from the forced one. Where Q holds that value
        # in the operating point already, it does not move, and every run of the table makes
        # the same edges before the pin asserts; else Q moves at this load and settles first.
        still = (self.resting(waves) > self.vdd / 2) == bool(1 - value)
        ready = START + (LOADED if still else max(LOADED, settle(load)))
        first = ready + half
        release = first + window
        reload = release + PREPARE_LEAD
        second = reload + settle(load) + half
        stop = second + window
        waves = {
            name: self.wave(1 - on, [(first, slew), (release, FAST), (second, slew)]),
            self.row.clock: self.wave(0, [(START, FAST), (START + LOAD_HIGH, FAST), (reload, FAST)]),
            self.row.data[0]: self.wave(1 - value, []),
        }
        waves.update({select: self.wave(1, []) for select in self.selects})
        shared = ("asynchronous_to_q", name) if still else None
        origin = self.resumed(shared, ready) if still else 0.0
        v = self.vdd
        ns = 1e-9
        node, q_edge, pin_edge = name.lower(), edge_word(value), edge_word(on)
        high, low = (0.8 * v, 0.2 * v) if value == 0 else (0.2 * v, 0.8 * v)
        measures = {}
        for state, at, settled in (("low", first, release), ("high", second, stop)):
            begin = (at - half - origin) * ns
            measures[f"delay_{state}"] = (f"TRIG v({node}) VAL={v / 2} {pin_edge}=1 TD={begin} "
                                          f"TARG v(q) VAL={v / 2} {q_edge}=1 TD={begin}")
            measures[f"slew_{state}"] = (f"TRIG v(q) VAL={high} {q_edge}=1 TD={begin} "
                                         f"TARG v(q) VAL={low} {q_edge}=1 TD={begin}")
            measures[f"before_{state}"] = f"FIND v(q) AT={begin}"
            measures[f"after_{state}"] = f"FIND v(q) AT={(settled - 0.05 - origin) * ns}"
        values = self.run(waves, load, stop, measures, step=self.arc_step(slew), key=shared, ready=ready)
        missing = [key for key, found in values.items() if found is None]
        where = f"{self.session.folder}/session.log: {name} to Q at {slew} ns, {load} pF"
        if missing:
            raise SimulationError(f"{where}: no {', '.join(missing)}")
        for state in ("low", "high"):
            if abs(values[f"before_{state}"] - (1 - value) * v) > RAIL * v:
                raise SimulationError(f"{where}: Q did not load {1 - value} with CLK {state}")
            if abs(values[f"after_{state}"] - value * v) > RAIL * v:
                raise SimulationError(f"{where}: Q did not reach {value} with CLK {state}")
        result = {
            "delay": max(values["delay_low"], values["delay_high"]) / ns,
            "transition": max(values["slew_low"], values["slew_high"]) / ns,
            "delay_clock_low": values["delay_low"] / ns, "delay_clock_high": values["delay_high"] / ns,
        }
        found.append((load, result))
        return result

    # RECOVERY AND REMOVAL

    def release_measure(self, name, kind, data_slew, clock_slew):
        """The search's measure at one point: the pin is released `offset` ns before (recovery)
        or after (removal) the test edge of CLK, with the selects choosing the data, which is
        the other value from the forced one. At recovery the edge must load the data within
        5% of the settled CLK to Q, and at removal Q must not move. Both are cliffs to the
        search, which then writes the guard on top of the passing end."""
        pin = self.asynchronous_pin(name)
        value, on = forced(pin), asserted(pin)
        loads = 1 - value
        settled = self.settled.get((clock_slew, "rise" if loads else "fall"))
        if settled is None:
            raise SimulationError(f"no settled CLK to Q for Q {'rise' if loads else 'fall'} at {clock_slew} ns")
        sign = 1 if kind == "recovery" else -1
        open_at = START + LOAD_HIGH
        ready = open_at + OPEN_SETTLE
        clock_half, data_half = RAMP * clock_slew / 2, RAMP * data_slew / 2
        v = self.vdd
        ns = 1e-9

        def measure(offset):
            test = max(ready, START + LOADED) + clock_half
            test = max(test, ready + data_half + sign * offset)
            at = test - sign * offset
            before = test - clock_half
            stop = max(test + 2 * settled, at + data_half + settled) + 0.1
            waves = {
                name: self.wave(on, [(at, data_slew)]),
                self.row.clock: self.wave(0, [(START, FAST), (open_at, FAST), (test, clock_slew)]),
                self.row.data[0]: self.wave(loads, []),
            }
            waves.update({select: self.wave(1, []) for select in self.selects})
            clock = self.row.clock.lower()
            # every run of this table makes the same edges up to `ready`
            shared = ("release", name, kind)
            origin = self.resumed(shared, ready)
            after, end = (before - origin) * ns, (stop - 0.05 - origin) * ns
            measures = {
                "delay": f"TRIG v({clock}) VAL={v / 2} RISE=1 TD={after} TARG v(q) VAL={v / 2} {edge_word(loads)}=1 "
                         f"TD={after}",
                "held": f"FIND v(q) AT={after}",
                "final": f"FIND v(q) AT={end}",
                "high": f"MAX v(q) FROM={after} TO={end}",
                "low": f"MIN v(q) FROM={after} TO={end}",
            }
            values = self.run(waves, 0.0, stop, measures, step=self.search_step(data_slew, clock_slew), key=shared,
                              ready=ready)
            for key in ("held", "final", "high", "low"):
                if values.get(key) is None:
                    raise SimulationError(f"{self.session.folder}/session.log: {name} {kind} run gave no {key}")
            if abs(values["held"] - value * v) > RAIL * v:
                raise SimulationError(f"{self.session.folder}/session.log: {name} {kind}: Q was not {value} "
                                      "before the edge")
            if kind == "removal":
                still = values["high"] < v / 2 if value == 0 else values["low"] > v / 2
                return still and abs(values["final"] - value * v) <= RAIL * v, None
            if values["delay"] is None:
                return False, None
            loaded = abs(values["final"] - loads * v) <= RAIL * v
            return loaded and values["delay"] / ns <= PUSH_OUT * settled, None
        return measure

    def release_table(self, name, kind, starts=None):
        """3 by 3 table (pin slew by clock slew) of recovery or removal, with the searches and
        the passing end of each for the tables that start from this one."""
        table = [[None] * len(CONSTRAINT) for _ in CONSTRAINT]
        found, searches = {}, []
        scale = max(delay for (slew, _), delay in self.settled.items() if slew == CONSTRAINT[0])
        for row, column in ORDER:
            data_slew, clock_slew = CONSTRAINT[row], CONSTRAINT[column]
            where = f"{self.row.name} {name} {kind} at {data_slew} ns {name} and {clock_slew} ns clock slew"
            begun, _ = start(starts, None, None, found, (row, column), clock_slew)
            if begun or found:
                guess, step = begun or predict(found, row, column, RELEASES[kind], scale)
            else:
                guess, step = FIRST_RELEASE[kind] * scale, FIRST_STEP_SHARE * scale
            before = self.transients
            result = searching.find(self.release_measure(name, kind, data_slew, clock_slew), guess, step, where,
                                    cliff=True)
            result.transients = self.transients - before
            searches.append(result)
            found[(row, column)] = result.passing
            table[row][column] = result.value
        return table, searches, {"values": {None: found}, "slopes": {}}

    # PULSE WIDTH

    def asynchronous_pulse_measure(self, name, case, slew, recovery=None):
        """A pulse of the pin of a given width, with the selects low, must bring Q from the
        other value to the forced one, which Q must keep through the next rising edge of CLK.
        The pulse ends `recovery` ns before that edge (case recovery), or with CLK low or high
        and the edge PREPARE_LEAD after it. A pulse too narrow to form fails without a run."""
        pin = self.asynchronous_pin(name)
        value, on = forced(pin), asserted(pin)
        if case not in CASES:
            raise SimulationError(f"{self.row.name}: no pulse case {case}")
        if case == "recovery" and (recovery is None or not math.isfinite(recovery)):
            raise SimulationError(f"{self.row.name} {name}: no recovery for the pulse at {slew} ns")
        clock, data = self.row.clock, self.row.data[0]
        half = RAMP * slew / 2
        # Q loads the other value with the selects choosing the data; then the selects go low
        # and the data takes the forced value, so that the next edge may only keep it
        if case == "clock_high":
            clock_edges = [(START, FAST)]
            moved = START + LOAD_HIGH
        else:
            clock_edges = [(START, FAST), (START + LOAD_HIGH, FAST)]
            moved = START + LOAD_HIGH + PREPARE
        begin = max(moved + PREPARE_LEAD, START + LOADED) + half
        v = self.vdd
        ns = 1e-9

        def measure(width):
            if width <= self.formable(slew):
                return False, None
            end = begin + width
            edges = list(clock_edges)
            if case == "recovery":
                edge, edge_slew = end + recovery, slew
            elif case == "clock_low":
                edge, edge_slew = end + half + PREPARE_LEAD, FAST
            else:
                fall = end + half + PREPARE_LEAD
                edges.append((fall, FAST))
                edge, edge_slew = fall + PREPARE_LEAD, FAST
            edge_begin = edge - RAMP * edge_slew / 2
            if edge_begin <= begin - half:
                raise SimulationError(f"{self.row.name} {name}: the edge at the recovery of {recovery} ns comes "
                                      f"before a pulse of {width} ns")
            edges.append((edge, edge_slew))
            settled = 2 * max(delay for (slew_key, _), delay in self.settled.items() if slew_key == edge_slew)
            stop = edge + RAMP * edge_slew / 2 + settled + 0.1
            waves = {
                name: self.wave(1 - on, [(begin, slew), (end, slew)]),
                clock: self.wave(0, edges),
                data: self.wave(1 - value, [(moved, FAST)]),
            }
            waves.update({select: self.wave(1, [(moved, FAST)]) for select in self.selects})
            # every run of this case makes the same edges up to the start of the pulse
            shared = ("asynchronous_pulse", name, case)
            ready = begin - half
            origin = self.resumed(shared, ready)
            start = (ready - origin) * ns
            measures = {
                "held": f"FIND v(q) AT={start}",
                "reached": f"WHEN v(q)={v / 2} {edge_word(value)}=1 TD={start}",
                "lost": f"WHEN v(q)={v / 2} {edge_word(1 - value)}=1 TD={start}",
                "final": f"FIND v(q) AT={(stop - 0.05 - origin) * ns}",
            }
            values = self.run(waves, 0.0, stop, measures, step=self.search_step(slew, edge_slew), key=shared,
                              ready=ready)
            for key in ("held", "final"):
                if values.get(key) is None:
                    raise SimulationError(f"{self.session.folder}/session.log: {name} pulse run gave no {key}")
            if abs(values["held"] - (1 - value) * v) > RAIL * v:
                raise SimulationError(f"{self.session.folder}/session.log: {name} pulse: Q did not load "
                                      f"{1 - value}")
            reached = values.get("reached") is not None and values["reached"] / ns + origin < edge_begin
            kept = values.get("lost") is None and abs(values["final"] - value * v) <= RAIL * v
            return reached and kept, None
        return measure

    def asynchronous_pulse_table(self, name, case, recovery=None, starts=None):
        """Least pulse of the pin in one case on each constraint slew, with the searches and
        the passing end of each above its bound. The recovery case is released at the
        diagonal of the recovery table."""
        widths, searches, found = [], [], {}
        for index, slew in enumerate(CONSTRAINT):
            bound = self.formable(slew)
            guess, step = width_start(starts, found, widths, index, bound)
            where = f"{self.row.name} {name} pulse, {case.replace('_', ' ')}, at {slew} ns"
            point = recovery[index][index] if case == "recovery" else None
            before = self.transients
            result = searching.find(self.asynchronous_pulse_measure(name, case, slew, point), guess, step, where,
                                    cliff=True)
            result.transients = self.transients - before
            searches.append(result)
            widths.append(result.value)
            found[(index,)] = result.passing - bound
        return widths, searches, {"values": {None: found}, "slopes": {}}


def largest(cases, where):
    """The greatest width of the pulse cases at one slew."""
    if set(cases) != set(CASES) or any(value is None or not math.isfinite(value) for value in cases.values()):
        raise searching.SearchError(f"{where}: pulse cases gave {cases}")
    return max(cases.values())


def pulse_widths(data, pin, where):
    """The written width at each slew, the largest of the cases, and a row for each case and slew."""
    widths, rows = [], []
    for index, slew in enumerate(CONSTRAINT):
        cases = {}
        for case in CASES:
            found = data.get(f"{pin}_width_{case}")
            cases[case] = found[index] if found is not None and len(found) == len(CONSTRAINT) else None
        width = largest(cases, f"{where} {pin} pulse at {slew} ns")
        widths.append(width)
        rows += [{"pin": pin, "case": case, "slew": slew, "width": cases[case], "written": cases[case] == width}
                 for case in CASES]
    return widths, rows
