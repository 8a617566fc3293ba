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
| p+ polysilicon resistors, R1, R2 and R3 of free values | one unit resistor (rppd, 1 um by 2 um) for R1a, R1b, R2 and R3, R2 twenty units | Ratios of identical units cancel the kit's non-zero mismatch mean and rppd's end-resistance coefficient. Twenty units in R2 let beta move in steps of 0.05, which keeps the tap rounding under 0.003 mV/C. |
| simple PMOS mirror M1, M3, M5 | cascoded mirror with its own uncascoded bias copy | Mirror output resistance enters the slope error, and a cascoded bias copy can rest at zero current. |
| R1 and R3 values switched in pairs by 15 um switches | R1a and R1b strings with taps shorted to VSS by 10/0.45 switches; R3 string with a Kelvin tap to VTAP through 2/0.45 switches | The R3 switch carries no DC current, so its resistance and its drift leave the output. |
| no start-up circuit described | kat_startup senses a unit npn13G2 on VA and kicks VG until Q1 runs | The current-mode core also rests with current in R1a and R1b and none in the bipolars. |
| no output buffer | two-stage buffer with a PMOS input pair and a 12 pF MIM filter at its input, driving 10 pF and 50 kOhm | The column readout loads the reference, and the filter sets the white-noise bandwidth. |
| switch control at the supply | one-hot decoder in sg13g2 cells at 1.2 V and 16 level shifters to VDDA, bit 0 waking high | The code pins come from the sensor's 1.2 V register bank, and the ladder must sit at code 0 while VDDD is absent. |
| collector current 22 uA, 416 uW | about 9 uA a branch at code 7, about 118 uA in all with the load at typical | The supply-current limit of the specification (160 uA). |
