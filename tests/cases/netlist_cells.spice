* cells for the nodeset-node tests
.subckt leaf p q vss
* p sees only a resistor, q a bipolar
XR1 p inner vss rppd w=1e-6 l=2e-6
XR2 inner q vss rppd w=1e-6 l=2e-6
XQ1 q q vss vss npn13G2 Nx=1
XC1 spare vss cparasitic C=1f
.ends leaf

.subckt top a b vss
XM1 gate a vss vss sg13_hv_nmos w=1u
+ l=1u
XM2 n[1] gate vss vss sg13_hv_nmos w=1u l=1u
XR3 a middle vss rsil w=1e-6 l=2e-6
XR4 middle b vss rhigh w=1e-6 l=2e-6
Xleft resistive active vss leaf
XR5 resistive b vss rppd w=1e-6 l=2e-6
.ends top
