import argparse
import ctypes.util
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from uptide.kit import KIT

PLATFORM = KIT  # the ORFS platform has the kit's name
SCRIPT = Path(__file__).resolve().with_name("pinaccess.tcl")
ORIENTATIONS = ("N", "FS", "FN", "S")  # FN and S come from optimize_mirroring in ORFS detailed placement
TIME_LIMIT = 3600  # s, only against a hung OpenROAD
LOG_TAIL = 20


class PinAccessError(Exception):
    pass


@dataclass(frozen=True)
class Platform:
    tech_lef: Path
    cell_lef: Path
    tracks: Path
    layers: str


@dataclass(frozen=True)
class Grid:
    dbu: int
    m2_origin: int
    m2_pitch: int
    m1_origin: int
    m1_pitch: int


@dataclass(frozen=True)
class Cell:
    name: str
    site: int  # dbu
    sites: int
    phases: int
    pins: tuple


@dataclass(frozen=True)
class Access:
    cell: str
    orient: str
    offset: int  # whole sites from a Metal2 track
    x: int
    y: int
    phase: int  # dbu past the last Metal2 track
    pin: str
    count: int
    on_track: int

    def placement(self):
        return f"{self.orient}+{self.offset}"


@dataclass
class Result:
    grid: Grid
    cells: dict
    skipped: list
    access: list


# PLATFORM

