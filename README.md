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

The datasheet (doc/datasheet.md) is written for a chip team that integrates katslope: its function and modes, operating conditions, every row at each corner with its source and run, the area, the supply current by block, the chip model, and what is not verified. xschem/katslope.sym places katslope in a schematic, and spice/katslope_model.spice with model/kat_ref.va stands in for its transistors in chip-level runs.

## Results

kat_core, kat_amp and kat_ladder are drawn in Magic Tcl (layout/), and each is clean in the kit's KLayout DRC deck and matches its schematic in netgen LVS under its own signoff configuration. Every whole-circuit bench simulates these three blocks from their extracted layouts (capacitance only) and the start-up circuit, buffer, level shifters and decoder from their schematics. The figures below are from the clean-clone run of `.ci/run` (`make test`) on commit 710e721, with an empty HOME on 8 cores, which took 35 min 39 s and 269 min of CPU (user plus sys) and ended in SIGNOFF PASS for katslope (58 of 58 rows, 3 of 3 planted faults caught) and for the three block configurations. signoff's own table says "on the schematic" for every whole-circuit row, because four blocks have no layout; "extracted" below means kat_core, kat_amp and kat_ladder extracted and the rest schematic. No log of a judged whole-circuit run in it holds "Transient op started".

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| monotonic steps (sweep) | 15 | 15 | | | extracted |
| slope error (sweep) | 0.05 mV/C | 0.0027 | 0.0129 | 0.0081 | extracted |
| line deviation, codes 7 and 8 (sweep) | 4 mV (stretch 1.5) | 0.447 | 0.478 | 0.472 | extracted |
| adjacent step over mean step (sweep) | 0.5 to 1.5 | 0.969 to 1.025 | 0.969 to 1.026 | 0.968 to 1.025 | extracted |
| VOUT at 27 C, each code, mean -/+ 3 sigma (op, 30 samples) | 0.9 to 1.1 V | 0.953 to 1.042 | | | extracted |
| supply current, worst code (op) | 160 uA | 129.5 | | | extracted |
| phase margin, core loop, every code (stability) | 50 deg | 98.1 | 100.5 | 93.6 | extracted |
| phase margin, buffer loop, 10 pF and 50 kOhm, every code (stability) | 50 deg | 104.1 | 111.8 | 97.1 | extracted |
| start-up settling after a 10 us ramp, worst of -40/27/125 C (startup) | 20 us | 10.7 | 12.2 | 8.4 | extracted |
| output noise, code 15, 1 Hz to 1 MHz (noise) | 250 uVrms at slow | | 166.0 | | extracted |
| PSRR at 1 kHz, worst code (psrr) | 45 dB, stretch | 35.4 | 35.6 | 35.0 | extracted, missed |
| model against transistors, codes 7 and 8, -40 to 125 C (model) | 2 mV | 0.189 | 0.208 | 0.198 | model against extracted |
| decoder bench, reset test and the 16 codes through the model (logic) | 0 | 0 and 0 | | | RTL, gates and model |
| decoder flow: violations, slack (flow) | 0, 0 ns | 0, 0.162 ns | | | routed decoder |

The psrr row is a stretch row, missed at every corner and always at code 15. It gates nothing and stands in signoff/pending. doc/psrr_paths.md breaks the rejection into its paths: the core mirror's sets it, because kat_amp's NMOS output stage holds VG from VSS. Three amplifiers whose output follows VDDA were tried and reached 52.1 dB in small signal, but none started the core with the present kat_startup (doc/design_failures.md, "Supply-referred amplifier and the start-up"). Every code now has an operating point at every corner (doc/design_failures.md, "Operating points that only gmin stepping reached"). The bench also writes the rejection from 10 Hz to 10 MHz (doc/psrr_vs_frequency.png, drawn by `make psrr-plot` from the CI run above):

![Supply rejection against frequency, codes 0 and 15, each corner](doc/psrr_vs_frequency.png)

