# katslope datasheet

katslope is a voltage reference on IHP SG13G2 whose output rises linearly with temperature. VOUT is 1.00 V at 27 C for every code, and its slope is 0.5 + 0.1 x CODE mV/C (CODE 0 to 15) from -40 to 125 C. It is made for the column readout of a machine-vision image sensor, where the ADC reference and the column-amplifier bias take it, so that their range tracks the source follower's gain loss and the PGA's bandwidth loss over temperature. Its main figure is how straight that rise is.

A current-mode bandgap core sums VBE/R1 and dVBE/R2 into one current, a mirror copies it into R3, and the code moves R1 and R3 together, so that

    VOUT = (R3/R1) VBE + (R3/R2) dVBE

holds 1.00 V at 27 C while its slope changes. Every term is a ratio of one rsil unit resistor. A two-stage buffer with a 12 pF input filter drives the output. The code pins come from a 1.2 V register bank through a one-hot decoder and sixteen level shifters. Port notes (doc/port_notes.md) give every change from the switched-resistor reference that katslope ports, with its reason.

## Function

| mode | condition | VOUT |
|---|---|---|
| running | VDDA and VDDD up, RST_N high | 1.00 V at 27 C, slope 0.5 + 0.1 x CODE mV/C |
| reset | RST_N low | code 0 (0.5 mV/C), whatever CODE |
| logic supply absent | VDDD at 0 with VDDA up | code 0: the bit-0 level shifter wakes high and the others low |
| start-up | VDDA ramps from 0 | within 1 % of final at most 20 us after a 10 us ramp; the start-up circuit acts again after a brown-out |

CODE and RST_N are static levels with no clock. A code change is not a clean step, although every code gives 1.00 V at 27 C. The core current changes with R1 from code to code, and while the core loop moves VG through the amplifier's Miller capacitors, VOUT overshoots the interval between its start and final values. The table gives the code_change bench of the clean-clone CI run of 710e721 (transistors, kat_core, kat_amp and kat_ladder extracted, 10 pF and 50 kOhm load, code pins stepped with 2 ns edges). Settling is from the pin edge until VOUT stays within 0.1 % of its final value, and the excursion is the largest distance beyond the start and final values (negative below them).

| step | corner | -40 C | 27 C | 125 C |
|---|---|---|---|---|
| 0 to 15 | tt | 9.96 us, 79.4 mV | 11.39 us, 100.4 mV | 10.06 us, 9.2 mV |
| 0 to 15 | slow | 12.30 us, 74.2 mV | 14.04 us, 95.2 mV | 11.82 us, 7.0 mV |
| 0 to 15 | fast | 7.87 us, 86.9 mV | 9.03 us, 106.7 mV | 8.44 us, 13.2 mV |
| 15 to 0 | tt | 6.71 us, -67.9 mV | 7.80 us, -88.2 mV | 7.81 us, -9.5 mV |
| 15 to 0 | slow | 8.25 us, -63.7 mV | 9.59 us, -84.1 mV | 9.33 us, -7.7 mV |
| 15 to 0 | fast | 5.32 us, -73.6 mV | 6.21 us, -93.1 mV | 6.44 us, -12.6 mV |
| 7 to 8 | tt | 4.87 us, 4.2 mV | 5.31 us, 5.5 mV | 1.21 us, 1.1 mV |
| 7 to 8 | slow | 5.97 us, 3.8 mV | 6.49 us, 5.2 mV | 1.53 us, 1.0 mV |
| 7 to 8 | fast | 3.88 us, 4.6 mV | 4.26 us, 5.9 mV | 3.05 us, 1.3 mV |

The worst case is 0 to 15 at slow and 27 C, 14.0 us against the 20 us row. At 125 C most of the excursion falls inside the step itself, which is largest there, so 27 C sets both figures. A system that needs VOUT within 0.1 % should wait 15 us after a code change.

## Pins

![katslope symbol](katslope_symbol.png)

The symbol xschem/katslope.sym netlists to the subcircuit katslope of spice/katslope.spice, with its pins in this order.

