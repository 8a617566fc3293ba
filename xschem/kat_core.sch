v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kat_core: bipolar core, PMOS mirror with cascodes, cascode bias} -1000 -640 0 0 0.5 0.5 {}
T {MIRROR} 0 -540 0 0 0.4 0.4 {}
T {four 10/8 units a branch (40/8), so that M1 and M3 can be interdigitated} 0 -495 0 0 0.2 0.2 {}
T {sigma(VT) 0.25 mV a branch, half that of one 20/4, at VSG 0.96 V and 6.4 uA (1.02 V slow, 0.89 V fast)} 0 -470 0 0 0.2 0.2 {}
T {CASCODES} 1540 -230 0 0 0.4 0.4 {}
T {20/1: 0.2 V overdrive, lifts mirror output resistance
for the slope budget} 1540 -185 0 0 0.2 0.2 {}
T {no larger with the 40/8 mirror: their mismatch reaches
the branch currents only through its output resistance} 1540 -145 0 0 0.2 0.2 {}
T {BIPOLARS AND R2} 600 160 0 0 0.4 0.4 {}
T {nine and 72 separate instances, because the kit draws one area mismatch per instance} 600 205 0 0 0.2 0.2 {}
T {selft=0: self-heating is under 10 mK at 1 uA a unit, and its thermal node stops the DC solve} 600 230 0 0 0.2 0.2 {}
T {R2 is twenty ladder units in series: every ratio is one of identical units, and beta moves in steps of 0.05} 600 255 0 0 0.2 0.2 {}
T {CASCODE BIAS} -1000 -540 0 0 0.4 0.4 {}
T {quarter copy, one 10/8 unit
with no cascode: a cascode
here would let the bias loop
rest at zero} -1000 -210 0 0 0.2 0.2 {}
T {1.25/4 at a quarter of a branch: the mirror
keeps 0.28 V (slow) to 0.46 V (fast) across it,
0.09 to 0.16 V above saturation} -520 -225 0 0 0.2 0.2 {}
T {4/4 pair: 1:1 copy of the bias current} -760 320 0 0 0.2 0.2 {}
N -1000 -420 1420 -420 {lab=VDD}
N -1000 400 420 400 {lab=VSS}
N -1000 -250 1360 -250 {lab=VG}
N -540 -70 1360 -70 {lab=VCP}
N -820 -320 -840 -320 {lab=VG}
N -840 -320 -840 -250 {lab=VG}
N -780 -320 -780 -350 {lab=VDD}
N -780 -350 -780 -420 {lab=VDD}
N -20 -320 -40 -320 {lab=VG}
N -40 -320 -40 -250 {lab=VG}
N 20 -320 20 -350 {lab=VDD}
N 20 -350 20 -420 {lab=VDD}
N 380 -320 360 -320 {lab=VG}
N 360 -320 360 -250 {lab=VG}
N 420 -320 420 -350 {lab=VDD}
N 420 -350 420 -420 {lab=VDD}
N 780 -320 760 -320 {lab=VG}
N 760 -320 760 -250 {lab=VG}
N 820 -320 820 -350 {lab=VDD}
N 820 -350 820 -420 {lab=VDD}
N 1080 -320 1060 -320 {lab=VG}
N 1060 -320 1060 -250 {lab=VG}
N 1120 -320 1120 -350 {lab=VDD}
N 1120 -350 1120 -420 {lab=VDD}
N 1380 -320 1360 -320 {lab=VG}
N 1360 -320 1360 -250 {lab=VG}
N 1420 -320 1420 -350 {lab=VDD}
N 1420 -350 1420 -420 {lab=VDD}
N 20 -290 20 -170 {lab=D1}
N -20 -140 -40 -140 {lab=VCP}
N -40 -140 -40 -70 {lab=VCP}
N 420 -290 420 -170 {lab=D3}
N 380 -140 360 -140 {lab=VCP}
N 360 -140 360 -70 {lab=VCP}
N 820 -290 820 -170 {lab=D5}
N 780 -140 760 -140 {lab=VCP}
N 760 -140 760 -70 {lab=VCP}
N 1120 -290 1120 -170 {lab=D7}
N 1080 -140 1060 -140 {lab=VCP}
N 1060 -140 1060 -70 {lab=VCP}
N 1420 -290 1420 -170 {lab=D9}
N 1380 -140 1360 -140 {lab=VCP}
N 1360 -140 1360 -70 {lab=VCP}
N -780 -290 -780 230 {lab=NB}
N -540 -350 -540 -420 {lab=VDD}
N -540 -320 -540 -350 {lab=VDD}
N -540 -290 -540 230 {lab=VCP}
N -580 -320 -600 -320 {lab=VCP}
N -600 -320 -600 -280 {lab=VCP}
N -600 -280 -540 -280 {lab=VCP}
N -740 260 -580 260 {lab=NB}
N -700 260 -700 200 {lab=NB}
N -700 200 -780 200 {lab=NB}
N -780 260 -780 290 {lab=VSS}
N -780 290 -780 400 {lab=VSS}
N -540 260 -540 290 {lab=VSS}
N -540 290 -540 400 {lab=VSS}
N 20 -110 20 230 {lab=VA}
N 20 60 -200 60 {lab=VA}
N -20 260 -40 260 {lab=VA}
N -40 260 -40 200 {lab=VA}
N -40 200 20 200 {lab=VA}
N 20 260 20 290 {lab=VSS}
N 20 290 20 400 {lab=VSS}
N 420 -110 420 0 {lab=VB}
N 420 0 240 0 {lab=VB}
N 380 260 360 260 {lab=E2}
N 360 260 360 200 {lab=E2}
N 360 200 420 200 {lab=E2}
N 420 200 420 230 {lab=E2}
N 420 260 420 290 {lab=VSS}
N 420 290 420 400 {lab=VSS}
N 820 -110 820 100 {lab=IR3}
N 820 100 2100 100 {lab=IR3}
N 1120 -110 1120 60 {lab=IBA}
N 1120 60 2100 60 {lab=IBA}
N 1420 -110 1420 20 {lab=IBB}
N 1420 20 2100 20 {lab=IBB}
C {iopin.sym} -1000 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1000 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1000 -250 0 0 {name=p3 lab=VG}
C {iopin.sym} -200 60 0 1 {name=p4 lab=VA}
C {iopin.sym} 240 0 0 1 {name=p5 lab=VB}
C {opin.sym} 2100 100 0 0 {name=p6 lab=IR3}
C {opin.sym} 2100 60 0 0 {name=p7 lab=IBA}
C {opin.sym} 2100 20 0 0 {name=p8 lab=IBB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -320 0 0 {name=M1[3:0] l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -320 0 0 {name=M3[3:0] l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -320 0 0 {name=M5[3:0] l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -320 0 0 {name=M7[3:0] l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -320 0 0 {name=M9[3:0] l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -320 0 0 {name=M11 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 0 {name=MC1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -140 0 0 {name=MC3 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -140 0 0 {name=MC5 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -140 0 0 {name=MC7 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -140 0 0 {name=MC9 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -760 260 0 1 {name=MNB1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 260 0 0 {name=MNB2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 -320 0 0 {name=MPB l=4u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q1[8:0] model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/rsil.sym} 420 100 0 0 {name=R2[19:0] w=0.5e-6 l=42.035e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 400 260 0 0 {name=Q2[71:0] model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 420 70 0 0 {name=l1 lab=VB,N2[0:18]}
C {lab_pin.sym} 420 130 0 0 {name=l2 lab=N2[0:18],E2}
C {lab_wire.sym} 390 200 0 0 {name=l3 lab=E2}
C {lab_wire.sym} -740 200 0 0 {name=l4 lab=NB}
C {lab_wire.sym} -300 -70 0 0 {name=l5 lab=VCP}
C {lab_wire.sym} 20 -210 0 0 {name=l6 lab=D1}
C {lab_wire.sym} 420 -210 0 0 {name=l7 lab=D3}
C {lab_wire.sym} 820 -210 0 0 {name=l8 lab=D5}
C {lab_wire.sym} 1120 -210 0 0 {name=l9 lab=D7}
C {lab_wire.sym} 1420 -210 0 0 {name=l10 lab=D9}
N 20 -140 70 -140 {lab=VDD}
C {lab_pin.sym} 70 -140 0 1 {name=l11 lab=VDD}
N 420 -140 470 -140 {lab=VDD}
C {lab_pin.sym} 470 -140 0 1 {name=l12 lab=VDD}
N 820 -140 870 -140 {lab=VDD}
C {lab_pin.sym} 870 -140 0 1 {name=l13 lab=VDD}
N 1120 -140 1170 -140 {lab=VDD}
C {lab_pin.sym} 1170 -140 0 1 {name=l14 lab=VDD}
N 1420 -140 1470 -140 {lab=VDD}
C {lab_pin.sym} 1470 -140 0 1 {name=l15 lab=VDD}
