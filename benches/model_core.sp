katslope model parameters: the core loop without the buffer over temperature
.include spice/kat_ref.spice

* SUPPLY AND CODE
Vvdda vdda_source 0 {vdd}
Rvdda vdda_source vdda 2
.include model_switches.spice

* CORE LOOP
Xref vdda 0 vg vg va vb vtap ibb
+ sw15 sw14 sw13 sw12 sw11 sw10 sw9 sw8
+ sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0 kat_ref
Vibb ibb 0 0.8

* SOLVER
* As in the sweep deck: each leg's first point by dynamic gmin stepping from
* the nodesets of the power-up, with the transient fallback off.
.option klu rshunt=1e12 reltol=1e-4 itl2=20 gminfactor=100
.csparam code = {code}
.csparam sweep_start = {5*floor(corner_temperature/5+0.5)}

.control
set strict_errorhandling
optran 1 1 1 0 1u 0
foreach stop 125 -40
  if $&sweep_start <> $stop
    let step = 5
    if $stop < 0
      let step = -5
    end
    save v(va) v(vb) v(xref.xcore.e2) v(vtap) i(vibb) i(vvdda)
    dc temp $&sweep_start $stop $&step
    let dvbe = v(va) - v(xref.xcore.e2)
    let loop_error = v(va) - v(vb)
    let bias = i(vibb)
    let supply = -i(vvdda)
    wrdata core_to{$stop}_code{$&code}.txt v(va) dvbe loop_error v(vtap) bias supply
    destroy all
  end
end
.endc
.end
