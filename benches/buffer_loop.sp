kat_buffer loop gain by double injection, loop broken between OUT and INN
* VBRK and VSNS sit in series in the feedback wire, OUT - VBRK - MID - VSNS - INN.
* The voltage run drives VBRK; the current run drives IINJ into MID.
* Tv = -v(out)/v(mid) and Ti = -i(out to mid)/i(mid to inn), the returned
* signal over the injected one, and T = (Tv*Ti - 1)/(Tv + Ti + 2).
* loopv.txt holds frequency, real and imaginary parts of v(out) and v(mid);
* loopi.txt holds those of i(vbrk) and i(vsns). The files hold the last input
* level of the list below.

VDD vdd 0 {vdd}
IIB vdd ib 5u
VTAP tap 0 1.0
RTAP tap inp 120k
XDUT vdd 0 inp inn out ib kat_buffer

* LOAD
CL out 0 10p
RL out 0 50k

* LOOP BREAK
VBRK mid out dc 0 ac 1
VSNS mid inn dc 0
IINJ 0 mid dc 0 ac 0

.control
* no transient fallback for the operating point
optran 1 1 1 0 1u 0
let pm_list = vector(3)
let ugf_list = vector(3)
compose levels values 0.75 1.32 1.0
let k = 0
while k < 3
  alter vtap dc = levels[k]

  alter vbrk acmag = 1
  alter iinj acmag = 0
  ac dec 40 1 1g
  wrdata loopv.txt v(out) v(mid)
  let tv = -v(out)/v(mid)
  set voltage_plot = $curplot

  alter vbrk acmag = 0
  alter iinj acmag = 1
  ac dec 40 1 1g
  wrdata loopi.txt i(vbrk) i(vsns)
  let ti = i(vbrk)/i(vsns)

  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugf_hz when loop_db=0 cross=last
  meas ac phase_ugf find loop_deg when loop_db=0 cross=last
  let pm_list[k] = 180 + phase_ugf
  let ugf_list[k] = ugf_hz/1e6
  let k = k + 1
end

let pm_buffer_deg = vecmin(pm_list)
let ugf_buffer_mhz = vecmax(ugf_list)
echo "pm_buffer_deg = $&pm_buffer_deg"
echo "ugf_buffer_mhz = $&ugf_buffer_mhz"
.endc
.end
