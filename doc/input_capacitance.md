# Input capacitance: uptide_dfe_1

D drives the input inverter (MN_DN and MP_DN, 0.42/0.13 um each) and nothing else, so the pin reaches gates only, and DE should change its capacitance very little (design review, R8). We measure D in both DE states with an own bench and compare the figure with a hand calculation from the kit's model card and the extracted wiring.

## Bench

benches/input_cap_uptide_dfe_1.sp holds two instances of the extracted cell, one with DE high and one with DE low.

- CLK is held high, so the master is closed and no latch node moves.
- D rises and then falls with a straight 100 ps ramp. The charge delivered by its source over 3 ns around each edge, divided by the swing, is the capacitance of that edge, and the mean of the two edges is the figure.
- Both latches start from a stored 0 (.ic), because with CLK held nothing else sets them.

The figures come from `signoff sim CONFIG input_cap_uptide_dfe_1 --corner NAME`, run on a copy of signoff/uptide.toml with the bench and spec entries below added.

| corner | c_d_de1_ff | c_d_de0_ff | d_ratio |
|---|---|---|---|
| typ_1p20V_25C | 1.9165 | 1.9069 | 1.0050 |
| slow_1p08V_125C | 1.8603 | 1.8507 | 1.0052 |

Rise and fall agree to 0.0002 fF in every case. The step from DE low to DE high is 0.0096 fF at both corners. It is the wiring capacitance from D to x (0.0096 fF), which counts once while the mux holds x and twice while x follows dn against D.

## Specification row

The row input_cap_uptide_dfe_1 holds d_ratio, the larger of the two figures over the smaller, at most 1.10 at both corners.

- With gates only on D, DE can change the charge only through wiring from D to nets that move in one DE state and not in the other. All of D's wiring to signal nets (CLK, b1, dn and x) is 0.046 fF in the extracted netlist. Even if all of it swung against D in one state and stood still in the other, a pin of about 2 fF would move by about 2%.
- A pass device on D adds the whole node behind it in one state only. The case in R8 measured 4.71 fF against 0.72 fF.
- Liberty holds one value per pin, and signoff compares it with ngspice within a factor of 1.35.

A bound of 1.10 therefore passes a gate-only input with margin, fails any pass device on D, and keeps both DE states well inside the Liberty comparison.

## Hand calculation

The point is the typical corner (mos_tt, 1.20 V, 25 C) with DE low. The kit models sg13_lv_nmos and sg13_lv_pmos with PSP 103 cards (sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp in libs.tech/ngspice/models/sg13g2_moslv_parm.lib, corner factors from section mos_tt of cornerMOSlv.lib). The extracted netlist passes pre_layout=0, which selects the kit's shorter post-layout LOV and DLQ.

| parameter | sg13_lv_nmos | sg13_lv_pmos |
|---|---|---|
| TOXO, TOXOVO | 2.2404 nm | 1.9704 nm |
| EPSROXO | 3.9 | 3.9 |
| LAP | 29.42 nm | 25.25 nm |
| LVARO, LVARL | 0 | 96.95 nm, -0.03438 |
| DLQ at pre_layout=0 | -33.72 nm | -125.92 nm |
| WOT, DWQ | -10 nm, -10 nm | 15 nm, 15 nm |
| LOV at pre_layout=0 | 20.42 nm | 16.40 nm |
| CFRW (one finger) | 0.2 fF per um | 0.1 fF per um |
| CGBOVL | 0 | 0.022 fF per um |
| SWJUNASYM | 0 | 0 |

PSP scales them as follows, with SWJUNASYM 0 giving the drain side the source side's CGOV and CFR:

- COX = eps0 EPSROXO WEcv LEcv / TOXO, with LEcv = L + LVARO (1 + LVARL 1 um / L) - 2 LAP + DLQ and WEcv = W - 2 WOT + DWQ
- CGOV = eps0 EPSROXO WEcv LOV / TOXOVO, on each side
- CFR = CFRW (W + DWQ) / 1 um, on each side
- CGBOV = CGBOVL (L + LVARO (1 + LVARL 1 um / L) + DLQ) / 1 um

A term counts once against a net that stays still and twice against dn, which swings against D. The channel term is taken at its full COX.

| term | MN_DN (fF) | MP_DN (fF) | factor | charge over swing (fF) |
|---|---|---|---|---|
| COX, channel | 0.2481 | 0.1766 | 1 | 0.425 |
| CGOV, rail side | 0.1354 | 0.1164 | 1 | 0.252 |
| CGOV, dn side | 0.1354 | 0.1164 | 2 | 0.504 |
| CFR, rail side | 0.0820 | 0.0435 | 1 | 0.126 |
| CFR, dn side | 0.0820 | 0.0435 | 2 | 0.251 |
| CGBOV | 0 | 0.0016 | 1 | 0.002 |
| devices | | | | 1.558 |

The wiring of D comes from build/extracted/uptide_dfe_1.spice, written by `signoff extract signoff/uptide.toml uptide_dfe_1`.

| D to | C (fF) | factor | charge over swing (fF) |
|---|---|---|---|
| deb | 0.2771 | 1 | 0.277 |
| VSS | 0.1762 | 1 | 0.176 |
| VDD | 0.0984 | 1 | 0.098 |
| DE | 0.0447 | 1 | 0.045 |
| dn | 0.0224 | 2 | 0.045 |
| b1 | 0.0102 | 1 | 0.010 |
| x | 0.0096 | 1 | 0.010 |
| CLK | 0.0042 | 1 | 0.004 |
| wiring | | | 0.665 |

Both tables are printed by `python -m uptide.inputcap build/extracted/uptide_dfe_1.spice --opposite dn --bench 1.907`, and `--corner mos_ss --bench 1.851` gives the slow corner.

| corner | hand (fF) | bench, DE low (fF) | hand over bench |
|---|---|---|---|
| typical | 2.223 | 1.907 | 1.166 |
| slow | 2.178 | 1.851 | 1.177 |

The two agree within 18%, inside the 30% that would still catch a factor of 2. The wiring term is the same linear capacitance that the bench sees, so the difference lies in the devices, mostly in the channel term. It is counted at full COX, while over a swing each channel is inverted only above threshold, and the card's poly depletion (NPO) and quantum correction (QMC 1) thin the inversion charge further. With DE high, `--opposite dn,x` gives 2.233 fF, 0.0096 fF above DE low, which is the step the bench shows.
