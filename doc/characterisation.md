# Characterisation

`python -m uptide.liberty` characterises each cell on the netlist that `signoff extract` writes (build/extracted/CELL.spice), with the kit's models, and writes one Liberty file per corner. `make lib` runs it into build/lib, and the committed files in lib/ are rebuilt views of those. verilog/CELL.v takes its specify block from the typical file (`python -m uptide.verilog`).

## Benches

The cell table (uptide/cells/table.py) gives the tables a cell gets. Every drawn cell is characterised, or those named with `--cell`. A row with a pin that has no bench yet (SE, SI), or with a clear and a preset together, stops the run with the cell and the pins named. Asynchronous pins are benched from their sense and effect in the row, so uptide_dfre_1 (RESET_B low clears) and uptide_dfs_1 (SET_B low presets) take the same code. Every bench that does not move an asynchronous pin holds it released.

Each table runs in one ngspice process with one thread. The process loads the models and the cell once, and the characteriser then sends it one run after another through its pipe, setting the PWL sources and the load with `alter`. Tables run in parallel, one worker for each CPU that the process may use (`--workers` to change it), each in its own folder under build/lib/CORNER/CELL/TABLE. A table whose searches start from an earlier table waits for it (section "Starts from earlier tables"), the searched tables go first, and among them the longest (the DE constraint and recovery tables).

| table | module | points | what a run does |
|---|---|---|---|
| settled CLK to Q | constraint.py | 3 clock slews, Q rising and falling | D moves 1.5 ns before the clock, so Q switches with no push-out; run first and shared by every constraint and pulse table |
| CLK to Q delay and slew, Q internal energy | clock_to_q.py | 7 by 7 on the kit's index, one job per input slew | loads the value Q holds in the operating point, then Q moves on one CLK edge and back on the next, so rise and fall come from one run |
| setup and hold of D and DE, each edge of the pin | constraint.py | 3 by 3 on 0.0186, 0.51636 and 2.5074 ns | Q first loads the value that the constrained edge must replace, then the pin moves the given offset before or after the test edge |
| minimum pulse width, CLK high and low | pulse.py | 3 points | two pulses of the given width in one run must carry a 1 and then a 0 to Q |
| RESET_B or SET_B to Q delay and slew | asynchronous.py | 7 by 7 on the kit's index, one job per input slew | Q loads the other value from the forced one, the pin asserts with CLK low, is released, Q loads again and the pin asserts with CLK high, so both clock states come from one run |
| recovery and removal of RESET_B or SET_B | asynchronous.py | 3 by 3 on the constraint points | the pin is released the given offset before (recovery) or after (removal) the test edge, with the selects high and the data at the other value from the forced one |
| minimum pulse width of RESET_B or SET_B | asynchronous.py | 3 points, in three cases | a pulse of the given width must bring Q to the forced value, and Q must keep it through the next rising edge of CLK |
| pin capacitance and input energy | capacitance.py | one run | each input edge alone with Q still, charge over swing |
| leakage in every state of the inputs and Q | leakage.py | one run and one operating point | the transient walks through the states and records every node; the power then comes from operating points started from those voltages, all sources counted |

Only the edges that are measured take the table's slew. The edges that load Q, open the master or set a level up use the fastest slew, 18.6 ps. A run loads Q with a 0.4 ns clock pulse, and its first measured clock edge starts 0.9 ns into the run, by which time Q has loaded at both corners (a run checks that it has and fails otherwise). A level that is set up reaches its pin 1.0 ns before the next measured edge starts, which is past the setup time of the fastest edges at both corners. With 0.4 ns, the first version of these benches pushed CLK to Q out by 23 ps at the slow corner and moved holds by up to 38 ps. We kept these lengths. A lead of 0.7 ns, five times the typical corner's settled CLK to Q, still moved the CLK to Q of a hold run at its limit by 0.03 to 0.14 ps at the slow corner, and a lead of 1.0 ns against 2.0 ns moved a DE setup run there by 0.1 ps. After the measured edge a run lasts twice the settled CLK to Q, so a late output is still seen, and a settled run ends 0.5 ns after its clock ramp.

A run does not repeat its set-up. Every run of a constraint table and held level, of a pulse table or case, of a recovery or removal table and of a CLK to Q or asynchronous arc job makes the same set-up edges, so the first run reads the voltage of every inner net and of Q 50 ps before the earliest measured edge that any run of the kind can have, and each later run starts there. Its operating point is solved with each of those nodes held at its read voltage through a switch (1 ohm closed, 1e15 ohm open), which opens in the first 2 ps. On the limits of the D and DE tables of uptide_dfe_1, runs that started from a read state gave the CLK to Q of full runs within 0.001 ps at both corners, and within up to 0.5 ps where the state was read just at the first edge instead of 50 ps before it. A run from the operating point alone, with no clock pulse before it, would not do, since the nodes between series devices keep the charge of the last clock edge. Without one the slow corner's CLK to Q at the slowest clock moved by 0.85 ps and constraint runs at their limits by up to 8 ps.

The clock pulse of the CLK to Q run loads the value that Q holds in the operating point, so Q does not move at its load before the measured edges. Where that value is 1, D rises 1.0 ns before the pulse and the falling edge of Q is measured first. After each measured edge a window lets Q settle for its delay and six of its slews where it rises, four where it falls, with delay and slew taken from a straight line through the two next smaller loads of the job, and never for less than 1.5 ns or than the clock ramp and 0.8 ns. The first two loads take the old 1.5 ns plus 30 ns per pF. Q must lie within 1e-4 of vdd of its rail at the end of each window, or the run fails. The asynchronous arc takes its windows in the same way, and where Q holds the forced value in the operating point its clock pulse moves Q at the load and the run keeps the 1.5 ns plus 30 ns per pF before the pin asserts.

