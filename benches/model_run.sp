katslope model: the Verilog-A model over temperature at one code

* SUPPLY AND CODE
* benches/model.tcl writes the switch sources and the model card of this corner.
Vvdda vdda 0 {vdd}
.include model_switches.spice

* MODEL AND LOAD
* Every switch line has a node of its own: OSDI devices with several terminals
* on one node (ground here) read no voltage on them in ngspice 45.
Nref vdda vss sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 vout kat_ref_model
Vvss vss 0 0
Cload vout 0 10p
Rload vout 0 50k

.csparam code = {code}
.csparam sweep_step = {sweep_step}
.control
set strict_errorhandling
optran 1 1 1 0 1u 0
dc temp -40 125 $&sweep_step
wrdata model_code{$&code}.txt v(vout)
.endc
.end
