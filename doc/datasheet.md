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

CODE and RST_N are static levels with no clock. A code change settles through the buffer's input filter, three R3 x CF time constants (under 10 us).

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
| output current limit | about 24 times the buffer's bias, 460 to 540 uA into a short to VSS or to VDDA |

The buffer loop keeps more than 50 deg of phase margin over the whole load range, at codes 0 and 15 (row phase_margin_buffer_loads below). Into a 1 Ohm short to VSS or VDDA the buffer's supply current rises by under 1 mA, and VOUT recovers within 20 us once the short is removed (rows short_supply, short_current and short_recovery). The output resistance at DC is under 10 Ohm from -40 to 125 C (row buffer_output_resistance), so a change from an open load to 25 kOhm moves VOUT by under 0.5 mV.

## Characteristics

Every row of the sign-off configuration, with its limit and its figure at each corner. The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C) and fast (ff, 3.6 V, 125 C), with the kit's resistor, capacitor and bipolar corners alongside. Sweeps and start-up runs reach -40 and 125 C at every corner. In every whole-circuit run kat_core, kat_amp and kat_ladder come from their extracted layouts (capacitance only), and the start-up circuit, buffer, level shifters and decoder from their schematics with estimated wire loads.

<!-- rows table: written by scripts/datasheet_rows.tcl, do not edit -->
<!-- end of rows table -->

## Plots

| plot | source |
|---|---|
| ![VOUT against temperature](vout_vs_temperature.png) | VOUT of every code, typical, RUN_SWEEP_PLOT |
| ![slope against code](slope_vs_code.png) | slope of every code and its error, each corner, RUN_PLOTS |
| ![line deviation against code](line_deviation_vs_code.png) | line deviation of every code, each corner, RUN_PLOTS |
| ![phase margin against code](phase_margin_vs_code.png) | core and buffer loop phase margin, each corner, RUN_PLOTS |
| ![output noise density](noise_density.png) | output noise density at code 15, slow corner, RUN_PLOTS |
| ![start-up](startup.png) | VOUT after a 10 us supply ramp at -40 C, codes 0 and 15, RUN_PLOTS |
| ![model line deviation](model_sweep.png) | the model's distance from each code's best-fit line on a 1 C grid, typical, RUN_MODEL_SWEEP |

## Chip model

model/kat_ref.va is a Verilog-A model of the analog part below the level shifters, for chip-level runs in place of the transistors. OpenVAF compiles it (`make build/model/kat_ref.osdi`), and spice/katslope_model.spice puts the decoder's gates and the level shifters in front of it, so the subcircuit katslope_model has the pins of katslope. It is continuous-time, so it holds for DC, AC and transient runs. It gives VOUT = alpha VBE(T) + beta dVBE(T) behind the buffer's offset and output resistance, where the high switch line selects alpha and beta of its code. Its card (kat_ref_model) is written by the model bench from block runs at each corner: the ladder's ratios from kat_ladder alone, R2 from kat_core alone, VBE(T) and dVBE(T) from the core loop without the buffer, and the buffer's offset, gain and output resistance from kat_buffer alone. It does not model noise, supply rejection, start-up or the loops' dynamics.

MODEL_TEXT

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

AREA_TEXT

## Supply current

SUPPLY_TEXT

## What is not verified

- The start-up circuit, the buffer, the level shifters and the decoder are not drawn, and there is no top-level layout, so no figure includes their parasitics or the wiring between blocks.
- Supply rejection at 1 kHz (stretch row) is below its 45 dB aim, PSRR_TEXT
- The corners are the locked ones. The crossings of the specification's ranges (slow and cold, fast and hot at low supply, bipolar against resistor corners) were run once outside CI on the schematics of commit 6724fb0 (doc/crossings.md), before the blocks were drawn and before the buffer was redesigned.
- Mismatch runs 30 fixed-seed samples at typical only. ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise figure comes from .noise alone.
- The model is compared with the transistors at codes 7 and 8 only, and its long record (every code on a 1 C grid) is a model figure from `make model-sweep`.
