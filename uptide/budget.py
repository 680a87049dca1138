import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from uptide.cells import CELLS
from uptide.cells import table as celltable
from uptide.liberty.__main__ import RUN_COLUMNS, CharacterisationError, planned

ROOT = Path(__file__).resolve().parent.parent
LIMIT_MINUTES = 60
PENDING_ROW = "plan:budget:ci"
STAGE_COLUMNS = ["stage", "mode", "status", "user_s", "sys_s", "wall_s"]
MODES = ("serial", "parallel")
STAGES = ("install", "gds, lef, extract", "characterisation", "block flow", "block drc", "tests", "kitcheck",
          "path through D", "pin access", "signoff", "budget")  # budget is the projection itself, and counted nowhere
NUMBER = re.compile(r"\d+(\.\d*)?|\.\d+")
CORE_RELEASE = "first"  # a release that starts with this holds the core cells


class BudgetError(Exception):
    pass


def number(text, where):
    """A plain decimal of zero or more; anything else is garbled."""
    text = (text or "").strip()
    if not NUMBER.fullmatch(text):
        raise BudgetError(f"{where}: '{text}' is no number")
    return float(text)


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


# STAGE TIMES

@dataclass(frozen=True)
class Stage:
    name: str
    mode: str
    status: str
    user: float
    sys: float
    wall: float

    @property
    def cpu(self):
        return self.user + self.sys

    @property
    def share(self):
        """Part of the CPU that turns into wall time on 2 cores."""
        return 1.0 if self.mode == "serial" else 0.5


def read_stages(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"stage times {path} not found")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split("\t") != STAGE_COLUMNS:
        raise BudgetError(f"{path}: the first line is not the header {' '.join(STAGE_COLUMNS)}")
    stages = {}
    for line_number, line in enumerate(lines[1:], 2):
        where = f"{path}:{line_number}"
        fields = line.split("\t")
        if len(fields) != len(STAGE_COLUMNS):
            raise BudgetError(f"{where}: {plural(len(fields), 'field')} where the header has "
                              f"{len(STAGE_COLUMNS)}")
        name, mode, status = fields[:3]
        if name not in STAGES:
            raise BudgetError(f"{where}: stage {name} belongs to no part of the projection")
        if mode not in MODES:
            raise BudgetError(f"{where}: stage {name} has mode '{mode}', none of {', '.join(MODES)}")
        if name in stages:
            raise BudgetError(f"{where}: stage {name} is listed twice")
        user, system, wall = (number(text, f"{where}, {column}")
                              for text, column in zip(fields[3:], STAGE_COLUMNS[3:]))
        stages[name] = Stage(name, mode, status, user, system, wall)
    return stages


def stage(stages, name):
    """A stage that passed; the CPU of a failed or missing one measures nothing."""
    if name not in stages:
        raise BudgetError(f"stage {name} did not run")
    if stages[name].status != "passed":
        raise BudgetError(f"stage {name} {stages[name].status}, so its CPU is no measure")
    return stages[name]


# CHARACTERISATION

@dataclass
class Measured:
    """One cell's rows of runs.csv, summed over its corners."""
    cell: str
    corners: list = field(default_factory=list)
    transients: float = 0.0
    searches: float = 0.0
    search_transients: float = 0.0
    cpu: float = 0.0

    @property
    def fixed(self):
        """Runs outside the searches, a corner on average."""
        return (self.transients - self.search_transients) / len(self.corners)

    @property
    def runs_per_search(self):
        if not self.searches:
            raise BudgetError(f"runs.csv: {self.cell} has no searches, so it gives no runs per search")
        return self.search_transients / self.searches

    @property
    def cpu_per_transient(self):
        if not self.transients:
            raise BudgetError(f"runs.csv: {self.cell} has no transients, so it gives no CPU per transient")
        return self.cpu / self.transients