| pin | direction | domain | function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply, level shifters' output side |
| VDDD | supply | 1.08 to 1.32 V | decoder and level shifters' input side |
| VSS | ground | | common ground of both supplies |
| CODE[3:0] | input | VDDD | slope code, static |
| RST_N | input | VDDD | low selects code 0 |
| VOUT | output | VDDA | reference output |

## Operating conditions

| quantity | range |
|---|---|
| VDDA | 3.0 to 3.6 V |
| VDDD | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| load at VOUT, resistive | open to 25 kOhm to VSS |
| load at VOUT, capacitive | 0 to 20 pF |
| specified load | 10 pF and 50 kOhm |
| output current limit | about 24 times the buffer's bias: 489 to 542 uA into a 1 Ohm short at code 0 over the corners |

The buffer loop keeps more than 50 deg of phase margin over the whole load range, at codes 0 and 15 (row phase_margin_buffer_loads below). Into a 1 Ohm short to VSS or VDDA the buffer's supply current rises by under 1 mA, and VOUT recovers within 20 us once the short is removed (rows short_supply, short_current and short_recovery). The output resistance at DC is under 10 Ohm from -40 to 125 C (row buffer_output_resistance), so a change from an open load to 25 kOhm moves VOUT by under 0.5 mV.

## Characteristics

Every row of the sign-off configuration, with its limit and its figure at each corner. The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C) and fast (ff, 3.6 V, 125 C), with the kit's resistor, capacitor and bipolar corners alongside. Sweeps and start-up runs reach -40 and 125 C at every corner. In every whole-circuit run kat_core, kat_amp and kat_ladder come from their extracted layouts (capacitance only), and the start-up circuit, buffer, level shifters and decoder from their schematics with estimated wire loads.

<!-- rows table: written by scripts/datasheet_rows.tcl, do not edit -->

Figures from the clean-clone CI run of commit 710e721. A blank cell is a corner where the row is not run, and a row with mismatch samples gives the mean less and plus three sigma.

