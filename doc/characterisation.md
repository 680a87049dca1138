# Characterisation

`python -m uptide.liberty` characterises each cell on the netlist that `signoff extract` writes (build/extracted/CELL.spice), with the kit's models, and writes one Liberty file per corner. `make lib` runs it into build/lib, and the committed files in lib/ are rebuilt views of those. verilog/CELL.v takes its specify block from the typical file (`python -m uptide.verilog`).

## Benches

Each table runs in one ngspice process with one thread. The process loads the models and the cell once, and the characteriser then sends it one run after another through its pipe, setting the PWL sources and the load with `alter`. Tables run in parallel, one worker per core, each in its own folder under build/lib/CORNER/TABLE.

| table | module | points | what a run does |
|---|---|---|---|
| CLK to Q delay and slew, Q internal energy | clock_to_q.py | 7 by 7 on the kit's index | loads 0, then Q rises on one CLK edge and falls on the next, so rise and fall come from one run |
| setup and hold of D and DE, each edge of the pin | constraint.py | 3 by 3 on 0.0186, 0.51636 and 2.5074 ns | Q first loads the value that the constrained edge must replace, then the pin moves the given offset before or after the test edge |
| minimum pulse width, CLK high and low | pulse.py | 3 points | a pulse of the given width must still carry a new value to Q, for either value |
| pin capacitance and input energy | capacitance.py | one run | each input edge alone with Q still, charge over swing |
| leakage in all 16 states of CLK, D, DE and Q | leakage.py | one run and one operating point | the transient walks through the states and records every node; the power then comes from operating points started from those voltages, all sources counted |

The held nodes of a state settle through off devices for microseconds, so a supply current averaged a few ns after the last edge read up to 8 times the settled figure. The operating points give the settled one.

Thresholds follow the kit: delay at 50%, slew from 20% to 80%, and input edges are straight ramps whose 20 to 80% time is the index value. Energies are taken from the supply, less leakage over the window and, for a rising Q, less the load's C V squared. The Liberty units are the kit's (ns, pF, pJ, pW).

## Constraints

A constraint is the least offset at which CLK to Q stays within 5% of its settled value (the offset at 1.5 ns) and Q reaches its new rail. Where Q must not switch (DE storing the held value), the offset is a cliff, and the run must leave Q at its rail without crossing half the supply.

- The first point of a table is searched from a guess with up to 12 runs. Each later point starts from its neighbour's result, 4 ps either side, and is capped at 4 runs. Where those 4 runs do not bracket the limit, which on this coarse grid is most points, the point is searched again like a first point, so the cap of 4 is not met.
- The passing end of the final bracket is written. At a cliff it gets a guard of max(5 ps, 5%), and the bracket must be narrower than the guard (design review R4).
- DE is searched with D at the other value from the one held, for a held 0 and a held 1, at every point, and the worse is written (second review, S2).

### Pulse width of RESET_B and SET_B

No cell with RESET_B or SET_B is drawn yet. When one is, the width of its asynchronous pin is searched with DE low in three cases, and the largest width is written: released at the recovery point before a clock edge, and released with no clock edge near while CLK is low and while CLK is high. Q must stay asserted in each case. A pulse that ends before the small slave keeper has turned can be undone by the master when no edge follows, which a search released at the recovery point does not see (second review, S1). The rule stands on signoff/pending as `plan:characterisation:async_pulse_width`, and the short-pulse bench with the same cases as `plan:bench:short_async_pulse`.

### Held levels of DE

The characteriser also writes the value of each held level at every DE point to build/lib/select_levels.csv, beside runs.csv, so the gap between the levels can be read. Each row gives the cell, corner, pin, kind (setup or hold), edge of the pin (rise or fall), data slew and clock slew in ns, the held level, its value in ns and a written flag. The flag is 1 where the level's value went into the Liberty file, which is on both rows of a point where the levels are equal. A level without a value stops the run rather than leaving the other level to be written. The D tables are searched at one level and have no rows.

We ran the four DE tables at both corners on uptide_dfe_1 alone, with the characteriser of the commit that adds select_levels.csv (before it was committed, on top of c1d257d). The run called the characteriser's own `task` and `write_levels`, with 2 workers:

```
.venv/bin/python -c "
from concurrent.futures import ProcessPoolExecutor
from uptide.liberty.__main__ import CELL, task, write_levels
from uptide.liberty.spice import ROOT, corners
runs = ROOT / 'build' / 'lib'
jobs = [(f'DE_{kind}_{edge}', corner, runs / corner.name / f'DE_{kind}_{edge}')
        for corner in corners() for kind in ('setup', 'hold') for edge in ('rise', 'fall')]
levels = []
with ProcessPoolExecutor(max_workers=2) as pool:
    for name, corner_name, result, transients, found in pool.map(task, jobs):
        levels += [dict(level, cell=CELL, corner=corner_name) for level in found]
write_levels(runs / 'select_levels.csv', levels)
"
```