In the CLK to Q run the supply's charge is the integral of its current over the run's own points (`integ`), read at the ends of the window, since meas INTEG read a CLK to Q window with uneven steps 57 aC (0.06 fJ) away from the same integral. The leakage comes from the supply charge over the last 0.5 ns of the window, less the charge of the load's own tail for a rising Q, and a rising Q is charged for the rest of its load's swing from its voltage at the end of the window.

The held nodes of a state settle through off devices for microseconds, so a supply current averaged a few ns after the last edge read up to 8 times the settled figure. The operating points give the settled one.

Thresholds follow the kit: delay at 50%, slew from 20% to 80%, and input edges are straight ramps whose 20 to 80% time is the index value. Energies are taken from the supply, less leakage over the window and, for a rising Q, less the charge of the load's swing. The Liberty units are the kit's (ns, pF, pJ, pW).

## Constraints

A constraint is the least offset at which CLK to Q stays within 5% of its settled value and Q reaches its new rail. The settled value depends on the clock slew and the edge of Q only, so it is run once per clock slew and edge and shared by every table. Where Q must not switch (DE storing the held value), the offset is a cliff, and the run must leave Q at its rail without crossing half the supply.

Every point is one search (uptide/liberty/search.py):

- The first run is placed by a slew model of the points already found (uptide/liberty/constraint.py), or from an earlier table (section "Starts from earlier tables"). A constraint moves about linearly with the square root of either slew, so each axis is a straight line in the root of the slew, and the two axes add: a point with three neighbours takes the sum of its row and column neighbours less their common corner. Extended from the first two points of each axis of the 16 constraint tables committed at 84874a9, the root model put the slowest point of the first row and column within 4 to 165 ps, where a straight line in the slew missed by 52 to 1047 ps.
- The points are searched in the order (0, 0), (0, 1), (1, 0), (1, 1), (0, 2), (2, 0), (1, 2), (2, 1), (2, 2), so that the last four have three neighbours. An axis with one point takes its slope from fixed values (0.3 ns per root ns along the data slew, 0.25 along the clock slew, with the sign of setup or hold). The first point of a table that starts from nothing earlier starts on the passing side, at 2.0 times the settled CLK to Q for setup and 0.2 for hold. The drawn cells set up in 1.4 to 1.9 times the settled CLK to Q at that point, so the 0.8 of the first version started on the failing side once uptide_dfe_1 was resized.
- Until one run passes and one fails, each run goes to the crossing that the runs so far predict: the line through the two runs nearest the threshold where both have a push-out, else the first run's push-out and the slope of the neighbours' final brackets. Without a push-out (Q did not switch, or the table is a cliff) the bracket widens, first by at most 0.9 of the guard, so that a good start closes a cliff in two runs, then by the start's own step, doubling. A run in which Q does not switch counts as a failing end.
- Inside the bracket the search takes Illinois regula falsi on the logarithm of the push-out, less that of its threshold. The push-out bends sharply upward on the failing side of the crossing, and its logarithm is much closer to a straight line there. Each point aims at 0.5 ps of push-out below the threshold, the middle of the window that ends a search, and at least 0.5 ps of offset on the passing side of the predicted crossing. Two runs in a row that move the same end are followed by a bisection. Where the failing end has no push-out, it bisects.
- It ends at a passing run whose push-out lies within 1 ps below the threshold, when the crossing predicted from the bracket lies within 1 ps below its passing end, or when the bracket is 1 ps wide. Where the failing end has no push-out it ends when the bracket is narrower than the guard of max(5 ps, 5%), and the guard is added to the passing end (design review R4).
- A search has a cap of 16 runs and stops there with the table, the point and its bracket named (design review R11).

On the two curves of design review R11 (tests/test_liberty.py), the search ends 0.2 to 2.3 ps on the passing side of the crossing, within its cap. On a curve whose push-out changes by 0.0125 ps per ps of offset it ends within 1 ps of push-out but 12 ps of offset from the crossing, which the tests list as a miss.

Push-out above the threshold need not fall steadily either. At the fastest point, hold of DE falling with a held 0 passes from -120 to -80 ps, fails by 1 to 3 ps of push-out from -60 to -20 ps and passes again from 0 ps at the typical corner, and at the slow corner it passes from -180 to -120 ps, fails from -100 to 0 ps and passes from 20 ps. These figures come from a sweep in 20 ps steps with the new bench (`constraint_measure` of uptide_dfe_1 at each corner and level). A first run inside such a passing pocket ends at its crossing, which is why the first point starts on the passing side, where the search walks down to the largest crossing. The later points still start from the slew model, and a pocket there is not seen. The hazard stands on signoff/pending as `plan:characterisation:push_out_humps`, with a test of it listed as a miss.

DE is searched with D at the other value from the one held, for a held 0 and a held 1, at every point, and the worse is written (second review, S2).

### Starts from earlier tables

A characterisation run searches its tables in a fixed order of dependence, and a table starts its searches from values that an earlier table of the same run found:

| table | starts from |
|---|---|
| any table at the slow corner | the same table at the typical corner, scaled by the ratio of the settled CLK to Q of the two corners at the point's clock slew |
| the second held level of DE | the first level of the same table, at points with three known neighbours |
| a cell that follows another in the cell table | the same table of that cell at the same corner |

The start of a point with three known neighbours is the table's own slew model there plus the earlier table's departure from the same model at that point, scaled as above. A point that extends an axis starts from the point before it on the axis plus the earlier table's change along the axis, and a table's first point from the earlier table's value, scaled. The second held level takes its own slew model where a point extends an axis, and at its first point. Pulse-width tables carry the part of the width above the narrowest pulse that the ramps form, since the ramps do not scale with the corner, and where the earlier table's width lay within a guard of that bound the search starts just above it. At the slow corner each search also takes the typical search's final slope, divided by the ratio. A job waits for the jobs it starts from, so the values that a table starts from never depend on which worker ends first, and a run gives the same Liberty every time. No search starts from a committed Liberty file, because the rebuilt check compares the new files with those.

