# Uptide

```
make signoff    # builds the library and runs signoff run signoff/uptide.toml
make test       # runs the unit tests
```

Each command does all of its set-up on a fresh machine. It creates the virtual environment `.venv` with `python3 -m venv .venv && .venv/bin/pip install -e '.[test]'` on first use, and `make signoff` then generates the GDS, LEF, extracted netlist and Liberty files of every cell before it calls the sign-off tool.

The project needs these tools on PATH, and installs none of them itself except through `.ci/run`:

| tool | used for |
|---|---|
| python3 (3.11 or later, with venv) | the generator, the kit check and the tests |
| `signoff` | sign-off, and the extracted netlists (`signoff extract`); it is installed on the machine in /opt/signoff, not by this project |
| KLayout, Magic, Netgen, ngspice | run by `signoff` for DRC, extraction, LVS and simulation |
| OpenROAD, Yosys and OpenROAD-flow-scripts (`$FLOW_HOME`, `/opt/orfs/flow` when unset) | the pin access check and the register block |

The kit is read from `$PDK_ROOT/ihp-sg13g2` (`/opt/pdk` when PDK_ROOT is unset).

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on signoff/pending, and the library is not signed off.

## Design

Uptide is a set of static flip-flops for IHP SG13G2 that the kit's sg13g2_stdcell does not offer: flops with clock enable, set-only flops and enable-plus-scan flops. They sit in the same CoreSite rows as the kit cells, abut them in either flip, and carry every view that a digital flow reads.

Every cell is a static transmission-gate master-slave flop, positive-edge triggered, with a single output Q.

- CLK drives one inverter and then a second, so the pin sees one small gate and both phases are sharp inside the cell.
- D drives an input inverter, so every signal pin reaches gates only and its capacitance does not depend on DE.
- The enable mux is a pair of TGs followed by a restoring inverter. Its hold input comes from the first stage of the output buffer, which has the stored polarity and carries no external load.
- The master is transparent while CLK is low and the slave while CLK is high. Each latch has a TG, a forward gate and a clocked feedback gate.
- Q is driven by a two-stage buffer from the slave, so no latch node sees the external load.

Before a cell is drawn, `uptide.kitcheck` reads the kit's Liberty files and confirms that no kit cell has the same function at the same drive. Its table is doc/kit_coverage.md.

## Cells

uptide_dfe_1, uptide_dfre_1 and uptide_dfs_1 are drawn. uptide_dfe_1 is 14.88 um wide (31 sites), the plan's budget, against 17.76 um for the kit composite. uptide_dfre_1 is 16.80 um (35 sites) against the plan's 16.32 um and the same composite, and uptide_dfs_1 12.96 um (27 sites) against the plan's 13.44 um and 15.84 um for its composite (sg13g2_inv_1, sg13g2_dfrbpq_1, sg13g2_inv_1). All three pass drc, lvs, pex, lef, abutment and original in `signoff run`, and doc/layout_notes.md gives their placement, channel and row edges. The register block in block/ holds 8 bits each of uptide_dfe_1 and uptide_dfre_1 and 4 of uptide_dfs_1, and passes the routed check. All three are characterised at both locked corners (doc/characterisation.md), and doc/sizing.md and doc/input_capacitance.md hold the sizing study and input capacitance. In the enable cells Q is one inverter from the slave node, and in the side-by-side bench the CLK to Q of uptide_dfe_1 is within 5% of the kit's sg13g2_dfrbpq_1 at both corners (doc/output_stage.md). uptide_dfre_1 clears Q from RESET_B faster than the kit flop, but its RESET_B pulse width is about three times the kit's, and uptide_dfs_1 is 19% to 41% slower from CLK than the kit flop. Both stand on signoff/pending. The other cells stand on signoff/pending until they are drawn.

| cell | next state | asynchronous | release | built |
|---|---|---|---|---|
| uptide_dfe_1 | DE ? D : Q | none | first, central | schematic, layout, LEF, Liberty at both corners, Verilog with timing |
| uptide_dfre_1 | DE ? D : Q | RESET_B low clears | first, central | schematic, layout, LEF, Liberty at both corners, Verilog with timing |
| uptide_dfs_1 | D | SET_B low sets | first, central | schematic, layout, LEF, Liberty at both corners, Verilog with timing |
| uptide_sdfre_1 | SE ? SI : (DE ? D : Q) | RESET_B low clears | first, central | no |
| uptide_dfe_2 | DE ? D : Q | none | first | no |
| uptide_dfre_2 | DE ? D : Q | RESET_B low clears | first | no |
| uptide_dfse_1 | DE ? D : Q | SET_B low sets | first | no |
| uptide_sdfe_1 | SE ? SI : (DE ? D : Q) | none | first | no |
| uptide_dfr_4 | D | RESET_B low clears | first | no |
| uptide_dfrs_1 | D | RESET_B and SET_B, reset wins | next | no |
| uptide_sdfs_1 | SE ? SI : D | SET_B low sets | next | no |
| uptide_dfe_4 | DE ? D : Q | none | next | no |
| uptide_dfre_4 | DE ? D : Q | RESET_B low clears | next | no |