It started 2300 transients in 37 min of wall time. The eight written tables are identical to the DE tables of the committed lib/ files. At the fastest point (both slews 0.0186 ns) and the slowest (both 2.5074 ns) the levels gave these values (ps):

| corner | table | fastest, held 0 | fastest, held 1 | slowest, held 0 | slowest, held 1 |
|---|---|---|---|---|---|
| typ_1p20V_25C | setup of DE rising | 161 | 253 | 71 | 331 |
| typ_1p20V_25C | setup of DE falling | 155 | 173 | 337 | 224 |
| typ_1p20V_25C | hold of DE rising | -122 | -186 | -54 | -298 |
| typ_1p20V_25C | hold of DE falling | -2 | -77 | -309 | -143 |
| slow_1p08V_125C | setup of DE rising | 269 | 419 | 176 | 562 |
| slow_1p08V_125C | setup of DE falling | 259 | 283 | 482 | 337 |
| slow_1p08V_125C | hold of DE rising | -202 | -310 | -150 | -501 |
| slow_1p08V_125C | hold of DE falling | 10 | -136 | -427 | -204 |

The levels differ by 18 to 150 ps at the fastest point and by 113 to 387 ps at the slowest. For setup and hold of DE falling the worse level changes between the two points, so a level chosen at the fastest point would have left the slowest point optimistic by 113 to 223 ps.

## Time step

The largest time step is 5 ps in the delay table and 10 ps in the constraint and pulse runs, whose pass test compares delays 5% apart. At the fastest point (0.0186 ns, 0.001 pF), `Flop.clock_to_q` gave these figures (ps) at each step:

| corner | step | Q rise delay | Q fall delay | Q rise slew | Q fall slew |
|---|---|---|---|---|---|
| typ_1p20V_25C | 10 ps | 329.38 | 304.69 | 25.91 | 24.74 |
| typ_1p20V_25C | 5 ps | 329.52 | 304.99 | 24.59 | 23.73 |
| typ_1p20V_25C | 2 ps | 329.59 | 305.08 | 24.31 | 23.45 |
| slow_1p08V_125C | 10 ps | 539.73 | 495.85 | 39.71 | 38.93 |
| slow_1p08V_125C | 5 ps | 540.01 | 496.26 | 39.26 | 38.13 |
| slow_1p08V_125C | 2 ps | 540.12 | 496.38 | 39.03 | 37.94 |

The 5 ps figures lie within 0.3 ps of the 2 ps ones at both corners, where 10 ps is off by up to 1.6 ps in the slew. A 1 ps run stopped with a time step too small at a PWL corner, so 2 ps is the converged reference.

Every PWL corner lies on a 1 ps grid and every stop time on a whole 0.1 ns, since a corner within rounding of the stop time stalled ngspice. A run that still stalls is repeated once in a fresh process, which counts as a second transient.

## Run count

The characteriser counts the transients it starts and writes them per cell and corner to build/lib/runs.csv. The plan's average is 450 per cell and corner, and its budget 25 min on 2 cores. The run that wrote the committed files (`python -m uptide.liberty --workers 8`, both corners at once) gave:

| corner | transients |
|---|---|
| typ_1p20V_25C | 1881 |
| slow_1p08V_125C | 1893 |

It took 537 s of wall time and 57 min of user CPU on 8 workers. In .ci/run on a fresh clone the same stage took 3792 s of CPU, 31.6 min on 2 cores, over the budget. At commit 711068e, with the register block's flow running beside it, it took 7159 s for the same 3774 transients, about 1.9 s each on 8 workers, where the width table alone on one worker took 51 s of CPU for 44 transients (1.2 s each) on the same machine. Most of the count is in the constraint tables, where the 4-run search from the neighbouring point rarely brackets the limit and falls back to a first-point search of 12 runs, and DE doubles every search for its two held levels. That search is the next lever, and the overrun stands on signoff/pending.

## Results

At the kit's reference point (CLK slew 96.6 ps, load 23.4 fF, constraints with both slews at 96.6 ps, read from the tables by linear interpolation between grid points), typical corner, beside the kit's sg13g2_dfrbpq_1 from its own Liberty file:

| figure | uptide_dfe_1 | sg13g2_dfrbpq_1 |
|---|---|---|
| CLK to Q, Q rising | 437 ps | 260 ps |
| CLK to Q, Q falling | 406 ps | 247 ps |
| setup of D rising | 174 ps | 126 ps |
| setup of D falling | 261 ps | 121 ps |
| hold of D rising | -82 ps | -72 ps |
| hold of D falling | -181 ps | -43 ps |

The cell is slower than the kit's flop. Its devices are 0.42 um wide throughout the latches and mux, and doc/sizing.md traces CLK to Q through six stages at 22.8 tau; resizing comes with the drive variants.
