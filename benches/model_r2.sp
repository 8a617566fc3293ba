katslope model parameters: R2 of kat_core over temperature

* The mirror is held off with VG at VDD, so VB feeds R2 and Q2 alone.
Vvdd vdd 0 {vdd}
Vvg vg 0 {vdd}
Vva va 0 0.7
Vvb vb 0 0.76
Vir3 ir3 0 0
Viba iba 0 0
Vibb ibb 0 0
Xcore vdd 0 vg va vb ir3 iba ibb kat_core

.option klu reltol=1e-5

.control
set strict_errorhandling
optran 1 1 1 0 1u 0
dc temp -40 125 5
let r2 = (v(vb) - v(xcore.e2)) / (-i(vvb))
wrdata r2.txt r2
.endc
.end
