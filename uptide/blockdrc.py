import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from uptide import kit
from uptide.rules import RuleError, read_layer_map

PENDING_ROW = "plan:block_drc:"
LOCATIONS = 3  # marker locations printed per rule
UNREAD_PIN_DATATYPE = 16
RUNNER_OPTIONS = ("--mp", "1", "--density_thr", "1")

# Decks beside the tables and the run_drc.py options that run each one alone.
# run_drc.py has no option for the extra rules alone, so they run with every table
# switched off but forbidden and pin, which it always adds, and those two are taken out again.
OWN_RUN = {
    "density": ("--density_only",),
    "antenna": ("--antenna_only",),
    "sg13g2_maximal": ("--no_feol", "--no_beol", "--no_offgrid", "--no_angle", "--no_density"),
}
EXTRA = "sg13g2_maximal"
ALWAYS_RUN = ("forbidden", "pin")


class DrcError(Exception):
    pass


# RESULTS DATABASE

@dataclass
class Marker:
    cell: str
    values: list

    def location(self):
        for value in self.values:
            kind, _, shape = value.partition(":")
            if kind.strip() not in ("polygon", "box", "edge", "edge-pair", "path", "point"):
                continue
            points = ";".join(re.findall(r"\(([^()]*)\)", shape))
            numbers = [float(n) for n in re.findall(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", points)]
            if len(numbers) < 2 or len(numbers) % 2:
                continue
            xs, ys = numbers[0::2], numbers[1::2]
            return min(xs), min(ys), max(xs), max(ys)
        return None

    def texts(self):
        """The deck's own words on the marker, such as a density ratio and its limit."""
        found = []
        for value in self.values:
            kind, _, text = value.partition(":")
            if kind.strip() == "text":
                found.append(" ".join(text.strip().strip("'").split()))
        return found

    def describe(self, top):
        box = self.location()
        where = "no shape" if box is None else (
            f"({box[0]:.3f}, {box[1]:.3f})-({box[2]:.3f}, {box[3]:.3f}) um")
        return where if self.cell == top else f"{where} in cell {self.cell}"


@dataclass
class Database:
    path: Path
    top: str
    rules: dict  # rule name to its list of markers, in the order of the file

    def markers(self):
        return {name: len(found) for name, found in self.rules.items() if found}


def category_path(text, where):
    """Split a category reference such as 'M1.b' or 'group'.'M1.b' into names."""
    names = []
    position = 0
    token = re.compile(r"'((?:[^'\\]|\\.)*)'|([A-Za-z0-9_$]+)")
    while True:
        found = token.match(text, position)
        if not found:
            raise DrcError(f"{where}: garbled category reference {text!r}")
        quoted, bare = found.groups()
        names.append(re.sub(r"\\(.)", r"\1", quoted) if quoted is not None else bare)
        position = found.end()
        if position == len(text):
            return tuple(names)
        if text[position] != ".":
            raise DrcError(f"{where}: garbled category reference {text!r}")
        position += 1


def read_categories(element, parent, known, where):
    for category in element.findall("category"):
        name = category.findtext("name")
        if not name:
            raise DrcError(f"{where}: a category has no name")
        path = parent + (name,)
        if path in known:
            raise DrcError(f"{where}: category {'.'.join(path)} appears twice")
        known.append(path)
        below = category.find("categories")
        if below is not None:
            read_categories(below, path, known, where)


def read_lyrdb(path):
    path = Path(path)
    if not path.is_file():
        raise DrcError(f"{path}: results database not found")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise DrcError(f"{path}: results database does not parse: {error}")
    if root.tag != "report-database":
        raise DrcError(f"{path}: root element is <{root.tag}>, not <report-database>")
    categories, items = root.find("categories"), root.find("items")
    if categories is None or items is None:
        raise DrcError(f"{path}: results database has no <categories> or no <items>")

    known = []
    read_categories(categories, (), known, path)
    rules = {".".join(name): [] for name in known}

    for number, item in enumerate(items.findall("item"), 1):
        where = f"{path}: item {number}"
        reference = (item.findtext("category") or "").strip()
        cell = (item.findtext("cell") or "").strip()
        if not reference or not cell:
            raise DrcError(f"{where} has no category or no cell")
        name = ".".join(category_path(reference, where))
        if name not in rules:
            raise DrcError(f"{where} refers to category {name}, which the database does not list")
        values = [value.text or "" for value in item.iter("value")]
        rules[name].append(Marker(cell, values))
    return Database(path, (root.findtext("top-cell") or "").strip(), rules)


# RULE TABLES OF THE DECK

@dataclass
class Table:
    name: str
    options: tuple = ()
    reason: str = ""  # why it cannot be run, empty when it can


def runner_table_name(path):
    # Named as run_drc.py names it, so 5_16_metal1.drc is table metal1
    parts = path.stem.split("_")
    return "_".join(parts[2:]) if len(parts) >= 3 else path.stem


def included(deck):
    return {line.split("%include", 1)[1].strip()
            for line in deck.read_text().splitlines() if re.match(r"\s*#\s*%include\s", line)}


def deck_tables(drc_dir):
    drc_dir = Path(drc_dir)
    rule_decks = drc_dir / "rule_decks"
    main_deck = drc_dir / "ihp-sg13g2.drc"
    for needed in (drc_dir / "run_drc.py", main_deck, rule_decks):
        if not needed.exists():
            raise DrcError(f"kit DRC deck incomplete: {needed} not found")

    decks = sorted(rule_decks.rglob("*.drc"))
    in_main = included(main_deck)
    in_any = set(in_main)
    for deck in decks:
        in_any |= included(deck)

    tables = []
    for deck in decks:
        relative = deck.relative_to(drc_dir).as_posix()
        if deck.parent == rule_decks:
            if relative in in_any:
                continue  # layer definitions and other shared parts
            name = deck.stem
            if name in OWN_RUN:
                tables.append(Table(name, OWN_RUN[name]))
            else:
                tables.append(Table(name, reason="run_drc.py has no option that runs this deck"))
        else:
            name = runner_table_name(deck)
            if relative in in_main:
                tables.append(Table(name, ("--table", name)))
            else:
                tables.append(Table(name, reason="ihp-sg13g2.drc does not include it"))

    names = [table.name for table in tables]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise DrcError(f"rule tables named twice in {rule_decks}: {', '.join(twice)}")
    if not tables:
        raise DrcError(f"no rule table found in {rule_decks}")
    for name in OWN_RUN:
        if name not in names:
            raise DrcError(f"{rule_decks}: deck {name}.drc not found")
    return tables


# RUNS

@dataclass
class Outcome:
    table: Table
    ran: bool = False
    rules: dict = field(default_factory=dict)
    failure: str = ""
    seconds: float = 0.0

    def markers(self):
        return {name: len(found) for name, found in self.rules.items() if found}


def table_folder(run_folder, table):
    return Path(run_folder) / table.name


def lyrdb_path(folder, gds, top, table):
    # run_drc.py merges the extra rules with forbidden and pin into one _full database
    suffix = "full" if table.name == EXTRA else table.name
    return Path(folder) / f"{Path(gds).stem}_{top}_{suffix}.lyrdb"


def collect(table, folder, gds, top, returncode, output):
    """Judge one run_drc.py run from its exit code, its output and its database."""
    outcome = Outcome(table, ran=True)
    try:
        database = read_lyrdb(lyrdb_path(folder, gds, top, table))
    except DrcError as error:
        outcome.failure = str(error)
        return outcome
    outcome.rules = database.rules
    markers = sum(len(found) for found in database.rules.values())

    if "Traceback" in output or "generated an exception" in output or "Error parsing" in output:
        outcome.failure = "run_drc.py reported an error (see its output in the run folder)"
    elif returncode == 0 and markers:
        outcome.failure = f"run_drc.py passed, but its database holds {markers} markers"
    elif returncode == 1 and not (markers and "Violations were detected" in output):
        outcome.failure = "run_drc.py exited 1 without reporting violations"
    elif returncode not in (0, 1):
        outcome.failure = f"run_drc.py exited {returncode}"
    elif database.top != top:
        outcome.failure = f"database is for top cell {database.top!r}, not {top!r}"
    elif not database.rules:
        outcome.failure = "database lists no rule"
    return outcome


def run_table(table, python, runner, gds, top, run_folder):
    folder = table_folder(run_folder, table)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = [python, str(runner), "--path", str(Path(gds).resolve()), "--topcell", top,
               "--run_dir", str(folder.resolve()), *RUNNER_OPTIONS, *table.options]
    start = time.monotonic()
    finished = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace")
    (folder / "run_drc.out").write_text(finished.stdout)
    outcome = collect(table, folder, gds, top, finished.returncode, finished.stdout)
    outcome.seconds = time.monotonic() - start
    return outcome


def split_extra(outcomes):
    """Take the forbidden and pin rules out of the extra rules' merged database."""
    extra = outcomes.get(EXTRA)
    if extra is None or not extra.ran or extra.failure:
        return
    merged = dict(extra.rules)
    for name in ALWAYS_RUN:
        own = outcomes.get(name)
        if own is None or not own.ran or own.failure:
            extra.failure = f"its rules cannot be told from those of table {name}, which failed"
            return
        for rule, found in own.rules.items():
            if rule not in merged:
                extra.failure = f"rule {rule} of table {name} is missing from its database"
                return
            if len(merged.pop(rule)) != len(found):
                extra.failure = f"rule {rule} of table {name} has other markers in it than in its own run"
                return
    if not merged:
        extra.failure = "no rule left in its database after forbidden and pin"
    extra.rules = merged


# INPUTS

def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DrcError(f"pending list {path} not found")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, reason = (text.split(None, 1) + [""])[:2]
        if not reason.strip():
            raise DrcError(f"{path}:{number}: row {key} has no reason")
        if not key.startswith(PENDING_ROW):
            continue
        rule = key[len(PENDING_ROW):]
        if not rule:
            raise DrcError(f"{path}:{number}: row {key} names no rule")
        if rule in rows:
            raise DrcError(f"{path}:{number}: rule {rule} has a second row")
        rows[rule] = reason.strip()
    return rows


def coverage(markers, rows):
    """Problems between the marker counts per rule and the pending rows."""
    problems = []
    for rule, count in sorted(markers.items()):
        if count and rule not in rows:
            problems.append(f"{rule}: {plural(count, 'marker')} and no row {PENDING_ROW}{rule} "
                            f"in the pending list")
    for rule in sorted(rows):
        if not markers.get(rule):
            problems.append(f"{rule}: row {PENDING_ROW}{rule} in the pending list, "
                            f"but the rule has no markers in the tables that ran")
    return problems


def runner_python():
    chosen = os.environ.get("PYTHON_EXE")
    if chosen:
        if not shutil.which(chosen):
            raise DrcError(f"PYTHON_EXE {chosen} not found")
        return chosen
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        raise DrcError(f"{sys.executable} cannot import klayout.db and PYTHON_EXE is not set")
    return sys.executable


def inspect_gds(gds, top, layer_map):
    """Check the top cell and return the pin datatypes that hold shapes."""
    import klayout.db

    layout = klayout.db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DrcError(f"{gds}: cannot be read: {error}")
    tops = sorted(cell.name for cell in layout.top_cells())
    if top not in tops:
        there = "is not a top cell of" if layout.cell(top) else "is not in"
        raise DrcError(f"top cell {top} {there} {gds} (top cells: {', '.join(tops) or 'none'})")

    cell = layout.cell(top)
    cells = [cell.cell_index()] + list(cell.called_cells())

    def shapes(layer, datatype):
        index = layout.find_layer(layer, datatype)
        if index is None:
            return 0
        return sum(layout.cell(number).shapes(index).size() for number in cells)

    pins = {}
    unread = {}
    for name, (layer, datatype) in sorted(layer_map.items()):
        if not name.endswith(".pin"):
            continue
        pins[f"{layer}/{datatype}"] = shapes(layer, datatype)
        unread[f"{layer}/{UNREAD_PIN_DATATYPE}"] = shapes(layer, UNREAD_PIN_DATATYPE)
    unread = {key: count for key, count in unread.items() if count}
    if unread:
        found = ", ".join(f"{key} ({count})" for key, count in unread.items())
        raise DrcError(f"{gds} holds shapes on pin layers at datatype {UNREAD_PIN_DATATYPE}, "
                       f"which the deck does not read: {found}")
    return {key: count for key, count in pins.items() if count}


# REPORT

def marker_rules(outcomes):
    """Rule, table, count and first marker's text of every rule with markers, the most markers first."""
    found = [(rule, outcome.table.name, count, "; ".join(outcome.rules[rule][0].texts()))
             for outcome in outcomes for rule, count in outcome.markers().items()]
    return sorted(found, key=lambda entry: (-entry[2], entry[0], entry[1]))


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def marker_lines(rule, table, markers, top):
    lines = [f"block drc: {rule} ({table}): {plural(len(markers), 'marker')}"]
    lines += [f"    {marker.describe(top)}" for marker in markers[:LOCATIONS]]
    if len(markers) > LOCATIONS:
        lines.append(f"    and {len(markers) - LOCATIONS} more")
    return lines


def write_report(path, gds, top, outcomes, pins, rows, problems, workers):
    alone = ", ".join(f"`{' '.join(options)}`" for name, options in OWN_RUN.items() if name != EXTRA)
    lines = [
        f"This report is written by `python -m uptide.blockdrc` from {gds}, top cell {top}. "
        f"It ran the kit's run_drc.py once per rule table, {workers} runs at a time, each with "
        f"`--topcell {top} {' '.join(RUNNER_OPTIONS)}` and with `--table NAME` for a table of "
        f"ihp-sg13g2.drc, {alone}, or `{' '.join(OWN_RUN[EXTRA])}` for the extra rules of {EXTRA}. "
        f"That last run also checks the {' and '.join(ALWAYS_RUN)} tables, so their rules were "
        f"taken out of it and counted from their own runs.",
        "",
    ]
    if pins:
        lines.append(f"The GDS holds pin shapes on {', '.join(pins)} and none at datatype "
                     f"{UNREAD_PIN_DATATYPE}, so it was checked as written, with no pin copy.")
    else:
        lines.append(f"The GDS holds no shape on a pin layer of the kit, at its pin datatype or at "
                     f"{UNREAD_PIN_DATATYPE}, so the pin rules had nothing to check.")
    lines += ["", "| table | run | rules | markers | reason |", "|---|---|---|---|---|"]
    for outcome in outcomes:
        table = outcome.table
        if outcome.ran and not outcome.failure:
            lines.append(f"| {table.name} | yes | {len(outcome.rules)} | "
                         f"{sum(outcome.markers().values())} | |")
        elif outcome.ran:
            lines.append(f"| {table.name} | failed | | | {outcome.failure} |")
        else:
            lines.append(f"| {table.name} | no | | | {table.reason} |")

    found = marker_rules(outcomes)
    lines += ["", "## Rules with markers", ""]
    if found:
        lines += ["| rule | table | markers | first marker's text | pending row |", "|---|---|---|---|---|"]
        for rule, table, count, text in found:
            row = f"{PENDING_ROW}{rule} {rows[rule]}" if rule in rows else "none"
            lines.append(f"| {rule} | {table} | {count} | {text} | {row} |")
    else:
        lines.append("No rule of the tables that ran has markers.")

    lines += ["", "## Result", ""]
    if problems:
        lines.append("The check fails:")
        lines.append("")
        lines += [f"- {problem}" for problem in problems]
    else:
        lines.append("The check passes: every table ran, and every rule with markers has its pending row.")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uptide.blockdrc",
                                     description="The kit's full KLayout DRC deck on a routed block")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--top", required=True, help="top cell")
    parser.add_argument("--run", required=True, help="run folder")
    parser.add_argument("--report", required=True)
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--mp", type=int, default=2, help="run_drc.py runs at a time")
    args = parser.parse_args(argv)
    if args.mp < 1:
        parser.error("--mp must be 1 or more")

    # Inputs
    try:
        rows = read_pending(args.pending)
        drc_dir = kit.klayout_tech() / "drc"
        tables = deck_tables(drc_dir)
        layer_map = read_layer_map(kit.layer_map())
        if not Path(args.gds).is_file():
            raise DrcError(f"GDS {args.gds} not found")
        python = runner_python()
        if not shutil.which("klayout"):
            raise DrcError("klayout is not on PATH, and run_drc.py runs it")
        pins = inspect_gds(args.gds, args.top, layer_map)
    except (DrcError, kit.KitError, RuleError) as error:
        print(f"block drc: fail: {error}")
        return 1

    # Tables, the extra rules first since theirs is the longest run
    runnable = [table for table in tables if not table.reason]
    runnable.sort(key=lambda table: (table.name != EXTRA, not table.options[0].endswith("_only")))
    print(f"block drc: {len(runnable)} of {len(tables)} rule tables to run, {args.mp} at a time, "
          f"in {args.run}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.mp) as pool:
        done = list(pool.map(lambda table: run_table(table, python, drc_dir / "run_drc.py",
                                                     args.gds, args.top, args.run), runnable))
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    by_name = {outcome.table.name: outcome for outcome in done}
    split_extra(by_name)
    outcomes = [by_name.get(table.name, Outcome(table)) for table in tables]

    # Judgement
    problems = [f"table {o.table.name} was not run: {o.table.reason}" for o in outcomes if not o.ran]
    problems += [f"table {o.table.name}: {o.failure}" for o in outcomes if o.failure]
    markers = {}
    for rule, _, count, _ in marker_rules(o for o in outcomes if not o.failure):
        markers[rule] = markers.get(rule, 0) + count
    problems += coverage(markers, rows)

    for outcome in outcomes:
        state = "not run" if not outcome.ran else ("failed" if outcome.failure else "ran")
        print(f"  {outcome.table.name:<18} {state:<8} {outcome.seconds:7.1f} s  "
              f"{sum(outcome.markers().values()) if outcome.ran else '':>6}")
    for rule, table, _, _ in marker_rules(o for o in outcomes if not o.failure):
        for line in marker_lines(rule, table, by_name[table].rules[rule], args.top):
            print(line)

    write_report(args.report, args.gds, args.top, outcomes, pins, rows, problems, args.mp)
    print(f"block drc: {wall:.0f} s wall, {cpu:.0f} s CPU at {args.mp} runs at a time; "
          f"report {args.report}")
    for problem in problems:
        print(f"block drc: fail: {problem}")
    if problems:
        return 1
    print("block drc: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