| row | limit | unit | tt | slow | fast | source |
|---|---|---|---|---|---|---|
| monotonic | min 15 |  | 15 |  |  | transistors, blocks extracted |
| slope_error | max 0.05 | mV/C | 0.00271 | 0.0128 | 0.00813 | transistors, blocks extracted |
| line_deviation | max 4.0 | mV | 0.447 | 0.478 | 0.472 | transistors, blocks extracted |
| line_deviation_stretch (stretch) | max 1.5 | mV | 0.447 | 0.478 | 0.472 | transistors, blocks extracted |
| step_low | min 0.5 |  | 0.969 | 0.969 | 0.968 | transistors, blocks extracted |
| step_high | max 1.5 |  | 1.03 | 1.03 | 1.02 | transistors, blocks extracted |
| vout27_low | min 0.9 | V | 0.953 to 1.03 |  |  | transistors, blocks extracted |
| vout27_high | max 1.1 | V | 0.961 to 1.04 |  |  | transistors, blocks extracted |
| phase_margin_core | min 50 | deg | 98.1 | 100.5 | 93.6 | transistors, blocks extracted |
| phase_margin_buffer | min 50 | deg | 104.1 | 111.8 | 97.1 | transistors, blocks extracted |
| startup | max 20 | us | 6.36 to 10.7 | 7.41 to 12.2 | 4.98 to 8.4 | transistors, blocks extracted |
| noise | max 250 | uVrms |  | 166.0 |  | transistors, blocks extracted |
| supply_current | max 160 | uA | 129.5 |  |  | transistors, blocks extracted |
| psrr_stretch (stretch) | min 45 | dB | 35.4 | 35.6 | 35 | transistors, blocks extracted |
| model_agreement | max 2.0 | mV | 0.189 | 0.208 | 0.198 | model against transistors |
| logic_bench | max 0 |  | 0 |  |  | RTL, gates and model |
| logic_reset | max 0 |  | 0 |  |  | RTL, gates and model |
| flow_clean | max 0 |  | 0 |  |  | routed decoder |
| flow_slack | min 0 | ns | 0.162 |  |  | routed decoder |
| vout27_code0 | min 0.9, max 1.1 | V | 0.967 to 1.03 |  |  | transistors, blocks extracted |
| vout27_code1 | min 0.9, max 1.1 | V | 0.965 to 1.03 |  |  | transistors, blocks extracted |
| vout27_code2 | min 0.9, max 1.1 | V | 0.962 to 1.03 |  |  | transistors, blocks extracted |
| vout27_code3 | min 0.9, max 1.1 | V | 0.96 to 1.03 |  |  | transistors, blocks extracted |
| vout27_code4 | min 0.9, max 1.1 | V | 0.963 to 1.04 |  |  | transistors, blocks extracted |
| vout27_code5 | min 0.9, max 1.1 | V | 0.96 to 1.04 |  |  | transistors, blocks extracted |
| vout27_code6 | min 0.9, max 1.1 | V | 0.957 to 1.03 |  |  | transistors, blocks extracted |
| vout27_code7 | min 0.9, max 1.1 | V | 0.961 to 1.04 |  |  | transistors, blocks extracted |
| vout27_code8 | min 0.9, max 1.1 | V | 0.959 to 1.04 |  |  | transistors, blocks extracted |
| vout27_code9 | min 0.9, max 1.1 | V | 0.956 to 1.04 |  |  | transistors, blocks extracted |
| vout27_code10 | min 0.9, max 1.1 | V | 0.954 to 1.04 |  |  | transistors, blocks extracted |
| vout27_code11 | min 0.9, max 1.1 | V | 0.957 to 1.04 |  |  | transistors, blocks extracted |
| vout27_code12 | min 0.9, max 1.1 | V | 0.955 to 1.04 |  |  | transistors, blocks extracted |
| vout27_code13 | min 0.9, max 1.1 | V | 0.952 to 1.04 |  |  | transistors, blocks extracted |
| vout27_code14 | min 0.9, max 1.1 | V | 0.949 to 1.04 |  |  | transistors, blocks extracted |
| vout27_code15 | min 0.9, max 1.1 | V | 0.953 to 1.05 |  |  | transistors, blocks extracted |
| shifter_wake | min 1 |  | 1 | 1 | 1 | transistors, schematic |
| shifter_delay | max 10 | ns | 2.66 | 2.85 | 2.73 | transistors, schematic |
| rsil_thermal | min 0.95, max 1.05 |  | 1 |  |  | kit resistor models |
| rsil_flicker | min 2 | Hz | 6.2 |  |  | kit resistor models |
| rppd_thermal | min 0.95, max 1.05 |  | 1 |  |  | kit resistor models |
| rppd_flicker | min 2 | Hz | 63.7 |  |  | kit resistor models |
| rhigh_thermal | min 0.95, max 1.05 |  | 1 |  |  | kit resistor models |
| rhigh_flicker | min 2 | Hz | 467.0 |  |  | kit resistor models |
| rsil_tc | min 1000 | ppm/K | 3100.0 |  |  | kit resistor models |
| rppd_tc | min 10 | ppm/K | 35.7 |  |  | kit resistor models |
| rhigh_tc | max -1000 | ppm/K | -2300.0 |  |  | kit resistor models |
| line_deviation_all | max 4.0 | mV | 1.32 | 1.31 | 1.47 | transistors, blocks extracted |
| sweep_kink | max 0.5 | mV | 0.0959 | 0.0928 | 0.179 | transistors, blocks extracted |
| phase_margin_buffer_loads | min 50 | deg | 83.6 | 92.4 | 74.8 | transistors, blocks extracted |
| buffer_output_resistance | max 10 | Ohm | 3.59 | 2.82 | 5.46 | transistors, kat_buffer alone |
| core_mismatch | max 1.0 | mV | 0.704 |  |  | transistors, blocks extracted |
| startup_state | max 20 | us | 7.69 to 7.96 | 7.2 to 7.61 |  | transistors, blocks extracted |
| brownout | max 20 | us | 6.15 | 1.76 |  | transistors, blocks extracted |
| vddd_late_switches | min 1, max 1 |  | 1 |  |  | transistors, blocks extracted |
| vddd_late_vout | max 1 | % | 0 |  |  | transistors, blocks extracted |
| buffer_range | max 0.1 | % |  | 0.00152 | 0.0032 | transistors, blocks extracted |
| short_supply | max 1000 | uA | 495.5 | 518.3 | 460.8 | transistors, blocks extracted |
| short_current | max 1000 | uA | 520.8 | 542.4 | 488.9 | transistors, blocks extracted |
| short_recovery | max 20 | us | 4.49 | 3.54 | 5.55 | transistors, blocks extracted |
| code_change | max 20 | us | 9.96 to 11.4 | 11.8 to 14 | 7.87 to 9.03 | transistors, blocks extracted |

