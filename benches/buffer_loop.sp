kat_buffer loop gain by double injection over the load grid, biased by the core
.include spice/kat_ref.spice

* SUPPLY AND CODE
* benches/buffer_loop.tcl sets code, 0 or 15, and includes the nodesets of
* its power-up. Code 15 gives the lowest IBB and the highest VOUT.
Vvdda vdda 0 {vdd}
Vsw15 sw15 0 {code == 15 ? vdd : 0}
Vsw0 sw0 0 {code == 15 ? 0 : vdd}
Rsw_off sw_off 0 1k
Xref vdda 0 vg vg va vb vtap ibb
+ sw15 sw_off sw_off sw_off sw_off sw_off sw_off sw_off
+ sw_off sw_off sw_off sw_off sw_off sw_off sw_off sw0 kat_ref
Vibb ibb ibb_buffer 0
Xbuffer vdda 0 vtap inn out ibb_buffer kat_buffer

* LOAD
Rload out 0 50k
Cload out 0 10p

* LOOP BREAK
* The loop is cut between its returning side (OUT, y) and its input side
* (INN, x). A run drives either the series voltage or the shunt current.
Vbuffer_y out buffer_node dc 0
Vbuffer_inject buffer_node buffer_x dc 0 ac 0
Vbuffer_x buffer_x inn dc 0
Ibuffer_inject 0 buffer_node dc 0 ac 0

* keepopinfo keeps each operating point for the core check
.option klu rshunt=1e12 reltol=1e-4 keepopinfo
.csparam code = {code}

.control
save v(buffer_x) v(buffer_node) i(vbuffer_x) i(vbuffer_y) v(va) v(vb) v(xref.xcore.e2) v(out) v(vtap) i(vibb)
set strict_errorhandling
optran 1 1 1 0 1u 0
echo "code resistance capacitance dvbe loop_error vout vtap ib" > buffer_loop_op{$&code}.txt

* Open is 1 TOhm, so every case keeps the same node list.
foreach resistance 1e12 50e3 25e3
  alter rload resistance = $resistance
  foreach capacitance 0 10e-12 20e-12
    alter cload capacitance = $capacitance
    set case = code{$&code}_r{$resistance}_c{$capacitance}

    alter vbuffer_inject acmag = 1
    ac dec 20 10 100meg
    wrdata buffer_loop_voltage_{$case}.txt v(buffer_x) v(buffer_node)
    alter vbuffer_inject acmag = 0
    setplot previous
    let dvbe = v(va) - v(xref.xcore.e2)
    let loop_error = v(va) - v(vb)
    echo "$&code $resistance $capacitance $&dvbe $&loop_error $&v(out) $&v(vtap) $&i(vibb)" >> buffer_loop_op{$&code}.txt

    alter ibuffer_inject acmag = 1
    ac dec 20 10 100meg
    wrdata buffer_loop_current_{$case}.txt i(vbuffer_x) i(vbuffer_y)
    alter ibuffer_inject acmag = 0
    destroy all
  end
end
.endc
.end
