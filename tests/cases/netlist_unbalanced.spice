.subckt open a b
XR1 a b 0 rppd w=1e-6 l=2e-6
