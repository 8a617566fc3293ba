# Port notes

katslope carries the switched-resistor PTAT reference generator of Y.-C. Tai, "On-chip Temperature Compensation with a Reference Voltage Method for CMOS Image Sensors" (MSc thesis, Delft University of Technology, 2022), Sections 3-2 and 3-3, from a 0.18 um process to IHP SG13G2. The principle is kept: a current-mode bandgap core sums VBE/R1 and dVBE/R2, a mirror copies the sum into R3, and the code moves R1 and R3 together. Every change and its reason is listed below.

## Changes

| thesis | katslope | reason |
|---|---|---|
| vertical PNP-style bipolars, ratio 1:24 in a 5 x 5 square | npn13G2, 9 units against 72 units (ratio 1:8), every unit a separate instance | The kit draws npn13G2 mismatch as one 10 % area sigma for each instance, whatever its Nx, so only many instances average it. A 9 x 9 array keeps a common-centroid layout possible. |
| bipolars with free collectors | every npn13G2 diode-connected (base on collector) | npn13G2 has a low breakdown voltage, so its collector never sees the supply. |
| npn13G2 self-heating as in the kit's card | selft=0 on every npn13G2 instance | Each unit dissipates under 1 uW (under 10 mK of self-heating), and the card's thermal node stopped the DC solve of the whole circuit. |
| 3.3 V devices of the 0.18 um process | sg13_hv MOS on a 3.0 to 3.6 V supply | The output reaches 1.3 V and IR3 about 1.8 V, which the 1.2 V core devices cannot hold. |
| 16 slopes from 0.145 to 2.4 mV/C in 0.14 mV/C steps, meeting at 1 V near 1 C | 16 slopes of 0.5 + 0.1 x code mV/C, meeting at 1.00 V at 27 C | The specification of katslope. |
| p+ polysilicon resistors, R1, R2 and R3 of free values | one unit resistor (rsil, 0.5 um by 42.035 um) for R1a, R1b, R2 and R3, R2 twenty units | rsil gives the straightest output of the kit's three poly resistors (see below). Ratios of identical units cancel the kit's non-zero mismatch mean and the resistor's own temperature coefficient. Twenty units in R2 let beta move in steps of 0.05, which keeps the tap rounding under 0.003 mV/C. |
| simple PMOS mirror M1, M3, M5 | cascoded mirror with its own uncascoded bias copy, in 10/8 hv PMOS units (four a branch for M1, M3, M5 and the bias outputs M7 and M9, one for the bias copy M11) | Mirror output resistance enters the slope error, and a cascoded bias copy can rest at zero current. M1 against M3 sets the Q1:Q2 current ratio, which moves dVBE by about 26 mV for each unit of relative error, so each branch has four times the area of a 20/4 device (half its sigma(VT)), and the units let M1 and M3 be interdigitated. |
| R1 and R3 values switched in pairs by 15 um switches | R1a and R1b strings with taps shorted to VSS by 10/0.45 switches; R3 string with a Kelvin tap to VTAP through 2/0.45 switches | The R3 switch carries no DC current, so its resistance and its drift leave the output. |
| no start-up circuit described | kat_startup senses a unit npn13G2 on VA and kicks VG until Q1 runs | The current-mode core also rests with current in R1a and R1b and none in the bipolars. |
| no output buffer | two-stage buffer with a PMOS input pair and a 12 pF MIM filter at its input, a fixed sink of 1.5 IB and an output current limit near 24 IB, stable from an open load to 25 kOhm with 0 to 20 pF | The column readout loads the reference, and the filter sets the white-noise bandwidth. A sensor may switch its column load off, and a short on the output line must not pull milliamperes from the VDDA that the column amplifiers share. |
| switch control at the supply | one-hot decoder in sg13g2 cells at 1.2 V and 16 level shifters to VDDA, bit 0 waking high | The code pins come from the sensor's 1.2 V register bank, and the ladder must sit at code 0 while VDDD is absent. |
| collector current 22 uA, 416 uW | about 9 uA a branch at code 7, about 130 uA in all with the load at typical | The supply-current limit of the specification (160 uA). |

