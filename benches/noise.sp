katslope noise: output noise at code 15 from 1 Hz to 1 MHz
.include spice/katslope.spice

* SUPPLIES
* The noise analysis needs an AC value on its input source.
Vvdda vdda_source 0 dc {vdd} ac 1
Rvdda vdda_source vdda 2
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 1

* CODE PINS
* benches/twopass.tcl runs code 15 and includes the nodesets of its power-up.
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
* optran switches off ngspice's transient fallback, so a point that Newton
* cannot reach from the nodesets ends the run. keepopinfo keeps the operating
* point for the core check. KLU breaks .noise, so the default solver stays.
.option keepopinfo

.control
set strict_errorhandling
optran 1 1 1 0 1u 0
save all
noise v(vout) vvdda dec 20 1 1meg 1

* output density, for the datasheet's plot
wrdata noise_density.txt noise1.onoise_spectrum

* integrated noise of every source, 1 Hz to 1 MHz
setplot noise2
print all > noise_sources.txt

* operating point, two plots back
setplot previous
setplot previous
let dvbe = v(xdut.va) - v(xdut.xref.xcore.e2)
let loop_error = v(xdut.va) - v(xdut.vb)
echo "dvbe loop_error" > noise_core.txt
echo "$&dvbe $&loop_error" >> noise_core.txt
.endc
.end
