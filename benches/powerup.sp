katslope power-up: settled states from which the operating points start
.include spice/katslope.spice

* SUPPLIES
* The code pins and their timing come from benches/twopass.tcl.
Vvdda vdda_source 0 pwl(0 0 10u {vdd})
Rvdda vdda_source vdda 2
Vvddd vddd_source 0 pwl(0 0 10u {vddd})
Rvddd vddd_source vddd 1
Vrstn rstn_source 0 pwl(0 0 12u 0 12.002u {vddd})
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k
Rrstn rstn_source rstn 1k

* DEVICE AND LOAD
Xdut vdda vddd 0 code3 code2 code1 code0 rstn vout vg vg vout katslope_loops
Cload vout 0 10p
Rload vout 0 50k

* With the default trtol of 7 the slow corner at -40 C stopped on a timestep
* too small in Q1 a few us into the ramp. interp writes every node on a 1 us
* grid, which keeps the raw file of all nodes small. KLU: with the drawn
* blocks extracted it ran the slow power-up in 2.5 min, and every node at
* the sample times lay within 0.2 uV of the default solver's.
.options klu method=gear reltol=1e-4 trtol=1 interp

.control
tran 1u $&powerup_stop uic
set filetype=ascii
write powerup.raw
.endc
.end