The plan states two simpler rules, each slow point from the typical value scaled by the slow to typical ratio measured at the nearest known point, and each later point of the second level from the first level plus the gap at the nearest known point. We compared the rules on the tables of 7ec9391 (lib/ of that commit, and build/lib/select_levels.csv of the run of section Run count for the levels), predicting every point but the first of each table from the values the search order leaves known, with the settled ratio of uptide_dfe_1 (1.60, 1.42 and 1.46 at the three clock slews). The errors of the start against the value found, in ps:

| start | points | mean | median | 90th percentile |
|---|---|---|---|---|
| slow corner, ratio at the nearest point | 192 | 48.3 | 31.1 | 93.3 |
| slow corner, slew model of its own alone | 192 | 41.7 | 18.9 | 87.3 |
| slow corner, as above | 192 | 24.8 | 11.4 | 56.6 |
| second level, gap at the nearest point | 128 | 51.4 | 28.0 | 134.3 |
| second level, as above | 128 | 20.1 | 12.0 | 52.6 |

The ratio at the nearest point is poor because the slow to typical ratio of a constraint changes across the table (setup of DE rising with a held 0 on uptide_dfe_1 is 1.65 times typical at the fastest point and 2.44 times at a 0.51636 ns clock slew), and it is taken from a value that may lie near zero. uptide_dfre_1 follows uptide_dfe_1, whose clock, input, mux and master stages it repeats at the same widths. Its D and DE tables lay 1 to 2 ps from those of uptide_dfe_1 at the median in the Liberty files of 7ec9391, and within 38 ps everywhere.

The search tests in tests/test_continuation.py run on push-out curves swept on the extracted uptide_dfe_1 by benches/push_out.py (setup of DE rising, a held 0 at both corners and a held 1 at the typical corner, 28 offsets around each of the 9 limits, in tests/cases/liberty/push_out/). On them the slow table takes 21 runs from the typical one where the typical table takes 31 from the slew model, the second level's slowest point takes 4 runs from a start 13 ps short where a start from the first level's value alone (206 against 407 ps) takes 8, and a search given one run less than it needs stops at its cap. The second case of design review R17 (71 and 331 ps) came from the cell before its resizing, and the swept curves are those of the current cell. A table run twice on the same netlist gives the same widths and runs.

### Held levels of DE

The characteriser also writes the value of each held level at every DE point to build/lib/select_levels.csv, beside runs.csv, so the gap between the levels can be read. Each row gives the cell, corner, pin, kind (setup or hold), edge of the pin (rise or fall), data slew and clock slew in ns, the held level, its value in ns and a written flag. The flag is 1 where the level's value went into the Liberty file, which is on both rows of a point where the levels are equal. A level without a value stops the run rather than leaving the other level to be written. The D tables are searched at one level and have no rows.

We ran the four DE tables at both corners on uptide_dfe_1 alone, with the characteriser of the commit that adds select_levels.csv (before it was committed, on top of c1d257d), whose search and benches have since been replaced. The run called that characteriser's own `task` and `write_levels`, with 2 workers:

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

It started 2300 transients in 37 min of wall time. The eight written tables were identical to the DE tables of the lib/ files then committed. At the fastest point (both slews 0.0186 ns) and the slowest (both 2.5074 ns) the levels gave these values (ps):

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

## Asynchronous pins

A clear or preset pin is written in the form of the kit's sg13g2_dfrbpq_1, so that both libraries read the same in a flow:

| group | uptide_dfre_1 |
|---|---|
| ff | `clear : "!RESET_B"` beside clocked_on and next_state |
| Q | a timing group from RESET_B with timing_type clear, timing_sense positive_unate, cell_fall and fall_transition on the 7 by 7 delay index |
| RESET_B | recovery_rising and removal_rising against CLK, each with a rise_constraint, and min_pulse_width from RESET_B with a fall_constraint |

A preset writes preset, cell_rise and rise_transition, with negative_unate for a pin that asserts low (SET_B), and a pin that asserts high takes the other sense and edges. Setup and hold of D and DE are run with RESET_B high and carry no `when`, as in the kit's file. Leakage is written for every state in which the cell can rest, so with RESET_B low Q is 0 only (24 states for uptide_dfre_1).

### Asserting arc

The asserting arc is run in both clock states in one run, and each figure takes the slower of the two. With CLK high the slave gate joins s to m_n, and both are pulled up by small devices, while with CLK low the keeper's pull-up moves s. D and DE hold the value that Q holds before the pin asserts (both high for uptide_dfre_1, D low for uptide_dfs_1). Which state is slower depends on the point, so both are run at every point of the table. The written arcs do not bound every side state. With CLK low and D at the forced value they are slower than written and fail the re-simulation tolerance (signoff/pending).

### Recovery and removal

The pin is released the given offset before (recovery) or after (removal) a rising edge of CLK, with DE high and D at 1 for a clear, so that the edge loads a 1 wherever the release comes early enough. At recovery the edge must load the 1 with CLK to Q within 5% of its settled value. At removal Q must not move, so it must stay on its side of half the supply and end at its rail. Both limits end in a cliff, so both are searched with bisection inside the bracket and written as the passing end of the final bracket plus the guard of max(5 ps, 5%), with the bracket narrower than the guard (design review R4). The first point of a table starts on the passing side, at 0.2 (recovery) and 0.8 (removal) of the settled CLK to Q, near where the drawn cells release at the fastest point (recovery 3 to 9 ps, removal 76 ps, typical), and later points come from the slew model, taken as for setup (recovery) and hold (removal), or from an earlier table. The run cap is the same 16 runs.

