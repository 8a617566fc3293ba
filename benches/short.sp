kat_buffer output shorted to VSS and to VDDA through 1 Ohm, open load then 25 kOhm || 20 pF
.include spice/kat_ref.spice

* SCHEDULE
* Each short lasts 10 us and is followed by 25 us of recovery. The heavy load
* is connected 15 us before its first short.
.param light_low=40u light_high=75u heavy_on=110u heavy_low=125u heavy_high=160u
.param short_time=10u recovery_time=25u edge=50n
.param stop_time={heavy_high + short_time + recovery_time}

* SUPPLY
Vvdda vdda_source 0 pwl(0 0 10u {vdd})
Rvdda vdda_source vdda 2

* CORE
* Code 0 gives the largest IBB, and with it the largest limit current.
.param code=0
Vsw15 sw15 0 pwl(0 0 10u {code == 15 ? vdd : 0})
Vsw0 sw0 0 pwl(0 0 10u {code == 15 ? 0 : vdd})
Rsw_off sw_off 0 1k
Xref vdda 0 vg vg va vb vtap ibb
+ sw15 sw_off sw_off sw_off sw_off sw_off sw_off sw_off
+ sw_off sw_off sw_off sw_off sw_off sw_off sw_off sw0 kat_ref

* BUFFER AND SENSE SOURCES
Vbuffer_supply vdda vdd_buffer 0
Xbuffer vdd_buffer 0 vtap out_buffer out_buffer ibb kat_buffer
Vbuffer_out out_buffer out 0

* SHORTS AND LOAD
* Each switch is a conductance that sweeps between 1 pS and 1 S, by equal
* steps in log, within one edge. A linear sweep stopped on a timestep too
* small at fast as the short to VSS opened.
Vlow low 0 pwl(0 0 {light_low} 0 {light_low + edge} 1 {light_low + short_time} 1
+ {light_low + short_time + edge} 0 {heavy_low} 0 {heavy_low + edge} 1
+ {heavy_low + short_time} 1 {heavy_low + short_time + edge} 0)
Vhigh high 0 pwl(0 0 {light_high} 0 {light_high + edge} 1 {light_high + short_time} 1
+ {light_high + short_time + edge} 0 {heavy_high} 0 {heavy_high + edge} 1
+ {heavy_high + short_time} 1 {heavy_high + short_time + edge} 0)
Vheavy heavy 0 pwl(0 0 {heavy_on} 0 {heavy_on + edge} 1)
Bshort_low out 0 i = v(out) * exp(27.631 * (v(low) - 1))
Bshort_high out vdda i = v(out, vdda) * exp(27.631 * (v(high) - 1))
Bheavy out load i = v(out, load) * exp(27.631 * (v(heavy) - 1))
Rload load 0 25k
Cload load 0 20p

.csparam light_low = {light_low}
.csparam light_high = {light_high}
.csparam heavy_low = {heavy_low}
.csparam heavy_high = {heavy_high}
.csparam short_time = {short_time}
.csparam recovery_time = {recovery_time}
.csparam stop_time = {stop_time}

* 50 ns steps resolve the limiter's settling, which takes about 1 us.
.options klu method=gear reltol=1e-4 trtol=1
.control
* no transient fallback, should an operating point ever be solved
optran 1 1 1 0 1u 0
save v(out) i(vbuffer_supply) i(vbuffer_out) v(va) v(vb) v(xref.xcore.e2)
tran 50n $&stop_time 0 50n uic
let supply = i(vbuffer_supply)
let output = i(vbuffer_out)
let dvbe = v(va) - v(xref.xcore.e2)
let loop_error = v(va) - v(vb)
wrdata short.txt v(out) supply output dvbe loop_error

let light_low_open = light_low + short_time
let light_high_open = light_high + short_time
let light_end = light_high_open + recovery_time
let heavy_low_open = heavy_low + short_time
let heavy_high_open = heavy_high + short_time
echo "load short close open end" > short_schedule.txt
echo "light low $&light_low $&light_low_open $&light_high" >> short_schedule.txt
echo "light high $&light_high $&light_high_open $&light_end" >> short_schedule.txt
echo "heavy low $&heavy_low $&heavy_low_open $&heavy_high" >> short_schedule.txt
echo "heavy high $&heavy_high $&heavy_high_open $&stop_time" >> short_schedule.txt
.endc
.end