def platform(flow_home=None):
    home = flow_home or os.environ.get("FLOW_HOME")
    if not home:
        raise PinAccessError("FLOW_HOME is not set, so the ORFS platform cannot be found")
    root = Path(home) / "platforms" / PLATFORM
    config = root / "config.mk"
    if not config.is_file():
        raise PinAccessError(f"no ORFS platform config at {config}")
    text = config.read_text()

    settings = {}
    for name in ("TECH_LEF", "SC_LEF", "MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER"):
        found = re.findall(rf"^export\s+{name}\s*\??=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise PinAccessError(f"{config}: expected one setting of {name}, found {len(found)}")
        value = found[0].replace("$(PLATFORM_DIR)", str(root))
        if "$" in value:
            raise PinAccessError(f"{config}: cannot expand {name} = {found[0]}")
        settings[name] = value

    result = Platform(Path(settings["TECH_LEF"]), Path(settings["SC_LEF"]), root / "make_tracks.tcl",
                      f"{settings['MIN_ROUTING_LAYER']}-{settings['MAX_ROUTING_LAYER']}")
    for path in (result.tech_lef, result.cell_lef, result.tracks):
        if not path.is_file():
            raise PinAccessError(f"platform file {path} not found")
    return result


# RESULT FILE

def _fields(line, count, where):
    words = line.split()
    if len(words) != count:
        raise PinAccessError(f"{where}: cannot parse {line!r}")
    return words


def _int(word, where, line):
    if not re.fullmatch(r"-?\d+", word):
        raise PinAccessError(f"{where}: cannot parse {line!r}")
    return int(word)


def parse(text, source="result"):
    grid = None
    cells = {}
    skipped = []
    access = []
    seen = set()
    done = None

    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        if done is not None:
            raise PinAccessError(f"{where}: line after the done record: {line!r}")
        keyword = line.split(" ", 1)[0]

        if keyword == "error":
            raise PinAccessError(line[len("error "):].strip() or f"{where}: error record without a message")

        elif keyword == "grid":
            if grid is not None or cells:
                raise PinAccessError(f"{where}: grid record out of place")
            words = _fields(line, 6, where)
            grid = Grid(*(_int(word, where, line) for word in words[1:]))
            if min(grid.dbu, grid.m2_pitch, grid.m1_pitch) <= 0:
                raise PinAccessError(f"{where}: grid has a pitch or unit of zero or less")

        elif keyword == "skip":
            skipped.append(_fields(line, 2, where)[1])

        elif keyword == "cell":
            words = _fields(line, 6, where)
            if grid is None:
                raise PinAccessError(f"{where}: cell record before the grid record")
            name = words[1]
            site, sites, phases = (_int(word, where, line) for word in words[2:5])
            pins = tuple(words[5].split(","))
            if name in cells or "" in pins or len(set(pins)) != len(pins) or min(site, sites, phases) <= 0:
                raise PinAccessError(f"{where}: bad cell record {line!r}")
            expected = grid.m2_pitch // math.gcd(site, grid.m2_pitch)
            if phases != expected:
                raise PinAccessError(f"{where}: {name} has {phases} phases, the grid gives {expected}")
            cells[name] = Cell(name, site, sites, phases, pins)

        elif keyword == "ap":
            words = _fields(line, 10, where)
            name, orient = words[1], words[2]
            offset, x, y, phase = (_int(word, where, line) for word in words[3:7])
            pin = words[7]
            count, on_track = (_int(word, where, line) for word in words[8:10])
            cell = cells.get(name)
            if cell is None or orient not in ORIENTATIONS or pin not in cell.pins:
                raise PinAccessError(f"{where}: access record of an unknown placement or pin: {line!r}")
            if not 0 <= offset < cell.phases or phase != (x - grid.m2_origin) % grid.m2_pitch:
                raise PinAccessError(f"{where}: inconsistent placement {line!r}")
            if not 0 <= on_track <= count:
                raise PinAccessError(f"{where}: inconsistent counts {line!r}")
            key = (name, orient, offset, pin)
            if key in seen:
                raise PinAccessError(f"{where}: repeated access record {line!r}")
            seen.add(key)
            access.append(Access(name, orient, offset, x, y, phase, pin, count, on_track))

        elif keyword == "done":
            done = _int(_fields(line, 2, where)[1], where, line)

        else:
            raise PinAccessError(f"{where}: cannot parse {line!r}")

    if done is None:
        raise PinAccessError(f"{source}: no done record, so the run did not finish")
    if not cells:
        raise PinAccessError(f"{source}: no cell was checked")

    placements = 0
    for cell in cells.values():
        for orient in ORIENTATIONS:
            phases = set()
            for offset in range(cell.phases):
                records = [a for a in access if (a.cell, a.orient, a.offset) == (cell.name, orient, offset)]
                if sorted(a.pin for a in records) != sorted(cell.pins):
                    raise PinAccessError(f"{source}: {cell.name} {orient}+{offset} lacks pins "
                                         f"{sorted(set(cell.pins) - {a.pin for a in records})}")
                if len({(a.x, a.y) for a in records}) != 1:
                    raise PinAccessError(f"{source}: {cell.name} {orient}+{offset} has pins at two places")
                phases.add(records[0].phase)
                placements += 1
            if len(phases) != cell.phases:
                raise PinAccessError(f"{source}: {cell.name} {orient} covers {len(phases)} of "
                                     f"{cell.phases} Metal2 phases")
    if done != placements:
        raise PinAccessError(f"{source}: done record counts {done} placements, the records {placements}")
    return Result(grid, cells, skipped, access)


def failures(result):
    return [a for a in result.access if a.count == 0]


# RUN

def run(lefs, cells=None, openroad="openroad", flow_home=None, time_limit=TIME_LIMIT):
    lefs = [Path(lef) for lef in lefs]
    if not lefs:
        raise PinAccessError("no LEF given")
    for lef in lefs:
        if not lef.is_file():
            raise PinAccessError(f"LEF {lef} not found")
    orfs = platform(flow_home)
    executable = shutil.which(openroad)
    if executable is None:
        raise PinAccessError(f"{openroad} not found on PATH")

    # The kit LEF defines CoreSite, so it is read ahead of the given LEFs as in
    # ORFS, unless it is one of them.
    kit_lef = "" if any(lef.resolve() == orfs.cell_lef.resolve() for lef in lefs) else str(orfs.cell_lef)

    with tempfile.TemporaryDirectory(prefix="uptide-pinaccess-") as folder:
        folder = Path(folder)
        result_path = folder / "result.txt"
        log_path = folder / "openroad.log"
        env = dict(os.environ,
                   UPTIDE_PA_RESULT=str(result_path),
                   UPTIDE_PA_TECH_LEF=str(orfs.tech_lef),
                   UPTIDE_PA_KIT_LEF=kit_lef,
                   UPTIDE_PA_LEFS="\n".join(str(lef.resolve()) for lef in lefs),
                   UPTIDE_PA_CELLS="\n".join(cells or ()),
                   UPTIDE_PA_TRACKS=str(orfs.tracks),
                   UPTIDE_PA_LAYERS=orfs.layers)
        # drt's access point search spends about a third of its CPU in glibc's
        # malloc and free and takes about a quarter less CPU with jemalloc, so
        # jemalloc is preloaded where it is installed.
        allocator = ctypes.util.find_library("jemalloc")
        if allocator:
            env["LD_PRELOAD"] = " ".join(filter(None, (os.environ.get("LD_PRELOAD"), allocator)))
        command = [executable, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)]
        with open(log_path, "w") as log:
            try:
                process = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                         stdout=log, stderr=subprocess.STDOUT, timeout=time_limit)
            except subprocess.TimeoutExpired:
                raise PinAccessError(f"OpenROAD did not finish within {time_limit} s") from None
        text = result_path.read_text(errors="replace") if result_path.is_file() else ""
        log_text = log_path.read_text(errors="replace")
    tail = "\n".join(log_text.splitlines()[-LOG_TAIL:])

    errors = [line for line in text.splitlines() if line.startswith("error ")]
    if errors:
        detail = [line for line in log_text.splitlines()
                  if re.search(r"\berror\b", line, re.IGNORECASE) and not line.startswith("uptide-pa")]
        raise PinAccessError("\n".join([errors[0][len("error "):]] + detail[:LOG_TAIL]))
    if process.returncode < 0:
        raise PinAccessError(f"OpenROAD crashed with signal {-process.returncode}; log ends:\n{tail}")
    if process.returncode != 0:
        raise PinAccessError(f"OpenROAD exited with status {process.returncode}; log ends:\n{tail}")
    try:
        return parse(text, "OpenROAD result")
    except PinAccessError as error:
        raise PinAccessError(f"{error}; log ends:\n{tail}") from None