### Pulse width

The width of the pin is searched with DE low in three cases, and the largest width is written (second review, S1). Q first loads a 1 with DE high, and then DE falls and D moves to 0, so that no later edge may load a 1 again. Both ramps of the pulse take the table's slew. Q must cross half the supply toward 0 before the next rising edge of CLK starts, must never cross back, and must be within 10% of its rail twice the settled CLK to Q after that edge. A pulse that ends before the small slave keeper has turned can be undone by the master when no edge follows, which a pulse released at the recovery point does not see.

| case | release |
|---|---|
| recovery | at the written recovery before a CLK edge, both at the table's slew (the diagonal of the recovery table), run in the recovery table's job |
| clock_low | CLK low through the pulse, and the next rising edge (18.6 ps) 1.0 ns after the release ramp ends |
| clock_high | CLK high through the pulse, falling 1.0 ns after the release ramp ends and rising 1.0 ns later |

Every case's width goes to build/lib/async_widths.csv, beside runs.csv, with the cell, corner, pin, case, slew in ns, width in ns and a written flag. The flag is 1 where the case's width went into the Liberty file, which is on every case of a slew where they end on one value. A case without a width stops the run.

## Time step

Each kind of run has its own largest step and truncation tolerances (`Step` in uptide/liberty/bench.py). A trtol of 7 and a chgtol of 1e-14 are ngspice's own.

| run | largest step | trtol | chgtol |
|---|---|---|---|
| CLK to Q, asynchronous pin to Q | 30 ps | 0.7 | 1e-18 |
| asynchronous pin to Q with a pin ramp over 2 ns (1.263 and 2.5074 ns) | 5 ps | 7 | 1e-14 |
| constraint, pulse, recovery and removal runs with every ramp 1 ns or shorter | 10 ps | 7 | 1e-14 |
| the same with a longer ramp (2.5074 ns) | 40 ps | 1 | 1e-16 |
| settled CLK to Q with a clock ramp of 1 ns or shorter | 5 ps | 7 | 1e-14 |
| pin capacitance and input energy | 5 ps | 7 | 1e-14 |
| leakage walk | 200 ps | 7 | 1e-14 |

With chgtol below the charge of the smallest device, the truncation error takes short steps wherever a node moves, and the largest step only bounds the quiet stretches. A settling window of 10 ns then costs a few hundred points where uniform 5 ps steps cost 2000. Around an edge the error control takes more points than uniform 10 ps steps, so runs that are short and have short ramps keep the uniform step, and cross a long ramp with the error control. The error control alone (50 ps, trtol 1, chgtol 1e-17) read the 20% and 80% crossings of a fast Q from points 10 to 20 ps apart and put its slew up to 1.75 ps high. So each output drives a sense node in the deck, a source of three tanh steps, each 2% of vdd wide, at 20%, 50% and 80% of vdd, into a 1 pF capacitor, which the error control holds to short steps while Q crosses each threshold. Nothing of the cell connects to it. At chgtol 1e-17 and trtol 1 the internal energy of CLK to Q came out up to 0.03 fJ high at the slower clock slews, where the clock inverters conduct through a whole ramp, which 1e-18 and 0.7 bring within the figures below. Where every state node is held at a read state, the operating point converges in 31 iterations when it starts from stepped conductance (`noopiter`) against 68 from a plain Newton iteration, so those runs take it.

We repeated the step study on every run kind that changed, on uptide_dfe_1 and uptide_dfre_1 at both corners, with scripts kept outside the repository. Each built its benches with `bench_for` of uptide/liberty/__main__.py and ran them as a characterisation does: each clock slew of the delay table as one job of seven loads in order, each constraint table in the order of its searches with both held levels of DE, and the pins job whole. The step was set by patching `STEP`, `CONSTRAINT_STEP`, `LONG_RAMP_STEP`, `PINS_STEP` and `LEAKAGE_STEP` (at 7ec9391 the single `STEP` and the copies of `CONSTRAINT_STEP`). Each bench was run at its own steps and at a uniform 1.5 ps with ngspice's own tolerances, as its reference, on cores 0 to 3, one process a core. At 2 ps the CLK to Q run at 2.5074 ns and 0.3 pF stalled at a PWL corner at 28.437 ns in the run and on the repeat in a fresh process, and so did a slow DE setup run, so the reference step is 1.5 ps, which lay within 0.005 ps of 2 ps in delay and 0.03 ps in slew at the three typical CLK to Q points where both ran. The old benches ran at 7ec9391, and ours at 8a412e9, whose figures 15330e4 leaves as they are (the settled CLK to Q to 1 fs and the leakage to 0.01 pW).

The delay tables, largest error against the reference over all 49 points (delay and slew in ps, internal energy in fJ, and the Newton iterations of a run):

| cell, table | corner | 7ec9391 delay | slew | energy | iterations | ours: delay | slew | energy | iterations |
|---|---|---|---|---|---|---|---|---|---|
| uptide_dfe_1 CLK to Q | typ_1p20V_25C | 0.124 | 0.510 (2.57%) | 0.010 | 7280 | 0.100 | 0.151 (0.02%) | 0.008 | 2668 |
| uptide_dfe_1 CLK to Q | slow_1p08V_125C | 0.138 | 0.324 (1.04%) | 0.010 | 7523 | 0.074 | 0.160 (0.01%) | 0.005 | 2694 |
| uptide_dfre_1 CLK to Q | typ_1p20V_25C | 0.125 | 0.437 (1.76%) | 0.009 | 7461 | 0.092 | 0.155 (0.02%) | 0.009 | 2743 |
| uptide_dfre_1 CLK to Q | slow_1p08V_125C | 0.140 | 0.265 (0.68%) | 0.007 | 7791 | 0.071 | 0.180 (0.02%) | 0.006 | 2765 |
| uptide_dfre_1 RESET_B to Q | typ_1p20V_25C | 0.156 | 0.217 (0.71%) | | 9208 | 0.048 | 0.126 (0.01%) | | 4027 |
| uptide_dfre_1 RESET_B to Q | slow_1p08V_125C | 0.170 | 0.147 (0.30%) | | 9538 | 0.100 | 0.120 (0.05%) | | 5664 |

