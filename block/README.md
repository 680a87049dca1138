# Register block

The register block is a small control unit for the ORFS ihp-sg13g2 platform, built with our cells beside the kit's. Its final database and GDS are the `[routed]` block of `signoff run`, which checks that the block holds every cell of the library as now drawn and that its GDS passes the kit's DRC and LVS.

| file | contents |
|---|---|
| uptide_regs.v | RTL of the block |
| constraint.sdc | clock and port constraints |
| dff_map.v | the flop mapping that the flow runs after dfflegalize (DFF_MAP_FILE) |
| config.mk | ORFS configuration, with our LEF, Liberty and GDS added to the platform's |

## Design

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | clock, rising edge |
| rst_n | input | 1 | asynchronous reset, active low |
| wr | input | 1 | write strobe |
| addr | input | 2 | register address |
| wdata | input | 8 | write data |
| events | input | 8 | event inputs, sampled every cycle |
| rdata | output | 8 | read data of the addressed register |
| ctrl | output | 8 | control register |
| irq | output | 1 | interrupt, bit 0 of ctrl and any masked event |

| address | register | reset |
|---|---|---|
| 0 | ctrl | none |
| 1 | mask | none |
| 2 | events (read only) | 0 |

The control and mask registers are written only with their address and the strobe, so each of their 16 bits is an enable register and lands on uptide_dfe_1. The sampled events and the interrupt have a reset and no enable, and stay on the kit's sg13g2_dfrbpq_1.

## Flop mapping

The flow maps flops with dff_map.v instead of Yosys's dfflibmap, which has no target for an enable flop with reset or set. The file maps each flop type to a cell that is drawn: $_DFFE_PP_ to uptide_dfe_1, and $_DFF_P_ and $_DFF_PN0_ to sg13g2_dfrbpq_1. The enable-reset, enable-set and set types join it with uptide_dfre_1, uptide_dfse_1 and uptide_dfs_1, and the RTL gains registers of each type at the same time. Until then a register of those types would be built from a kit flop and a mux, so the RTL has none.

`python -m uptide.blockcells` reads the final netlist after every flow run. It fails when a cell of the library (the cell list of signoff/uptide.toml) is missing from the block, or when the RTL has more enable register bits than the final netlist has Uptide enable cells, which is the case of an enable built from a kit flop and a mux. It also compares the table below with the final netlist.

## Results

These figures come from the flow's own reports in the CI run of commit 711068e (`make block-flow` with 2 cores, typical Liberty, 5 ns clock).

| figure | value |
|---|---|
| die, core | 150 by 150 um, 10,778 um2 |
| cells, fill cells aside | 117 (2,413 fill cells) |
| design area, utilisation | 2,108 um2, 20% |
| uptide_dfe_1, kit flops (sg13g2_dfrbpq_1) | 16, 9 |
| worst setup slack (report_worst_slack -max) | 2.29 ns |
| shortest period (report_clock_min_period) | 2.71 ns |
| CPU time of the flow | 361 s, 3.0 min on 2 cores against the budget of 10 min |

The routed check of `signoff run` passed on this block (uptide_dfe_1 as now drawn, LVS of 1,264 devices, the kit's KLayout DRC without violation). block/drc_report.md gives the kit's whole deck, in which only the global density rules have markers.

## Cells in the final netlist

An inferred cell comes from the flop mapping, an instantiated one is named in the RTL, and a replaced one was put in by the flow after synthesis (scan replacement, which comes with the first scan cell).

<!-- cell table: python -m uptide.blockcells --write -->
| cell | entered the netlist | in the final netlist |
|---|---|---|
| uptide_dfe_1 | inferred | 16 |
| kit flops | inferred | 9 |
<!-- end of cell table -->
