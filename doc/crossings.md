# Crossings

The locked corners move process, supply and temperature together, so each block's shortest bench also runs at the crossings that the specification's ranges allow: slow and cold, fast and hot on a 3.0 V supply, and the bipolars at one process extreme with the resistors at the other. signoff/crossings/corners.toml holds the crossing corners, and `make crossings` runs them outside CI.

| corner | process | res | hbt | VDDA | temperature |
|---|---|---|---|---|---|
| slow (locked) | ss | wcs | wcs | 3.0 V | -40 C |
| fast_low | ff | bcs | bcs | 3.0 V | 125 C |
| hbt_wcs_res_bcs | tt | bcs | wcs | 3.3 V | 27 C |
| hbt_bcs_res_wcs | tt | wcs | bcs | 3.3 V | 27 C |

## Run of commit 6724fb0

We ran the two commands of `make crossings` on commit 6724fb0, on the schematic netlists with their estimated wire loads and with no mismatch samples (`--samples 0`). Both ended with exit status 0, and every row that they judge was met. The layouts of kat_amp, kat_core and kat_ladder were not part of this run.

| bench | row | slow | fast_low | hbt_wcs_res_bcs | hbt_bcs_res_wcs | limit |
|---|---|---|---|---|---|---|
| stability | phase margin, core loop, worst code | 101.1 deg | 94.3 deg | | | 50 deg or more |
| stability | phase margin, buffer loop, worst code | 86.8 deg | 74.4 deg | | | 50 deg or more |
| startup | settling after a 10 us ramp, worst of -40, 27 and 125 C | 12.0 us | 8.1 us | | | 20 us or less |
| lvlshift | wake with VDDD at 0 | met | met | | | met |
| lvlshift | worst delay | 2.85 ns | 3.48 ns | | | 10 ns or less |
| buffer | gain error, 0.75 to 1.32 V | 0.0025 % | 0.0076 % | | | 0.1 % or less |
| core_mismatch | dVBE (no samples) | 42.29 mV | 74.25 mV | | | printed |
| sweep | line deviation, codes 7 and 8 | | 0.464 mV | 0.416 mV | 0.476 mV | 4 mV or less |
| sweep | line deviation, every code | | 1.463 mV | 1.271 mV | 1.369 mV | 4 mV or less |
| sweep | slope error | | 0.0075 mV/C | 0.0344 mV/C | 0.0282 mV/C | 0.05 mV/C or less |
| sweep | adjacent-code step over the mean | | 0.968 to 1.025 | 0.969 to 1.027 | 0.969 to 1.024 | 0.5 to 1.5 |
| sweep | largest second difference | | 0.097 mV | 0.192 mV | 0.188 mV | 0.5 mV or less |
| sweep | monotonic steps | | 15 | 15 | 15 | 15 |

The sweep ran every code, not only codes 0, 8 and 15. No block stopped working at a crossing, so no new row was needed. The slope error is largest at the two hbt and res crossings (0.034 and 0.028 mV/C, against 0.0022 mV/C at tt in CI), where the taps fitted at typical meet other bipolar and resistor cards. It is the row closest to its limit there.
