# Crossings

The locked corners move process, supply and temperature together, so each block's shortest bench also runs at the crossings that the specification's ranges allow: slow and cold at either end of the supply, fast and hot on a 3.0 V supply, and the bipolars at one process extreme with the resistors at the other. signoff/crossings/corners.toml holds the crossing corners, and `make crossings` runs them outside CI.

| corner | process | res | hbt | VDDA | temperature |
|---|---|---|---|---|---|
| slow (locked, in CI) | ss | wcs | wcs | 3.0 V | -40 C |
| slow_high | ss | wcs | wcs | 3.6 V | -40 C |
| fast_low | ff | bcs | bcs | 3.0 V | 125 C |
| hbt_wcs_res_bcs | tt | bcs | wcs | 3.3 V | 27 C |
| hbt_bcs_res_wcs | tt | wcs | bcs | 3.3 V | 27 C |

## Run of commit 710e721

We ran the two commands of `make crossings` on the circuit of commit 710e721, with kat_core, kat_amp and kat_ladder extracted (capacitance only) and the other blocks from their schematics, and with no mismatch samples (`--samples 0`). The locked slow corner is left to CI. A row with a temperature list (startup, code_change) gives the worst of -40, 27 and 125 C, and buffer_range runs at 3.0 V as its row asks, so its slow_high column is the slow corner at 3.0 V.

| bench | row | slow_high | fast_low | hbt_wcs_res_bcs | hbt_bcs_res_wcs | limit |
|---|---|---|---|---|---|---|
| stability | phase margin, core loop, worst code | 100.9 deg | 93.6 deg | | | 50 deg or more |
| stability | phase margin, buffer loop, worst code | 112.1 deg | 97.0 deg | | | 50 deg or more |
| stability | buffer loop over its load grid, codes 0 and 15 | 92.4 deg | 74.9 deg | | | 50 deg or more |
| startup | settling after a 10 us ramp | 12.5 us | 8.0 us | | | 20 us or less |
| code_change | settling to 0.1 % after a code step | 14.0 us | 9.0 us | | | 20 us or less |
| psrr | rejection at 1 kHz, worst code | 35.6 dB | 34.9 dB | | | 45 dB, stretch, missed |
| lvlshift | wake with VDDD at 0 | met | met | | | met |
| lvlshift | worst delay | 2.46 ns | 3.48 ns | | | 10 ns or less |
| buffer | gain error, 0.75 to 1.32 V | 0.0015 % | 0.0032 % | | | 0.1 % or less |
| core_mismatch | dVBE (no samples) | 42.29 mV | 74.25 mV | | | printed |
| sweep | line deviation, codes 7 and 8 | no value | 0.479 mV | 0.425 mV | 0.473 mV | 4 mV or less |
| sweep | line deviation, every code | no value | 1.482 mV | 1.281 mV | 1.366 mV | 4 mV or less |
| sweep | slope error | no value | 0.0078 mV/C | 0.0339 mV/C | 0.0287 mV/C | 0.05 mV/C or less |
| sweep | adjacent-code step over the mean | no value | 0.968 to 1.025 | 0.969 to 1.027 | 0.969 to 1.024 | 0.5 to 1.5 |
| sweep | largest second difference | no value | 0.179 mV | 0.094 mV | 0.099 mV | 0.5 mV or less |
| sweep | monotonic steps | no value | 15 | 15 | 15 | 15 |

- Every figure of every code was solved except the slow_high sweep. There code 14 found no operating point at its second point, -35 C, by continuation, gmin or source stepping, so the bench gave no figure (Design failures, "Second point of a temperature sweep at slow, 3.6 V"). It stands in signoff/pending.
- No log of the run holds "Transient op started". At fast_low every stability and psrr point went through gmin stepping, as at the locked fast corner; at slow_high only the load-grid points of codes 0 and 15 did.
- No other block stopped working or missed a row at a crossing, so no new row was added. The slope error is again largest at the two hbt and res crossings (0.034 and 0.029 mV/C), where the taps fitted at typical meet other bipolar and resistor cards.
- The psrr and code_change benches are new in this list. The buffer at 3.6 V was not run, because its row names 3.0 V.

## Run of commit 6724fb0

The earlier run, on the schematic netlists with their estimated wire loads, before the blocks were drawn and before the buffer was redesigned, gave at slow and fast_low core margins of 101.1 and 94.3 deg, buffer margins of 86.8 and 74.4 deg, start-up of 12.0 and 8.1 us, and sweeps at fast_low and both hbt and res crossings with every row met (slope error 0.0075, 0.0344 and 0.0282 mV/C).
