katslope stability: loop gain of the core and the buffer by double injection
.include spice/katslope.spice

* SUPPLIES
Vvdda vdda_source 0 {vdd}
Rvdda vdda_source vdda 2
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 1

* CODE PINS
* benches/twopass.tcl sets code and includes the nodesets of its power-up.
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
Xdut vdda vddd 0 code3 code2 code1 code0 rstn vout ampout vg fb katslope_loops
Cload vout 0 10p
Rload vout 0 50k

* INJECTION
* Each loop is cut between its returning side y and its input side x. The
* 0 V sources sense the currents. A run drives either the series voltage
* (voltage injection) or the shunt current (current injection).
Vcore_y ampout core_node dc 0
Vcore_inject core_node core_x dc 0 ac 0
Vcore_x core_x vg dc 0
Icore_inject 0 core_node dc 0 ac 0
Vbuffer_y vout buffer_node dc 0
Vbuffer_inject buffer_node buffer_x dc 0 ac 0
Vbuffer_x buffer_x fb dc 0
Ibuffer_inject 0 buffer_node dc 0 ac 0

* OPERATING POINT
* Every AC analysis solves its own operating point. optran switches off
* ngspice's transient fallback, so a point that Newton, gmin or source
* stepping cannot reach from the nodesets ends the run. rshunt (1 TOhm from
* every node) let gmin stepping reach code 13 at fast with rsil units, where
* every method failed without it. With kat_core, kat_amp and kat_ladder
* extracted, code 5 at tt failed every method at the default reltol of 1e-3
* and converged by gmin stepping at 1e-4, as in the sweep. At tt direct
* Newton does not converge from the nodesets, so the points come from
* dynamic gmin stepping, whose steps itl2 limits; see the sweep deck for
* itl2 and gminfactor. keepopinfo keeps each operating point for the core check.
.option klu rshunt=1e12 reltol=1e-4 itl2=20 gminfactor=100 keepopinfo
.csparam code = {code}
* IBB, and so the buffer's bias, is largest at code 0 and smallest at code
* 15, and code 15 takes VOUT furthest from 1.00 V at -40 and 125 C.
.csparam load_grid = {code < 0.5 || code > 14.5}

.control
save v(core_x) v(core_node) i(vcore_x) i(vcore_y) v(buffer_x) v(buffer_node) i(vbuffer_x) i(vbuffer_y) v(xdut.va) v(xdut.xref.xcore.e2) v(xdut.vb)
set strict_errorhandling
optran 1 1 1 0 1u 0
echo "code dvbe loop_error" > stability_core{$&code}.txt
foreach loop core buffer
  alter v{$loop}_inject acmag = 1
  ac dec 20 10 100meg
  wrdata stability_{$loop}_voltage{$&code}.txt v({$loop}_x) v({$loop}_node)
  alter v{$loop}_inject acmag = 0
  setplot previous
  let dvbe = v(xdut.va) - v(xdut.xref.xcore.e2)
  let loop_error = v(xdut.va) - v(xdut.vb)
  echo "$&code $&dvbe $&loop_error" >> stability_core{$&code}.txt

  alter i{$loop}_inject acmag = 1
  ac dec 20 10 100meg
  wrdata stability_{$loop}_current{$&code}.txt i(v{$loop}_x) i(v{$loop}_y)
  alter i{$loop}_inject acmag = 0
  setplot previous
  let dvbe = v(xdut.va) - v(xdut.xref.xcore.e2)
  let loop_error = v(xdut.va) - v(xdut.vb)
  echo "$&code $&dvbe $&loop_error" >> stability_core{$&code}.txt
end

* LOAD GRID
* The buffer loop once more at the four ends of its load range, open and
* 25 kOhm with 0 and 20 pF. 1e15 Ohm stands for the open load.
if $&load_grid
  echo "load rload cload" > stability_loads{$&code}.txt
  set load = 0
  foreach rload 1e15 25e3
    foreach cload 0 20e-12
      alter Rload = $rload
      alter Cload = $cload
      echo "$load $rload $cload" >> stability_loads{$&code}.txt

      alter vbuffer_inject acmag = 1
      ac dec 20 10 100meg
      wrdata stability_load{$load}_voltage{$&code}.txt v(buffer_x) v(buffer_node)
      alter vbuffer_inject acmag = 0
      setplot previous
      let dvbe = v(xdut.va) - v(xdut.xref.xcore.e2)
      let loop_error = v(xdut.va) - v(xdut.vb)
      echo "$&code $&dvbe $&loop_error" >> stability_core{$&code}.txt

      alter ibuffer_inject acmag = 1
      ac dec 20 10 100meg
      wrdata stability_load{$load}_current{$&code}.txt i(vbuffer_x) i(vbuffer_y)
      alter ibuffer_inject acmag = 0
      setplot previous
      let dvbe = v(xdut.va) - v(xdut.xref.xcore.e2)
      let loop_error = v(xdut.va) - v(xdut.vb)
      echo "$&code $&dvbe $&loop_error" >> stability_core{$&code}.txt
      let next = $load + 1
      set load = "$&next"
    end
  end
end
.endc
.end
