import math
from dataclasses import dataclass, field

from uptide.liberty import search as searching
from uptide.liberty.bench import (CONSTRAINT, LOAD_HIGH, LOADED, OPEN_SETTLE, PREPARE,
                                    PREPARE_LEAD, PUSH_OUT, RAIL, SETTLED, START)
from uptide.liberty.spice import SimulationError
from uptide.liberty.waves import FAST, RAMP

# SLEW MODEL
# A constraint moves with the square root of either slew, so each axis is a straight
# line in sqrt(slew) and the two axes add. Until an axis has two points its slope is
# taken from these values, in ns per sqrt(ns).
ROOTS = [math.sqrt(slew) for slew in CONSTRAINT]
SLOPES = {"setup": (0.3, -0.25), "hold": (-0.3, 0.25)}  # data axis, clock axis
# The first point of a table starts on the passing side, so that its search walks down
# to the largest crossing and not into a pocket that passes below a failing hump. The
# drawn cells set up in 1.4 to 1.9 times the settled CLK to Q at the fastest point.
FIRST_GUESS = {"setup": 2.0, "hold": 0.2}  # share of the settled CLK to Q
FIRST_STEP_SHARE = 0.2  # share of the settled CLK to Q
ORDER = [(0, 0), (0, 1), (1, 0), (1, 1), (0, 2), (2, 0), (1, 2), (2, 1), (2, 2)]


def along(values, row, column, axis, kind):
    """Prediction from the points before this one on one axis, with the distance it spans."""
    step = (1, 0) if axis == 0 else (0, 1)
    index = (row, column)[axis]
    previous = (row - step[0], column - step[1])
    if index == 0 or previous not in values:
        return None
    before = (row - 2 * step[0], column - 2 * step[1])
    if index >= 2 and before in values:
        slope = (values[previous] - values[before]) / (ROOTS[index - 1] - ROOTS[index - 2])
    else:
        slope = SLOPES[kind][axis]
    move = slope * (ROOTS[index] - ROOTS[index - 1])
    return values[previous] + move, abs(move)


def predict(values, row, column, kind, settled):
    """First run and bracket step of a point from the points already found."""
    if not values:
        return FIRST_GUESS[kind] * settled, FIRST_STEP_SHARE * settled
    corner = (row - 1, column - 1)
    if row and column and {(row - 1, column), (row, column - 1), corner} <= values.keys():
        guess = values[(row - 1, column)] + values[(row, column - 1)] - values[corner]
        move = abs(guess - values[corner])
        return guess, max(0.005, 0.1 * move)
    for axis in (1, 0):
        found = along(values, row, column, axis, kind)
        if found:
            guess, move = found
            return guess, max(0.01, 0.25 * move)
    raise searching.SearchError(f"no point found next to ({row}, {column})")


# CONTINUATION
# A table starts from one searched before it in the same run: the slow corner from the
# typical one, scaled by the ratio of their settled CLK to Q, a second held level from
# the first, and a cell from the cell it follows in the cell table. A point with its three
# neighbours known starts from the table's own slew model plus the reference table's
# departure from that model at the point, and a point that extends an axis from the
# point before it plus the reference table's change along the axis.
SHARE = 0.25  # of the distance a start is carried, as its first bracket step
FIRST_SHARE = 0.5  # the same for a first point, which the settled ratio alone carries
STEP_LEAST = 0.003  # ns


@dataclass
class Starts:
    """Values of earlier tables that a table starts from, keyed by held level and point."""
    typical: dict = field(default_factory=dict)  # the same table at the typical corner
    slopes: dict = field(default_factory=dict)  # its final slopes, per ns of offset
    ratio: dict = field(default_factory=dict)  # clock slew: settled CLK to Q here over the typical corner's
    followed: dict = field(default_factory=dict)  # the same table of the cell this one follows


def corners_of(point):
    """The three neighbours that the slew model adds for a point of a 3 by 3 table."""
    if len(point) != 2 or not point[0] or not point[1]:
        return None
    row, column = point
    return (row - 1, column), (row, column - 1), (row - 1, column - 1)


def before_on_axis(point):
    """The point before `point` on the axis it extends."""
    if len(point) == 1:
        return (point[0] - 1,) if point[0] else None
    row, column = point
    if row and column:
        return None
    if row:
        return row - 1, column
    return (row, column - 1) if column else None


def carried(found, reference, point, scale=1.0, axes=True):
    """Start (guess, step) of `point` from a reference table, with the reference's changes
    multiplied by `scale`. Returns None where the points it needs are not known, and for a
    point that extends an axis unless `axes`."""
    known = [place for place in found if place in reference]
    if point not in reference or any(not math.isfinite(reference[place]) for place in known + [point]):
        return None
    if not known:
        guess = reference[point] * scale
        return guess, max(STEP_LEAST, FIRST_SHARE * abs(guess - reference[point]))
    three = corners_of(point)
    if three and all(place in known for place in three):
        own = found[three[0]] + found[three[1]] - found[three[2]]
        theirs = reference[three[0]] + reference[three[1]] - reference[three[2]]
        guess = own + scale * (reference[point] - theirs)
        return guess, max(STEP_LEAST, SHARE * abs(guess - own))
    previous = before_on_axis(point)
    if not axes or previous not in known:
        return None
    guess = found[previous] + scale * (reference[point] - reference[previous])
    return guess, max(STEP_LEAST, SHARE * abs(guess - found[previous]))


