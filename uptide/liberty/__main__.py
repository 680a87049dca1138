import argparse
import csv
import os
import re
import resource
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from uptide.cells import table as cells
from uptide.liberty import writer
from uptide.liberty.asynchronous import CASES, pulse_widths
from uptide.liberty.bench import asserted
from uptide.liberty.constraint import Starts
from uptide.liberty.flop import CONSTRAINT, LOADS, SLEWS, Flop
from uptide.liberty.search import SearchError
from uptide.liberty.spice import ROOT, SimulationError, corners
from uptide.netlist import read_cdl

BENCHED = {"CLK", "D", "DE", "Q"}  # pins whose benches exist
LEVEL_COLUMNS = ["cell", "corner", "pin", "kind", "edge", "data_slew_ns", "clock_slew_ns", "held", "value_ns",
                 "written"]
RUN_COLUMNS = ["cell", "corner", "transients", "searches", "search_transients", "runs_per_search", "cpu_s",
               "cpu_per_transient_s"]
WIDTH_COLUMNS = ["cell", "corner", "pin", "case", "slew_ns", "width_ns", "written"]
EDGES = ("rise", "fall")
SETTLED_RUNS = 2 * len(CONSTRAINT)  # both Q edges at each constraint clock slew
PIN_RUNS = 2  # pin capacitance and the leakage walk
CONSTRAINT_TABLE = re.compile(r"(\w+)_(setup|hold|recovery|removal)_(rise|fall)")


class CharacterisationError(Exception):
    pass


def tables(row, benched=True):
    """The tables a cell gets, from its row of the cell table. With `benched` a pin that has
    no bench yet stops the list; without it the list is that of the plan, for counting."""
    asynchronous = [pin.pin for pin in row.asynchronous]
    missing = [pin for pin in row.signals if pin not in BENCHED and pin not in asynchronous]
    if benched and missing:
        raise CharacterisationError(f"{row.name}: no bench for {', '.join(missing)} yet")
    if benched and len(asynchronous) > 1:
        raise CharacterisationError(f"{row.name}: no bench for {' and '.join(asynchronous)} together yet")
    names = [f"clock_to_q_{index}" for index in range(len(SLEWS))] + ["pins"]
    for pin in row.inputs:
        if pin != row.clock and pin not in asynchronous:
            names += [f"{pin}_{kind}_{edge}" for kind in ("setup", "hold") for edge in EDGES]
    names += ["width_high", "width_low"]
    for pin in row.asynchronous:
        release = EDGES[asserted(pin)]
        names += [f"{pin.pin}_to_q_{index}" for index in range(len(SLEWS))]
        # the recovery job also runs the pulse that ends at its recovery
        names += [f"{pin.pin}_{kind}_{release}" for kind in ("recovery", "removal")]
        names += [f"{pin.pin}_width_{case}" for case in CASES if case != "recovery"]
    return names


def planned(row):
    """Fixed runs and searches of a cell at one corner, counted from its table list."""
    fixed, searches = SETTLED_RUNS, 0
    for name in tables(row, benched=False):
        constraint = CONSTRAINT_TABLE.fullmatch(name)
        if name == "pins":
            fixed += PIN_RUNS
        elif re.fullmatch(r"\w+_to_q_\d+", name):
            fixed += len(LOADS)
        elif constraint and constraint.group(2) in ("setup", "hold"):
            levels = 2 if constraint.group(1) in row.selects else 1
            searches += levels * len(CONSTRAINT) ** 2
        elif constraint:
            # the recovery job also searches the pulse released at its recovery
            searches += len(CONSTRAINT) ** 2 + len(CONSTRAINT) * (constraint.group(2) == "recovery")
        elif "width" in name:
            searches += len(CONSTRAINT)
        else:
            raise CharacterisationError(f"{row.name}: no count for the table {name}")
    return fixed, searches


def area(lef):
    text = Path(lef).read_text()
    found = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    if not found:
        raise ValueError(f"{lef}: no SIZE")
    return float(found.group(1)) * float(found.group(2))


