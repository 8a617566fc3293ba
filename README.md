# katslope

katslope is a temperature-slope voltage reference on IHP SG13G2 for the column readout of a machine-vision image sensor. Its output is 1.00 V at 27 C for every code and rises at 0.5 + 0.1 x CODE mV/C from -40 to 125 C, so that the ADC reference and the column-amplifier bias track the pixel source follower and the PGA over temperature. Its main figure is how straight that rise is.

It ports the switched-resistor PTAT reference generator of Y.-C. Tai, "On-chip Temperature Compensation with a Reference Voltage Method for CMOS Image Sensors" (MSc thesis, Delft University of Technology, 2022), Section 3-2. A current-mode bandgap core sums VBE/R1 and dVBE/R2, a cascoded mirror copies the sum into R3, and the code moves the R1 and R3 taps together:

    VOUT = (R3/R1) VBE + (R3/R2) dVBE,   dVBE = nf kT/q ln 8

Every resistor is a whole number of one rsil unit, so only ratios of identical units appear. doc/port_notes.md lists every change from the thesis and its reason.

## Block diagram

```
 VDDD   RST_N  CODE[3:0]                                      VDDA
   |      |       |                                             |
 +-------------------+ SEL[15:0] +------------------+ SW[15:0] (VDDA level)
 | kat_decode (SV)   |==========>| kat_lvlshift x16 |==================+
 | sg13g2 cells 1.2V |           +------------------+                  |
 +-------------------+                                               v
 +-------------+  VG   +------------------------+ VA, VB  +---------------------+
 | kat_amp     |------>| kat_core               |-------->| kat_ladder          |
 | two-stage   |<------| Q1 9, Q2 72 npn13G2    |         | R1a, R1b: tap k     |
 | Miller      | VA,VB | R2, PMOS mirror M1 M3  |  IR3    |   shorted to VSS    |
 +-------------+       | M5 to IR3, bias copies |-------->| R3: tap k to VTAP   |
       ^ IBA           +------------------------+         +---------------------+
 +-------------+          ^                                         | VTAP
 | kat_startup |----------+  senses VA, kicks until Q1 runs +-------------+
 +-------------+                                            | kat_buffer  |--> VOUT
                                                            | CF at input |   10 pF || 50 kOhm
                                                            +-------------+
```

| pin | direction | domain | function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | decoder supply |
| VSS | ground | | one ground for both domains |
| CODE[3:0] | input | VDDD | slope code, static from the sensor's register bank |
| RST_N | input | VDDD | low selects code 0 |
| VOUT | output | VDDA | reference output, drives 10 pF and 50 kOhm |

## Results

kat_core, kat_amp and kat_ladder are drawn in Magic Tcl (layout/), and each is clean in the kit's KLayout DRC deck and matches its schematic in netgen LVS under its own signoff configuration. The last clean-clone run of `.ci/run` (`make test`, commit 6c2e02f, empty HOME, 8 cores, 63 min 44 s) simulated all three blocks from their extracted layouts in the whole circuit. Their three configurations ended in SIGNOFF PASS, but the whole circuit ended in SIGNOFF FAIL:

- the slow sweep found no operating point for code 1 (singular matrix at the bulk node of a drawn ladder switch), so the sweep rows have no slow figure;
- mismatch sample 6 of the op bench stopped on a timestep too small in the supply ramp (KLU, extracted core), so the VOUT rows under mismatch have no figure;
- the psrr bench found no operating point for code 13 at fast.

