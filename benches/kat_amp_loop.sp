kat_amp loop gain in unity feedback, opened for AC by a large RC
* RBRK closes the follower at DC and CBRK drives INN with the AC source above
* a fraction of a nHz, so the loop is read from INN to OUT.

* BIAS AND INPUT
* 6.4 uA is the IBA branch of kat_core at 27 C at code 15, its lowest code
* current (9.9 uA at code 0). VA, which drives INN, sits near 0.7 V.
VDD vdd 0 {vdd}
IIB vdd ib 6.4u
VCM inp 0 0.7
XDUT vdd 0 inp inn out ib kat_amp

* CORE MIRROR GATES
* 21 units of 10/8 hv PMOS (M1, M3, M5, M7, M9 and M11) at 0.258 pF each,
* from an AC run of one unit at VSG 0.96 V, 27 C, typical.
CL out 0 5.4p

* LOOP BREAK
RBRK out inn 1G
CBRK inn inj 1
VINJ inj 0 dc 0 ac 1

.control
* no transient fallback for the operating point
set strict_errorhandling
optran 1 1 1 0 1u 0
op
let offset_uv = (v(out) - v(inp))*1e6
echo "offset_uv = $&offset_uv"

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
