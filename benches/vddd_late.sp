katslope vddd_late: VDDD held at 0 for 100 us after VDDA rises
.include spice/katslope.spice

* SUPPLIES
Vvdda vdda_source 0 pwl(0 0 10u {vdd})
Rvdda vdda_source vdda 2
Vvddd vddd_source 0 pwl(0 0 110u 0 120u {vddd})
Rvddd vddd_source vddd 1

* CODE PINS
* Code 0 with reset released, both from the VDDD domain.
Vcode code_source 0 0
Vrstn rstn_source 0 pwl(0 0 110u 0 120u {vddd})
Rcode3 code_source code3 1k
Rcode2 code_source code2 1k
Rcode1 code_source code1 1k
Rcode0 code_source code0 1k
Rrstn rstn_source rstn 1k

* DEVICE AND LOAD
Xdut vdda vddd 0 code3 code2 code1 code0 rstn vout katslope
Cload vout 0 10p
Rload vout 0 50k

.options klu method=gear reltol=1e-3
.control
save v(vout) v(vdda) v(xdut.xloops.va) v(xdut.xloops.xref.xcore.e2) v(xdut.xloops.vb) v(xdut.xloops.sw0) v(xdut.xloops.sw1) v(xdut.xloops.sw2) v(xdut.xloops.sw3) v(xdut.xloops.sw4) v(xdut.xloops.sw5) v(xdut.xloops.sw6) v(xdut.xloops.sw7) v(xdut.xloops.sw8) v(xdut.xloops.sw9) v(xdut.xloops.sw10) v(xdut.xloops.sw11) v(xdut.xloops.sw12) v(xdut.xloops.sw13) v(xdut.xloops.sw14) v(xdut.xloops.sw15)
* both readings fall on settled states, so steps of up to 1 us serve
tran 100n 200u 0 1u uic
let loop_error = v(xdut.xloops.va) - v(xdut.xloops.vb)
let dvbe = v(xdut.xloops.va) - v(xdut.xloops.xref.xcore.e2)

* at 100 us VDDD is still absent; at 200 us it has been up for 80 us
echo "time vout dvbe loop_error switches_high" > vddd_late.txt
foreach moment 100e-6 200e-6
  meas tran vout_at find v(vout) at=$moment
  meas tran dvbe_at find dvbe at=$moment
  meas tran loop_at find loop_error at=$moment
  meas tran vdda_at find v(vdda) at=$moment
  let high = 0
  let bit = 0
  while bit < 16
    meas tran level find v(xdut.xloops.sw{$&bit}) at=$moment
    if level > vdda_at / 2
      let high = high + 1
    end
    let bit = bit + 1
  end
  echo "$moment $&vout_at $&dvbe_at $&loop_at $&high" >> vddd_late.txt
end
.endc
.end
