Design review
=============

The plan of the library was read against the requirements and the locked limits in more than one review. Each finding below is a case in which the plan, as it then stood, gave a cell or a run that fails. We keep every finding here with its fix and the test or run that covers it. Where that test or run is not built yet, the row of signoff/pending that stands for it is named instead, and the finding stays open until the row is gone.

Findings R1 to R9 come from *Design review of the plan*, R10 to R14 from its section "Review of the second plan change", which read the plan's Circuit, Sizing, Characterisation and Budgets sections as they were changed after the first cell was built and measured, and R16 and R17 from its section "Review of the third plan change", which read the continuation in the searches and the budgets. R15 and R18 of that section are not taken up here yet. S1 and S2 come from *Cases from a second review of the plan*, which found them by reading the plan. P1 was found by a power-up simulation of the extracted cells. S2 is part of the characteriser. S1 and R10 concern cells with set or reset. uptide_dfre_1 and uptide_dfs_1 are drawn, and both findings have been simulated on their extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - Finding
     - Case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In an enable cell with reset or set, a short pulse while CLK is low and DE is low reached the transparent master only through Q, its external load and the enable mux. The master reloaded the old value, and the next edge undid the reset. A long pulse passes every table check, and Liberty cannot state a limit that depends on the load on Q.
     - high
     - The enable mux takes its hold input from the first output stage (b1), which has the stored polarity and no external load, never from Q or a storage node. The pulse width of RESET_B and SET_B is characterised with DE low and released at the recovery point.
     - uptide_dfe_1 takes its hold input from b1 (cells/uptide_dfe_1.cdl). The bench for the cells with RESET_B or SET_B, with a shorter pulse that must lose the value, stands as ``plan:bench:short_async_pulse``.
   * - R2
     - Characterisation alone did not fit the CI time on a 2-core machine, before the block flow, the faults and the sign-off's own simulations were counted. The default ngspice step also put the fastest slew point outside the tolerance of the arcs check.
     - high
     - Every table runs in one single-threaded ngspice process that loads the models once, and rise and fall come from one run. A constraint search starts from the neighbouring grid point and stops after 4 runs. The step is set for accuracy first. The budget counts the block flow, the faults and the sign-off, and the block runs beside characterisation. The saving on select pins is replaced by the rule of S2, the search by that of R11, and the budget by those of R12 and R13.
     - .ci/run prints the user, system and wall time of each stage and the estimate for a 2-core machine. ``python -m uptide.liberty`` drives each table through the pipe of one ngspice process, writes its transient count per cell and corner to build/lib/runs.csv, and tests/test_liberty.py holds the count to the transients that the session log shows started. *Characterisation* gives the step in its section "Time step" and the counts in "Run count".
   * - R3
     - The platform's Metal2 tracks take seven phases under the cell's site grid. A narrow pin on one column had an on-track via in only one placement of seven, and an internal Metal2 strap beside the pin column covered a real track.
     - medium
     - Every signal pin spans at least 0.63 um in x, and cell Metal2 keeps 0.41 um clear of every pin's x-span. The block keeps the platform's tracks.
     - ``uptide.pinaccess`` places a cell at all 7 phases in four orientations in OpenROAD and requires an access point for every pin. tests/test_pinaccess.py runs it on a kit cell and on hand-made cells just inside and just past the limit. OpenROAD also counts access points off the Metal2 tracks, so a 0.21 um pin passes it, and ``uptide.pingeometry`` therefore checks the 0.63 um span and the 0.41 um clearance on every committed LEF, with tests/test_pingeometry.py holding cases just past each limit. ``make pinaccess`` in .ci/run runs pingeometry on each committed LEF and then places every cell in one OpenROAD run, and in the .ci/run of dc8f1e5 every signal pin of the three drawn cells had access points in all 28 placements.
   * - R4
     - Where Q does not switch (removal, a select pin storing the held level), the limit is a cliff. A written bracket midpoint lands on the failing side about half the time when the sign-off simulates again with its own ramp and step.
     - medium
     - The characteriser writes the passing end of its final bracket plus a guard of max(5 ps, 5%), with the bracket narrower than the guard.
     - uptide/liberty/search.py, with tests/test_liberty.py: a synthetic cliff whose written value lies past the passing end by the guard, a guard of at least 5 ps, and a bracket wider than the guard, which must fail. The arcs check of ``signoff run`` simulates each constraint again.
   * - R5
     - Metal1 beside metal wider than the M1.e width over a longer parallel run needs the larger M1.e space. The rails are that wide, so a trunk at the minimum space along a rail breaks the rule, as does a trunk beside the wide Q bar of a _2 or _4 cell. No kit cell shows the pattern.
     - medium
     - uptide/rules.py gives spacing as a function of both widths and the parallel run (M1.b, M1.e, M1.f and the Metal2 equivalents), and the router and primitives use it.
     - tests/test_rules.py, with spacing cases just below and just above each width and run threshold, and a router case with a trunk along a rail.
   * - R6
     - Yosys's dfflibmap has no target for an enable flop with reset or set, and OpenROAD's scan_replace turned some of our cells into scan cells or kit cells. The routed block then lacked several cells, central ones among them.
     - high
     - block/ gives the flow a DFF_MAP_FILE that maps the enable, enable-reset, enable-set and set flop types to our cells. One register of each cell that must stay unscanned is instantiated by name and kept out of scan insertion. scan_replace and execute_dft_plan run in hooks of the flow.
     - The routed check of ``signoff run`` on the register block of block/, which uses every row cell. After each flow run ``python -m uptide.blockcells`` lists how each cell entered the netlist, fails when a cell of the library is missing, and fails when the RTL has more enable register bits than the netlist has Uptide enable cells (tests/test_blockcells.py). Only uptide_dfe_1 is drawn, so block/dff_map.v maps only $_DFFE_PP_ to a cell of ours. The other three types and the scan hooks stand as ``plan:block:flop_map`` and ``plan:block:scan_insertion``.
   * - R7
     - GDS is not committed, and CI built some cells after the block. On a fresh clone the flow then found LEF cells with no GDS and failed.
     - medium
     - .ci/run generates the GDS, LEF and extracted netlist of every cell before anything else.
     - The stage order of .ci/run, which prints each stage as it starts.
   * - R8
     - With D on the diffusion of a mux TG, the capacitance of D depended strongly on DE. Liberty holds one value per pin.
     - medium
     - D and SI drive an input inverter, so every signal pin reaches gates only.
     - The input inverter on D in cells/uptide_dfe_1.cdl. The bench input_cap_uptide_dfe_1 measures D with DE high and low, and its spec row holds the ratio at 1.10 at most. *Input capacitance: uptide_dfe_1* compares the figure with a hand calculation from the kit's model card and the extracted wiring. The arcs check compares each pin's Liberty capacitance with ngspice.
   * - R9
     - A Via1 landing widens the Metal1 of a trunk, and the gap to a trunk on the next track then fell under M1.b. With kit-sized clock and output stages the channel held fewer tracks than planned, and a wide series device did not fit in one finger.
     - medium
     - The pitch of a track that carries a via is derived from V1.a, V1.c and M1.b. Channel capacity is counted per column from the sized devices. Wide clock and output stages go to the cell ends, and wide devices are folded into fingers.
     - Router unit tests: vias on adjacent tracks, and a channel just past a column's capacity, which must fail with the net named. In uptide_dfe_1 the wide clock and first output devices keep the narrow rows' single contact row, so the 6 tracks stay free across the latches, and the drc check of ``signoff run`` passes on it.
   * - R10
     - In an enable cell with set whose single output stage drives Q from s, a held SET_B forces only s_n, and the slave keeper holds s. At a rising CLK edge with DE high and D low, the slave gate passes the master's unset value onto s before the master's small feedback NAND has taken the set, and Q glitches low. In the review's ngspice runs on a schematic-level enable flop with set, built with the kit's devices, Q fell to 0.11 V with the stages sized for speed. Reset enable cells are not affected, because s is forced in both clock phases there.
     - high
     - In set cells with a mux the single Q stage is a NAND2 of s and SET_B, sized to favour s, or Q is taken from b1. The forcing table gains rows for a clock edge while the pin is held asserted.
     - For uptide_dfre_1, benches/running_clock_uptide_dfre_1.sp holds RESET_B low with CLK, D and DE running, at both corners, CLK slews of 0.0186 and 2.5074 ns and 23.4 and 1 fF on Q, and its spec row running_clock_uptide_dfre_1 holds Q within 10% of its rail. In the ``signoff run`` on the branch that drew the cell, Q stayed within 0.17% of the rail. benches/running_clock_uptide_dfs_1.sp does the same for uptide_dfs_1 with SET_B held low, and Q stayed within 0.13% of VDD. The finding itself is about set enable cells, which are not drawn yet, so it stays open as ``plan:bench:running_clock``.
   * - R11
     - At the slowest slews the push-out of CLK to Q stays flat or wanders below its 5% threshold until shortly before Q stops switching. In the review's ngspice runs, a secant on setup of D at the slowest clock slew stepped far past the limit on both sides and plain regula falsi took 9 to 15 runs, and at the slowest data slew a secant from two flat points landed hundreds of picoseconds away. A straight line through the neighbouring grid points also misses the slowest row and column of the kit's dfrbpq_1 Liberty tables by up to 483 ps, and five of the nine points lie there.
     - medium
     - The search first brackets the limit, with its first run placed by a slew model and the bracket widened in doubling steps, and a run in which Q does not switch is a failing end. Inside the bracket it takes Illinois regula falsi on the push-out less its threshold, and bisection at cliffs. Each search has a run cap and stops there with the table and point named.
     - The search in uptide/liberty/search.py, with its first run and step taken from the slew model in uptide/liberty/constraint.py, doubling steps, Illinois regula falsi, bisection with the guard of R4 at cliffs, and a run cap. Its unit tests in tests/test_liberty.py are ``test_search_converges_within_its_cap_and_1_ps``, ``test_case_a_dips_below_the_threshold_and_is_found_within_the_cap``, ``test_case_b_flat_then_near_cliff_is_found_within_the_cap``, ``test_search_one_run_past_its_cap_fails``, ``test_cliff_keeps_the_guard`` and ``test_cliff_bracket_wider_than_the_guard_fails``.
   * - R12
     - The plan gave every cell the same budget of 450 transients a corner. By the review's count from its table list, uptide_dfre_1 has 108 fixed runs and 141 searches at one corner, which is 531 transients at 3 runs a search and 672 at 4, and a scan cell needs about 860 at 3.
     - medium
     - The budget is stated as runs per search, 3 on average, and the transients of each cell are counted from its table list. uptide_dfe_1 has 59 fixed runs and 114 searches, about 400 transients.
     - build/lib/runs.csv gives the transients, searches, runs per search and CPU of each cell and corner, and is read against the count from the table list in *Characterisation*, section "Run count". While the runs per search are above 3, the figure stands as ``plan:budget:characterisation``.
   * - R13
     - The CPU budget did not follow from the measured cost of a transient. At that cost the plan's 450 transients take nearly twice the CPU it stated, and by the review's count the first release at both corners needs 11,700 to 14,200 s of CPU with the block flow, the sign-off and the faults, against 7,200 s.
     - high
     - A transient must cost 0.4 s of CPU on average, through short settling gaps and fast edges where a run only sets up a state, and the budget table is counted from that rate and the counts of R12. It comes to about 7,000 s, which leaves the 2-core case little margin, so the next release needs 8 cores or fewer runs.
     - .ci/run prints the CPU of each stage and the estimate for a 2-core machine, and after the characterisation stage it prints build/lib/runs.csv, which gives the CPU of each cell and corner. In .ci/run at 9067579 the whole run took 2214.6 s of CPU, 18.5 min on 2 cores, and the characterisation stage 0.71 s of CPU a transient, which stands as ``plan:budget:characterisation``.
   * - R14
     - The kit reference check of the sign-off takes its median over delays and slews only. At case A of R11, a setup limit written where the value is lost instead of at 5% push-out leaves the median unchanged, and the arcs check accepts either value at that point.
     - low
     - When the kit cell is characterised for the datasheets, goal rows bound the constraint median error (kit_median_error_CORNER_constraints_pct) at both corners.
     - Not built yet, since it waits for the datasheets and the kit configuration. It stands as ``plan:view:doc/datasheets`` and ``plan:check:kit_constraint_goals``.
   * - R16
     - The CI budget left out the block flow, which takes the cores of characterisation on 2 cores, the kit reference flops and the planted faults, and its 250 s a cell did not follow from its own rates. Counted from their tables, the nine core cells have 807 fixed runs and 1,260 searches a corner, and at 2.5 runs a search and 0.4 s a transient the whole run came to 64.4 min on 2 cores.
     - high
     - Characterisation is counted per cell from its fixed runs and searches, and the CI table counts the block flow, the kit reference flops and the faults. ``.ci/run`` prints the same table from the run's own figures.
     - ``python -m uptide.budget``, the budget stage of .ci/run, reads the stage times that .ci/run writes to build/ci/stages.tsv, build/lib/runs.csv and the sign-off's report.json, and projects the nine core cells into the rows of the plan's table, with each cell's fixed runs and searches from ``planned`` in uptide/liberty/__main__.py. A stage that runs one process at a time counts at its whole CPU. The stage fails where a figure cannot be read, and where the projection and the row ``plan:budget:ci`` of signoff/pending disagree. tests/test_budget.py holds a hand-worked projection, runs.csv with a missing column and with a garbled number, a missing report section, and projections just over and under 60 min with and without the row. Held to two CPUs on a fresh clone of 21bd991, .ci/run took 17.0 min of wall time and projected the nine core cells at 42.1 min on 2 cores, characterisation 20.7 min of it. On the slower host of the two-CPU .ci/run of 1d7570c the projection is 67.4 min, and ``plan:budget:ci`` stands. Runs per search stay above 2.5 and stand as ``plan:budget:characterisation``.
   * - R17
     - The second held level of DE lies 18 to 387 ps from the first, so the first level's value is no start for it: at the slowest point of setup of DE rising the levels lay at 71 and 331 ps, and a search started at 71 ps took 11 to 13 runs. Scaling the typical setup by the settled CLK to Q ratio (1.51) started the slow corner at 107 ps where the limit was 176 ps, 2.48 times typical, and the search took 8 or 9 runs.
     - medium
     - The slow corner starts from the typical table and the second level from the first, and a cell from the cell it follows, each from the known points near the one searched (*Characterisation*, section "Starts from earlier tables"). The characteriser takes the earlier table's departure from the slew model at the point, which started the points of the 7ec9391 tables 11 ps from their value at the median where the ratio at the nearest point was 31 ps off, and the second level 12 ps off where the gap at the nearest point was 28 ps off.
     - tests/test_continuation.py on push-out curves swept on the extracted uptide_dfe_1 (setup of DE rising): the slow table from the typical one, the second level's slowest point from the first level, and a search one run short of its cap, which must fail. The cell has been resized since the review, and its levels now lie at 206 and 407 ps at the slowest point, where a start from the first level alone takes 8 runs and the start from the neighbours 4. build/lib/runs.csv gives the runs per search of each cell and corner. In the .ci/run of 21bd991 the three drawn cells took 3.41, 3.12 and 3.83 runs a search over both corners, against 4.61, 4.76 and 5.02 at 7ec9391, and the slow corner 3.03, 3.34 and 3.35.
   * - P1
     - The Verilog models started Q at 0, where the extracted cells power up at either rail.
     - medium
     - The model writer leaves Q unknown until an input sets it.
     - Spec rows power_up_CELL at both corners, and tests/test_powerup.py.
   * - S1
     - In a reset cell with CLK low and DE low, a short RESET_B pulse can end before the small slave feedback NAND has settled, so the slave and b1 return to the old value. A clock edge at the recovery time still copies the reset from the master, so search and bench pass, but with a later edge the master has reloaded the old value and the reset is lost at a legal width. Pulses while CLK is high are not measured at all, and there uptide_dfr_4 must flip its master through a small feedback NAND.
     - high
     - The characteriser also searches the width of RESET_B and SET_B with no clock edge near the release, in both clock phases, for every cell with set or reset. Q must stay asserted, and the largest width is written. The short-pulse bench gains the same cases.
     - The characteriser searches the RESET_B width in the three cases (*Characterisation*, section "Pulse width") and writes the largest, with each case in build/lib/async_widths.csv. On the extracted uptide_dfre_1 the case released at the recovery point before an edge set the width at both corners (328 and 525 ps), above the cases with CLK low (128 and 197 ps) and CLK high (112 and 171 ps). The short-pulse bench (spec row short_pulse_uptide_dfre_1, slow corner, 0.3 pF on Q) runs the same three cases at the Liberty width, and in the ``signoff run`` on the branch that drew the cell Q stayed cleared in all three. The arcs check of ``signoff run`` disturbs the pin in one state only, so its pulse-width items for RESET_B stand on signoff/pending with a reason that starts with 'tool:'.
   * - S2
     - A select pin is searched at both data levels only where they differ at the fastest slew point. The mux TG passes 0 and 1 through devices that switch at different DE voltages, so the levels can look equal at the fastest slew and differ widely at the slowest. The written setup or hold is then optimistic for the level that was not searched.
     - high
     - Both data levels of DE and SE are searched at every point of the constraint table, and the worse is written.
     - The characteriser searches DE with the held value at 0 and at 1 at every point of each DE setup and hold table and writes the worse (``Constraints.constraint_table`` in uptide/liberty/constraint.py). Each level's value goes to build/lib/select_levels.csv. A run of the DE tables on uptide_dfe_1 (*Characterisation*, section "Held levels of DE") found the levels 18 to 150 ps apart at the fastest point and 113 to 387 ps apart at the slowest, and for DE falling the worse level changes between the two, so a level chosen at the fastest point would have been optimistic by up to 223 ps. SE gets the same search with the first scan cell, and stands as ``plan:characterisation:select_levels`` until then.
