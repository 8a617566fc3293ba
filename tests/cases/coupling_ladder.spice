* kat_ladder, extracted by Magic
.subckt kat_ladder VSS VA VB
X0 VA n1 VSS rsil l=42.04u w=0.5u
X1 n1 VSS VSS rsil l=42.04u w=0.5u
Cw0 VA VSS 2.5e-15
Cw1 VA n1 4e-16
Cw2 n1 VB 1.5f
Cw3 VB 0 3e-17
Rfloat0 n2 0 1e15
.ends kat_ladder
