katslope brownout: VDDA falls from 3.0 to 1.0 V for 20 us and returns
.include spice/katslope.spice

* SUPPLIES
* The case is set at 3.0 V whatever the corner's supply. Up in 10 us, down
* to 1.0 V from 40 to 45 us, held to 65 us, back at 70 us.
Vvdda vdda_source 0 pwl(0 0 10u 3.0 40u 3.0 45u 1.0 65u 1.0 70u 3.0)
Rvdda vdda_source vdda 2
Vvddd vddd_source 0 pwl(0 0 10u {vddd})
Rvddd vddd_source vddd 1

* CODE PINS
Vcode code_source 0 pwl(0 0 10u {vddd})
Vrstn rstn_source 0 pwl(0 0 10u {vddd})
Rcode3 code_source code3 1k
Rcode2 code_source code2 1k
Rcode1 code_source code1 1k
Rcode0 code_source code0 1k
Rrstn rstn_source rstn 1k

* DEVICE AND LOAD
Xdut vdda vddd 0 code3 code2 code1 code0 rstn vout katslope
Cload vout 0 10p
Rload vout 0 50k

* With the default trtol of 7 the slow corner at -40 C stopped on a timestep
* too small in Q1 a few us into the ramp; a tighter truncation limit runs it.
.options klu method=gear reltol=1e-3 trtol=1
.control
save v(vout) v(xdut.xloops.va) v(xdut.xloops.xref.xcore.e2) v(xdut.xloops.vb)
* Steps of up to 1 us, and 30 us after VDDA is back: the post script reads a
* recovery of up to 24 us with 6 us of record after it.
tran 100n 100u 0 1u uic
let loop_error = v(xdut.xloops.va) - v(xdut.xloops.vb)
let dvbe = v(xdut.xloops.va) - v(xdut.xloops.xref.xcore.e2)
wrdata brownout.txt v(vout) dvbe loop_error
.endc
.end
