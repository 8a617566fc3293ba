* katslope top level

.include kat_ref.spice

.subckt katslope VDDA VDDD VSS CODE[3] CODE[2] CODE[1] CODE[0] RST_N VOUT
Xloops VDDA VDDD VSS CODE[3] CODE[2] CODE[1] CODE[0] RST_N VOUT VG VG VOUT katslope_loops
.ends katslope

* Both feedback loops come out as port pairs (AMPOUT to VG, VOUT to FB), which
* katslope ties, so that the stability testbench can break each one.
.subckt katslope_loops VDDA VDDD VSS CODE[3] CODE[2] CODE[1] CODE[0] RST_N VOUT AMPOUT VG FB
Xdecode VDDD VSS RST_N CODE[3] CODE[2] CODE[1] CODE[0]
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8
+ SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 kat_decode

* LEVEL SHIFTERS
* Bit 0 wakes high and the others low, so the ladder sits at code 0 while VDDD is absent.
Xshift0 VDDD VDDA VSS SEL0 SW0 kat_lvlshift_on
Xshift1 VDDD VDDA VSS SEL1 SW1 kat_lvlshift
Xshift2 VDDD VDDA VSS SEL2 SW2 kat_lvlshift
Xshift3 VDDD VDDA VSS SEL3 SW3 kat_lvlshift
Xshift4 VDDD VDDA VSS SEL4 SW4 kat_lvlshift
Xshift5 VDDD VDDA VSS SEL5 SW5 kat_lvlshift
Xshift6 VDDD VDDA VSS SEL6 SW6 kat_lvlshift
Xshift7 VDDD VDDA VSS SEL7 SW7 kat_lvlshift
Xshift8 VDDD VDDA VSS SEL8 SW8 kat_lvlshift
Xshift9 VDDD VDDA VSS SEL9 SW9 kat_lvlshift
Xshift10 VDDD VDDA VSS SEL10 SW10 kat_lvlshift
Xshift11 VDDD VDDA VSS SEL11 SW11 kat_lvlshift
Xshift12 VDDD VDDA VSS SEL12 SW12 kat_lvlshift
Xshift13 VDDD VDDA VSS SEL13 SW13 kat_lvlshift
Xshift14 VDDD VDDA VSS SEL14 SW14 kat_lvlshift
Xshift15 VDDD VDDA VSS SEL15 SW15 kat_lvlshift

* REFERENCE AND BUFFER
Xref VDDA VSS AMPOUT VG VA VB VTAP IBB
+ SW15 SW14 SW13 SW12 SW11 SW10 SW9 SW8
+ SW7 SW6 SW5 SW4 SW3 SW2 SW1 SW0 kat_ref
Xbuffer VDDA VSS VTAP FB VOUT IBB kat_buffer
.ends katslope_loops
