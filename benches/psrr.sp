katslope psrr: rejection of VDDA at 1 kHz, every code
.include spice/katslope.spice

* SUPPLIES
Vvdda vdda_source 0 dc {vdd} ac 1
Rvdda vdda_source vdda 2
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 1

* CODE PINS
* The control section sets each bit with alter, so a new code needs no parse.
Vcode3 code3_source 0 0
Vcode2 code2_source 0 0
Vcode1 code1_source 0 0
Vcode0 code0_source 0 0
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

* OPERATING POINT
* Every AC analysis solves its operating point from scratch. ngspice's
* transient fallback leaves each bipolar's capacitor companion conductance (C
* over the last time step) in the small-signal model that the AC analysis
* uses, so optran below switches it off, and an operating point that Newton,
* gmin or source stepping cannot reach ends the run. keepopinfo keeps each
* operating point for the core check.
.option klu keepopinfo
.csparam logic_high = {vddd}

.control
save v(vout) v(vdda) v(xdut.xloops.va) v(xdut.xloops.xref.xcore.e2) @n.xdut.xloops.xref.xcore.xmc1.nsg13_hv_pmos[ids] @n.xdut.xloops.xref.xcore.xmc3.nsg13_hv_pmos[ids]
echo "code psrr_db dvbe q1_branch q2_branch" > psrr_codes.txt
set strict_errorhandling
optran 1 1 1 0 1u 0
let code = 0
while code < 16
  let level = logic_high * floor(code / 8)
  alter vcode3 dc = $&level
  let level = logic_high * (floor(code / 4) - 2 * floor(code / 8))
  alter vcode2 dc = $&level
  let level = logic_high * (floor(code / 2) - 2 * floor(code / 4))
  alter vcode1 dc = $&level
  let level = logic_high * (code - 2 * floor(code / 2))
  alter vcode0 dc = $&level

  ac lin 1 1k 1k
  let rejection = -db(v(vout) / v(vdda))
  set rejection = "$&rejection"
  setplot previous
  let dvbe = v(xdut.xloops.va) - v(xdut.xloops.xref.xcore.e2)
  echo "$&code $rejection $&dvbe $&@n.xdut.xloops.xref.xcore.xmc1.nsg13_hv_pmos[ids] $&@n.xdut.xloops.xref.xcore.xmc3.nsg13_hv_pmos[ids]" >> psrr_codes.txt
  destroy all
  let code = code + 1
end
.endc
.end
