kat_buffer loop bench power-up: settled state for the nodesets of benches/buffer_loop.sp
.include spice/kat_ref.spice

* SUPPLY AND CODE
* benches/buffer_loop.tcl sets code, 0 or 15.
Vvdda vdda 0 pwl(0 0 10u {vdd})
Vsw15 sw15 0 pwl(0 0 10u {code == 15 ? vdd : 0})
Vsw0 sw0 0 pwl(0 0 10u {code == 15 ? 0 : vdd})
Rsw_off sw_off 0 1k
Xref vdda 0 vg vg va vb vtap ibb
+ sw15 sw_off sw_off sw_off sw_off sw_off sw_off sw_off
+ sw_off sw_off sw_off sw_off sw_off sw_off sw_off sw0 kat_ref
Vibb ibb ibb_buffer 0
Xbuffer vdda 0 vtap inn out ibb_buffer kat_buffer

* LOAD AND LOOP BREAK
Rload out 0 50k
Cload out 0 10p
Vbuffer_y out buffer_node dc 0
Vbuffer_inject buffer_node buffer_x dc 0
Vbuffer_x buffer_x inn dc 0

.options method=gear reltol=1e-4 trtol=1
.control
* no transient fallback, should an operating point ever be solved
optran 1 1 1 0 1u 0
save v(out)
tran 100n 40u uic
wrnodev powerup_state.txt
.endc
.end
