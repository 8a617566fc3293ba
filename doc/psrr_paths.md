# Supply rejection paths

VDDA reaches VOUT at 1 kHz through every block that it supplies. We split the transfer into paths by superposition. Each block takes VDDA through a source of its own, one AC run drives one source, and the paths must add up to the run that drives them all. The rejection at code 15 reads 35.4 dB at tt and 35.6 dB at slow against the 45 dB stretch row, and nearly all of it comes from the core loop's finite gain at 1 kHz.

## Bench

benches/psrr_paths.sp runs at codes 0 and 15 under benches/psrr_paths.tcl, which is registered in signoff/design/katslope.toml (outside CI) and run by `make psrr-paths` (tt) or `make psrr-paths CORNER=slow`.

- The deck holds a copy of katslope_loops and kat_ref whose blocks take VDDA on nets of their own. Instance and net names are those of spice/, so the product's power-up in the run folder gives the nodesets. The deck never falls back to a transient operating point (optran), and every AC run's own operating point must show the core running.
- Each net hangs from the common VDDA node through a source of 0 V DC, so every block sits at the product's operating point.
- The driver writes kat_core_split, a copy of kat_core from the simulated netlist (extracted) whose VDD is split by the net that each device or wire on VDD touches.
- The paths must add up to the run with every source on within 1 % (magnitude and phase). That run must match benches/psrr.sp on the product's own netlist at the same code within 1 %, which holds the copy to the product.
- The share of a path is its transfer projected on the total, Re(H conj(T)) / |T|^2. The shares add up to 100 %, and a path that works against the others has a negative share.

| path | VDDA of |
|---|---|
| core_mirror | kat_core legs of VA, VB and IR3 (M1, M3, M5 with their cascodes) |
| core_iba | kat_core leg IBA, the amplifier's bias (M7, MC7) |
| core_ibb | kat_core leg IBB, the buffer's bias (M9, MC9) |
| core_bias | kat_core cascode bias (M11, MPB) |
| core_rest | kat_core dummies and wiring capacitance to VDD |
| amp | kat_amp |
| startup | kat_startup |
| buffer | kat_buffer |
| shifters | the 16 level shifters |

## Breakdown

The table gives the transfer from VDDA to VOUT at 1 kHz and each path's share of the total. The tt columns come from `make psrr-paths` and the slow columns from `make psrr-paths CORNER=slow`, both on commit b9afce2, with kat_core, kat_amp and kat_ladder extracted and the other blocks from their schematics. `make psrr-paths` on commit d877e3c printed every tt figure again to the last digit, and so did it on commit 70c8228, after the decoder and the level shifters moved into a subcircuit of their own (katslope_control) that the bench now instantiates.

| path | tt, code 0 | tt, code 15 | slow, code 0 | slow, code 15 |
|---|---|---|---|---|
| core_mirror | -37.6 dB, 127 % | -32.6 dB, 134 % | -38.2 dB, 130 % | -32.7 dB, 137 % |
| core_iba | -45.0 dB, -43 % | -40.7 dB, -47 % | -45.6 dB, -45 % | -40.7 dB, -50 % |
| core_ibb | -67.6 dB, -3.4 % | -66.7 dB, -2.1 % | -69.1 dB, -3.3 % | -67.8 dB, -2.1 % |
| core_bias | -85.9 dB, 0.1 % | -87.3 dB, 0.1 % | -86.9 dB, 0.1 % | -92.3 dB, 0.1 % |
| core_rest | -138 dB, 0.0 % | -132 dB, 0.0 % | -138 dB, 0.0 % | -133 dB, 0.0 % |
| amp | -74.1 dB, -2.0 % | -70.3 dB, -1.8 % | -74.8 dB, -2.0 % | -71.0 dB, -1.7 % |
| startup | -147 dB, 0.0 % | -144 dB, 0.0 % | -147 dB, 0.0 % | -144 dB, 0.0 % |
| buffer | -53.8 dB, 21 % | -51.2 dB, 16 % | -54.8 dB, 20 % | -51.6 dB, 16 % |
| shifters | -81.4 dB, 0.0 % | -96.7 dB, 0.0 % | -79.5 dB, 0.0 % | -95.0 dB, 0.0 % |
| total | -40.1 dB | -35.4 dB | -40.9 dB | -35.6 dB |

The paths added up to the total within 0.0005 % at every point, and the total matched benches/psrr.sp within 0.001 dB. At slow, code 15 gives 35.57 dB, where the psrr bench read 35.6 dB as its worst code in the clean-clone CI run of commit 7badd8d.

- The mirror legs set the rejection. A step on VDDA moves the source of every mirror PMOS, while VG, the amplifier's output, is driven from VSS by its NMOS output stage (M6) with the Miller capacitors. We read the mirror path as the change of VSG that the core loop takes back only by its gain at 1 kHz. The total lies near -90 deg (-91 deg at tt, code 15), and halving the amplifier's CC cut this path by 5.6 dB (see below).
- The IBA leg, which biases the amplifier, works against the mirror (119 deg against -79 deg at tt, code 15).
- The buffer's own rejection adds about a sixth at code 15 and a fifth at code 0. The amplifier, the buffer's bias, the cascode bias, the start-up and the shifters stay within 6 % together.
- Code 15 loses 4.8 to 5.3 dB against code 0, nearly all in the mirror and IBA paths (5.0 and 4.3 dB at tt).