## Resistor type

R1, R2 and R3 are built from one unit, so the resistor's own coefficient cancels in the ratios but still decides how PTAT the core current dVBE/R2 is, and so the curvature left in VOUT. We compared the kit's three poly resistors in two steps, both on the schematic at typical.

First, the resistors bench (`make resistors`) runs one 584 Ohm unit of each type at 5 uA. The kit's r3_cmc models keep their coefficients in ngspice and give both thermal and flicker noise. Above the flicker corner the density equals 4kTR within 0.02 %.

| type | TC1 at 27 C (ppm/K) | TC2 (ppm/K2) | flicker corner at 5 uA (Hz) |
|---|---|---|---|
| rsil | 3100 | 0.30 | 6 |
| rppd | 36 | 0.35 | 64 |
| rhigh | -2300 | 2.10 | 467 |

The 1 um by 2 um rppd unit reads 36 ppm/K because its end resistance (-950 ppm/K) pulls down the body's 170 ppm/K.

Second, `make choice` puts each type in as R2 and every ladder unit, each unit sized to 584 Ohm, fits the taps to that type's own core sweep (one pass, no correction), sweeps codes 7 and 8 from 125 to -40 C and integrates the noise at code 15 from 1 Hz to 1 MHz. The area is the drawn body of R2 and the ladder, without heads or spacing.

| type | unit W/L (um) | line deviation code 7 (mV) | line deviation code 8 (mV) | noise code 15 (uVrms) | units | resistor area (um2) |
|---|---|---|---|---|---|---|
| rsil | 0.5/42.035 | 0.405 | 0.511 | 220.3 | 1616 | 33,964 |
| rppd | 1/2 | 0.685 | 0.776 | 220.5 | 1568 | 3,136 |
| rhigh | 3/1.14 | 1.324 | 1.398 | 220.0 | 1532 | 5,239 |

That run used the default reltol, which leaves point-to-point steps of up to 0.4 mV. A rerun of code 7 with reltol 1e-5 gave 0.344 mV for rsil and 0.639 mV for rppd, so the ranking stands. With the committed taps, rhigh at code 7 found no DC operating point at 125 C, so its taps were fitted from its code-8 core sweep instead.

The noise column comes from a later run, after the noise deck was changed to take its operating point from a power-up transient. The first run had printed 270.3 uVrms for rsil and 256.0 uVrms for rhigh from ngspice's transient fallback (Design failures, "Resistor-choice noise from the transient fallback"). The later run repeated the deviations to within 0.001 mV, except that its rsil sweeps of code 7, on the committed taps and on rsil's own, found no DC operating point at 125 C.

The noise does not depend on the resistor type. In that run every type gave the same shares of the noise power at code 15, to within 0.4 points:

| source | share at tt (%) |
|---|---|
| error amplifier input pair | 32 |
| error amplifier load (M3, M4) | 19 |
| rest of the error amplifier | 1 |
| core mirror, cascodes and their bias | 31 |
| R2 and the ladder | 8 |
| bipolars | 4 |
| buffer | 5 |

In one-off runs of the same netlists, the density falls as flicker noise from about 57 uV/rtHz at 1 Hz to a corner near 4 kHz, stays near 550 nV/rtHz up to the R3 x CF pole (about 85 kHz at tt) and then rolls off. It has no peak. One-off loop-gain runs at tt gave the core loop 111 deg of phase margin with rsil strings and 113 deg with rppd, so the larger capacitance of the rsil strings hardly moves it. At the slow corner, one-off runs outside CI (nodesets from a power-up transient, both types on their own taps) gave 186.8 uVrms for rsil and 189.5 uVrms for rppd, against the 250 uVrms limit.

