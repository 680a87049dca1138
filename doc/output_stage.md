# Output structure and widths of uptide_dfe_1

uptide_dfe_1 drives Q with one inverter from the slave node s, and b1 is a small inverter from s_n that feeds only the hold input of the enable mux. The first schematic drove Q through s_n and b1, three inversions after s, with 0.42 um devices in the latches. The parity is the same in both (a stored 1 is s = 0, s_n = 1, b1 = 0, Q = 1), so the mux keeps its hold input on b1 and the master is untouched.

## Side-by-side bench

`signoff run` runs benches/side_by_side_uptide_dfe_1.sp, which holds uptide_dfe_1 and the kit's sg13g2_dfrbpq_1 in one deck, both extracted by `signoff extract`. One CLK ramp of 96.6 ps (20 to 80%) drives both, D is set 2 ns ahead of each measured edge, and each Q carries 23.4 fF. The spec rows clk_to_q_rise_uptide_dfe_1 and clk_to_q_fall_uptide_dfe_1 hold each ratio of our CLK to Q over the kit flop's at 1.05 at most, at both corners.

## Widths

The logical-effort sizing of doc/sizing.md was the starting point, and the widths were settled on the extracted cell. We drew and extracted each set of widths below with `make gds extract` and ran it with `signoff sim signoff/uptide.toml side_by_side_uptide_dfe_1`. The CLK pin capacitance comes from the characteriser's pin bench (`pins` of uptide/liberty/capacitance.py, charge over swing) on the same extracted netlist. Widths are N/P in um, ratios are ours over the kit flop's.

| trial | Q from | clkn | clkp | m_n inverter, slave gate | typical rise, fall | slow rise, fall | CLK pin, typical |
|---|---|---|---|---|---|---|---|
| first schematic | b1 | 0.42/0.64 | 0.42/0.64 | 0.42/0.42, 0.42/0.42 | 1.883, 1.746 | 1.977, 1.791 | 2.38 fF |
| 1 | s | 0.42/0.64 | 0.42/0.64 | 0.74/1.0, 0.74/1.0 | 1.227, 1.137 | 1.252, 1.130 | |
| 2 | s | 0.74/0.96 | 0.74/0.96 | 0.74/1.0, 0.74/1.0 | 1.067, 1.019 | 1.073, 1.000 | |
| 3 | s | 0.64/1.12 | 0.64/1.12 | 0.74/1.0, 0.74/1.0 | 1.077, 1.073 | 1.084, 1.058 | |
| 4 | s | 0.74/0.96 | 0.74/0.96 | 0.96/1.0, 0.96/1.0 | 1.031, 1.018 | 1.033, 1.000 | 3.44 fF |
| 5 | s | 0.70/0.94 | 0.74/0.96 | 0.96/1.0, 0.96/1.0 | 1.041, 1.028 | 1.043, 1.011 | 3.35 fF |
| 6 | s | 0.66/0.92 | 0.74/0.96 | 0.96/1.0, 0.96/1.0 | 1.053, 1.040 | 1.056, 1.023 | 3.26 fF |
| 7, committed | s | 0.68/0.92 | 0.74/0.96 | 0.96/1.0, 0.96/1.0 | 1.047, 1.034 | 1.049, 1.017 | 3.30 fF |
| 8, sizing result | s | 0.90/0.96 | 0.64/0.96 | 0.94/1.0, 0.94/0.86 | 0.995, 1.001 | 0.995, 0.985 | 3.70 fF |

Trials 1 to 7 kept the Q stage at the kit's sg13g2_inv_1 (0.74/1.12), b1 and s_n at 0.42/0.42, and the mux, master and keepers at 0.42 um. Trial 8 is the result of `python -m uptide.sizing` as doc/sizing.md gives it, with b1 at 0.96/0.60, the mux's data side at 0.60 um N and the master gate's P side at 0.44 um. The ratios of trial 7 are those of the committed cell, since the bench runs on the same extraction.

The CLK pin is held to the kit flop's pin measured the same way. The kit's typical Liberty file gives its CLK pin 2.77 fF and its D pin 1.42 fF, but the same pin bench on the kit's extracted netlist gives 3.32 fF and 2.06 fF at the typical corner (3.20 and 2.00 fF at the slow corner). The sizing limits the CLK pin to the kit pin's gate (1.86 um), and its result, trial 8, is the fastest, but its clkn inverter takes 3.70 fF with that gate. Trial 7 takes 3.30 fF on CLK (3.19 fF slow), with 1.60 um of gate, and is committed. Trial 4 was faster but took 3.44 fF.

The generator routed none of these with the clock inverters at 0.74/1.12, in the present group order or with the clock stage moved to either end or beside the master. It also failed with 1.24 um on the P device of the m_n inverter, and routed once that device was back at 1.0 um. Those limits stand in the recipe (`WIDEST`) and bound the logical-effort sizing. An earlier run of the sizing, with a coordinate search from the least widths only, gave the one-stage output clkn 0.64/0.96, clkp 0.46/0.70, m_n inverter 0.58/1.24 and slave gate 0.68/0.44. With the m_n inverter's P at 1.0 um and the mux's data side and b1 at 0.42 um it routed, and gave 1.174 and 1.268 at the typical corner and 1.189 and 1.263 at the slow one. The search now starts from both ends of the range, which gave trial 8.

The cell keeps its 31 sites (14.88 um), against 17.76 um for the kit's sg13g2_mux2_1 beside sg13g2_dfrbpq_1. It is no narrower than the first schematic, since the widths fit the same rows and channel.

## Cells with reset and set

The enable cells with reset (uptide_dfre_1 and its drives) can keep Q one inverter from s. Their slave feedback NAND forces s to 1 while CLK is low and the master forward NAND forces m_n to 1, which the slave gate passes while CLK is high, so s is held at 1 in both phases and across a clock edge. In an enable cell with set (uptide_dfse_1), s is not forced while CLK is low, and at a rising edge with SET_B held low the slave gate briefly passes the master's old m_n onto s (design review R10). There the Q stage becomes a NAND2 of s and SET_B, sized to favour s, or Q stays on b1, and the running-clock bench decides between them when that cell is drawn.
