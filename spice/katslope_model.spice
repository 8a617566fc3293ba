* katslope chip model: the decoder and the level shifters on transistors in front of
* the Verilog-A model of the analog part (model/kat_ref.va, compiled by make into
* build/model/kat_ref.osdi). The card kat_ref_model is the model bench's
* model_card.spice of the corner to be simulated.

.include katslope.spice

.subckt katslope_model VDDA VDDD VSS CODE[3] CODE[2] CODE[1] CODE[0] RST_N VOUT
Xcontrol VDDA VDDD VSS CODE[3] CODE[2] CODE[1] CODE[0] RST_N
+ SW15 SW14 SW13 SW12 SW11 SW10 SW9 SW8
+ SW7 SW6 SW5 SW4 SW3 SW2 SW1 SW0 katslope_control
Nref VDDA VSS SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 VOUT kat_ref_model
.ends katslope_model
