.subckt leaf p q
XR1 p q 0 rppd w=1e-6 l=2e-6
.ends leaf
.subckt top a
Xone a leaf
.ends top
