v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIRROR} -60 -120 0 0 0.4 0.4 {}
T {four 10/8 units a branch (40/8), so that M1 and M3 can be interdigitated} 40 -95 0 0 0.2 0.2 {}
T {sigma(VT) 0.25 mV a branch, half that of one 20/4, at VSG 0.96 V and 6.4 uA (1.02 V slow, 0.89 V fast)} 40 -65 0 0 0.2 0.2 {}
T {CASCODES} -60 120 0 0 0.4 0.4 {}
T {20/1: 0.2 V overdrive, lifts mirror output resistance for the slope budget} 40 105 0 0 0.2 0.2 {}
T {no larger with the 40/8 mirror: their mismatch reaches the branch currents only through its output resistance} 40 135 0 0 0.2 0.2 {}
T {BIPOLARS AND R2} -60 500 0 0 0.4 0.4 {}
T {nine and 72 separate instances, because the kit draws one area mismatch per instance} 40 520 0 0 0.2 0.2 {}
T {selft=0: self-heating is under 10 mK at 1 uA a unit, and its thermal node stops the DC solve} 40 550 0 0 0.2 0.2 {}
T {R2 is twenty ladder units in series: every ratio is one of identical units, and beta moves in steps of 0.05} 140 700 0 0 0.2 0.2 {}
T {CASCODE BIAS} 1100 -120 0 0 0.4 0.4 {}
T {quarter copy, one 10/8 unit with no cascode: a cascode here would let the bias loop rest at zero} 1000 -90 0 0 0.2 0.2 {}
T {1.25/4 at a quarter of a branch: the mirror keeps 0.28 V (slow) to 0.46 V (fast) across it, 0.09 to 0.16 V above saturation} 1360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1[3:0] l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=D1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M3[3:0] l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VG}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=D3}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M5[3:0] l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=D5}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M7[3:0] l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VG}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=D7}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M9[3:0] l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VG}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=D9}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M11 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=VG}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=NB}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MC1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=D1}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=VA}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MC3 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l29 lab=D3}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=VCP}
C {lab_pin.sym} 220 230 0 1 {name=l31 lab=VB}
C {lab_pin.sym} 220 200 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MC5 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l33 lab=D5}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=VCP}
C {lab_pin.sym} 420 230 0 1 {name=l35 lab=IR3}
C {lab_pin.sym} 420 200 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MC7 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l37 lab=D7}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=VCP}
C {lab_pin.sym} 620 230 0 1 {name=l39 lab=IBA}
C {lab_pin.sym} 620 200 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MC9 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l41 lab=D9}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=VCP}
C {lab_pin.sym} 820 230 0 1 {name=l43 lab=IBB}
C {lab_pin.sym} 820 200 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MNB1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l49 lab=NB}
C {lab_pin.sym} 1180 400 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 1220 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l52 lab=VSS}
T {4/4 pair: 1:1 copy of the bias current} 1160 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MNB2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l53 lab=VCP}
C {lab_pin.sym} 1380 400 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 1420 430 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPB l=4u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=VCP}
C {lab_pin.sym} 1420 30 0 1 {name=l59 lab=VCP}
C {lab_pin.sym} 1420 0 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q1[8:0] model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=VA}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=VA}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/rsil.sym} 200 600 0 0 {name=R2[19:0] w=0.5e-6 l=42.035e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l65 lab=VB,N2[0:18]}
C {lab_pin.sym} 200 630 0 0 {name=l66 lab=N2[0:18],E2}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=Q2[71:0] model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 420 570 0 1 {name=l67 lab=E2}
C {lab_pin.sym} 380 600 0 0 {name=l68 lab=E2}
C {lab_pin.sym} 420 630 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l70 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=VG}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VA}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VB}
C {opin.sym} -300 -100 0 0 {name=p6 lab=IR3}
C {opin.sym} -300 -80 0 0 {name=p7 lab=IBA}
C {opin.sym} -300 -60 0 0 {name=p8 lab=IBB}
