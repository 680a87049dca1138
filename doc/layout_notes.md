# Layout notes: channel routing of uptide_dfe_1

The generator places each cell as one P row and one N row with a single channel between them, and routes that channel with Metal1 trunks, poly and Metal2 branches and Metal1 or Metal2 jogs. This note records where uptide_dfe_1 stands and what the runs of the router showed. Every figure below comes from `python -m uptide.build uptide_dfe_1` runs of the committed generator or of variants of its recipe, on the machine that wrote this note.

## Channel

With single-contact Metal1 drawn along x on the 0.42 um devices, the channel between the contact strips holds 6 tracks. Their pitch of 0.365 um is half a Via1 landing, M1.b and half a wire, so any track can carry a via beside a plain wire (design review R9).

| track | y (um) | takes a poly pad |
|---|---|---|
| T1 | 0.985 | no, the pad would lie within Gat.d of the N Activ |
| T2 to T5 | 1.350 to 2.445 | yes |
| T6 | 2.810 | no, the pad would lie within Gat.d of the P Activ |

A pad whose Metal1 end caps lie along y (0.26 um) comes 0.155 um from a wire on the next track, under M1.b. A pad with its end caps along x (0.26 um) comes 0.045 um short of M1.b from a Metal1 branch at the next diffusion contact on a 0.51 um gate pitch. Either way a pad closes more than its own track.

## Placement

The latches are staggered: each clock column pairs the P device of one transmission gate with the N device of the other, so every clock gate is one full poly line and no poly is cut in the channel. The price is that the P-only and N-only gates of the feedback stages (m_n in the master, s_n in the slave) sit on both sides of the clock pair.

## What stops the route

The nets over the master-slave junction are clkn, clkp, b1 (the hold input of the mux, which runs from the output stage back to the mux), m, m_n and d. That is 6 nets on 6 tracks, and m and m_n both need a pad there, on one of the 4 middle tracks. The search (fewest routes first, with back-jumping over unrelated choices) ends with `net m_n: no track is free from x = 7.630 to 11.905 um` after 64 attempts in 128 s of CPU.

Changes tried along the way, each with several net orders, that still left some net without a track:

- the clock stage at the left end, or between the mux and the master
- the mux at the right end, after the output stage
- the restoring inverter on D moved into the mux group
- trunks on the edge tracks favoured for long nets, with doglegs
- diffusion branches on Metal1 first instead of Metal2 first

## Next steps

- Take pads off the channel tracks: a gate contact band next to each row, or poly run sideways under the channel to a free column, as the kit's own flops do.
- Shorten b1: the hold connection is the only net that must cross both latches.
- Keep the stagger, which made every clock column a single poly line.
