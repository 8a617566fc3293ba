katslope code change: code 0 to 15, 15 to 0, then 7 to 8, after a power-up at code 0
.include spice/katslope.spice

* SCHEDULE
* Start-up settles within about 12 us of the ramp, so the first edge comes
* 30 us after it. Each measured step gets 40 us, and code 7 gets 30 us to
* settle before the step to 8.
.param first_edge=40u to_zero=80u to_seven=120u to_eight=150u stop_time=190u
.param edge=2n
.param code_a=15 code_b=0 code_c=7 code_d=8
.func level(code, bit) {vddd * (floor(code / pow(2, bit)) - 2 * floor(code / pow(2, bit + 1)))}

* SUPPLIES
Vvdda vdda_source 0 pwl(0 0 10u {vdd})
Rvdda vdda_source vdda 2
Vvddd vddd_source 0 pwl(0 0 10u {vddd})
Rvddd vddd_source vddd 1

* CODE PINS
* Code 0 holds every pin low through the ramp. RST_N ramps with VDDD.
Vcode3 code3_source 0 pwl(0 0 {first_edge} 0 {first_edge + edge} {level(code_a, 3)}
+ {to_zero} {level(code_a, 3)} {to_zero + edge} {level(code_b, 3)}
+ {to_seven} {level(code_b, 3)} {to_seven + edge} {level(code_c, 3)}
+ {to_eight} {level(code_c, 3)} {to_eight + edge} {level(code_d, 3)})
Vcode2 code2_source 0 pwl(0 0 {first_edge} 0 {first_edge + edge} {level(code_a, 2)}
+ {to_zero} {level(code_a, 2)} {to_zero + edge} {level(code_b, 2)}
+ {to_seven} {level(code_b, 2)} {to_seven + edge} {level(code_c, 2)}
+ {to_eight} {level(code_c, 2)} {to_eight + edge} {level(code_d, 2)})
Vcode1 code1_source 0 pwl(0 0 {first_edge} 0 {first_edge + edge} {level(code_a, 1)}
+ {to_zero} {level(code_a, 1)} {to_zero + edge} {level(code_b, 1)}
+ {to_seven} {level(code_b, 1)} {to_seven + edge} {level(code_c, 1)}
+ {to_eight} {level(code_c, 1)} {to_eight + edge} {level(code_d, 1)})
Vcode0 code0_source 0 pwl(0 0 {first_edge} 0 {first_edge + edge} {level(code_a, 0)}
+ {to_zero} {level(code_a, 0)} {to_zero + edge} {level(code_b, 0)}
+ {to_seven} {level(code_b, 0)} {to_seven + edge} {level(code_c, 0)}
+ {to_eight} {level(code_c, 0)} {to_eight + edge} {level(code_d, 0)})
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

.csparam first_edge = {first_edge}
.csparam to_zero = {to_zero}
.csparam to_seven = {to_seven}
.csparam to_eight = {to_eight}
.csparam stop_time = {stop_time}
.csparam code_a = {code_a}
.csparam code_b = {code_b}
.csparam code_c = {code_c}
.csparam code_d = {code_d}

* With the default trtol of 7 the slow corner at -40 C stopped on a timestep
* too small in Q1 a few us into the ramp, and a tighter truncation limit runs it.
* reltol 1e-3 is too coarse for the 0.1 % band (about 1 mV), so the deck
* solves at 1e-4 with steps of up to 100 ns, which kept every figure within
* 0.01 us and 0.03 mV of a run at 1e-5 (slow, 125 C). Without rshunt the
* slow corner at -40 C stopped on a timestep too small in a core npn13G2
* unit 3.5 us into the ramp, as startup_state once did.
.options klu method=gear reltol=1e-4 trtol=1 rshunt=1e12
.control
save v(vout) v(xdut.xloops.va) v(xdut.xloops.xref.xcore.e2) v(xdut.xloops.vb)
tran 100n $&stop_time 0 100n uic
let loop_error = v(xdut.xloops.va) - v(xdut.xloops.vb)
let dvbe = v(xdut.xloops.va) - v(xdut.xloops.xref.xcore.e2)
wrdata code_change.txt v(vout) dvbe loop_error

echo "from to edge end" > code_change_schedule.txt
echo "0 $&code_a $&first_edge $&to_zero" >> code_change_schedule.txt
echo "$&code_a $&code_b $&to_zero $&to_seven" >> code_change_schedule.txt
echo "$&code_c $&code_d $&to_eight $&stop_time" >> code_change_schedule.txt
.endc
.end