def read_runs(path):
    """Cells of runs.csv with their figures over both corners, and the corners run."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} not found")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in RUN_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise BudgetError(f"{path}: no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise BudgetError(f"{path}: no rows")
    cells, seen = {}, set()
    for line_number, row in enumerate(rows, 2):
        where = f"{path}:{line_number}"
        if None in row or None in row.values():
            raise BudgetError(f"{where}: the row does not have the header's {len(reader.fieldnames)} fields")
        name, corner = row["cell"], row["corner"]
        if (name, corner) in seen:
            raise BudgetError(f"{where}: {name} at {corner} is listed twice")
        seen.add((name, corner))
        figures = {column: number(row[column], f"{where}, {column}")
                   for column in ("transients", "searches", "search_transients", "cpu_s")}
        if figures["search_transients"] > figures["transients"]:
            raise BudgetError(f"{where}: {name} at {corner} has more transients in searches "
                              f"({figures['search_transients']:g}) than in all ({figures['transients']:g})")
        measured = cells.setdefault(name, Measured(name))
        measured.corners.append(corner)
        measured.transients += figures["transients"]
        measured.searches += figures["searches"]
        measured.search_transients += figures["search_transients"]
        measured.cpu += figures["cpu_s"]
    corners = sorted({corner for _, corner in seen})
    for measured in cells.values():
        if sorted(measured.corners) != corners:
            lacking = [corner for corner in corners if corner not in measured.corners]
            raise BudgetError(f"{path}: {measured.cell} has no row at {', '.join(lacking)}")
    return cells, corners


def core_cells(table=celltable.TABLE):
    cells = [row for row in table if row.release.startswith(CORE_RELEASE)]
    if not cells:
        raise BudgetError(f"cell table: no cell of a release that starts with '{CORE_RELEASE}'")
    return cells


def source(row, measured):
    """The measured cell whose runs per search and CPU per transient stand for this one: the
    cell itself, else the cell it follows in the cell table."""
    if row.name in measured:
        return measured[row.name]
    if row.follows is not None and row.follows in measured:
        return measured[row.follows]
    if row.follows is None:
        raise BudgetError(f"runs.csv: {row.name} was not characterised in this run")
    raise BudgetError(f"runs.csv: neither {row.name} nor {row.follows}, which it follows, was characterised "
                      "in this run")


@dataclass(frozen=True)
class Projected:
    cell: str
    source: str
    fixed: int
    searches: int
    runs_per_search: float
    cpu_per_transient: float
    corners: int

    @property
    def cpu(self):
        return self.corners * (self.fixed + self.searches * self.runs_per_search) * self.cpu_per_transient


def characterisation(rows, measured, corners, count=planned):
    projected = []
    for row in rows:
        found = source(row, measured)
        try:
            fixed, searches = count(row)
        except CharacterisationError as error:
            raise BudgetError(str(error)) from None
        projected.append(Projected(row.name, found.cell, fixed, searches, found.runs_per_search,
                                   found.cpu_per_transient, len(corners)))
    return projected


# PENDING LIST

def pending_row(path):
    """The reason of the row plan:budget:ci, or None when it is not there."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"pending list {path} not found")
    found = None
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, reason = (text.split(None, 1) + [""])[:2]
        if key != PENDING_ROW:
            continue
        if not reason.strip():
            raise BudgetError(f"{path}:{line_number}: row {key} has no reason")
        if found is not None:
            raise BudgetError(f"{path}:{line_number}: row {key} stands twice")
        found = reason.strip()
    return found


def verdict(minutes, row):
    """Whether the projection and the pending list agree, and the line that says so."""
    if minutes > LIMIT_MINUTES:
        if row is None:
            return False, (f"fail: {minutes:.1f} min is over the limit of {LIMIT_MINUTES} min, and signoff/pending "
                           f"has no row {PENDING_ROW}")
        return True, (f"open: {minutes:.1f} min is over the limit of {LIMIT_MINUTES} min, "
                      f"and {PENDING_ROW} stands in signoff/pending")
    if row is not None:
        return False, (f"fail: {minutes:.1f} min is within the limit of {LIMIT_MINUTES} min, so the row "
                       f"{PENDING_ROW} must leave signoff/pending")
    return True, f"pass: {minutes:.1f} min is within the limit of {LIMIT_MINUTES} min"


# SIGN-OFF
# report.json gives each check's seconds and no time for a cell or a bench, so the stage's CPU is
# split over the checks in proportion to their seconds, and the spec check's share evenly over the
# benches of the configuration.

PER_CELL_CHECKS = ("drc", "lvs", "pex", "lef", "original", "logic", "arcs", "spec")
LIBRARY_CHECKS = ("lock", "abutment", "routed", "liberty", "rebuilt", "goals")
FAULT_CHECKS = ("faults",)
BENCH_CHECK = "spec"
SHARE = "sign-off share"
KIT_REFERENCE = "side_by_side_"  # benches that run the kit flop beside ours


