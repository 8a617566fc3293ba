katslope psrr: rejection of VDDA at 1 kHz, every code
.include spice/katslope.spice

* SUPPLIES
Vvdda vdda_source 0 dc {vdd} ac 1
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

.control
save v(vout) v(vdda) v(xdut.xloops.va) v(xdut.xloops.xref.xcore.e2) @n.xdut.xloops.xref.xcore.xmc1.nsg13_hv_pmos[ids] @n.xdut.xloops.xref.xcore.xmc3.nsg13_hv_pmos[ids]
echo "code psrr_db dvbe q1_branch q2_branch" > psrr_codes.txt
let code = 0
while code < 16
  alterparam code = $&code
  reset
  op
  let q1_branch = @n.xdut.xloops.xref.xcore.xmc1.nsg13_hv_pmos[ids]
  let q2_branch = @n.xdut.xloops.xref.xcore.xmc3.nsg13_hv_pmos[ids]
  let dvbe = v(xdut.xloops.va) - v(xdut.xloops.xref.xcore.e2)
  set core_state = "$&dvbe $&q1_branch $&q2_branch"
  ac lin 1 1k 1k
  let rejection = -db(v(vout) / v(vdda))
  echo "$&code $&rejection[0] $core_state" >> psrr_codes.txt
  destroy all
  let code = code + 1
end
.endc
.end
