* kat_core, extracted by Magic
.subckt kat_core VDD VSS VA E2
X0 VA VA VSS VSS npn13g2 nx=1 selft=0
X1 VSS VSS VSS VSS npn13g2 nx=1 selft=0
X2 vss VSS VSS vss npn13G2 nx=1 selft=0
X3 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X4 VSS VSS VSS rsil l=42.04u w=0.5u
X5 E2 E2 VSS VSS npn13g2 nx=1 selft=0
X6 VSS VSS VSS E2 npn13g2 nx=1 selft=0
Cw0 VA VSS 2.5e-15
.ends kat_core
