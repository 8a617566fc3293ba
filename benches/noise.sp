katslope noise: output noise at code 15 from 1 Hz to 1 MHz
.include spice/katslope.spice

* SUPPLIES
Vvdda vdda_source 0 {vdd}
Rvdda vdda_source vdda 2
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 1

* CODE PINS
Vcode code_source 0 {vddd}
Rcode3 code_source code3 1k
Rcode2 code_source code2 1k
Rcode1 code_source code1 1k
Rcode0 code_source code0 1k
Rrstn code_source rstn 1k

* DEVICE AND LOAD
Xdut vdda vddd 0 code3 code2 code1 code0 rstn vout katslope
Cload vout 0 10p
Rload vout 0 50k

* KLU breaks .noise, so this deck keeps the default solver.
.control
save v(vout) v(xdut.xloops.va) v(xdut.xloops.xref.xcore.e2) @n.xdut.xloops.xref.xcore.xmc1.nsg13_hv_pmos[ids] @n.xdut.xloops.xref.xcore.xmc3.nsg13_hv_pmos[ids]
op
let q1_branch = @n.xdut.xloops.xref.xcore.xmc1.nsg13_hv_pmos[ids]
let q2_branch = @n.xdut.xloops.xref.xcore.xmc3.nsg13_hv_pmos[ids]
let dvbe = v(xdut.xloops.va) - v(xdut.xloops.xref.xcore.e2)
echo "dvbe q1_branch q2_branch" > noise_core.txt
echo "$&dvbe $&q1_branch $&q2_branch" >> noise_core.txt
noise v(vout) vvdda dec 20 1 1meg 1
setplot noise2
let vn_uvrms = onoise_total * 1e6
echo vn_uvrms = $&vn_uvrms
setplot noise1
print onoise_spectrum > noise_spectrum.txt
.endc
.end