def read_report(path):
    """Seconds of each check of report.json."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} not found")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path}: does not parse ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise BudgetError(f"{path}: no section checks")
    seconds = {}
    for name, check in checks.items():
        if name not in PER_CELL_CHECKS + LIBRARY_CHECKS + FAULT_CHECKS:
            raise BudgetError(f"{path}: check {name} belongs to no part of the projection")
        found = check.get("seconds") if isinstance(check, dict) else None
        if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found) \
                or found < 0:
            raise BudgetError(f"{path}: check {name} gives no seconds")
        seconds[name] = float(found)
    missing = [name for name in PER_CELL_CHECKS + LIBRARY_CHECKS + FAULT_CHECKS if name not in seconds]
    if missing:
        raise BudgetError(f"{path}: no check {', '.join(missing)}")
    if not sum(seconds.values()):
        raise BudgetError(f"{path}: the checks took 0 s together, so they give no split")
    return seconds


@dataclass(frozen=True)
class Configuration:
    cells: tuple
    benches: tuple


def read_configuration(path, root):
    """Library cells and bench names of a signoff configuration and the files it includes."""
    cells, benches, queue, seen = [], [], [Path(path)], set()
    while queue:
        file = queue.pop(0)
        if file.resolve() in seen:
            continue
        seen.add(file.resolve())
        try:
            data = tomllib.loads(file.read_text())
        except OSError as error:
            raise BudgetError(f"{file}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise BudgetError(f"{file}: does not parse ({error})") from None
        included = data.get("include", [])
        queue += [Path(root) / name for name in ([included] if isinstance(included, str) else included)]
        cells += data.get("library", {}).get("cells", [])
        benches += [bench.get("name") for bench in data.get("bench", [])]
    if not cells:
        raise BudgetError(f"{path}: no library cells")
    if not benches or None in benches:
        raise BudgetError(f"{path}: {'a bench has no name' if benches else 'no [[bench]]'}")
    return Configuration(tuple(cells), tuple(benches))


@dataclass(frozen=True)
class SignoffSplit:
    library: float
    faults: float
    kit_reference: float
    per_cell: float  # all cells together
    kit_benches: int
    benches: int


def split_signoff(cpu, seconds, configuration):
    total = sum(seconds.values())

    def share(names):
        return cpu * sum(seconds[name] for name in names) / total

    kit = [name for name in configuration.benches if name.startswith(KIT_REFERENCE)]
    if not kit:
        raise BudgetError(f"the configuration has no bench named {KIT_REFERENCE}*, so the kit reference "
                          "flops cannot be counted")
    benches = share([BENCH_CHECK])
    kit_reference = benches * len(kit) / len(configuration.benches)
    per_cell = share([name for name in PER_CELL_CHECKS if name != BENCH_CHECK]) + benches - kit_reference
    return SignoffSplit(share(LIBRARY_CHECKS), share(FAULT_CHECKS), kit_reference, per_cell, len(kit),
                        len(configuration.benches))


# PROJECTION

SIGNOFF = "signoff"


@dataclass
class Part:
    name: str
    basis: str
    plan: float = None  # min on 2 cores in the Budgets table of the plan
    cpu: float = None
    two_cores: float = None  # s of wall time on 2 cores
    counted: str = ""
    error: str = None

    @property
    def minutes(self):
        return self.two_cores / 60


def need(value):
    """An input that could not be read stops every part that uses it."""
    if isinstance(value, BudgetError):
        raise value
    return value


def counted(stages):
    modes = {stage.mode for stage in stages}
    return "whole" if modes == {"serial"} else "half" if modes == {"parallel"} else "mixed"


def attempt(part, compute):
    """compute gives CPU, wall time on 2 cores, how it was counted, and a basis with this run's counts."""
    try:
        part.cpu, part.two_cores, part.counted, basis = compute()
    except BudgetError as error:
        part.error = str(error)
    else:
        part.basis = basis or part.basis
    return part


@dataclass
class Inputs:
    """Each input as read, or the BudgetError that reading it raised."""
    stages: object
    runs: object  # (measured cells, corners)
    report: object
    configuration: object
    checked: tuple  # cells that the pin access stage checked
    core: tuple  # rows of the core cells
    count: object = planned


def load(reader, *arguments):
    try:
        return reader(*arguments)
    except BudgetError as error:
        return error