The project's own rows, from the same run:

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| line deviation, worst of all 16 codes (line_deviation_all) | 4 mV | 1.322 | 1.311 | 1.473 | extracted |
| largest second difference of VOUT, every code (sweep_kink) | 0.5 mV | 0.096 | 0.093 | 0.179 | extracted |
| buffer loop at codes 0 and 15, open and 25 kOhm, 0 and 20 pF (phase_margin_buffer_loads) | 50 deg | 83.6 | 92.4 | 74.8 | extracted |
| buffer supply current above idle, from 200 ns into a 1 Ohm short to VSS or VDDA, open and 25 kOhm with 20 pF (short_supply) | 1000 uA | 495 | 518 | 461 | extracted |
| buffer output current over the same windows (short_current) | 1000 uA | 521 | 542 | 489 | extracted |
| recovery within 1 % after each short (short_recovery) | 20 us | 4.49 | 3.54 | 5.55 | extracted |
| sigma of VBE1 - VBE2, core at 27 C, 30 samples (core_mismatch) | 1.0 mV | 0.704 | | | extracted |
| recovery from VA = VB = 0.62 V, 30 samples (startup_state) | 20 us | 7.69 to 7.96 | 7.20 to 7.61 | | extracted |
| recovery after VDDA 3.0 to 1.0 to 3.0 V (brownout) | 20 us | 6.1 | 1.8 | | extracted |
| VDDD held at 0 for 100 us (vddd_late) | one SW line high, VOUT within 1 % | 1 line, 0 % | | | extracted |
| buffer gain error over 0.75 to 1.32 V at 3.0 V (buffer) | 0.1 % | | 0.0015 | 0.0032 | extracted |
| buffer output resistance, 20 to 40 uA of load, worst of -40 to 125 C (buffer_out) | 10 Ohm | 3.59 | 2.82 | 5.46 | schematic |
| level-shifter wake state and delay (lvlshift) | wake 1, 10 ns | 1, 2.66 | 1, 2.85 | 1, 2.73 | schematic |
| settling to 0.1 % after a code step, 0 to 15, 15 to 0 and 7 to 8, worst of -40/27/125 C (code_change) | 20 us | 11.4 | 14.0 | 9.0 | extracted |
| resistor models keep TC and noise (resistors) | see signoff/katslope.toml | met | | | unit resistors |

The buffer drives its specified load of 10 pF and 50 kOhm and stays stable from an open load to 25 kOhm with 0 to 20 pF. Its output current is limited near 24 IB (461 to 542 uA in the run above) into a short to VSS, and its fixed sink of 1.5 IB limits the other direction. The short bench runs at code 0, where IB is largest.

The drawn blocks, each from its own configuration in the same run (extracted, capacitance only), with layout/rules.py on each GDS:

| block | area (um2) | wiring capacitance (fF) | own row | tt | slow | fast | LU.b worst distance (20 um) | wide-line space margin, Metal1 / Metal2-5 |
|---|---|---|---|---|---|---|---|---|
| kat_core | 17,594 | 840 | (VBE1 - VBE2)/(kT/q), 2.09 to 2.18 | 2.129 | 2.105 | 2.164 | 5.30 um | 0.03 / 0.16 um |
| kat_amp | 16,108 | 402 | phase margin as a follower, 58 deg | 71.8 | 80.6 | 61.2 | 8.75 um | 1.00 / 0.13 um |
| kat_ladder | 62,346 | 9,765 | R3 tap over R1a at code 8, 0.5900 to 0.5914 | 0.59066 | 0.59080 | 0.59078 | 0.78 um | 0.31 um / no neighbour |

The planted layout fault (one Q2 unit left off the E2 wire, tests/faults/kat_core_q2_open.patch) is caught by LVS, and the planted faults of signoff/katslope.toml by their rows, in the same run: the decoder swap (logic_bench), the bit-0 shifter that does not wake (vddd_late_switches) and the buffer's output device drawn at a quarter of its width (buffer_output_resistance, whose figure it moves from 3.6 Ohm to 24 kOhm at tt, because the current limit then falls below the load).

The typical sweep of every code (doc/vout_vs_temperature.png, drawn by scripts/plot_sweep.tcl from the sweep at tt of the CI run of 988a59a, kat_core, kat_amp and kat_ladder extracted):

![VOUT against temperature, codes 0 to 15, typical, core, amplifier and ladder extracted](doc/vout_vs_temperature.png)

The sweep, stability, psrr and noise benches run in two passes (benches/twopass.tcl). Each runs its own power-up transient of the whole circuit at the corner through the codes, in its own run folder, and the settled node voltages become the nodesets from which each code's operating point is solved, with ngspice's transient fallback switched off. No bench reads a file that another bench wrote. Each code is swept in 5 C steps from the corner temperature up to 125 C and down to -40 C, in one leg at a corner that sits at an end of the range. doc/design_failures.md says why. The crossings of the locked corners are in doc/crossings.md (run on commit 710e721 with the three drawn blocks extracted; the slow corner at 3.6 V loses code 14 of its sweep).

For the whole circuit, make writes two copies of signoff's extraction: kat_core with selft=0 on its npn13G2 units, as in its schematic (scripts/no_selfheat.tcl), and stand-ins for the dummy npn13G2 units that have every terminal on VSS (scripts/dummy_bipolars.tcl), and kat_ladder with its coupling capacitors moved to ground (scripts/ground_coupling.tcl). doc/port_notes.md says why. The nodesets of the two-pass benches cover the inner nets of the decoder's standard cells as well, and with both changes every AC operating point at tt converges by direct Newton (doc/design_failures.md, "Operating points that only gmin stepping reached").

Budget notes. The amplifier draws about 39 uA against its 15 uA share, and the buffer, with its fixed sink of 1.5 IB, about 14 uA more than the 27 uA it drew before (the whole circuit went from 115.3 to 129.5 uA against the 160 uA limit). The three drawn blocks take 96,048 um2, over the 0.04 mm2 target for the core, amplifier and ladder, mostly in the rsil ladder (62,346 um2).

