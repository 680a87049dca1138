import argparse
import csv
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from uptide.liberty import writer
from uptide.liberty.flop import LOADS, SLEWS, Flop
from uptide.liberty.spice import ROOT, corners
from uptide.netlist import read_cdl

CELL = "uptide_dfe_1"
TABLES = ["clock_to_q", "pins"] + [f"{pin}_{kind}_{edge}" for pin in ("D", "DE") for kind in ("setup", "hold")
                                   for edge in ("rise", "fall")] + ["width_high", "width_low"]
LEVEL_COLUMNS = ["cell", "corner", "pin", "kind", "edge", "data_slew_ns", "clock_slew_ns", "held", "value_ns",
                 "written"]


def area(lef):
    text = Path(lef).read_text()
    found = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    if not found:
        raise ValueError(f"{lef}: no SIZE")
    return float(found.group(1)) * float(found.group(2))


def task(job):
    """One table in one ngspice process, in its own folder."""
    name, corner, folder = job
    cell = read_cdl(ROOT / "cells" / f"{CELL}.cdl")
    flop = Flop(cell, ROOT / "build" / "extracted" / f"{CELL}.spice", corner, folder)
    levels = []
    try:
        if name == "clock_to_q":
            points = [[flop.clock_to_q(slew, load) for load in LOADS] for slew in SLEWS]
            result = {key: [[point[key] for point in row] for row in points]
                      for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                  "rise_power", "fall_power")}
        elif name == "pins":
            result = {"pins": flop.pins(), "leakage": flop.leakage()}
        elif name.startswith("width"):
            result = {name: flop.pulse_table(1 if name == "width_high" else 0)}
        else:
            pin, kind, edge = name.split("_")
            helds = (None,) if pin == "D" else (0, 1)
            table, levels = flop.constraint_table(pin, kind, edge, helds)
            result = {name: table}
    finally:
        flop.close()
    return name, corner.name, result, flop.transients, levels


def write_levels(path, levels):
    """One row per held level per select-pin constraint point, in ns."""
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(LEVEL_COLUMNS)
        for level in levels:
            table.writerow([level["cell"], level["corner"], level["pin"], level["kind"], level["edge"],
                            f"{level['data_slew']:g}", f"{level['clock_slew']:g}", level["held"],
                            f"{level['value']:.6g}", int(level["written"])])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uptide.liberty", description="Characterise the cells")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the limits)")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default=str(ROOT / "lib"))
    args = parser.parse_args(argv)
    chosen = [corner for corner in corners() if not args.corner or corner.name in args.corner]
    if args.corner and len(chosen) != len(args.corner):
        parser.error(f"unknown corner among {args.corner}")
    runs = ROOT / "build" / "lib"
    jobs = [(name, corner, runs / corner.name / name) for corner in chosen for name in TABLES]
    data = {corner.name: {} for corner in chosen}
    counts = {corner.name: 0 for corner in chosen}
    levels = []
    started = time.time()
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        for name, corner_name, result, transients, found in pool.map(task, jobs):
            data[corner_name].update(result)
            counts[corner_name] += transients
            levels += [dict(level, cell=CELL, corner=corner_name) for level in found]
            print(f"{corner_name} {name}: {transients} transients", flush=True)
    cell_area = area(ROOT / "lef" / f"{CELL}.lef")
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for corner in chosen:
        library = f"uptide_{corner.name}"
        text = writer.library(library, corner, [writer.flop_cell(CELL, cell_area, data[corner.name])])
        (Path(args.out) / f"{library}.lib").write_text(text)
        print(f"wrote {args.out}/{library}.lib")
    runs.mkdir(parents=True, exist_ok=True)
    with open(runs / "runs.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["cell", "corner", "transients"])
        for corner in chosen:
            table.writerow([CELL, corner.name, counts[corner.name]])
    write_levels(runs / "select_levels.csv", levels)
    print(f"characterisation took {time.time() - started:.0f} s of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
