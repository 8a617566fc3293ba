katslope logic bench: the decoder and the level shifters driving the chip model
.include spice/katslope_model.spice

* SUPPLIES
Vvdda vdda_source 0 {vdd}
Rvdda vdda_source vdda 2
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 1

* CODE PINS
* benches/logic.tcl alters these for each code and for the reset case.
Vcode3 code3_source 0 0
Vcode2 code2_source 0 0
Vcode1 code1_source 0 0
Vcode0 code0_source 0 0
Vrstn rstn_source 0 {vddd}
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k
Rrstn rstn_source rstn 1k

* DEVICE AND LOAD
Xdut vdda vddd 0 code3 code2 code1 code0 rstn vout katslope_model
Cload vout 0 10p
Rload vout 0 50k

.option klu reltol=1e-5
.include logic_sweeps.spice
.end