After that run we tried the whole circuit with kat_ladder's schematic and kat_core and kat_amp extracted, and the slow sweep then lost code 3. The whole circuit now simulates the schematics of all three drawn blocks with their estimated wire loads, as in the last green run (commit a5672d5), and the extracted whole circuit is listed in signoff/pending. The drawn blocks keep their estimated wire loads for that simulation, and `make netlists` writes copies without them (build/lvs/) for LVS. A fresh clone of commit 1143951 built the layouts and passed the three block configurations again (SIGNOFF PASS, with the planted layout fault caught). No whole CI run of this state was made. The one-off runs of it are listed below. Figures in the tables are from the run of 6c2e02f, where "extracted" means that kat_core, kat_amp and kat_ladder were extracted (capacitance only) and the other blocks were schematics.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| monotonic steps (sweep) | 15 | 15 | | | extracted |
| slope error (sweep) | 0.05 mV/C | 0.0022 | no value | 0.0076 | extracted |
| line deviation, codes 7 and 8 (sweep) | 4 mV (stretch 1.5) | 0.447 | no value | 0.456 | extracted |
| adjacent step over mean step (sweep) | 0.5 to 1.5 | 0.969 to 1.025 | no value | 0.968 to 1.025 | extracted |
| VOUT at 27 C, each code, mean -/+ 3 sigma (op, 30 samples) | 0.9 to 1.1 V | no value | | | extracted |
| supply current, worst code (op) | 160 uA | 115.3 | | | extracted |
| phase margin, core loop, every code (stability) | 50 deg | 98.1 | 100.5 | 93.6 | extracted |
| phase margin, buffer loop, every code (stability) | 50 deg | 80.9 | 86.8 | 74.3 | extracted |
| start-up settling after a 10 us ramp, worst of -40/27/125 C (startup) | 20 us | 10.7 | 12.0 | 8.6 | extracted |
| output noise, code 15, 1 Hz to 1 MHz (noise) | 250 uVrms at slow | | 171.7 | | extracted |
| PSRR at 1 kHz, worst code (psrr) | 45 dB, stretch | 36.1 | 36.3 | no value | extracted |
| model against transistors (model) | 2 mV | not built | | | |
| decoder bench and reset test (logic) | 0 | 0 and 0 | | | RTL and gates |
| decoder flow: violations, slack (flow) | 0, 0 ns | 0, 0.162 ns | | | routed decoder |

The project's own rows, from the same run:

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| line deviation, worst of all 16 codes (line_deviation_all) | 4 mV | 1.321 | no value | 1.453 | extracted |
| largest second difference of VOUT, every code (sweep_kink) | 0.5 mV | 0.088 | no value | 0.092 | extracted |
| sigma of VBE1 - VBE2, core at 27 C, 30 samples (core_mismatch) | 1.0 mV | 0.704 | | | extracted |
| recovery from VA = VB = 0.62 V, 30 samples (startup_state) | 20 us | 7.0 to 7.8 over tt and slow | | | extracted |
| recovery after VDDA 3.0 to 1.0 to 3.0 V (brownout) | 20 us | 6.0 | 3.2 | | extracted |
| VDDD held at 0 for 100 us (vddd_late) | one SW line high, VOUT within 1 % | 1 line, 0 % | | | extracted |
| buffer gain error over 0.75 to 1.32 V at 3.0 V (buffer) | 0.1 % | | 0.0025 | 0.0076 | extracted |
| level-shifter wake state and delay (lvlshift) | wake 1, 10 ns | 1, 2.66 | 1, 2.85 | 1, 2.73 | schematic |
| resistor models keep TC and noise (resistors) | see signoff/katslope.toml | met | | | unit resistors |

The drawn blocks, each from its own configuration in the same run (extracted, capacitance only), with layout/rules.py on each GDS:

| block | area (um2) | own row | tt | slow | fast | LU.b worst distance (20 um) | wide-line space margin, Metal1 / Metal2-5 |
|---|---|---|---|---|---|---|---|
| kat_core | 17,594 | (VBE1 - VBE2)/(kT/q), 2.09 to 2.18 | 2.129 | 2.105 | 2.164 | 5.30 um | 0.03 / 0.16 um |
| kat_amp | 16,108 | phase margin as a follower, 58 deg | 71.8 | 80.6 | 61.2 | 8.75 um | 1.00 / 0.13 um |
| kat_ladder | 62,346 | R3 tap over R1a at code 8, 0.5900 to 0.5914 | 0.59066 | 0.59080 | 0.59078 | 0.78 um | 0.31 um / no neighbour |

The planted layout fault (one Q2 unit left off the E2 wire, tests/faults/kat_core_q2_open.patch) is caught by LVS in the same run.

One-off runs with `signoff sim` at one corner:

