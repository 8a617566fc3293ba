# katslope

katslope is a temperature-slope voltage reference on IHP SG13G2 for the column readout of a machine-vision image sensor. Its output is 1.00 V at 27 C for every code and rises at 0.5 + 0.1 x CODE mV/C from -40 to 125 C, so that the ADC reference and the column-amplifier bias track the pixel source follower and the PGA over temperature. Its main figure is how straight that rise is.

It ports the switched-resistor PTAT reference generator of Y.-C. Tai, "On-chip Temperature Compensation with a Reference Voltage Method for CMOS Image Sensors" (MSc thesis, Delft University of Technology, 2022), Section 3-2. A current-mode bandgap core sums VBE/R1 and dVBE/R2, a cascoded mirror copies the sum into R3, and the code moves the R1 and R3 taps together:

    VOUT = (R3/R1) VBE + (R3/R2) dVBE,   dVBE = nf kT/q ln 8

Every resistor is a whole number of one rppd unit, so only ratios of identical units appear. doc/port_notes.md lists every change from the thesis and its reason.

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

RESULTS_TABLE

## Using the repository

The leaf cells are xschem schematics in xschem/ (kat_ladder.sch is typed out by scripts/ladder.tcl from xschem/kat_ladder.taps, and the taps by scripts/design_taps.tcl), the levels above are SPICE in spice/, the decoder is rtl/kat_decode.sv, and the benches are plain ngspice decks in benches/ with their post scripts in benches/post/.

| command | what it does |
|---|---|
| `make` | netlists every cell, synthesises the decoder, runs the typical sweep and draws doc/vout_vs_temperature.png |
| `make test` | the CI entry: netlists and decoder from source, the project's own tests (`tclsh tests/run.tcl`), then `signoff run` on every configuration in signoff/ |
| `make taps` | redesigns the ladder taps from two whole-circuit sweeps at typical |
| `make resistors`, `make choice` | the resistor benches of doc/port_notes.md |

`make test` is the test command, and .ci/run installs what the build needs from Debian (tcl, tcllib, gnuplot-nox) and calls it.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). It runs the benches at the typical, slow and fast corners of signoff/corners.toml, with 30 fixed-seed mismatch samples where a row asks for them, and holds each figure to the specification's limits in signoff/katslope.limits.toml, which is a copy of the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, cell and fault that is not met or not built yet, with its figure or reason.
