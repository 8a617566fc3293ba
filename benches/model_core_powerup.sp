katslope model parameters: power-up of the core loop without the buffer
.include spice/kat_ref.spice

* SUPPLY AND CODE
* benches/model.tcl sets code. The selected switch line rises with VDDA.
Vvdda vdda_source 0 pwl(0 0 10u {vdd})
Rvdda vdda_source vdda 2
.include model_switches.spice

* CORE LOOP
* The buffer's bias diode sits near 0.8 V, which Vibb stands in for.
Xref vdda 0 vg vg va vb vtap ibb
+ sw15 sw14 sw13 sw12 sw11 sw10 sw9 sw8
+ sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0 kat_ref
Vibb ibb 0 0.8

.options klu method=gear reltol=1e-4 trtol=1
.control
optran 1 1 1 0 1u 0
save v(vtap)
tran 100n 40u uic
wrnodev powerup_state.txt
.endc
.end