# REPORT

def report(result, out=None):
    out = out or sys.stdout
    dbu = result.grid.dbu
    width = max(len(name) for name in result.cells)
    pin_width = max(len(pin) for cell in result.cells.values() for pin in cell.pins)
    print(f"{'cell':<{width}}  orient  sites  phase (um)  {'pin':<{pin_width}}  access  on track", file=out)
    for a in result.access:
        print(f"{a.cell:<{width}}  {a.orient:<6}  {a.offset:>5}  {a.phase / dbu:>10.3f}  "
              f"{a.pin:<{pin_width}}  {a.count:>6}  {a.on_track:>8}", file=out)
    for name in result.skipped:
        print(f"{name}: no signal pins, not checked", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m uptide.pinaccess",
        description=f"Place each cell at every Metal2 track phase and orientation on the ORFS {PLATFORM} "
                    "tracks and require an OpenROAD access point for every signal pin.")
    parser.add_argument("lefs", nargs="+", metavar="LEF", help="cell LEF, read after the platform's technology and kit LEF")
    parser.add_argument("--cell", action="append", dest="cells", metavar="CELL",
                        help="check this macro, and repeat it for more (default: every macro in the LEF files)")
    args = parser.parse_args(argv)

    try:
        result = run(args.lefs, args.cells)
    except PinAccessError as error:
        print(f"pin access: error: {error}", file=sys.stderr)
        return 1
    report(result)

    missing = failures(result)
    for name, cell in result.cells.items():
        placements = len(ORIENTATIONS) * cell.phases
        failed = False
        for pin in cell.pins:
            where = [a.placement() for a in missing if (a.cell, a.pin) == (name, pin)]
            if where:
                failed = True
                print(f"pin access: FAIL: {name} pin {pin} has no access point in {len(where)} of "
                      f"{placements} placements ({', '.join(where)})", file=sys.stderr)
        if not failed:
            pins = f"{len(cell.pins)} signal pins have" if len(cell.pins) > 1 else "the signal pin has"
            print(f"pin access: pass: {name}, {pins} access points in all {placements} placements")
    return 1 if missing else 0

if __name__ == "__main__":
    sys.exit(main())
