katslope startup: supplies ramp from 0 in 10 us, codes 0 and 15
.include spice/katslope.spice

* SUPPLIES
Vvdda vdda_source 0 pwl(0 0 10u {vdd})
Rvdda vdda_source vdda 2
Vvddd vddd_source 0 pwl(0 0 10u {vddd})
Rvddd vddd_source vddd 1

* CODE PINS
* The register bank sits on VDDD, so the pins ramp with it.
.param code=0
Vcode3 code3_source 0 pwl(0 0 10u {vddd*floor(code/8)})
Vcode2 code2_source 0 pwl(0 0 10u {vddd*(floor(code/4)-2*floor(code/8))})
Vcode1 code1_source 0 pwl(0 0 10u {vddd*(floor(code/2)-2*floor(code/4))})
Vcode0 code0_source 0 pwl(0 0 10u {vddd*(code-2*floor(code/2))})
Vrstn rstn_source 0 pwl(0 0 10u {vddd})
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k
Rrstn rstn_source rstn 1k

* DEVICE AND LOAD
Xdut vdda vddd 0 code3 code2 code1 code0 rstn vout katslope
Cload vout 0 10p
Rload vout 0 50k

* With the default trtol of 7 the slow corner at -40 C stopped on a timestep
* too small in Q1 a few us into the ramp; a tighter truncation limit runs it.
.options klu method=gear reltol=1e-3 trtol=1
.control
foreach code 0 15
  alterparam code = $code

  * reset clears the save list, so the list follows it
  reset
  save v(vout) v(xdut.xloops.va) v(xdut.xloops.xref.xcore.e2) v(xdut.xloops.vb)
  * Steps of up to 1 us, and 30 us after the ramp: the post script reads a
  * settling time of up to 24 us with 6 us of record after it.
  tran 100n 40u 0 1u uic
  let loop_error = v(xdut.xloops.va) - v(xdut.xloops.vb)
  let dvbe = v(xdut.xloops.va) - v(xdut.xloops.xref.xcore.e2)
  wrdata startup_code{$code}.txt v(vout) dvbe loop_error
  destroy all
end
.endc
.end