The largest slew error in per cent is 2.57% at 7ec9391 and 0.14% now. Under the error control alone RESET_B to Q at the slow corner had its slew up to 0.23 ps (0.09%) high at the pin ramps over 2 ns, more than the 0.15 ps of 5 ps steps, so those points keep 5 ps.

The constraint runs, largest error against the reference of the settled CLK to Q (6 values), of the excess of CLK to Q over its push-out limit in a capture run at the committed limit of every point of the eight D and DE tables (108 runs), and of the CLK to Q of a recovery run at the committed recovery (ps):

| cell | corner | 7ec9391 settled | excess | recovery | iterations | ours: settled | excess | recovery | iterations |
|---|---|---|---|---|---|---|---|---|---|
| uptide_dfe_1 | typ_1p20V_25C | 0.487 | 1.390 | | 1263 | 0.186 | 0.735 | | 721 |
| uptide_dfe_1 | slow_1p08V_125C | 0.487 | 1.107 | | 1344 | 0.222 | 0.740 | | 753 |
| uptide_dfre_1 | typ_1p20V_25C | 0.413 | 1.154 | 0.421 | 1286 | 0.165 | 0.787 | 0.337 | 742 |
| uptide_dfre_1 | slow_1p08V_125C | 0.495 | 1.090 | 0.518 | 1369 | 0.200 | 0.723 | 0.425 | 774 |

The earlier study, on three points only, found 10 ps within 0.21 ps. Over every point, 10 ps is 1.39 ps off at a hold of D falling with the slowest clock, where the push-out is steep. At 40 ps with trtol 1.5 the slow excess of uptide_dfre_1 came to 1.10 ps, and the first settled runs at 10 ps with the sense node in the deck to 0.53 ps, so we took trtol 1 and 5 ps for the settled runs.

The pins job keeps 5 ps and its measures. Its largest errors are those of 7ec9391 (1.2e-7 pF and 1.2e-6 pJ at uptide_dfe_1 typical) except the typical clock edges of uptide_dfre_1, at 1.20e-6 against 1.09e-6 pJ, whose operating point now holds Q at 1 (next section). Leakage comes from operating points and lies within 0.01 pW of the 7ec9391 figures with the walk at 200 ps, 3950 Newton iterations against 29848 for uptide_dfe_1.

Every PWL corner lies on a 1 ps grid and every stop time on a whole 0.1 ns, since a corner within rounding of the stop time stalled ngspice. A run that still stalls is repeated once in a fresh process, which counts as a second transient, and the saved state it started from is sent to the new process first.

### Cost and changed figures

`python /tmp/speed/measure.py`, which calls `task` of uptide/liberty/__main__.py for every table of the cell and adds up the seconds it returns by kind of run, ran 7ec9391 on cores 2 and 3 and 15330e4 on cores 0 and 1 at the same time, each with 2 workers (s of CPU a transient):

| run kind | uptide_dfe_1 7ec9391 | 15330e4 | uptide_dfre_1 7ec9391 | 15330e4 |
|---|---|---|---|---|
| CLK to Q | 1.172 | 0.505 | 1.485 | 0.608 |
| RESET_B to Q | | | 1.950 | 0.994 |
| pins job (a transient) | 3.579 | 1.644 | 6.109 | 2.987 |
| settled CLK to Q | 0.295 | 0.281 | 0.505 | 0.452 |
| constraint | 0.213 | 0.114 | 0.273 | 0.148 |
| CLK pulse width | 0.314 | 0.221 | 0.380 | 0.257 |
| recovery and removal | | | 0.249 | 0.152 |
| RESET_B pulse width | | | 0.341 | 0.214 |
| fixed runs | 1.164 | 0.521 | 1.738 | 0.823 |
| searches | 0.216 | 0.118 | 0.273 | 0.152 |
| all | 0.309 | 0.157 | 0.478 | 0.245 |

The characteriser itself (`python -m uptide.liberty --cell NAME --workers 2`), 7ec9391 on cores 2 and 3 and 15330e4 on cores 0 and 1 at the same time, gave from build/lib/runs.csv:

| run | cell | 7ec9391 CPU a transient | 15330e4 | ratio |
|---|---|---|---|---|
| first | uptide_dfe_1 | 0.320 s | 0.163 s | 0.51 |
| second | uptide_dfe_1 | 0.305 s | 0.153 s | 0.50 |
| first | uptide_dfre_1 | 0.473 s | 0.263 s | 0.56 |

At 2.5 runs a search, the fixed and search costs of uptide_dfe_1 above give 57 x 0.521 + 285 x 0.118 = 63 s for 342 transients a corner, 0.19 s a transient, against 0.37 s at 7ec9391.

The Liberty files of those runs differ as follows, the largest change of each kind of table:

