import os
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from uptide.kit import kit_root

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "uptide.limits.toml"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
MARK = "@@"
MAX_RESTARTS = 20  # per session


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """The corners of the locked limits, in file order."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{path}: {error}") from None
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise SimulationError(f"{path}: corner {entry.get('name', '?')} lacks a process, vdd or temp") from None
    if not found:
        raise SimulationError(f"{path}: no corner")
    return found


def header(corner, netlist):
    """Model sections, temperature and the cell's netlist, as signoff's own decks load them."""
    return models(corner) + f'\n.include "{Path(netlist).resolve()}"'


def models(corner):
    """Model sections of the corner, the seed, the temperature and vdd as a parameter."""
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    mos = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}[corner.process]
    diode = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}.get(corner.process, "dio_tt")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerMOShv.lib {mos}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerDIO.lib {diode}",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ])


def spiceinit():
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def parse(lines, source):
    """Values that a run echoed as '@@ name value'; a name echoed with no value (a failed
    measure) maps to None. A value that is no number fails with the source named."""
    values = {}
    for line in lines:
        if not line.startswith(MARK + " "):
            continue
        words = line.split()
        if len(words) == 2:
            values[words[1]] = None
        elif len(words) == 3:
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                raise SimulationError(f"{source}: cannot read {line!r}") from None
        else:
            raise SimulationError(f"{source}: cannot read {line!r}")
    return values


class Session:
    """One ngspice process in its own folder, which loads the models and the deck once
    and then takes runs one after another through its pipe."""

    def __init__(self, folder, deck, ngspice="ngspice"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        (self.folder / "deck.sp").write_text(deck)
        self.log = open(self.folder / "session.log", "w")
        self.transients = 0
        self.restarts = 0
        self.kept = []  # commands that hold for the runs that follow, sent again after a restart
        self.ngspice = ngspice
        self.start()

    def start(self):
        try:
            self.process = subprocess.Popen([self.ngspice, "-p", "deck.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                            bufsize=1, env={**os.environ, "OMP_NUM_THREADS": "1"})
        except FileNotFoundError:
            raise SimulationError(f"{self.ngspice}: not found") from None
        self.command([])

    def command(self, lines):
        """Send lines, return the output up to the end mark; ngspice's own errors fail the run."""
        for line in lines:
            self.process.stdin.write(line + "\n")
        self.process.stdin.write(f"echo {MARK}end\n")
        self.process.stdin.flush()
        out = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"{self.folder}/session.log: ngspice stopped")
            self.log.write(line)
            if line.strip() == f"{MARK}end":
                self.log.flush()
                break
            out.append(line.rstrip("\n"))
        for line in out:
            if "singular matrix" in line or "Timestep too small" in line or "doAnalyses:" in line:
                raise SimulationError(f"{self.folder}/session.log: {line.strip()}")
        return out

    def transient(self, setup, step, stop, measures, tmax=None, options=(), vectors=None, derived=None):
        """One transient after the `setup` commands (alter lines) and the simulator `options`
        (name=value); `vectors` maps a name to an expression of the run's vectors, which the
        measures may read; `measures` maps a name to its meas statement without 'meas tran name';
        `derived` maps a name to an expression of the measures, worked out in double precision
        before the six digits of the echo. Returns the measured and derived values."""
        lines = list(setup) + [f"option {option}" for option in options]
        at = len(lines)
        lines.append(f"tran {step:.6g} {stop:.9g} 0 {tmax or step:.6g}")
        self.transients += 1
        for name, expression in (vectors or {}).items():
            lines.append(f"let {name} = {expression}")
        for name, statement in measures.items():
            lines.append(f"meas tran {name} {statement}")
        for name, expression in (derived or {}).items():
            lines.append(f"let {name} = {expression}")
        for name in [*measures, *(derived or {})]:
            lines.append(f"echo {MARK} {name} $&{name}")
        lines.append("destroy all")
        try:
            return parse(self.command(lines), f"{self.folder}/session.log")
        except SimulationError as error:
            # After many altered runs ngspice can stall on a PWL corner that a fresh
            # process passes; the run is repeated once in a new process.
            if "Timestep too small" not in str(error) or self.restarts >= MAX_RESTARTS:
                raise
        self.restarts += 1
        self.log.write(f"{MARK} restart after a stalled run\n")
        self.process.kill()
        self.process.wait()
        self.start()
        self.command(self.kept)
        self.transients += 1
        # the repeat also stops a third of a step later
        lines[at] = f"tran {step:.6g} {stop + step / 3:.9g} 0 {tmax or step:.6g}"
        return parse(self.command(lines), f"{self.folder}/session.log")

    def keep(self, lines):
        """Send commands whose effect holds for the runs that follow, in place of those kept before."""
        self.command(lines)
        self.kept = list(lines)

    def operating_point(self, setup, prints):
        lines = list(setup) + ["op"]
        for name, expression in prints.items():
            lines.append(f"let {name} = {expression}")
            lines.append(f"echo {MARK} {name} $&{name}")
        lines.append("destroy all")
        return parse(self.command(lines), f"{self.folder}/session.log")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()