def project(inputs):
    """Parts of the projection, in the order of the Budgets table, and the characterisation of each
    core cell (or the error that stopped it)."""
    stages, runs, core = inputs.stages, inputs.runs, inputs.core
    nine = len(core)

    def from_stages(*names):
        found = [stage(need(stages), name) for name in names]
        return (sum(item.cpu for item in found), sum(item.cpu * item.share for item in found), counted(found),
                None)

    def signoff():
        found = stage(need(stages), SIGNOFF)
        return found, split_signoff(found.cpu, need(inputs.report), need(inputs.configuration))

    def library():
        drc = stage(need(stages), "block drc")
        found, split = signoff()
        return (drc.cpu + split.library, drc.cpu * drc.share + split.library * found.share,
                counted([drc, found]), f"block drc stage, and {SHARE} of {', '.join(LIBRARY_CHECKS)}")

    def kit_reference():
        found, split = signoff()
        return (split.kit_reference, split.kit_reference * found.share, counted([found]),
                f"{SHARE} of {BENCH_CHECK}, {split.kit_benches} of its {split.benches} benches "
                f"({KIT_REFERENCE}*)")

    def faults():
        found, split = signoff()
        return (split.faults, split.faults * found.share, counted([found]),
                f"{SHARE} of {', '.join(FAULT_CHECKS)}, every [[fault]] on its patched copy")

    projected = None

    def characterise():
        nonlocal projected
        found = stage(need(stages), "characterisation")
        measured, corners = need(runs)
        projected = characterisation(core, measured, corners, inputs.count)
        cpu = sum(cell.cpu for cell in projected)
        return (cpu, cpu * found.share, counted([found]),
                f"{len(corners)} corners x sum over the {nine} cells of (fixed runs + searches x r) x t, "
                "with r and t of the cell, or of the cell it follows, from runs.csv")

    def pin_access():
        found = stage(need(stages), "pin access")
        if not inputs.checked:
            raise BudgetError("no cell was checked for pin access")
        cpu = found.cpu / len(inputs.checked) * nine
        return (cpu, cpu * found.share, counted([found]),
                f"stage CPU over the {len(inputs.checked)} cells it checked, x {nine}")

    def per_cell():
        found, split = signoff()
        cells = len(need(inputs.configuration).cells)
        cpu = split.per_cell / cells * nine
        return (cpu, cpu * found.share, counted([found]),
                f"{SHARE} of {', '.join(PER_CELL_CHECKS)} but the {KIT_REFERENCE}* benches, "
                f"over the {cells} library cells, x {nine}")

    parts = [
        attempt(Part("install, gds, lef, extract", "measured CPU, grows slightly with cells", 1),
                lambda: from_stages("install", "gds, lef, extract")),
        attempt(Part("tests", "measured CPU", 1.5), lambda: from_stages("tests")),
        attempt(Part("kit check, path through D", "measured CPU, no row of the plan's table"),
                lambda: from_stages("kitcheck", "path through D")),
        attempt(Part("block flow", "its own CPU, beside characterisation, so it takes their cores", 3.5),
                lambda: from_stages("block flow")),
        attempt(Part("block DRC, sign-off block and library checks", "", 4.5), library),
        attempt(Part("kit reference flops", "", 2), kit_reference),
        attempt(Part("planted faults", "", 3), faults),
        attempt(Part("characterisation", "", 22), characterise),
        attempt(Part("pin access", "", 2.5), pin_access),
        attempt(Part("sign-off, per cell", "", 18), per_cell),
    ]
    return parts, projected


# REPORT

def cell_costs(inputs):
    """Rows of (cell, characterisation CPU, fixed runs a corner, runs per search, CPU per transient,
    pin access, sign-off), with None where a figure cannot be read."""
    measured = {} if isinstance(inputs.runs, BudgetError) else inputs.runs[0]
    try:
        pin = stage(need(inputs.stages), "pin access").cpu / len(inputs.checked)
    except (BudgetError, ZeroDivisionError):
        pin = None
    try:
        configuration = need(inputs.configuration)
        signoff = split_signoff(stage(need(inputs.stages), SIGNOFF).cpu, need(inputs.report), configuration)
        per_cell, cells = signoff.per_cell / len(configuration.cells), configuration.cells
    except BudgetError:
        per_cell, cells = None, ()
    names = list(measured) + [name for name in (*inputs.checked, *cells) if name not in measured]
    rows = []
    for name in dict.fromkeys(names):
        found = measured.get(name)
        try:
            rates = (found.runs_per_search, found.cpu_per_transient) if found else (None, None)
        except BudgetError:
            rates = (None, None)
        rows.append((name, found.cpu if found else None, found.fixed if found else None, *rates,
                     pin if name in inputs.checked else None, per_cell if name in cells else None))
    return rows


def figure(value, digits=1):
    return "-" if value is None else f"{value:,.{digits}f}"


