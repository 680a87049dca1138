import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from uptide.cells.table import CellTableError, row as table_row
from uptide.kit import KitError, stdcell_dir
from uptide.liberty.bench import RAIL
from uptide.liberty.spice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
RAMPS = (10.0, 10000.0)  # ns, VDD from 0 V to its corner value
READ = 1.0  # ns after the ramp ends
LOAD = 10  # fF on Q beside one sg13g2_inv_1
STEPS = 2000  # largest time step, as a share of the run


class PowerUpError(Exception):
    pass


# CELL IN NGSPICE

def level(volts, vdd, where):
    """Logic level of Q, which must lie within RAIL of a rail."""
    if volts is None:
        raise PowerUpError(f"{where}: Q was not measured")
    if volts <= RAIL * vdd:
        return "0"
    if volts >= (1 - RAIL) * vdd:
        return "1"
    raise PowerUpError(f"{where}: Q is at {volts:.4g} V, at no rail of {vdd:g} V")


def deck(cell, header, netlist, kit_netlist):
    nodes = " ".join(port.lower() for port in cell.ports)
    output = cell.output.lower()
    lines = [f"* {cell.name}, power-up from 0 V with no initial condition",
             f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"',
             f'.include "{Path(kit_netlist).resolve()}"', f"xdut {nodes} {cell.name}",
             "vvdd vdd 0 pwl(0 0 1n 0)", "vvss vss 0 0", f"xload load {output} vdd vss sg13g2_inv_1",
             f"cq {output} 0 {LOAD}f"]
    # asynchronous pins are released, so they follow VDD
    released = {pin.pin for pin in cell.asynchronous}
    for port in cell.inputs:
        node = port.lower()
        lines.append(f"e{node} {node} 0 vdd 0 1" if port in released else f"v{node} {node} 0 0")
    return "\n".join(lines + [".end"]) + "\n"


def ramp_setup(ramp, vdd):
    return [f"alter @vvdd[pwl] = [ 0 0 {ramp * 1e-9:.6e} {vdd:g} 1 {vdd:g} ]"]


def netlist_levels(cell, header, netlist, vdd, folder, ramps=RAMPS):
    """Q of the cell, read READ ns after each VDD ramp."""
    try:
        kit_netlist = stdcell_dir() / "spice" / "sg13g2_stdcell.spice"
    except KitError as error:
        raise PowerUpError(str(error)) from None
    for path, what in ((header, "header"), (netlist, "netlist"), (kit_netlist, "kit netlist")):
        if not Path(path).is_file():
            raise PowerUpError(f"{path}: no {what}")
    session = Session(Path(folder) / "ngspice", deck(cell, header, netlist, kit_netlist))
    found = {}
    try:
        for ramp in ramps:
            stop = ramp + READ
            measure = {"q": f"find v({cell.output.lower()}) at={stop * 1e-9:.6e}"}
            volts = session.transient(ramp_setup(ramp, vdd), stop / STEPS * 1e-9, stop * 1e-9, measure).get("q")
            found[ramp] = (volts, level(volts, vdd, f"{session.folder}/session.log, {ramp:g} ns ramp"))
    finally:
        session.close()
    return found


# MODEL IN ICARUS VERILOG

def testbench(cell, times):
    """Inputs held low and asynchronous pins high from time zero; Q printed at each of `times` (ns)."""
    released = {pin.pin for pin in cell.asynchronous}
    held = ", ".join(f"{port} = 1'b{1 if port in released else 0}" for port in cell.inputs)
    connections = ", ".join(f".{port}({port})" for port in cell.signals)
    return "\n".join([
        "`timescale 1ns/1ps",
        "module power_up;",
        f"\treg {held};",
        f"\twire {cell.output};",
        f"\t{cell.name} dut ({connections});",
        "\tinitial begin",
        *(f"\t\t#{later:g} $display(\"@@ Q %0t %b\", $realtime, {cell.output});"
          for later in steps(times)),
        "\t\t$finish;",
        "\tend",
        "endmodule",
    ]) + "\n"


def steps(times):
    """Delays from one time to the next, from zero."""
    found, last = [], 0.0
    for time in sorted(times):
        found.append(time - last)
        last = time
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise PowerUpError(f"{name} is not on PATH")
    return path


def model_levels(cell, model, folder, times):
    """Q of the Verilog model at each of `times` (ns): 0, 1, x or z."""
    model = Path(model)
    if not model.is_file():
        raise PowerUpError(f"{model}: no model")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "power_up.v"
    bench.write_text(testbench(cell, times))
    compiled = subprocess.run([tool("iverilog"), "-gspecify", "-o", str(folder / "power_up.vvp"), str(model),
                               str(bench)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise PowerUpError(f"{model}: iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run([tool("vvp"), "-n", str(folder / "power_up.vvp")], capture_output=True, text=True)
    found = [line.split()[3] for line in result.stdout.splitlines()
             if line.startswith("@@ Q ") and len(line.split()) == 4]
    if result.returncode != 0 or len(found) != len(times) or not set(found) <= {"0", "1", "x", "z"}:
        raise PowerUpError(f"{model}: cannot read Q from vvp: {(result.stdout + result.stderr).strip()[-300:]}")
    return dict(zip(sorted(times), found))


# JUDGEMENT

def contradicts(model, cell):
    """A model's Q contradicts the cell's unless it is unknown or the same level."""
    return model != "x" and model != cell


def figures(cell_levels, models):
    """Figures of each ramp, keyed by its length (ns); the model is read at the same time as the cell."""
    result = {}
    for ramp, (volts, found) in cell_levels.items():
        model = models[ramp + READ]
        result[f"q_{ramp:g}ns_v"] = volts
        result[f"model_defined_{ramp:g}ns"] = int(model in ("0", "1"))
        result[f"contradicted_{ramp:g}ns"] = int(contradicts(model, found))
    result["contradicted"] = sum(value for name, value in result.items() if name.startswith("contradicted_"))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uptide.powerup",
                                     description="Q of the extracted cell after a VDD ramp against its Verilog model")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--model", help="Verilog model (default: verilog/CELL.v)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    for option in ("header", "netlist", "vdd", "folder"):
        if getattr(args, option) is None:
            parser.error(f"no {option}: give --{option} or run under signoff")

    try:
        cell = table_row(args.cell)
        model = args.model or ROOT / "verilog" / f"{cell.name}.v"
        levels = netlist_levels(cell, args.header, args.netlist, args.vdd, args.folder)
        found = model_levels(cell, model, Path(args.folder) / "verilog", [ramp + READ for ramp in RAMPS])
    except (PowerUpError, CellTableError, SimulationError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    for ramp, (volts, level_found) in levels.items():
        print(f"{ramp:g} ns ramp: cell Q {level_found} ({volts:.4g} V), model Q {found[ramp + READ]}")
    for name, number in figures(levels, found).items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
