import argparse
import csv
import sys
from pathlib import Path

from uptide.liberty import search as searching
from uptide.liberty.__main__ import bench_for
from uptide.liberty.bench import CONSTRAINT, PUSH_OUT
from uptide.liberty.constraint import ORDER, predict
from uptide.liberty.spice import corners

ROOT = Path(__file__).resolve().parent.parent
# ps from the limit; dense near it, where the push-out bends
SWEEP = [-150, -100, -70, -50, -35, -25, -18, -12, -8, -5, -3, -2, -1, 0, 1, 2, 3, 5, 8, 12, 18, 25, 35, 50, 70,
         100, 150, 250]
COLUMNS = ["data_slew_ns", "clock_slew_ns", "settled_ns", "threshold_ns", "limit_ns", "offset_ns", "passed",
           "excess_ns"]


def sweep(cell, corner_name, pin, kind, edge, held, folder):
    corner = next(corner for corner in corners() if corner.name == corner_name)
    bench = bench_for(cell, corner, Path(folder) / "settled")
    settled = {(slew, q_edge): bench.settled_delay(slew, q_edge) for slew in CONSTRAINT for q_edge in ("rise", "fall")}
    bench.close()
    bench = bench_for(cell, corner, Path(folder) / "sweep", settled)
    rows, found = [], {}
    scale = max(delay for (slew, _), delay in settled.items() if slew == CONSTRAINT[0])
    try:
        for row, column in ORDER:
            data_slew, clock_slew = CONSTRAINT[row], CONSTRAINT[column]
            measure = bench.constraint_measure(pin, kind, edge, held, data_slew, clock_slew)
            delay = bench.settled_for(pin, kind, edge, held, clock_slew)
            threshold = (PUSH_OUT - 1) * delay
            guess, step = predict(found, row, column, kind, scale)
            limit = searching.find(measure, guess, step, f"{cell} {pin} {kind} {edge} at ({row}, {column})",
                                   threshold=threshold).passing
            found[(row, column)] = limit
            for distance in SWEEP:
                offset = round(limit + distance / 1000, 6)
                passed, excess = measure(offset)
                rows.append([data_slew, clock_slew, f"{delay:.6g}", f"{threshold:.6g}", f"{limit:.6g}",
                             f"{offset:.6g}", int(passed), "" if excess is None else f"{excess:.6g}"])
            print(f"({row}, {column}) limit {limit * 1000:.1f} ps", flush=True)
    finally:
        bench.close()
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/push_out.py")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--pin", required=True)
    parser.add_argument("--kind", choices=("setup", "hold"), required=True)
    parser.add_argument("--edge", choices=("rise", "fall"), required=True)
    parser.add_argument("--held", type=int, choices=(0, 1))
    parser.add_argument("--run", default=str(ROOT / "build" / "push_out"))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    rows = sweep(args.cell, args.corner, args.pin, args.kind, args.edge, args.held, args.run)
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# written by python benches/push_out.py --cell {args.cell} --corner {args.corner} "
                     f"--pin {args.pin} --kind {args.kind} --edge {args.edge}"
                     + (f" --held {args.held}" if args.held is not None else "") + "\n")
        table = csv.writer(handle)
        table.writerow(COLUMNS)
        table.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