## Changes tried

Each change was made on a copy of the cells netlist of the runs above, and `tclsh benches/psrr_paths.tcl -codes 15` ran on it by hand on commit 550ac5b, with that run's corner header. The loop margins come from benches/stability.sp run the same way (`tclsh benches/twopass.tcl stability -codes 15`, and `-codes 0`), read with the project's loop-gain procedures (measure::loopGain, measure::phaseMargin). Its post script fails on the codes that were not run, so it gave no figures of its own. kat_amp's CC is two 52 x 52 um MIM capacitors (CC1, CC2) in parallel, and kat_buffer's is one of 90 x 90 um.

| change on the copy | corner | total, code 15 | core_mirror | buffer path | core loop gain at 1 kHz, code 15 | core loop margin, code 15 / 0 | buffer loop margin, least of four loads, code 15 / 0 |
|---|---|---|---|---|---|---|---|
| none | tt | -35.4 dB | -32.6 dB | -51.2 dB, 16 % | 52.4 dB | 99.4 / 98.1 deg | 83.6 / 91.3 deg |
| none | slow | -35.6 dB | -32.7 dB | -51.6 dB, 16 % | not run | not run | not run |
| kat_amp CC halved (CC2 removed) | tt | -40.2 dB | -38.2 dB | -51.2 dB, 28 % | 58.4 dB | 75.4 / 70.9 deg | 83.6 / 91.3 deg |
| kat_amp CC halved (CC2 removed) | slow | -40.4 dB | -38.4 dB | -51.6 dB, 28 % | 58.6 dB | 80.4 deg / not run | 92.4 deg / not run |
| kat_amp CC to a third (CC1 42.46 um square, CC2 removed) | tt | -42.7 dB | -41.0 dB | -51.2 dB, 37 % | 61.9 dB | 59.2 / 53.4 deg | 83.6 / 91.3 deg |
| kat_amp CC to a quarter (CC1 36.77 um square, CC2 removed) | tt | -44.2 dB | -42.7 dB | -51.2 dB, 45 % | 64.4 dB | 47.4 deg / not run | 83.6 deg / not run |
| kat_amp CC to a third, kat_buffer CC halved (63.64 um square) | tt | -44.4 dB | -41.2 dB | -57.1 dB, 23 % | 61.9 dB | 59.2 / 53.4 deg | 58.4 / 61.9 deg |
| mirror PMOS length 8 to 16 um (the 21 devices gated by VG) | tt | -35.4 dB | -33.6 dB | -51.2 dB, 16 % | not run | not run | not run |

- Each halving of kat_amp's CC raises the core loop's gain at 1 kHz by 6.0 dB and lowers the mirror path by 4.5 to 5.6 dB, which bears out the reading above. The total gains less, because the buffer path stays where it was and takes a growing share.
- The buffer path follows the buffer loop's gain at 1 kHz in the same way. Halving the buffer's CC raised that gain from 50.6 to 56.4 dB at code 15 and lowered the path from -51.2 to -57.1 dB.
- The phase_margin_core and phase_margin_buffer_loads rows (50 deg) take the smallest margin over every code and corner. In the clean-clone CI run of commit 7badd8d the core loop's smallest margin was lowest at fast (93.6 deg against 98.1 deg at tt), so a change that leaves under 60 deg at tt may fall under 50 deg at fast.
- A longer mirror lowers the mirror PMOS's gm/ID, but the mirror path fell by only 1.0 dB and the IBA path by 2.8 dB, so the total stayed at 35.4 dB.

We propose halving kat_amp's CC (removing CC2). It gives 4.8 dB at tt and slow, code 15 (40.2 and 40.4 dB), and keeps the core loop above 70 deg at the points run. None of the changes reached the 45 dB stretch row, and the closest (44.4 dB) leaves 53.4 deg on the core loop at tt, code 0. We expect that more needs VG to follow VDDA at 1 kHz, which the amplifier's NMOS output stage does not do, so a change of its topology rather than of a size.

That change was tried next. An amplifier whose output is referred to VDDA (a folded-cascode first stage with a PMOS load and a PMOS second stage) gave 52.1 dB at tt, code 15, from a copy of benches/psrr.sp on the cells netlist of `signoff sim signoff/katslope.toml psrr --corner tt --samples 0` on commit 76a4508, with that amplifier as a schematic and the other drawn blocks extracted. The breakdown was not rerun on it, because none of its three output stages started the core reliably with the present start-up circuit (Design failures, "Supply-referred amplifier and the start-up"), and kat_amp was left as it is. The circuit is therefore the one of the breakdown above. `make psrr-paths` on commit 710e721, where kat_core's dummy bipolars are stand-ins and the nodesets cover the decoder's standard cells, printed -40.1 dB in total at code 0 and -35.4 dB at code 15, with the core mirror path at -37.6 and -32.6 dB, as in the table, so the mirror legs still set the rejection. The slow columns were not rerun.

## Not run

The fast corner, codes 1 to 14, the schematic netlist (--schematic) and mismatch samples were not run. The changes were tried on the PSRR at code 15 only, at slow only with CC halved, and at no corner on the sweep, noise or start-up benches. The loop margins of the changes were measured at codes 0 and 15 of tt, and at code 15 of slow with CC halved.