<!-- end of rows table -->

The rows table takes what signoff recorded. psrr_stretch is the smallest over the 16 codes, always code 15 (35.36, 35.57 and 34.99 dB), against the 45 dB stretch row. The supply current is the worst code (code 0) with the 50 kOhm load on.

## Plots

| plot | source |
|---|---|
| ![VOUT against temperature](vout_vs_temperature.png) | VOUT of every code, typical, sweep at tt of the clean-clone CI run of commit 988a59a |
| ![slope against code](slope_vs_code.png) | slope of every code and its error, each corner, clean-clone CI run of commit 710e721 |
| ![line deviation against code](line_deviation_vs_code.png) | line deviation of every code, each corner, clean-clone CI run of commit 710e721 |
| ![phase margin against code](phase_margin_vs_code.png) | core and buffer loop phase margin, each corner, clean-clone CI run of commit 710e721 |
| ![output noise density](noise_density.png) | output noise density at code 15, slow corner, clean-clone CI run of commit 710e721 |
| ![start-up](startup.png) | VOUT after a 10 us supply ramp at -40 C, codes 0 and 15, clean-clone CI run of commit 710e721 |
| ![supply rejection](psrr_vs_frequency.png) | rejection of VDDA at VOUT from 10 Hz to 10 MHz, codes 0 and 15, each corner, clean-clone CI run of commit 710e721 |
| ![model line deviation](model_sweep.png) | the model's distance from each code's best-fit line on a 1 C grid, typical, model, `make model-sweep` on commit 988a59a |

## Chip model

model/kat_ref.va is a Verilog-A model of the analog part below the level shifters, for chip-level runs in place of the transistors. OpenVAF compiles it (`make build/model/kat_ref.osdi`), and spice/katslope_model.spice puts the decoder's gates and the level shifters in front of it, so the subcircuit katslope_model has the pins of katslope. It is continuous-time and static, with no poles, so ngspice evaluates it alike in DC, AC and transient runs, and it stands for the settled output only. It gives VOUT = alpha VBE(T) + beta dVBE(T) behind the buffer's offset and output resistance, where the high switch line selects alpha and beta of its code. Its card (kat_ref_model) is written by the model bench from block runs at each corner: the ladder's ratios from kat_ladder alone, R2 from kat_core alone, VBE(T) and dVBE(T) from the core loop without the buffer, and the buffer's offset, gain and output resistance from kat_buffer alone. It does not model noise, supply rejection, start-up or the loops' dynamics.

Its agreement with the transistors over -40 to 125 C at codes 7 and 8 (row model_agreement, 2 mV) is 0.189 mV at tt, 0.208 mV at slow and 0.198 mV at fast in the clean-clone CI run of commit 988a59a. The parameters of that run at tt:

| parameter | tt | what it is |
|---|---|---|
| vg0 | 0.979 V | VBE extrapolated to 0 K, fitted to VB of the core loop |
| vbe0 | 0.6484 V | VB at 27 C, code 8 |
| eta | 4.13 | curvature of VBE |
| dvbe0 | 55.16 mV | VB - VE2 at 27 C |
| alpha7, beta7 | 0.6189, 10.90 | R3/R1b and R3/R2 of code 7 at 27 C |
| alpha8, beta8 | 0.5907, 11.20 | the same of code 8 |
| offset0 | 0.041 mV | buffer offset without load at 27 C and 1.0 V |
| gain_error | -57 ppm | buffer gain less 1 |
| rout | 3.59 Ohm at 125 C, the largest | buffer output resistance between 20 and 40 uA of load |