Each cell is described once, in the cell table of uptide/cells/table.py: its ports in CDL order, next-state function, asynchronous pins with their sense, release, nearest kit cells and the cell it follows, whose tables start its constraint searches in a characterisation run. The kit check, the Verilog writer, the characteriser and the layout generator read that table, and a drawn cell whose CDL lacks a port of its row, or lists the ports in another order, stops them with the cell and the port named.

The ports of the drawn cells, in the order of their CDL (uptide_dfe_1 has neither RESET_B nor SET_B, uptide_dfre_1 has no SET_B, and uptide_dfs_1 has no DE and no RESET_B):

| port | direction | function |
|---|---|---|
| CLK | input | clock, rising edge |
| D | input | data |
| DE | input | data enable, high loads D |
| RESET_B | input | asynchronous clear, low clears Q (uptide_dfre_1) |
| SET_B | input | asynchronous set, low sets Q (uptide_dfs_1) |
| Q | output | stored value |
| VDD | supply | power |
| VSS | supply | ground |

## Register block

block/ holds a small control block for the ORFS ihp-sg13g2 platform that uses our cells beside the kit's, and block/README.md describes it. `make block` runs the flow from RTL to GDS in build/block and then `python -m uptide.blockcells`, which fails when a cell of the library is missing from the final netlist or an enable register was built from a kit flop and a mux. The final database and GDS are the `[routed]` block of `signoff run`.

`make block-drc` runs the kit's whole KLayout deck on the block's GDS after the platform's fill, the density, antenna and extra rules included, one run of run_drc.py per rule table (`python -m uptide.blockdrc`). It writes block/drc_report.md, which is committed, and fails when a table does not run or when a rule with markers has no `plan:block_drc:RULE` row on signoff/pending.

## Layout flow

`python -m uptide.build` draws every drawn cell of the table (`uptide.cells.CELLS`) in these steps:

1. `uptide.rules` reads the kit's DRC rule table and layer map. A missing, unknown or garbled value stops the build with the rule's name.
2. `uptide.template` gives the row template (rails, NWell and pSD edges, tie strips) as fixed numbers measured once from the kit's flop layouts by `uptide.measure_template`.
3. `uptide.netlist` reads the hand-written CDL in cells/, which gives the devices, their sizes and their nets.
4. `uptide.placer` orders the P and N devices into one row each, with shared diffusion, and aligns the gate columns that share a signal.
5. `uptide.router` routes the channel between the rows on poly, Metal1 and Metal2. Every spacing comes from the rule table. A recipe may name the tracks of some nets (`TRACKS`), and the search places the rest.
6. Pieces of one net that stand closer than the spacing rule are joined, since the deck measures space on merged metal.
7. The GDS goes to build/gds/CELL.gds and the LEF abstract to build/lef/CELL.lef.

`signoff extract` then matches each layout with its schematic and writes build/extracted/CELL.spice. Every simulation of the project runs on that netlist.

## Views

| view | path | made by | committed |
|---|---|---|---|
| schematic | cells/CELL.cdl | hand-written | yes |
| GDS | build/gds/CELL.gds | `make gds` | no |
| LEF | lef/CELL.lef | `make lef` writes build/lef/CELL.lef | yes, and equal to the rebuilt one |
| extracted netlist | build/extracted/CELL.spice | `make extract` | no |
| Verilog | verilog/CELL.v | `python -m uptide.verilog` from the typical Liberty | yes, and `make verilog` checks it |
| Liberty | lib/uptide_CORNER.lib | `make lib` writes build/lib/uptide_CORNER.lib | yes, and equal to the rebuilt one within 1% |
| datasheet | doc/datasheets/CELL.md | not built yet | |
| kit coverage | doc/kit_coverage.md | `make kitcheck` | yes |

The Verilog models leave Q unknown until a clock edge or an asynchronous pin sets it, as the kit's flop models do, because the cells power up with Q at either rail. The spec rows power_up_CELL of signoff/uptide.toml ramp VDD under the extracted cell and fail where the model gives Q a level that the cell does not reach (`python -m uptide.powerup`).