def start(starts, held, first, found, point, clock_slew):
    """Start and known slope of one search from the earlier tables, else (None, None) for the
    slew model. `first` holds the first held level's values, which a second level starts
    from where a point has its three neighbours."""
    if starts is not None and held in starts.typical:
        ratio = starts.ratio.get(clock_slew)
        if ratio is None or not math.isfinite(ratio) or ratio <= 0:
            raise searching.SearchError(f"no settled ratio of the corners at {clock_slew} ns")
        begun = carried(found, starts.typical[held], point, ratio)
        if begun:
            slope = starts.slopes.get(held, {}).get(point)
            return begun, None if slope is None else slope / ratio
    if first is not None and found:
        begun = carried(found, first, point, axes=False)
        if begun:
            return begun, None
    if starts is not None and held in starts.followed:
        begun = carried(found, starts.followed[held], point)
        if begun:
            return begun, None
    return None, None


class Constraints:
    settled = {}  # (clock slew, Q edge): settled CLK to Q in ns, shared by every table

    def capture(self, pin, kind, edge, held, data_slew, clock_slew, offset, settled=None, step=None):
        """One run of the constraint bench: Q first loads `held`, then the pin makes its `edge`
        (rise or fall) `offset` ns before (setup) or after (hold) the test edge of CLK.
        Returns the CLK to Q delay in ns (None where Q did not cross), the value Q should
        take, the value it held before, and the measured values."""
        start = 0 if edge == "rise" else 1  # the pin's level before its edge
        expect, held = self.expected(pin, kind, edge, held)
        open_at = START + LOAD_HIGH
        prepare = open_at + PREPARE
        if pin not in self.selects:
            # Q first holds the other value from the one the clock should take, so that
            # meeting the constraint moves Q
            levels = {pin: held}
            prepares = {pin: [(prepare, FAST)]} if start != held else {}
            others = {name: 1 for name in self.selects}
        else:
            # the data takes the other value after Q has loaded `held`, so the select
            # chooses between the two
            data = self.data_of(pin)
            levels = {pin: 1, data: held}
            prepares = {data: [(prepare, FAST)]}
            if start != 1:
                prepares[pin] = [(prepare, FAST)]
            others = {name: 1 for name in self.selects if name != pin}
        ready = prepare + PREPARE_LEAD if prepares else open_at + OPEN_SETTLE
        clock_half, data_half = RAMP * clock_slew / 2, RAMP * data_slew / 2
        sign = 1 if kind == "setup" else -1
        test = max(ready, START + LOADED) + clock_half
        test = max(test, ready + data_half + sign * offset)
        at = test - sign * offset
        before = test - clock_half
        if settled is None:
            # an unloaded Q has switched well before the clock ramp ends, even at the slowest clock
            stop = test + clock_half + 0.5
        else:
            stop = max(test + 2 * settled, at + data_half + settled) + 0.1
        waves = {name: self.wave(level, []) for name, level in others.items()}
        for name, level in levels.items():
            waves[name] = self.wave(level, prepares.get(name, []) + [(at, data_slew)] * (name == pin))
        waves[self.row.clock] = self.wave(0, [(START, FAST), (open_at, FAST), (test, clock_slew)])
        # every run of this pin, edge and held value makes the same edges up to `ready`, so after
        # the first one a run starts from the state that one saved just before it
        key = ("capture", pin, kind, edge, held)
        begin = self.resumed(key, ready)
        v = self.vdd
        ns = 1e-9
        clock = self.row.clock.lower()
        direction = "RISE" if expect == 1 else "FALL"
        after, end = (before - begin) * ns, (stop - 0.05 - begin) * ns
        measures = {
            "delay": f"TRIG v({clock}) VAL={v / 2} RISE=1 TD={after} TARG v(q) VAL={v / 2} {direction}=1 TD={after}",
            "held": f"FIND v(q) AT={after}",
            "final": f"FIND v(q) AT={end}",
            "high": f"MAX v(q) FROM={after} TO={end}",
            "low": f"MIN v(q) FROM={after} TO={end}",
        }
        values = self.run(waves, 0.0, stop, measures, step=step or self.search_step(data_slew, clock_slew), key=key,
                          ready=ready)
        for name in ("held", "final", "high", "low"):
            if values.get(name) is None:
                raise SimulationError(f"{self.session.folder}/session.log: {pin} {kind} run gave no {name}")
        if abs(values["held"] - held * v) > RAIL * v:
            raise SimulationError(f"{self.session.folder}/session.log: {pin} {kind}: Q did not load {held}")
        delay = values["delay"] / ns if values["delay"] is not None else None
        return delay, expect, held, values

    def constraint_measure(self, pin, kind, edge, held, data_slew, clock_slew):
        """The search's measure at one point: (passed, excess over the push-out limit in ns)."""
        settled = self.settled_for(pin, kind, edge, held, clock_slew)

        def measure(offset):
            delay, expect, loaded, values = self.capture(pin, kind, edge, held, data_slew, clock_slew, offset,
                                                         settled)
            v = self.vdd
            at_rail = abs(values["final"] - expect * v) <= RAIL * v
            if expect == loaded:
                # Q must not move: the old value stays, with no swing past half the supply
                still = values["high"] < v / 2 if loaded == 0 else values["low"] > v / 2
                return at_rail and still, None
            if delay is None:
                return False, None
            excess = delay - PUSH_OUT * settled
            return at_rail and excess <= 0, excess
        return measure

    def expected(self, pin, kind, edge, held):
        """The value Q should take and the one it holds before. The clock takes the pin's new
        level when setup is met and its old one when hold is; a select's chosen level picks
        the data (the other value from the held one) or keeps the held value."""
        start = 0 if edge == "rise" else 1
        if pin not in self.selects:
            expect = 1 - start if kind == "setup" else start
            return expect, 1 - expect
        chosen = 1 - start if kind == "setup" else start
        return (1 - held if chosen else held), held

    def settled_for(self, pin, kind, edge, held, clock_slew):
        expect, loaded = self.expected(pin, kind, edge, held)
        if expect == loaded:
            return None
        key = (clock_slew, "rise" if expect else "fall")
        if key not in self.settled:
            raise SimulationError(f"no settled CLK to Q for Q {key[1]} at {clock_slew} ns")
        return self.settled[key]

    def settled_delay(self, clock_slew, q_edge):
        """CLK to Q with D moved SETTLED ns before the clock, for Q rising or falling."""
        data = self.row.data[0]
        delay, expect, loaded, values = self.capture(data, "setup", q_edge, None, FAST, clock_slew, SETTLED,
                                                     step=self.search_step(FAST, clock_slew, settled=True))
        if delay is None or abs(values["final"] - expect * self.vdd) > RAIL * self.vdd:
            raise SimulationError(f"{self.session.folder}/session.log: Q does not {q_edge} {SETTLED} ns "
                                  f"after {data}")
        return delay

    def constraint_table(self, pin, kind, edge, helds, starts=None):
        """3 by 3 table (data slew by clock slew) of the least offset, the worse of the held
        levels, each level's offset at every point searched at more than one, the searches,
        and the passing end and slope of every search for the tables that start from this one."""
        table = [[None] * len(CONSTRAINT) for _ in CONSTRAINT]
        levels, searches = [], []
        found = {held: {} for held in helds}
        slopes = {held: {} for held in helds}
        scale = max(delay for (slew, _), delay in self.settled.items() if slew == CONSTRAINT[0])
        for row, column in ORDER:
            data_slew, clock_slew = CONSTRAINT[row], CONSTRAINT[column]
            values = []
            for index, held in enumerate(helds):
                where = (f"{self.row.name} {pin} {kind} {edge}" + (f" held {held}" if held is not None else "")
                         + f" at {data_slew} ns data and {clock_slew} ns clock slew")
                expect, loaded = self.expected(pin, kind, edge, held)
                cliff = expect == loaded
                first = found[helds[0]] if index else None
                begun, slope = start(starts, held, first, found[held], (row, column), clock_slew)
                guess, step = begun or predict(found[held], row, column, kind, scale)
                if slope is None:
                    near = [slopes[held][point] for point in ((row - 1, column), (row, column - 1))
                            if slopes[held].get(point) is not None]
                    slope = sum(near) / len(near) if near else None
                measure = self.constraint_measure(pin, kind, edge, held, data_slew, clock_slew)
                threshold = None
                if not cliff:
                    threshold = (PUSH_OUT - 1) * self.settled_for(pin, kind, edge, held, clock_slew)
                before = self.transients
                result = searching.find(measure, guess, step, where, cliff=cliff, slope=slope, threshold=threshold)
                result.transients = self.transients - before
                searches.append(result)
                found[held][(row, column)] = result.passing
                slopes[held][(row, column)] = result.slope
                values.append(result.value)
            table[row][column] = worse(values, f"{pin} {kind} {edge} at {data_slew} and {clock_slew} ns")
            if len(helds) > 1:
                levels += [{"pin": pin, "kind": kind, "edge": edge, "data_slew": data_slew,
                            "clock_slew": clock_slew, "held": held, "value": value,
                            "written": value == table[row][column]} for held, value in zip(helds, values)]
        levels.sort(key=lambda level: (CONSTRAINT.index(level["data_slew"]), CONSTRAINT.index(level["clock_slew"])))
        return table, levels, searches, {"values": found, "slopes": slopes}


def worse(values, point):
    """The greatest offset of the held levels at one point."""
    if not values or any(value is None or not math.isfinite(value) for value in values):
        raise searching.SearchError(f"{point}: held levels gave {values}")
    return max(values)
