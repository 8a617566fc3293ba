katslope psrr: rejection of VDDA at 1 kHz
.include spice/katslope.spice

* SUPPLIES
Vvdda vdda_source 0 dc {vdd} ac 1
Rvdda vdda_source vdda 2
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 1

* CODE PINS
* benches/twopass.tcl sets code and includes the nodesets of its power-up.
Vcode3 code3_source 0 {vddd*floor(code/8)}
Vcode2 code2_source 0 {vddd*(floor(code/4)-2*floor(code/8))}
Vcode1 code1_source 0 {vddd*(floor(code/2)-2*floor(code/4))}
Vcode0 code0_source 0 {vddd*(code-2*floor(code/2))}
Vrstn rstn_source 0 {vddd}
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k
Rrstn rstn_source rstn 1k

* DEVICE AND LOAD
Xdut vdda vddd 0 code3 code2 code1 code0 rstn vout vg vg vout katslope_loops
Cload vout 0 10p
Rload vout 0 50k

* OPERATING POINT
* optran switches off ngspice's transient fallback, so a point that Newton,
* gmin or source stepping cannot reach from the nodesets ends the run. With
* kat_core, kat_amp and kat_ladder extracted, code 12 at tt failed every
* method at the default reltol of 1e-3; at 1e-4 (as in the sweep) codes 0 at
* tt and 15 at fast still failed, and with rshunt as in the stability deck
* all four converged by gmin stepping, whose steps itl2 limits (see the sweep
* deck). keepopinfo keeps the operating point for the core check.
.option klu rshunt=1e12 reltol=1e-4 itl2=20 gminfactor=100 keepopinfo
.csparam code = {code}

.control
save v(vout) v(vdda) v(xdut.va) v(xdut.xref.xcore.e2) v(xdut.vb)
set strict_errorhandling
optran 1 1 1 0 1u 0
ac lin 1 1k 1k
let rejection = -db(v(vout) / v(vdda))
set rejection = "$&rejection"
setplot previous
let dvbe = v(xdut.va) - v(xdut.xref.xcore.e2)
let loop_error = v(xdut.va) - v(xdut.vb)
echo "code psrr_db dvbe loop_error" > psrr_code{$&code}.txt
echo "$&code $rejection $&dvbe $&loop_error" >> psrr_code{$&code}.txt

* TRANSFER OVER FREQUENCY
ac dec 10 10 10meg
let rejection_db = -db(v(vout) / v(vdda))
wrdata psrr_spectrum_code{$&code}.txt rejection_db
.endc
.end
