katslope model parameters: kat_ladder ratios at one code over temperature

* CORE CURRENTS
* About those of code 8 at 27 C, as in the ladder's own bench. The strings are
* linear, so the ratios do not depend on the exact values.
Iva 0 va dc 2.98u
Ivb 0 vb dc 2.98u
Iir3 0 ir3 dc 7.50u

* CODE
* benches/model.tcl writes a source for each switch line.
.include model_switches.spice
Xladder 0 va vb ir3 vtap sw15 sw14 sw13 sw12 sw11 sw10 sw9 sw8
+ sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0 kat_ladder

* SOLVER
* rshunt defines the idle ends of the R1 strings below the active tap.
.option klu rshunt=1e12 reltol=1e-5
.csparam code = {code}

.control
set strict_errorhandling
optran 1 1 1 0 1u 0
dc temp -40 125 5
let r1a = v(va) / 2.98u
let r1b = v(vb) / 2.98u
let r3 = v(vtap) / 7.50u
wrdata ladder_code{$&code}.txt r1a r1b r3
.endc
.end