| tables | largest change | reason |
|---|---|---|
| CLK to Q and RESET_B to Q delay | 0.18 ps (0.06%) | step errors of either side, within the table above |
| CLK to Q slew | -0.54 ps (-2.7%), uptide_dfe_1 typical at 0.0966 ns and 0.001 pF | 5 ps steps read a fast Q's slew up to 0.51 ps high |
| CLK to Q internal energy at the slowest clock | -0.45 fJ (-1.3%) at 0.001 pF | the old window read the leakage over its last 0.5 ns, which at that slew overlapped the end of the clock ramp |
| CLK to Q rising energy at the slow corner and 0.3 pF | up to +0.16 fJ (+0.6%) | the old window ended with Q still charging its load by a few nA, which it took for leakage |
| pin capacitance and energy | +0.10 fJ (+0.5%) on the falling clock edge of uptide_dfre_1, typical, and 1e-7 pJ elsewhere | with the switches in the deck the operating point of that run holds Q at 1, so its first clock edge moves Q, and the keeper's node sf_n between series devices keeps another charge |
| leakage | 0.01 pW | operating points |
| setup and hold of D and DE | +25.2 ps (+4.4%), uptide_dfre_1 DE setup rising, held 1, typical, at 2.5074 ns DE and 0.0186 ns CLK, and at most 8.8 ps elsewhere | the runs differ in their last digits from the first run on, so a search can take another path. There the fourth run came 4 ps earlier than at 7ec9391 and found Q not switching, so the search ended as a cliff and added the guard of 5% (29 ps) to a passing end 4 ps lower. The 8.8 ps (DE hold falling, slow, held 0) is the end of a search within its 1 ps of push-out on a curve of 0.07 ps per ps, and the other changes end within that tolerance or within the guard of a cliff |
| recovery and removal | +6.1 ps (+1.2%) | a cliff's passing end within the guard |
| pulse widths | none | |

## Run count

The characteriser counts the transients it starts and writes, per cell and corner, the transients, the searches, the transients started by searches, the runs per search and the CPU (its own and that of the ngspice processes it waited for) to build/lib/runs.csv. .ci/run prints the file after the stage, and its budget stage projects the nine core cells from it.

The table list of a cell gives its count (design review R12, `planned` in uptide/liberty/__main__.py). uptide_dfe_1 has 57 fixed runs (CLK to Q 49, settled CLK to Q 6, pin capacitance and leakage 2) and 114 searches (D 36, DE 72 for its two held levels, CLK pulse width 6). uptide_dfre_1 and uptide_dfs_1 add 49 fixed runs for their asynchronous pin to Q and 27 searches (recovery and removal 18, pulse width in three cases 9), and uptide_dfs_1 has no DE, so 106 fixed runs each and 141 and 69 searches. A run that stalls is repeated in a fresh process and counts twice, so runs.csv can show a few fixed runs more. The nine core cells have 807 fixed runs and 1,260 searches a corner.

In .ci/run on a fresh clone of 21bd991, held to two CPUs (`taskset -c 0,1`) with the register block's flow beside it, the stage took 669.9 s of CPU and 431 s of wall time, and runs.csv gave:

| cell | corner | fixed runs | searches | transients | runs per search | CPU | CPU per transient |
|---|---|---|---|---|---|---|---|
| uptide_dfe_1 | typ_1p20V_25C | 57 | 114 | 489 | 3.79 | 90.5 s | 0.185 s |
| uptide_dfe_1 | slow_1p08V_125C | 57 | 114 | 402 | 3.03 | 77.1 s | 0.192 s |
| uptide_dfre_1 | typ_1p20V_25C | 106 | 141 | 515 | 2.90 | 139.8 s | 0.271 s |
| uptide_dfre_1 | slow_1p08V_125C | 107 | 141 | 578 | 3.34 | 181.3 s | 0.314 s |
| uptide_dfs_1 | typ_1p20V_25C | 107 | 69 | 405 | 4.32 | 94.5 s | 0.233 s |
| uptide_dfs_1 | slow_1p08V_125C | 106 | 69 | 337 | 3.35 | 86.5 s | 0.257 s |

The two-CPU .ci/run of c289a20, on the same machine an hour later, took about a quarter more CPU in every stage, the characterisation 844.9 s and 547 s of wall time with the same counts, and there uptide_dfre_1 took 0.35 and 0.38 s a transient. That of 27ab571 took 891.2 s of CPU, with 0.24 to 0.41 s a transient. At 7ec9391 the same stage, held to two CPUs as well, took 1586.1 s of CPU and 886 s of wall time, with 4.46 to 5.04 runs per search and 0.35 to 0.50 s a transient. Every cell took at most 0.33 s a transient in the run of 21bd991 but not in those of c289a20 and 27ab571, and the same run gives the same runs.csv counts and Liberty files every time (the rebuilt check of `signoff run` compares them with the committed ones, and a test runs one table twice).

The runs per search stay above the budget's 2.5. At the typical corner the first point of each table that follows no other starts on the passing side from the settled CLK to Q and takes 5 to 10 runs, the points that extend an axis start 20 to 60 ps off and take 3 to 5, and the recovery and removal tables are cliffs, whose bracket must close within the guard, and take 4 to 12 (10 and 12 at the slowest RESET_B slew, where the recovery does not scale with the corner). Points with three known neighbours take 2 or 3 runs, and so do most points of the slow corner. uptide_dfre_1, which follows uptide_dfe_1, took 2.90 runs a search at the typical corner where uptide_dfs_1, which follows no cell, took 4.32. The figure stands on signoff/pending as `plan:budget:characterisation`.

### Side by side with 7ec9391

The characteriser of 7ec9391, in a worktree of its own with the same extracted netlists, and that of a3e7df5, whose characteriser wrote the committed Liberty files, ran at the same time on uptide_dfe_1, each held to two CPUs of its own (`taskset -c 2,3` and `taskset -c 0,1`, `python -m uptide.liberty --cell uptide_dfe_1 --workers 2`), twice:

| run | 7ec9391 transients | CPU | CPU a transient | ours: transients | CPU | CPU a transient | ratio a transient | ratio of CPU |
|---|---|---|---|---|---|---|---|---|
| first | 1165 | 389.4 s | 0.334 s | 891 | 168.9 s | 0.190 s | 0.57 | 0.43 |
| second | 1165 | 395.2 s | 0.339 s | 891 | 174.7 s | 0.196 s | 0.58 | 0.44 |

