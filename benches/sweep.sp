katslope sweep: every code from -40 to 125 C
.include spice/katslope.spice

* SUPPLIES
* 2 Ohm and 1 Ohm model the supply lines; the code pins see 1 kOhm from the register bank.
Vvdda vdda_source 0 {vdd}
Rvdda vdda_source vdda 2
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 1

* CODE PINS
.param code=0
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
Xdut vdda vddd 0 code3 code2 code1 code0 rstn vout katslope
Cload vout 0 10p
Rload vout 0 50k

* SOLVER
* KLU solves the 12,000-node circuit about twice as fast as the default solver.
* rshunt ties every node to ground through 1 TOhm (under 1 pA at VA), which
* defines the idle ends of the R1 strings below the active tap; without it
* some 5 C steps fell back to gmin and source stepping for minutes. reltol
* 1e-5 keeps steps of 0.2 mV out of the line fit.
.option klu rshunt=1e12 reltol=1e-5

.control
let code = 0
while code < 16
  alterparam code = $&code
  reset
  * a reset drops the save list, so it follows every reset
  save v(vout) v(xdut.xloops.va) v(xdut.xloops.vb) v(xdut.xloops.xref.xcore.e2) @n.xdut.xloops.xref.xcore.xmc1.nsg13_hv_pmos[ids] @n.xdut.xloops.xref.xcore.xmc3.nsg13_hv_pmos[ids]
  * From the hot end: the operating point is found there from scratch, and the
  * sweep follows the running core down to -40 C.
  dc temp 125 -40 -5
  let q1_branch = @n.xdut.xloops.xref.xcore.xmc1.nsg13_hv_pmos[ids]
  let q2_branch = @n.xdut.xloops.xref.xcore.xmc3.nsg13_hv_pmos[ids]
  let dvbe = v(xdut.xloops.va) - v(xdut.xloops.xref.xcore.e2)
  wrdata sweep_code{$&code}.txt v(vout) v(xdut.xloops.va) dvbe q1_branch q2_branch
  destroy all
  let code = code + 1
end
.endc
.end