rsil is the straightest, by about 0.3 mV, and every type meets the 4 mV limit and the 1.5 mV stretch row. Its noise equals rppd's, so we use rsil for R2 and every ladder unit, and `make taps` refitted the taps to it (1,588 ladder units and 20 in R2). The cost is area, because the rsil body takes most of the 0.04 mm2 target for the core, amplifier and ladder, and that target is no limit of the specification. Note also that rsil's R3 rises by 65 % from -40 to 125 C, so R3 x CF at code 15 is longest at 125 C (3.1 us at slow, against 2.2 us with rppd), which is where a larger CF would cost start-up time.

## Layout

kat_core, kat_amp and kat_ladder are drawn by one Magic Tcl script each (layout/kat_core.tcl, layout/kat_amp.tcl, layout/kat_ladder.tcl, `make layout`). The start-up circuit, buffer, level shifters and decoder stay schematic, and there is no top-level layout. Each block is judged on its extracted netlist (capacitance only) in its own configuration, and every whole-circuit bench simulates the three blocks extracted, so their schematics carry no estimated wire loads.

| block | size (um) | area (um2) | matching |
|---|---|---|---|
| kat_core | 155.7 x 113.0 | 17,594 | 11 x 11 array of the kit's npn13G2 cells, the outer ring dummies, Q1 at rows and columns 2, 5 and 8. Mirror units in two rows of one n-well in a common-centroid order (D 1 3 5 7 9 11 9 7 5 3 1 D over D 9 7 5 3 1 1 3 5 7 9 D). R2 in one row of 20 units with a dummy at each end, on the edge that faces the ladder. |
| kat_amp | 149.7 x 107.6 | 16,108 | Input pair M1A M2A M2B M1B in one row and one n-well with end dummies. Tail, reference and second-stage PMOS in one row above it with end dummies. M3 and M4 side by side in one orientation. |
| kat_ladder | 297.6 x 209.4 | 62,346 | Four rows of 399 rsil columns at 0.72 um pitch, R1a and R1b alternating column by column, R3 in a block of columns beside them, a dummy column at each side edge. Each switch stands left of the array at the height of its code. |

The areas are signoff's figures from the clean-clone CI run of commit 6c2e02f. Every dummy has all its terminals on one supply, and LVS drops it as shorted.

- The ladder has no dummy rows above and below the array, so its top and bottom rows see other neighbours than the inner rows. R3 lies beside R1a and R1b rather than among them, so a gradient across the array enters the R3 to R1 ratio.
- R2 sits in kat_core, not among the ladder's units, because the blocks are drawn apart. The same rsil unit in the same orientation keeps the ratio of identical units.
- For the whole circuit, make writes the ladder's extracted netlist with every coupling capacitor moved to VSS at both ends (scripts/ground_coupling.tcl, build/extracted/kat_ladder_grounded.spice), because .noise needs ngspice's default solver and that solver stalls on the ladder's 18,500 coupling capacitors. The ladder's own configuration judges Magic's netlist as extracted.
- For the whole circuit, make writes kat_core's extracted netlist with selft=0 on each npn13G2 (scripts/no_selfheat.tcl), as its schematic has: Magic writes only the devices' geometry, and the card's thermal node makes the first Newton step read NaN (Design failures, "Operating points lost with every drawn block extracted"). The same copy puts a stand-in in place of each of the 40 dummy npn13G2 units, whose terminals all sit on VSS (scripts/dummy_bipolars.tcl). The stand-in carries no device but draws the unit's area mismatch, so every other device keeps its mismatch draw. The dummy units carry no current and no signal, and their inner nodes, held by gmin alone, kept every operating point of the whole circuit from converging by direct Newton (Design failures, "Operating points that only gmin stepping reached"). kat_core's own configuration judges Magic's netlist as extracted, with the card's self-heating and the dummies.
