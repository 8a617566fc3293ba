* katslope top level

.include kat_ref.spice

.subckt katslope VDDA VDDD VSS CODE[3] CODE[2] CODE[1] CODE[0] RST_N VOUT
Xloops VDDA VDDD VSS CODE[3] CODE[2] CODE[1] CODE[0] RST_N VOUT VG VG VOUT katslope_loops
.ends katslope

* Both feedback loops come out as port pairs (AMPOUT to VG, VOUT to FB), which
* katslope ties, so that the stability testbench can break each one.
.subckt katslope_loops VDDA VDDD VSS CODE[3] CODE[2] CODE[1] CODE[0] RST_N VOUT AMPOUT VG FB
Xcontrol VDDA VDDD VSS CODE[3] CODE[2] CODE[1] CODE[0] RST_N
+ SW15 SW14 SW13 SW12 SW11 SW10 SW9 SW8
+ SW7 SW6 SW5 SW4 SW3 SW2 SW1 SW0 katslope_control

* REFERENCE AND BUFFER
Xref VDDA VSS AMPOUT VG VA VB VTAP IBB
+ SW15 SW14 SW13 SW12 SW11 SW10 SW9 SW8
+ SW7 SW6 SW5 SW4 SW3 SW2 SW1 SW0 kat_ref
Xbuffer VDDA VSS VTAP FB VOUT IBB kat_buffer
.ends katslope_loops

* The decoder and the level shifters, shared with the chip model in
* katslope_model.spice.
.subckt katslope_control VDDA VDDD VSS CODE[3] CODE[2] CODE[1] CODE[0] RST_N
+ SW[15] SW[14] SW[13] SW[12] SW[11] SW[10] SW[9] SW[8]
+ SW[7] SW[6] SW[5] SW[4] SW[3] SW[2] SW[1] SW[0]
Xdecode VDDD VSS RST_N CODE[3] CODE[2] CODE[1] CODE[0]
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8
+ SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 kat_decode

* LEVEL SHIFTERS
* Bit 0 wakes high and the others low, so the ladder sits at code 0 while VDDD is absent.
Xshift0 VDDD VDDA VSS SEL0 SW[0] kat_lvlshift_on
Xshift1 VDDD VDDA VSS SEL1 SW[1] kat_lvlshift
Xshift2 VDDD VDDA VSS SEL2 SW[2] kat_lvlshift
Xshift3 VDDD VDDA VSS SEL3 SW[3] kat_lvlshift
Xshift4 VDDD VDDA VSS SEL4 SW[4] kat_lvlshift
Xshift5 VDDD VDDA VSS SEL5 SW[5] kat_lvlshift
Xshift6 VDDD VDDA VSS SEL6 SW[6] kat_lvlshift
Xshift7 VDDD VDDA VSS SEL7 SW[7] kat_lvlshift
Xshift8 VDDD VDDA VSS SEL8 SW[8] kat_lvlshift
Xshift9 VDDD VDDA VSS SEL9 SW[9] kat_lvlshift
Xshift10 VDDD VDDA VSS SEL10 SW[10] kat_lvlshift
Xshift11 VDDD VDDA VSS SEL11 SW[11] kat_lvlshift
Xshift12 VDDD VDDA VSS SEL12 SW[12] kat_lvlshift
Xshift13 VDDD VDDA VSS SEL13 SW[13] kat_lvlshift
Xshift14 VDDD VDDA VSS SEL14 SW[14] kat_lvlshift
Xshift15 VDDD VDDA VSS SEL15 SW[15] kat_lvlshift
.ends katslope_control
