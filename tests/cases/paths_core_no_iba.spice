* kat_core without its IBA leg
.subckt kat_core VDD VSS VG VA VB IR3 IBA IBB
XM1 D1 VG VDD VDD sg13_hv_pmos w=10u l=8u
XM3 D3 VG VDD VDD sg13_hv_pmos w=10u l=8u
XM5 D5 VG VDD VDD sg13_hv_pmos w=10u l=8u
XM9 D9 VG VDD VDD sg13_hv_pmos w=10u l=8u
XMC9 IBB VCP D9 VDD sg13_hv_pmos w=20u l=1u
XM11 NB VG VDD VDD sg13_hv_pmos w=10u l=8u
XMPB VCP VCP VDD
+ VDD sg13_hv_pmos w=1.25u l=4u
XD VDD VDD VDD VDD sg13_hv_pmos w=10u l=8u
Cw1 VDD VG 2e-13
XQ1 VA VA VSS VSS npn13G2 Nx=1
.ends kat_core
