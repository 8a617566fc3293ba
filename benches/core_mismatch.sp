katslope core_mismatch: dVBE of the core at code 15, one mismatch sample a run
.include spice/kat_ref.spice

* SUPPLY
* A 10 us ramp and a transient in place of an operating point: with mismatch
* the operating point needs minutes of pseudo-transient and fails in some samples.
Vvdda vdda_source 0 pwl(0 0 10u {vdd})
Rvdda vdda_source vdda 2

* SWITCH LINES
* Code 15, driven at VDDA through 1 kOhm as the level shifters would.
Vsw_on sw_on_source 0 pwl(0 0 10u {vdd})
Rsw15 sw_on_source sw15 1k
Rsw_off sw_off 0 1k
Xref vdda 0 vg vg va vb vtap ibb
+ sw15 sw_off sw_off sw_off sw_off sw_off sw_off sw_off
+ sw_off sw_off sw_off sw_off sw_off sw_off sw_off sw_off kat_ref

* BUFFER LOAD ON THE BIAS COPY AND THE TAP
Xbuffer vdda 0 vtap vout vout ibb kat_buffer
Cload vout 0 10p
Rload vout 0 50k

.options method=gear reltol=1e-4
.control
save v(vout) v(va) v(xref.xcore.e2) v(vb)
tran 100n 40u uic
let loop_error = v(va) - v(vb)
let dvbe = v(va) - v(xref.xcore.e2)
wrdata core_mismatch.txt v(vout) dvbe loop_error
.endc
.end
