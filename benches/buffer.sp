kat_buffer DC transfer from 0.75 to 1.32 V with its load, biased by the core
.include spice/kat_ref.spice

* SUPPLY
Vvdda vdda_source 0 pwl(0 0 10u {vdd})
Rvdda vdda_source vdda 2

* BIAS
* The buffer takes IBB from a running core at code 15, so its current follows
* the corner and temperature as on the chip. The core's own tap is left open.
Vsw_on sw_on_source 0 pwl(0 0 10u {vdd})
Rsw15 sw_on_source sw15 1k
Rsw_off sw_off 0 1k
Xref vdda 0 vg vg va vb vtap_core ibb
+ sw15 sw_off sw_off sw_off sw_off sw_off sw_off sw_off
+ sw_off sw_off sw_off sw_off sw_off sw_off sw_off sw_off kat_ref

* INPUT
* Steps of 50 mV held for 20 us, which is 14 time constants of the source
* resistance with CF, read at the end of each hold. A DC sweep of this deck
* falls back to a transient operating point at every point at slow, -40 C.
Vtap tap 0 pwl(0 0.75 40u 0.75 41u 0.80 60u 0.80 61u 0.85 80u 0.85 81u 0.90 100u 0.90
+ 101u 0.95 120u 0.95 121u 1.00 140u 1.00 141u 1.05 160u 1.05 161u 1.10 180u 1.10
+ 181u 1.15 200u 1.15 201u 1.20 220u 1.20 221u 1.25 240u 1.25 241u 1.30 260u 1.30
+ 261u 1.32)
Rtap tap inp 120k
Xbuffer vdda 0 inp out out ibb kat_buffer

* LOAD
Cload out 0 10p
Rload out 0 50k

.options klu method=gear reltol=1e-4
.control
save v(inp) v(out) v(va) v(xref.xcore.e2) v(vb)
* each reading ends a 20 us hold, so steps of up to 1 us serve
tran 100n 280u 0 1u uic
let loop_error = v(va) - v(vb)
let dvbe = v(va) - v(xref.xcore.e2)
echo "input output dvbe loop_error" > buffer.txt
foreach moment 39e-6 59e-6 79e-6 99e-6 119e-6 139e-6 159e-6 179e-6 199e-6 219e-6 239e-6 259e-6 279e-6
  meas tran input_at find v(inp) at=$moment
  meas tran output_at find v(out) at=$moment
  meas tran dvbe_at find dvbe at=$moment
  meas tran loop_at find loop_error at=$moment
  echo "$&input_at $&output_at $&dvbe_at $&loop_at" >> buffer.txt
end
.endc
.end