CI time. The run above took 35 min 39 s of wall time and 269 min of CPU (user plus sys of `.ci/run`, with signoff's runs sharing the 8 cores), against the 30 minute aim, the 60 minute limit of this work and a CPU target of 180 min; the katslope configuration took 2,024 s for its rows and 50 s for its three faults. The clean-clone run of commit 988a59a took 42 min 54 s and 320 min with the same rows but code_change. Most of the saving comes from operating points that now converge by direct Newton: in the run above, no psrr point and no sweep at tt needed gmin stepping, and the stability bench needed it only for the 8 load-grid points of codes 0 and 15 at tt and at slow. At fast every stability and psrr point still goes through gmin stepping, and at slow every sweep's second point does (doc/design_failures.md, "Operating points that only gmin stepping reached" and "Second point of a temperature sweep at slow, 3.6 V"). The code_change bench, new in this run, took 4.3 to 4.4 min of CPU a corner for its three temperatures when run alone with two cores on commit f2ffd36. The 31 op runs and 60 startup_state runs, each a transient of the whole circuit with the extracted ladder, now hold most of the CPU.

## Using the repository

The leaf cells are xschem schematics in xschem/ (kat_ladder.sch is typed out by scripts/ladder.tcl from xschem/kat_ladder.taps, and the taps by scripts/design_taps.tcl), the levels above are SPICE in spice/, the decoder is rtl/kat_decode.sv, and the benches are plain ngspice decks in benches/ with their post scripts in benches/post/. benches/twopass.tcl runs the decks that need an operating point of the whole circuit, from nodesets of benches/powerup.sp.

| command | what it does |
|---|---|
| `make` | netlists every cell, synthesises the decoder, runs the typical sweep and draws doc/vout_vs_temperature.png |
| `make schematic-equivalence` | netlists each schematic in xschem/ but kat_ladder, and its grid drawing of commit aafddac, and fails unless netgen matches every pair uniquely and the device lines, their order and the port lists are equal (scripts/schematic_equivalence.tcl) |
| `make layout` | runs the Magic Tcl script of each drawn block (layout/kat_core.tcl, layout/kat_amp.tcl, layout/kat_ladder.tcl) and writes build/layout/CELL.gds |
| `make test` | the CI entry: netlists, decoder and layouts from source, the project's own tests (`tclsh tests/run.tcl`), the whole-circuit copies of the extracted kat_core and kat_ladder, then `signoff run` on every configuration in signoff/ with layout/rules.py on every layout beside it (either failing fails the test, and a negative margin fails the rules) |
| `make taps` | redesigns the ladder taps from two whole-circuit sweeps at typical |
| `make resistors`, `make choice` | the resistor benches of doc/port_notes.md |
| `make crossings` | runs each block's shortest bench at the crossings of signoff/crossings/corners.toml (slow and cold at 3.6 V, fast and hot at 3.0 V, hbt against res), outside CI; doc/crossings.md holds what they gave |
| `make psrr-paths` | breaks the rejection of VDDA at 1 kHz into its paths at codes 0 and 15 (signoff/design/katslope.toml, outside CI; CORNER=slow for the slow corner); doc/psrr_paths.md holds what it gave |
| `make model-sweep` | the model's long record outside CI: block runs at typical, then every code of the model on a 1 C grid, each code's slope and line deviation, and doc/model_sweep.png |
| `make plots RUN=... RUN_NAME=...`, `make datasheet-rows RUN=... RUN_NAME=...` | draw the datasheet's plots (among them the supply rejection from 10 Hz to 10 MHz, `make psrr-plot`) and write its rows table from the spec folder of a sign-off run (for example build/signoff/katslope/spec of a CI run), naming the run |
| `make layout-pictures`, `make symbol-picture` | the pictures of each drawn layout and of the top-level symbol (the symbol's needs ImageMagick) |
| `make rules` | measures latch-up rule LU.b and the wide-line spacing rules on every build/layout/*.gds with layout/rules.py, in the top cell named after the file |

`make test` is the test command. A whole run took 35 min 39 s on 8 cores in the run above, and .ci/run installs what the build needs from Debian (tcl, tcllib, gnuplot-nox), checks for the tools of the machine image (ngspice, OpenVAF, xschem, Magic, netgen, Yosys, Icarus, OpenROAD, KLayout, signoff) and calls it. The rule script's tests need the klayout module of /opt/eda/bin/python3, which the machine image provides.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). It runs the benches at the typical, slow and fast corners of signoff/corners.toml, with 30 fixed-seed mismatch samples where a row asks for them, and holds each figure to the specification's limits in signoff/katslope.limits.toml, which is a copy of the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, cell and fault that is not met or not built yet, with its figure or reason.