The committed LEF and Liberty files are `[[rebuilt]]` views, so sign-off fails when they differ from the ones just built. After a change to the layout, copy build/lef/CELL.lef to lef/; after a change that moves a figure, copy build/lib/*.lib to lib/ and run `python -m uptide.verilog`; commit them with the change.

## Make targets

| target | action |
|---|---|
| venv | creates .venv and installs the package with its test extras |
| gds, lef | runs the generator for every cell |
| extract | `signoff extract` for every cell and for the kit's sg13g2_dfrbpq_1, which the side-by-side bench runs beside ours |
| lib | characterises every drawn cell at every corner into build/lib (`python -m uptide.liberty`, or `--cell NAME` for one), with the transients, searches, runs per search and CPU of each cell and corner in build/lib/runs.csv |
| composite | prints setup plus CLK to Q through D of each cell beside the kit's sg13g2_mux2_1 into sg13g2_dfrbpq_1, from the committed and the kit's Liberty files (`python -m uptide.composite`) |
| verilog | checks that the committed Verilog equals the one written from the committed typical Liberty |
| kitcheck | rewrites doc/kit_coverage.md (`python -m uptide.kitcheck --check` only compares) |
| pinaccess | checks the pin span and Metal2 clearance of each committed LEF (`uptide.pingeometry`), then places every cell in one OpenROAD run at every Metal2 track phase of the platform in all four orientations (N, FS, FN, S) and requires an access point on every pin |
| block | draws every cell, then runs `block-flow` |
| block-flow | runs the register block through ORFS afresh in build/block with the GDS and LEF that are there, then `python -m uptide.blockcells` on its netlists |
| block-drc | the kit's whole DRC deck on the block's GDS, with block/drc_report.md |
| test | the unit tests |
| signoff | builds every view and the register block, then `signoff run signoff/uptide.toml` |
| check | builds every view and the register block, then the block DRC, the unit tests and `signoff run` |
| clean | removes build/ |

## Sign-off and the pending list

signoff/uptide.toml includes signoff/uptide.limits.toml, which holds the kind, the kit, the corners and the storage rows. That file is locked. It is a copy of the shared lock, `signoff` compares the two on every run, and we never edit it. signoff/uptide.toml adds the cells, their paths, the rebuilt views and the planted faults.

signoff/pending holds one row for each item that is not met or not built yet, as `NAME:CHECK[:ITEM]` followed by the reason.

- Rows under `uptide:` are judged by `signoff run`. A failing item that one of them covers is printed as open, and the run ends in `SIGNOFF OPEN` instead of `SIGNOFF FAIL`.
- A row under which nothing fails makes the run fail, so a row is removed in the same change that makes its item pass.
- Rows under `plan:` are our own list of the cells, corners, views, faults, benches and characterisation rules of the plan that are not in the configuration yet. `signoff` does not judge them. When such a part joins signoff/uptide.toml, its `plan:` row goes, and an `uptide:` row takes its place only if the part still fails.

## CI

`.ci/run` installs what it uses (missing Debian packages and the virtual environment) and works with an empty HOME. It then runs these stages in order:

1. install
2. GDS, LEF and extracted netlist of every cell, and the Verilog check
3. characterisation (`python -m uptide.liberty`, as `make lib` runs it), with the register block's flow (`make block-flow`) running beside it in the background
4. block flow, which waits for the flow to end and prints its CPU time against its budget of 10 min on 2 cores
5. block DRC (`make block-drc`), which also fails when block/drc_report.md differs from the committed one
6. unit tests (`make test`)
7. kit check (`python -m uptide.kitcheck --check`)
8. path through D (`make composite`)
9. pin access (`make pinaccess`)
10. signoff/pending, then `signoff run signoff/uptide.toml`
11. budget (`python -m uptide.budget`), the projection of CI on 2 cores

The run fails when any stage fails, or when the sign-off ends in anything but `SIGNOFF PASS` or `SIGNOFF OPEN`.

Each stage is marked serial when it runs one process at a time and parallel when it keeps both cores busy. On exit, failed or not, `.ci/run` writes the user, system and wall time and the mark of every stage that ran to build/ci/stages.tsv and prints them with an estimate for 2 cores, in which a serial stage counts at its whole CPU and a parallel one at half. The block flow counts with its own CPU, since on 2 cores it takes the cores of characterisation. Where the run stops before the budget stage, the projection follows in the same summary.

The budget stage prints the cost of each drawn cell in the stages that grow with the cells, and projects the nine core cells (the cells of the cell table whose release starts with "first") into the rows of the plan's CI table for two CPUs:

| part | from |
|---|---|
| install, gds, lef, extract; tests; block flow | the CPU of those stages |
| kit check, path through D | the CPU of those stages, which the plan's table has no row for |
| block DRC, sign-off block and library checks | the block drc stage, and the sign-off's share of lock, abutment, routed, liberty, rebuilt and goals |
| kit reference flops | the sign-off's share of its side_by_side_* benches |
| planted faults | the sign-off's share of faults |
| characterisation | the corners of runs.csv (two) × Σ over the nine cells of (fixed runs + searches × r) × t, with the fixed runs and searches of each cell a corner from its table list (`planned` in uptide.liberty) and r (transients a search) and t (CPU a transient) of the cell, or of the cell it follows in the cell table when it is not drawn, from build/lib/runs.csv |
| pin access | the stage's CPU over the cells it checked, times nine |
| sign-off, per cell | the sign-off's share of drc, lvs, pex, lef, original, logic, arcs and spec but the side_by_side_* benches, over the library cells, times nine |

The sign-off's build/signoff/uptide/report.json gives the seconds of each check and no time for a cell or a bench. The sign-off stage's CPU is therefore split over the checks in proportion to those seconds, and the spec check's share evenly over the benches of signoff/uptide.toml.

The budget stage fails when a figure cannot be read (a missing file, column, report section or stage, a garbled number, or a stage that failed), and prints no figure for that part. It also fails when the projection is over 60 min and signoff/pending has no row `plan:budget:ci`, or when it is 60 min or less and that row still stands.
