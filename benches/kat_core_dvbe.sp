kat_core dVBE over kT/q with the mirror gate held by a source

* SUPPLY AND GATE
* VSG is held at 0.995 V, where the whole reference settles at tt, 27 C and
* code 7 on the schematic. A fixed VSG, not a fixed VG, keeps the branches
* running on the 3.0 V and 3.6 V supplies of the other corners.
Vvdd vdd 0 {vdd}
Vvg vg 0 {vdd - 0.995}

* OUTPUT BRANCHES
Vir3 ir3 0 1.0
Viba iba 0 1.0
Vibb ibb 0 1.0

* DEVICE
* With no R1 strings, Q1 and Q2 carry the whole of the M1 and M3 branches,
* so their current ratio is the mirror's 1:1.
Xcore vdd 0 vg va vb ir3 iba ibb kat_core
Btemp temp 0 v=temper

.options method=gear reltol=1e-4
.control
set strict_errorhandling
* no transient fallback for the operating point
optran 1 1 1 0 1u 0
op
let thermal_voltage = 1.380649e-23 * (v(temp) + 273.15) / 1.602176634e-19
let dvbe_vt = (v(va) - v(xcore.e2)) / thermal_voltage
echo "dvbe_vt = $&dvbe_vt"
.endc
.end