def cpu():
    """CPU seconds of this process and of the ngspice processes it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench_for(name, corner, folder, settled=None):
    row = cells.row(name)
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        raise SimulationError(f"{netlist}: not found (run make extract)")
    found = Flop(row, read_cdl(ROOT / "cells" / f"{name}.cdl"), netlist, corner, folder)
    found.settled = settled or {}
    return found


def settle_task(job):
    """The settled CLK to Q of one cell at one corner, for every constraint clock slew and Q edge."""
    name, corner, folder = job
    started = cpu()
    bench = bench_for(name, corner, folder)
    try:
        settled = {(slew, edge): bench.settled_delay(slew, edge) for slew in CONSTRAINT for edge in ("rise", "fall")}
    finally:
        bench.close()
    return name, corner.name, settled, bench.transients, cpu() - started


def task(job):
    """One table in one ngspice process, in its own folder. `starts` holds, for each table
    that the job writes, the values of earlier tables that its searches start from."""
    name, table, corner, folder, settled, starts = job
    started = cpu()
    bench = bench_for(name, corner, folder, settled)
    levels, searches, points = [], [], {}
    try:
        arc = re.fullmatch(r"(\w+)_to_q_(\d+)", table)
        width = re.fullmatch(rf"(\w+)_width_({'|'.join(CASES)})", table)
        constraint = CONSTRAINT_TABLE.fullmatch(table)
        if table.startswith("clock_to_q_"):
            slew = SLEWS[int(table.rsplit("_", 1)[1])]
            result = {table: [bench.clock_to_q(slew, load) for load in LOADS]}
        elif table == "pins":
            result = {"pins": bench.pins(), "leakage": bench.leakage()}
        elif table in ("width_high", "width_low"):
            widths, searches, points[table] = bench.pulse_table(1 if table == "width_high" else 0,
                                                                 starts.get(table))
            result = {table: widths}
        elif arc:
            slew = SLEWS[int(arc.group(2))]
            result = {table: [bench.asynchronous_to_q(arc.group(1), slew, load) for load in LOADS]}
        elif width:
            widths, searches, points[table] = bench.asynchronous_pulse_table(width.group(1), width.group(2),
                                                                             starts=starts.get(table))
            result = {table: widths}
        elif constraint and constraint.group(2) in ("recovery", "removal"):
            pin, kind = constraint.group(1), constraint.group(2)
            values, searches, points[table] = bench.release_table(pin, kind, starts.get(table))
            result = {table: values}
            if kind == "recovery":
                pulses = f"{pin}_width_recovery"
                widths, more, points[pulses] = bench.asynchronous_pulse_table(pin, "recovery", values,
                                                                              starts.get(pulses))
                searches += more
                result[pulses] = widths
        elif constraint:
            pin, kind, edge = constraint.groups()
            helds = (0, 1) if pin in bench.selects else (None,)
            values, levels, searches, points[table] = bench.constraint_table(pin, kind, edge, helds,
                                                                             starts.get(table))
            result = {table: values}
        else:
            raise CharacterisationError(f"{name}: no bench for the table {table}")
    finally:
        bench.close()
    write_trace(Path(folder) / "searches.csv", searches)
    counts = [search.transients for search in searches]
    return name, table, corner.name, result, bench.transients, levels, counts, cpu() - started, points


def searched(table):
    """Tables whose points are searched, and so may start from earlier tables."""
    return "width" in table or bool(CONSTRAINT_TABLE.fullmatch(table))


def written(table):
    """Tables that the job of `table` writes."""
    found = CONSTRAINT_TABLE.fullmatch(table)
    if found and found.group(2) == "recovery":
        return [table, f"{found.group(1)}_width_recovery"]
    return [table]


def reference_corner(chosen):
    """The corner that the others start from: the typical one where it is run."""
    return next((corner for corner in chosen if corner.process == "tt"), None)


def earlier(row, table, corner, reference, names, lists):
    """Jobs (cell, table, corner) whose values the job starts from: the same table at the
    reference corner, else the same table of the cell that this one follows, where
    that cell is characterised in this run."""
    if not searched(table):
        return []
    if reference is not None and corner.name != reference.name:
        return [(row.name, table, reference.name)]
    if row.follows in names and table in lists[row.follows]:
        return [(row.follows, table, corner.name)]
    return []


def ratios(here, there):
    """Settled CLK to Q at one corner over another, at each constraint clock slew, the mean of
    the two Q edges."""
    found = {}
    for slew in CONSTRAINT:
        pairs = [(here.get((slew, edge)), there.get((slew, edge))) for edge in EDGES]
        if any(mine is None or theirs is None or theirs <= 0 for mine, theirs in pairs):
            raise CharacterisationError(f"no settled CLK to Q at {slew} ns to scale one corner by another")
        found[slew] = sum(mine / theirs for mine, theirs in pairs) / len(pairs)
    return found


def starts_for(job, after, points, settled):
    """Starts of every table that a job writes, from the points of the jobs it follows."""
    name, table, corner_name = job
    found = {}
    for written_table in written(table):
        starts = Starts()
        for cell, _, other in after:
            data = points.get((cell, written_table, other))
            if data is None:
                raise CharacterisationError(f"{name} {written_table} at {corner_name}: no values of "
                                            f"{cell} at {other} to start from")
            if cell == name:
                starts.typical, starts.slopes = data["values"], data["slopes"]
                starts.ratio = ratios(settled[(name, corner_name)], settled[(name, other)])
            else:
                starts.followed = data["values"]
        found[written_table] = starts
    return found


def write_trace(path, searches):
    """Every run of every search of one table, in order."""
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["search", "where", "run", "offset_ns", "passed", "excess_ns", "value_ns", "transients"])
        for number, search in enumerate(searches):
            for index, run in enumerate(search.trace):
                excess = "" if run.excess is None else f"{run.excess:.6g}"
                table.writerow([number, search.where, index, f"{run.offset:.6g}", int(run.passed), excess,
                                f"{search.value:.6g}", search.transients])


def gather(row, data, where=""):
    """The 7 rows of CLK to Q points become one table per figure, and so do those of each
    asynchronous pin; its pulse width is the largest of the cases. Returns the data and a row
    for each pulse case."""
    rows = [data.pop(f"clock_to_q_{index}") for index in range(len(SLEWS))]
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        data[key] = [[point[key] for point in row] for row in rows]
    widths = []
    for pin in row.asynchronous:
        rows = [data.pop(f"{pin.pin}_to_q_{index}") for index in range(len(SLEWS))]
        for key in ("delay", "transition"):
            data[f"{pin.pin}_{key}"] = [[point[key] for point in row] for row in rows]
        data[f"{pin.pin}_width"], found = pulse_widths(data, pin.pin, where)
        widths += found
    return data, widths


def write_widths(path, widths):
    """One row per pulse case per slew of each asynchronous pin, in ns."""
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(WIDTH_COLUMNS)
        for width in widths:
            table.writerow([width["cell"], width["corner"], width["pin"], width["case"], f"{width['slew']:g}",
                            f"{width['width']:.6g}", int(width["written"])])


def write_levels(path, levels):
    """One row per held level per select-pin constraint point, in ns."""
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(LEVEL_COLUMNS)
        for level in levels:
            table.writerow([level["cell"], level["corner"], level["pin"], level["kind"], level["edge"],
                            f"{level['data_slew']:g}", f"{level['clock_slew']:g}", level["held"],
                            f"{level['value']:.6g}", int(level["written"])])


def write_runs(path, counts):
    """Transients, searches and CPU of each cell and corner."""
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(RUN_COLUMNS)
        for (name, corner), count in counts.items():
            searches = len(count["searches"])
            in_searches = sum(count["searches"])
            table.writerow([name, corner, count["transients"], searches, in_searches,
                            f"{in_searches / searches:.2f}" if searches else "",
                            f"{count['cpu']:.1f}", f"{count['cpu'] / count['transients']:.3f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uptide.liberty", description="Characterise the cells")
    parser.add_argument("--cell", action="append", help="cell of the cell table (default: every drawn cell)")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the limits)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", default=str(ROOT / "lib"))
    args = parser.parse_args(argv)
    chosen = [corner for corner in corners() if not args.corner or corner.name in args.corner]
    if args.corner and len(chosen) != len(args.corner):
        parser.error(f"unknown corner among {args.corner}")
    try:
        rows = [cells.row(name) for name in args.cell] if args.cell else \
            [cells.row(name) for name in cells.drawn()]
        for row in rows:
            cells.check(row)
        lists = {row.name: tables(row) for row in rows}
    except (cells.CellTableError, CharacterisationError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 2
    runs = ROOT / "build" / "lib"
    started = time.time()
    counts = {(row.name, corner.name): {"transients": 0, "searches": [], "cpu": 0.0}
              for row in rows for corner in chosen}
    data = {key: {} for key in counts}
    levels = []
    reference = reference_corner(chosen)
    names = [row.name for row in rows]
    try:
        with ProcessPoolExecutor(max_workers=args.workers) as pool:
            settled = {}
            jobs = [(row.name, corner, runs / corner.name / row.name / "settled") for row in rows for corner in chosen]
            for name, corner_name, found, transients, seconds in pool.map(settle_task, jobs):
                settled[(name, corner_name)] = found
                counts[(name, corner_name)]["transients"] += transients
                counts[(name, corner_name)]["cpu"] += seconds
                print(f"{name} {corner_name} settled CLK to Q: {transients} transients", flush=True)

            # A job waits for the jobs it starts from. What it starts from is fixed by the
            # cell table and the corners, never by which worker ends first, so a run gives
            # the same Liberty every time. Searched tables go first, the longest first, so
            # that the corners that wait on them are not left for last.
            waits = {}
            for row in rows:
                for corner in chosen:
                    for table in lists[row.name]:
                        waits[(row.name, table, corner.name)] = earlier(row, table, corner, reference, names,
                                                                       lists)
            order = {key: index for index, key in enumerate(waits)}
            corner_of = {corner.name: corner for corner in chosen}

            def priority(key):
                return (not searched(key[1]), not (key[1].startswith("DE") or "_recovery_" in key[1]), order[key])

            points, finished, running = {}, set(), {}
            left = sorted(waits, key=priority)
            while left or running:
                ready = [key for key in left if all(before in finished for before in waits[key])]
                for key in ready[:max(0, args.workers - len(running))]:
                    left.remove(key)
                    name, table, corner_name = key
                    job = (name, table, corner_of[corner_name], runs / corner_name / name / table,
                           settled[(name, corner_name)], starts_for(key, waits[key], points, settled))
                    running[pool.submit(task, job)] = key
                if not running:
                    raise CharacterisationError("jobs wait on each other: " + ", ".join(" ".join(key) for key in left))
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in sorted(done, key=lambda future: order[running[future]]):
                    key = running.pop(future)
                    name, table, corner_name, result, transients, found, searches, seconds, made = future.result()
                    finished.add(key)
                    points.update({(name, written_table, corner_name): data for written_table, data in made.items()})
                    data[(name, corner_name)].update(result)
                    counts[(name, corner_name)]["transients"] += transients
                    counts[(name, corner_name)]["searches"] += searches
                    counts[(name, corner_name)]["cpu"] += seconds
                    levels += [dict(level, cell=name, corner=corner_name) for level in found]
                    print(f"{name} {corner_name} {table}: {transients} transients", flush=True)
    except (SimulationError, SearchError, CharacterisationError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    Path(args.out).mkdir(parents=True, exist_ok=True)
    widths = []
    try:
        for corner in chosen:
            library = f"uptide_{corner.name}"
            texts = []
            for row in rows:
                found, cases = gather(row, data[(row.name, corner.name)], f"{row.name} {corner.name}")
                widths += [dict(case, cell=row.name, corner=corner.name) for case in cases]
                texts.append(writer.flop_cell(row, area(ROOT / "lef" / f"{row.name}.lef"), found))
            (Path(args.out) / f"{library}.lib").write_text(writer.library(library, corner, texts))
            print(f"wrote {args.out}/{library}.lib")
    except SearchError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    runs.mkdir(parents=True, exist_ok=True)
    write_runs(runs / "runs.csv", counts)
    order = {corner.name: index for index, corner in enumerate(chosen)}
    levels.sort(key=lambda level: (names.index(level["cell"]), order[level["corner"]], level["pin"], level["kind"],
                                   level["edge"], CONSTRAINT.index(level["data_slew"]),
                                   CONSTRAINT.index(level["clock_slew"]), level["held"]))
    write_levels(runs / "select_levels.csv", levels)
    write_widths(runs / "async_widths.csv", widths)
    print(f"characterisation took {time.time() - started:.0f} s of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
