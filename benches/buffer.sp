kat_buffer DC transfer from 0.75 to 1.32 V with its load
* INN is tied to OUT here, as the level above does.

VDD vdd 0 {vdd}
IIB vdd ib 5u
VTAP tap 0 1.0
RTAP tap inp 120k
XDUT vdd 0 inp out out ib kat_buffer

* LOAD
CL out 0 10p
RL out 0 50k

.control
op
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"

dc vtap 0.75 1.32 0.005
let error_pct = 100*abs(v(out) - v(inp))/v(inp)
let gain_err_pct = vecmax(error_pct)
echo "gain_err_pct = $&gain_err_pct"
.endc
.end
