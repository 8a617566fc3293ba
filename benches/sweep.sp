katslope sweep: one code from -40 C to 125 C
.include spice/katslope.spice

* SUPPLIES
* 2 Ohm and 1 Ohm model the supply lines; the code pins see 1 kOhm from the register bank.
Vvdda vdda_source 0 {vdd}
Rvdda vdda_source vdda 2
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 1

* CODE PINS
* benches/twopass.tcl sets code and includes the nodesets of its power-up at
* the corner temperature.
Vcode3 code3_source 0 {vddd*floor(code/8)}
Vcode2 code2_source 0 {vddd*(floor(code/4)-2*floor(code/8))}
Vcode1 code1_source 0 {vddd*(floor(code/2)-2*floor(code/4))}
Vcode0 code0_source 0 {vddd*(code-2*floor(code/2))}
Vrstn rstn_source 0 {vddd}
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k
Rrstn rstn_source rstn 1k

* DEVICE AND LOAD
Xdut vdda vddd 0 code3 code2 code1 code0 rstn vout vg vg vout katslope_loops
Cload vout 0 10p
Rload vout 0 50k

* SOLVER
* rshunt ties every node to ground through 1 TOhm (under 1 pA at VA), which
* defines the idle ends of the R1 strings below the active tap. reltol 1e-4
* keeps the 0.2 mV steps of the default out of the line fit; at 1e-5 some
* points above 100 C failed every method at slow. optran switches off
* ngspice's transient fallback, so a point that Newton, gmin or source
* stepping cannot reach ends the run.
* With the drawn blocks extracted, direct Newton from the nodesets failed at
* tt (code 8, also with 1000 iterations and from nodesets of a converged
* point), so each leg's first point is found by dynamic gmin stepping, whose
* steps itl2 also limits. At itl2=20 a failed gmin step costs 20 iterations
* instead of 200, and with gmin divided by up to 100 a step that point took
* 517 iterations against 1411; the temperature steps that follow take about
* 3 each.
.option klu rshunt=1e12 reltol=1e-4 itl2=20 gminfactor=100
.csparam code = {code}
* the 5 C grid point nearest the corner temperature, where the power-up ran
.csparam sweep_start = {5*floor(corner_temperature/5+0.5)}

.control
set strict_errorhandling
optran 1 1 1 0 1u 0
* Each leg solves its first point from the nodesets and follows the running
* core to one end by continuation. A corner at an end of the range runs one
* leg only. Each step changes the temperature of every device, about 0.5 s
* of CPU whatever the step, so the legs step on the 5 C grid of the figures:
* at tt that took 1225 s against 1558 s with 2.5 C steps, and moved the line
* deviation at codes 7 and 8 by 6 uV.
foreach stop 125 -40
  if $&sweep_start <> $stop
    let step = 5
    if $stop < 0
      let step = -5
    end
    save v(vout) v(xdut.va) v(xdut.vb) v(xdut.xref.xcore.e2)
    dc temp $&sweep_start $stop $&step
    let loop_error = v(xdut.va) - v(xdut.vb)
    let dvbe = v(xdut.va) - v(xdut.xref.xcore.e2)
    wrdata sweep_to{$stop}_code{$&code}.txt v(vout) v(xdut.va) dvbe loop_error
    destroy all
  end
end
.endc
.end