def write(inputs, parts, projected, pending, out=None):
    """Prints the tables and returns whether the projection passes."""
    out = out or sys.stdout
    print("cost of each cell in this run, in s of CPU", file=out)
    print(f"{'cell':<16} {'characterisation':>16} {'fixed runs':>10} {'runs/search':>11} {'CPU/transient':>13} "
          f"{'pin access':>10} {'sign-off':>9}", file=out)
    for name, cpu, fixed, rate, transient, pin, signoff in cell_costs(inputs):
        print(f"{name:<16} {figure(cpu):>16} {figure(fixed):>10} {figure(rate, 2):>11} {figure(transient, 3):>13} "
              f"{figure(pin):>10} {figure(signoff):>9}", file=out)
    print("Characterisation is cpu_s of runs.csv over the corners, with the runs outside searches a corner, "
          "pin access the stage's CPU over the cells it checked, and sign-off the per-cell checks' share of the "
          "stage's CPU over the library cells.", file=out)

    if projected:
        print(file=out)
        print(f"characterisation of the {len(projected)} core cells at {projected[0].corners} corners", file=out)
        print(f"{'cell':<16} {'r and t of':<16} {'fixed':>6} {'searches':>8} {'r':>6} {'t (s)':>6} "
              f"{'CPU (s)':>9}", file=out)
        for cell in projected:
            print(f"{cell.cell:<16} {cell.source:<16} {cell.fixed:>6} {cell.searches:>8} "
                  f"{cell.runs_per_search:>6.2f} {cell.cpu_per_transient:>6.3f} {cell.cpu:>9,.1f}", file=out)
        print(f"{'total':<16} {'':<16} {sum(cell.fixed for cell in projected):>6} "
              f"{sum(cell.searches for cell in projected):>8} {'':>6} {'':>6} "
              f"{sum(cell.cpu for cell in projected):>9,.1f}", file=out)

    print(file=out)
    print(f"projection of the {len(inputs.core)} core cells on 2 cores (serial stages whole, parallel ones at half)",
          file=out)
    print(f"{'part':<46} {'CPU (s)':>9} {'counted':>7} {'min':>6} {'plan':>5}  basis", file=out)
    for part in parts:
        plan = "-" if part.plan is None else f"{part.plan:g}"
        if part.error:
            print(f"{part.name:<46} {'-':>9} {'-':>7} {'-':>6} {plan:>5}  cannot be read: {part.error}",
                  file=out)
        else:
            print(f"{part.name:<46} {part.cpu:>9,.1f} {part.counted:>7} {part.minutes:>6.1f} {plan:>5}  "
                  f"{part.basis}", file=out)
    unread = [part for part in parts if part.error]
    plan_total = sum(part.plan for part in parts if part.plan is not None)
    minutes = None if unread else sum(part.minutes for part in parts)
    cpu = "-" if unread else f"{sum(part.cpu for part in parts):,.1f}"
    print(f"{'total':<46} {cpu:>9} {'':>7} {figure(minutes):>6} {plan_total:>5g}  limit {LIMIT_MINUTES} min",
          file=out)
    print(f"A {SHARE} is the signoff stage's CPU split over the checks by the seconds report.json gives each, "
          f"since it times no cell or bench, and the {BENCH_CHECK} check's share is split evenly over its benches.",
          file=out)
    if unread:
        print(f"budget: fail: {len(unread)} of {len(parts)} parts cannot be read, so there is no projection",
              file=out)
        return False
    if isinstance(pending, BudgetError):
        print(f"budget: fail: {pending}", file=out)
        return False
    passed, line = verdict(minutes, pending)
    print(f"budget: {line}", file=out)
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uptide.budget",
                                     description="CI time of the core cells on 2 cores, from this run's figures")
    parser.add_argument("--stages", default=str(ROOT / "build" / "ci" / "stages.tsv"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "lib" / "runs.csv"))
    parser.add_argument("--report", default=str(ROOT / "build" / "signoff" / "uptide" / "report.json"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "uptide.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    args = parser.parse_args(argv)
    core = load(core_cells)
    if isinstance(core, BudgetError):
        print(f"budget: fail: {core}")
        return 1
    inputs = Inputs(load(read_stages, args.stages), load(read_runs, args.runs), load(read_report, args.report),
                    load(read_configuration, args.config, ROOT), tuple(CELLS), tuple(core), planned)
    parts, projected = project(inputs)
    return 0 if write(inputs, parts, projected, load(pending_row, args.pending)) else 1


if __name__ == "__main__":
    sys.exit(main())
