kat_amp open loop in unity feedback, loop broken by a large L and C
* The loop is broken at INN for AC by LBRK and CBRK, which keep the unity
* feedback at DC. INN is a gate, so the break does not load the output.

VDD vdd 0 {vdd}
IIB vdd ib 4.5u
VCM inp 0 0.7
XDUT vdd 0 inp inn out ib kat_amp

* CORE MIRROR GATES
CL out 0 2p

* LOOP BREAK
LBRK out inn 1G
CBRK inn inj 1
VINJ inj 0 dc 0 ac 1

.control
* no transient fallback for the operating point
optran 1 1 1 0 1u 0
op
let offset_uv = abs(v(out) - v(inp))*1e6
let idd_ua = -i(vdd)*1e6
echo "offset_uv = $&offset_uv"
echo "idd_ua = $&idd_ua"

ac dec 50 0.01 1g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_low find loop_db at=0.01
meas ac ugf_hz when loop_db=0 cross=last
meas ac phase_ugf find loop_deg when loop_db=0 cross=last

let dc_gain_db = gain_low
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_ugf
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