| run (commit 039edbc netlists, schematics of every block) | figures |
|---|---|
| sweep at slow | 15 monotonic steps, slope error 0.0133 mV/C, line deviation 0.471 mV at codes 7 and 8 and 1.309 mV over every code, steps 0.969 to 1.026, largest second difference 0.121 mV, all met, the same as in the run of a5672d5 |
| op at tt, 4 mismatch samples | every code within 0.940 to 1.056 V at mean -/+ 3 sigma of the four samples, supply current 115.3 uA, met |
| psrr at fast, stability at tt | PSRR 35.7 dB (stretch, missed) with every operating point found; phase margin 98.8 deg (core) and 80.9 deg (buffer), met |
| brownout, vddd_late, startup_state, psrr and noise at tt | recovery 6.0 us, one SW line high with VOUT 0 % off, recovery 7.6 us, PSRR 36.1 dB (stretch, missed), noise 203.7 uVrms; the rows met |

The typical sweep of every code (doc/vout_vs_temperature.png, drawn by `make` from the schematic sweep at tt of commit a5672d5):

![VOUT against temperature, codes 0 to 15, typical, schematic](doc/vout_vs_temperature.png)

The sweep, stability, psrr and noise benches run in two passes (benches/twopass.tcl). A power-up transient of the whole circuit at the corner runs through the codes, and its settled node voltages become the nodesets from which each code's operating point is solved, with ngspice's transient fallback switched off. Each code is swept from the corner temperature up to 125 C and down to -40 C in 2.5 C steps, and the 5 C grid of the figures is kept. doc/design_failures.md says why. The crossings of the locked corners are in doc/crossings.md.

Budget notes. The amplifier draws about 39 uA against its 15 uA share and the buffer 27 uA against 25 uA, while the whole circuit stays at 115.3 uA against the 160 uA limit. The three drawn blocks take 96,048 um2, over the 0.04 mm2 target for the core, amplifier and ladder, mostly in the rsil ladder (62,346 um2). CI took 63 min 44 s against its 30 minute aim. About 12 minutes of it is layout/rules.py, whose latch-up search spends about two minutes on each Minkowski sum of a block's substrate ties, and the 30 transient samples of the op bench and the two sets of 30 startup_state samples take most of the rest.


## Using the repository

The leaf cells are xschem schematics in xschem/ (kat_ladder.sch is typed out by scripts/ladder.tcl from xschem/kat_ladder.taps, and the taps by scripts/design_taps.tcl), the levels above are SPICE in spice/, the decoder is rtl/kat_decode.sv, and the benches are plain ngspice decks in benches/ with their post scripts in benches/post/. benches/twopass.tcl runs the decks that need an operating point of the whole circuit, from nodesets of benches/powerup.sp.

| command | what it does |
|---|---|
| `make` | netlists every cell, synthesises the decoder, runs the typical sweep and draws doc/vout_vs_temperature.png |
| `make layout` | runs the Magic Tcl script of each drawn block (layout/kat_core.tcl, layout/kat_amp.tcl, layout/kat_ladder.tcl) and writes build/layout/CELL.gds |
| `make test` | the CI entry: netlists, decoder and layouts from source, the project's own tests (`tclsh tests/run.tcl`), layout/rules.py on every layout (fails on a negative margin), then `signoff run` on every configuration in signoff/ |
| `make taps` | redesigns the ladder taps from two whole-circuit sweeps at typical |
| `make resistors`, `make choice` | the resistor benches of doc/port_notes.md |
| `make crossings` | runs each block's shortest bench at the crossings of signoff/crossings/corners.toml (slow and cold, fast and hot at 3.0 V, hbt against res), outside CI; doc/crossings.md holds what they gave |
| `make rules` | measures latch-up rule LU.b and the wide-line spacing rules on every build/layout/*.gds with layout/rules.py, in the top cell named after the file |

`make test` is the test command. A whole run took 63 min 44 s on 8 cores in the run above, and .ci/run installs what the build needs from Debian (tcl, tcllib, gnuplot-nox) and calls it. The rule script's tests need the klayout module of /opt/eda/bin/python3, which the machine image provides.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). It runs the benches at the typical, slow and fast corners of signoff/corners.toml, with 30 fixed-seed mismatch samples where a row asks for them, and holds each figure to the specification's limits in signoff/katslope.limits.toml, which is a copy of the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, cell and fault that is not met or not built yet, with its figure or reason.
