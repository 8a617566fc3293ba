katslope op: every code at the corner temperature in one transient
.include spice/katslope.spice

* TIMING
* Supplies ramp in 10 us, reset lifts at 12 us, code 0 holds to 40 us, then each
* code holds for 10 us (over five R3 x CF time constants).
.param tstart=40u tstep=10u edge=2n

* SUPPLIES
Vvdda vdda_source 0 pwl(0 0 10u {vdd})
Rvdda vdda_source vdda 2
Vvddd vddd_source 0 pwl(0 0 10u {vddd})
Rvddd vddd_source vddd 1

* CODE PINS
* A binary count on the four pins, from 0 to 15, each bit through 1 kOhm.
Vcode0 code0_source 0 pulse(0 {vddd} {tstart} {edge} {edge} {tstep-edge} {2*tstep})
Vcode1 code1_source 0 pulse(0 {vddd} {tstart+tstep} {edge} {edge} {2*tstep-edge} {4*tstep})
Vcode2 code2_source 0 pulse(0 {vddd} {tstart+3*tstep} {edge} {edge} {4*tstep-edge} {8*tstep})
Vcode3 code3_source 0 pulse(0 {vddd} {tstart+7*tstep} {edge} {edge} {8*tstep-edge} {16*tstep})
Vrstn rstn_source 0 pwl(0 0 12u 0 {12u+edge} {vddd})
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k
Rrstn rstn_source rstn 1k

* DEVICE AND LOAD
Xdut vdda vddd 0 code3 code2 code1 code0 rstn vout katslope
Cload vout 0 10p
Rload vout 0 50k

* KLU: with the drawn blocks extracted it ran the typical run faster than the
* default solver (203 s against 281 s), with the same VOUT at every code.
* Steps of up to 100 ns: with 1 us, or at reltol 1e-3, some samples stopped
* on a timestep too small in a core npn13G2 unit early in the ramp.
.options klu method=gear reltol=1e-4
.control
* no transient fallback for the operating point
optran 1 1 1 0 1u 0
save v(vout) v(xdut.xloops.va) v(xdut.xloops.xref.xcore.e2) i(vvdda) i(vvddd) v(xdut.xloops.vb)
tran 20n 190u 0 100n
let loop_error = v(xdut.xloops.va) - v(xdut.xloops.vb)
let dvbe = v(xdut.xloops.va) - v(xdut.xloops.xref.xcore.e2)
let supply = -i(vvdda) - i(vvddd)
echo "code vout dvbe loop_error supply" > op_codes.txt

* code k holds until 40 us + k x 10 us; average its last 2 us
let code = 0
while code < 16
  let window_end = 40u + 10u * code
  let window_start = window_end - 2u
  meas tran vout_at avg v(vout) from=$&window_start to=$&window_end
  meas tran dvbe_at avg dvbe from=$&window_start to=$&window_end
  meas tran loop_at avg loop_error from=$&window_start to=$&window_end
  meas tran supply_at avg supply from=$&window_start to=$&window_end
  echo "$&code $&vout_at $&dvbe_at $&loop_at $&supply_at" >> op_codes.txt
  let code = code + 1
end
.endc
.end