The fit of VBE leaves 68 uV and that of dVBE 19 uV (about 0.2 mV at VOUT through beta), which sets most of the model's error. VB of codes 7 and 8 differ by 3.1 uV, so one VBE(T) stands for every code. The model's own record on a 1 C grid (`make model-sweep` on commit 988a59a, model, tt) gives a slope error of at most 0.0025 mV/C, a line deviation of 0.166 and 0.280 mV at codes 7 and 8 and 1.07 mV at most over the 16 codes (code 15), against 0.447 mV at codes 7 and 8 and 1.32 mV over the codes in the transistor sweep at tt of the clean-clone CI run of commit 988a59a. The model's curvature comes from its fitted VBE and dVBE, which smooth the transistors' own, so it reads a little straighter than they do.

## Area

| block | size (um) | area (um2) |
|---|---|---|
| kat_core | 155.7 x 113.0 | 17,594 |
| kat_amp | 149.7 x 107.6 | 16,108 |
| kat_ladder | 297.6 x 209.4 | 62,346 |
| drawn blocks together | | 96,048 |
| kat_decode, routed by the kit's OpenROAD flow | 100 x 100 die | 10,000 (396 of cells) |

![kat_core layout](layout_kat_core.png)
![kat_amp layout](layout_kat_amp.png)
![kat_ladder layout](layout_kat_ladder.png)

The sizes are those of the drawn GDS (`make layout-pictures` on commit aafddac; the layout scripts have not changed since), and the areas are signoff's from the clean-clone CI run of commit 6c2e02f. The start-up circuit, the buffer (with its 12 pF input filter, about 8,000 um2 of MIM) and the level shifters are not drawn, and katslope has no top-level layout, so the area of the whole is not known; the drawn blocks and the decoder's die take 106,048 um2.

## Supply current

The whole circuit draws 129.5 uA from VDDA and VDDD together at tt, 27 C, at the worst code (code 0) with the 50 kOhm load (row supply_current, limit 160 uA). The model bench's block runs split it, at the corner's own temperature and code 8:

| block | tt, 27 C | slow, -40 C | fast, 125 C |
|---|---|---|---|
| core loop: kat_core, kat_amp, kat_startup and kat_ladder, with the buffer's bias IBB | 63.0 uA | 63.4 uA | 63.9 uA |
| kat_buffer, its own supply with 20 uA into the 50 kOhm load at 1.0 V | 42.5 uA | 42.4 uA | 43.1 uA |

A level shifter draws at most 1.3 nA of static current (lvlshift bench, idd_static_na, at fast), and the decoder's cells only their leakage. The difference to the 129.5 uA lies mostly in the core's larger current at code 0, where R1 is smallest, which no block run splits.

## What is not verified

- The start-up circuit, the buffer, the level shifters and the decoder are not drawn, and there is no top-level layout, so no figure includes their parasitics or the wiring between blocks.
- Supply rejection at 1 kHz (stretch row) is below its 45 dB aim, 35.0 to 35.6 dB over the corners. A breakdown by path (doc/psrr_paths.md) shows that the core mirror's path sets it. An amplifier whose output follows VDDA reached 52.1 dB in small signal on a copy of the netlist, but did not start the core with the present start-up circuit, so the drawn amplifier was not changed.
- A sweep at the slow corner with VDDA at 3.6 V loses code 14 at its second point (no operating point by continuation, gmin or source stepping), so that crossing has no sweep figure (doc/crossings.md).
- The corners are the locked ones. The crossings of the specification's ranges (slow and cold, fast and hot at low supply, bipolar against resistor corners) were run once outside CI on commit 710e721's circuit with kat_core, kat_amp and kat_ladder extracted (doc/crossings.md).
- Mismatch runs 30 fixed-seed samples at typical only. ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise figure comes from .noise alone.
- The model is compared with the transistors at codes 7 and 8 only, and its long record (every code on a 1 C grid) is a model figure from `make model-sweep`.