The new benches alone, with the old searches, gave 0.50 and 0.51 a transient (section "Cost and changed figures"). The continued searches start 274 fewer search runs, and the fixed runs, which cost 4 times as much as a search run, then weigh more in the figure a transient, so that figure misses the budget's 0.55 while the cell's CPU falls to 0.43 of the old.

## Differences from 7ec9391

The committed Liberty files now come from the continued searches on the new benches. Against those of 7ec9391, the largest change of each kind of table over the three cells and both corners is (section "Cost and changed figures" gives the benches' share alone):

| tables | largest change | where | reason |
|---|---|---|---|
| CLK pulse width | -65.3 ps (-1.45%) | uptide_dfre_1, typical, 2.5074 ns | at the slower slews the width is the narrowest pulse that the ramps form plus the guard of 5%, and the passing end now lies lower inside the guard, so the two may differ by up to one guard (215 ps here) |
| recovery | +30.1 ps (+3.1%) | uptide_dfre_1 RESET_B, typical, 2.5074 ns RESET_B and 0.0186 ns clock slew | a cliff, written as the passing end of a bracket narrower than the guard (50 ps) plus the guard |
| setup of DE | -22.8 ps (-2.3%) | uptide_dfe_1, slow, falling, 2.5074 ns data and 0.0186 ns clock slew | a cliff where Q must not move, within one guard (49 ps) |
| hold of D | -19.6 ps (-10.3%) | uptide_dfre_1, slow, falling, fastest point | a shallow curve, 0.08 ps of push-out per ps of offset near the crossing. A sweep in 5 ps steps crosses the threshold between -215 and -210 ps, and the new value (-210.5 ps, 0.4 ps of push-out below the threshold) lies there, where the search of 7ec9391 ended 20 ps on the passing side |
| hold of DE | -12.1 ps (-2.9%) | uptide_dfre_1, slow, rising, 0.51636 ns data and 0.0186 ns clock slew | a cliff, within one guard |
| setup of D | -3.8 ps (-0.6%) | uptide_dfe_1, slow, falling, 0.51636 ns data and 0.0186 ns clock slew | end of the search within 1 ps of push-out |
| removal | -12.0 ps (-3.2%) | uptide_dfs_1 SET_B, slow, slowest point | a cliff, within one guard |
| asynchronous pulse width | -12.0 ps (-4.2%) | uptide_dfs_1 SET_B, slow, fastest slew | a cliff, within one guard |
| delays, slews, energies, capacitance, leakage | as in section "Cost and changed figures" | | the benches |

## Differences from 84874a9

The constraint tables of 84874a9 came from a 12-run bisection on the older benches, each point with its own settled delay. The tables committed at 9067579, on the same cell with the new search and benches, differ from them as follows, the largest difference of each table at the point where it lies. The cell has been resized since, so the committed tables now differ from both for that reason.

| table | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| setup of D rising | +1.3 ps | -3.1 ps |
| setup of D falling | +1.2 ps | +4.6 ps |
| hold of D rising | +0.9 ps | +34.2 ps |
| hold of D falling | +37.6 ps | +1.2 ps |
| setup of DE rising | -2.2 ps | -2.7 ps |
| setup of DE falling | +20.5 ps | +20.0 ps |
| hold of DE rising | +6.0 ps | +15.9 ps |
| hold of DE falling | +118.1 ps | +270.8 ps |
| CLK pulse width high | +110.1 ps | +110.1 ps |
| CLK pulse width low | +110.1 ps | +110.1 ps |

The entries more than max(3 ps, 3%) away, and their reasons:

- Hold of D falling (typical) at the slowest data slew and fastest clock slew (+37.6 ps, and +23.7 ps at both slews slowest), and hold of D rising (slow) at the same point (+34.2 ps). The search met a run in which Q did not switch next to a passing run and ended there as a cliff, so the passing end got the guard of 5% (33 ps at -660 ps). The new value is the larger, so it is the safer.
- Setup of DE falling and hold of DE rising, both cliffs where Q must not move (+3 to +20 ps, all within one guard). Both characterisers write the passing end of a bracket narrower than the guard plus the guard, so the two may differ by up to one guard.
- Hold of DE falling, where the held 0 is the worse level, at 3 points of the typical table and 6 of the slow one, all at a data slew of 0.51636 ns or less (up to +118 ps typical and +271 ps slow). Its push-out stays within a few ps of the threshold over hundreds of ps of offset and crosses it more than once (section Constraints). The bisection of 84874a9 ended at a lower crossing. The new search starts its first point on the passing side and ends at the largest crossing found, which is the larger value.
- CLK pulse width at the two slower slews (up to +110 ps) and at the fastest (low pulse, +6.3 ps, 4%). At the slower slews the width is the narrowest pulse that the ramps form plus the guard, and the passing end of the final bracket now lies higher within the guard. At the fastest slew both are cliffs, one guard apart at most.

The delay and slew tables agree with 84874a9 within 0.3 ps at both corners. The internal energy of Q moved by up to 18 fJ at the typical corner and 105 fJ at the slow corner, at the slowest clock slew, because its window now starts at the start of the measured clock ramp and ends once the ramp is over, where it started a whole ramp before the edge and could end inside the ramp. The slow corner's rise energy there was -82 fJ at 84874a9 and is +23 fJ now.

## Results

The figures of this section were read from the Liberty files of 7ec9391, and those committed now differ from them by no more than section "Differences from 7ec9391" gives. At the kit's reference point (CLK slew 96.6 ps, load 23.4 fF, constraints with both slews at 96.6 ps, read from the tables by linear interpolation between grid points), typical corner, beside the kit's sg13g2_dfrbpq_1 from its own Liberty file:

| figure | uptide_dfe_1 | sg13g2_dfrbpq_1 |
|---|---|---|
| CLK to Q, Q rising | 243 ps | 260 ps |
| CLK to Q, Q falling | 240 ps | 247 ps |
| setup of D rising | 216 ps | 126 ps |
| setup of D falling | 264 ps | 121 ps |
| hold of D rising | -89 ps | -72 ps |
| hold of D falling | -150 ps | -43 ps |

The resized cell (doc/output_stage.md) is a little faster than the kit's flop from CLK, and slower to set up, because its master now drives the larger m_n inverter that feeds the slave gate. Setup plus CLK to Q through D is 459 and 504 ps against 477 and 475 ps for the kit's sg13g2_mux2_1 into sg13g2_dfrbpq_1 (`make composite`), where the goal is 0.85 of the composite.

### uptide_dfre_1

These figures come from the Liberty files of 7ec9391, on the extracted cell. The clear arc and CLK to Q are read at the kit's reference point (slew 0.0966 ns, load 0.0234 pF), and the recovery and removal at the fastest point (both slews 0.0186 ns), beside the kit's sg13g2_dfrbpq_1 from its own Liberty files:

| figure | typ_1p20V_25C | kit, typ | slow_1p08V_125C | kit, slow |
|---|---|---|---|---|
| CLK to Q, Q rising | 273 ps | 260 ps | 416 ps | 388 ps |
| CLK to Q, Q falling | 256 ps | 247 ps | 389 ps | 375 ps |
| RESET_B to Q delay | 224 ps | 319 ps | 338 ps | 481 ps |
| RESET_B to Q slew | 97 ps | 79 ps | 158 ps | 129 ps |
| recovery | 6 ps | 120 ps | 16 ps | 203 ps |
| removal | 76 ps | -100 ps | 122 ps | -166 ps |
| RESET_B pulse width | 328 ps | 112 ps | 525 ps | 166 ps |

The removal is positive because RESET_B holds m_n high while CLK rises, and the master's feedback must first turn m to 0. A release before it has done so lets m_n fall onto s through the open slave gate. Recovery is negative at the two slower clock slews, so there the recovery case of the pulse width releases RESET_B after the CLK edge. CLK to Q is 3% to 7% slower than that of uptide_dfe_1, because the master NAND's series stack drives m_n, and through the slave gate s, more weakly than the inverter of uptide_dfe_1.

The pulse widths of the three cases at 0.0186 ns were (build/lib/async_widths.csv):

| corner | recovery | clock_low | clock_high | written |
|---|---|---|---|---|
| typ_1p20V_25C | 328 ps | 128 ps | 112 ps | 328 ps |
| slow_1p08V_125C | 525 ps | 197 ps | 171 ps | 525 ps |

The pulse released at the recovery point before an edge set the width at both corners. With CLK low the keeper pulls s up within the pulse, but the master must then take the reset through s_n, b1, the mux and dm before the edge closes it, which the two cases without an edge do not ask. At 0.51636 and 2.5074 ns every case ends on the narrowest pulse that the two ramps form plus the guard (946 ps and 4518 ps), as the CLK pulse widths do.

The short-pulse bench (`python -m uptide.asyncpulse --cell uptide_dfre_1`, run by `signoff run` at the slow corner with 0.3 pF on Q) keeps Q cleared at the Liberty width of 525 ps in all three cases. The shortest widths it still kept were 478 ps (recovery), 168 ps (CLK low) and 156 ps (CLK high), The characteriser's widths of the same cases at the slow corner are 10%, 17% and 10% above these. Both bisect to within a few picoseconds, and the characteriser adds its guard and asks Q to be back within 10% of its rail after the next edge, so its figure is the larger in every case, and the written width keeps a margin of 47 ps over the longest case the bench found.

### uptide_dfs_1

`python -m uptide.liberty --cell uptide_dfs_1 --workers 2` on the extracted cell started 457 transients at the typical corner and 454 at the slow corner, at 5.04 and 5.00 runs per search, in 243 s of wall time. Its cell groups were added to the committed Liberty files, and the whole library is characterised again by .ci/run, whose rebuilt check compares the two. The figures below are read as for uptide_dfre_1. The kit flop has no preset, so its clear arc stands beside our preset arc.

| figure | typ_1p20V_25C | kit, typ | slow_1p08V_125C | kit, slow |
|---|---|---|---|---|
| CLK to Q, Q rising | 277 ps | 260 ps | 423 ps | 388 ps |
| CLK to Q, Q falling | 326 ps | 247 ps | 505 ps | 375 ps |
| SET_B to Q delay (kit: RESET_B to Q) | 250 ps | 319 ps | 380 ps | 481 ps |
| recovery | 3 ps | 120 ps | 8 ps | 203 ps |
| removal | 76 ps | -100 ps | 121 ps | -166 ps |
| SET_B pulse width | 184 ps | 112 ps | 289 ps | 166 ps |

| corner | recovery | clock_low | clock_high | written |
|---|---|---|---|---|
| typ_1p20V_25C | 184 ps | 105 ps | 96 ps | 184 ps |
| slow_1p08V_125C | 289 ps | 164 ps | 151 ps | 289 ps |

The case released at the recovery point set the width at both corners. The short-pulse bench kept Q set at the Liberty width in all three cases at the slow corner, and the shortest widths it still kept were 160 ps (recovery), 155 ps (CLK low) and 141 ps (CLK high). CLK to Q is slower than the kit flop's, most with Q falling, where the NAND's series stack pulls m_n down and the 0.42 um s_n inverter drives the Q stage; the side-by-side bench gives the ratios (signoff/pending).

