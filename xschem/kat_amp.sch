v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -560 0 0 {name=p3 lab=INP}
C {ipin.sym} -700 -540 0 0 {name=p4 lab=INN}
C {opin.sym} -700 -520 0 0 {name=p5 lab=OUT}
C {ipin.sym} -700 -500 0 0 {name=p6 lab=IB}
T {BIAS} -300 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -560 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -590 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -280 -530 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -320 -560 0 0 {name=l3 lab=IB}
C {lab_pin.sym} -280 -560 0 1 {name=l4 lab=VSS}
T {IB diode, four units,
0.7 to 0.95 V over 4
to 16 uA} -360 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -560 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -590 0 1 {name=l5 lab=IB}
C {lab_pin.sym} -40 -530 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -80 -560 0 0 {name=l7 lab=IB}
C {lab_pin.sym} -40 -560 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -560 0 0 {name=MB3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -590 0 1 {name=l9 lab=IB}
C {lab_pin.sym} 200 -530 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 160 -560 0 0 {name=l11 lab=IB}
C {lab_pin.sym} 200 -560 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -560 0 0 {name=MB4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -590 0 1 {name=l13 lab=IB}
C {lab_pin.sym} 440 -530 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 400 -560 0 0 {name=l15 lab=IB}
C {lab_pin.sym} 440 -560 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -560 0 0 {name=MB5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -590 0 1 {name=l17 lab=PB}
C {lab_pin.sym} 680 -530 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 640 -560 0 0 {name=l19 lab=IB}
C {lab_pin.sym} 680 -560 0 1 {name=l20 lab=VSS}
T {one unit, IB/4 to the
reference} 600 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -560 0 0 {name=MP0 l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -590 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 920 -530 0 1 {name=l22 lab=PB}
C {lab_pin.sym} 880 -560 0 0 {name=l23 lab=PB}
C {lab_pin.sym} 920 -560 0 1 {name=l24 lab=VDD}
T {reference diode} 840 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -300 0 0 {name=MT1 l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -280 -270 0 1 {name=l26 lab=TAIL}
C {lab_pin.sym} -320 -300 0 0 {name=l27 lab=PB}
C {lab_pin.sym} -280 -300 0 1 {name=l28 lab=VDD}
T {tail, four units, IB
in total, so 2.25 uA
an input at 4.5 uA} -360 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -300 0 0 {name=MT2 l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -330 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -40 -270 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} -80 -300 0 0 {name=l31 lab=PB}
C {lab_pin.sym} -40 -300 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -300 0 0 {name=MT3 l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -330 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 200 -270 0 1 {name=l34 lab=TAIL}
C {lab_pin.sym} 160 -300 0 0 {name=l35 lab=PB}
C {lab_pin.sym} 200 -300 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -300 0 0 {name=MT4 l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -330 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 440 -270 0 1 {name=l38 lab=TAIL}
C {lab_pin.sym} 400 -300 0 0 {name=l39 lab=PB}
C {lab_pin.sym} 440 -300 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -300 0 0 {name=M7A l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -330 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 680 -270 0 1 {name=l42 lab=OUT}
C {lab_pin.sym} 640 -300 0 0 {name=l43 lab=PB}
C {lab_pin.sym} 680 -300 0 1 {name=l44 lab=VDD}
T {second-stage load,
five units, 1.25 IB,
above the tail so that
OUT slews up without a
dip} 600 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=M7B l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 920 -270 0 1 {name=l46 lab=OUT}
C {lab_pin.sym} 880 -300 0 0 {name=l47 lab=PB}
C {lab_pin.sym} 920 -300 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -300 0 0 {name=M7C l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -330 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1160 -270 0 1 {name=l50 lab=OUT}
C {lab_pin.sym} 1120 -300 0 0 {name=l51 lab=PB}
C {lab_pin.sym} 1160 -300 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -300 0 0 {name=M7D l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1400 -270 0 1 {name=l54 lab=OUT}
C {lab_pin.sym} 1360 -300 0 0 {name=l55 lab=PB}
C {lab_pin.sym} 1400 -300 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -300 0 0 {name=M7E l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -330 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1640 -270 0 1 {name=l58 lab=OUT}
C {lab_pin.sym} 1600 -300 0 0 {name=l59 lab=PB}
C {lab_pin.sym} 1640 -300 0 1 {name=l60 lab=VDD}
T {INPUT PAIR AND MIRROR LOAD} -300 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -60 0 0 {name=M1A l=3u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -90 0 1 {name=l61 lab=TAIL}
C {lab_pin.sym} -280 -30 0 1 {name=l62 lab=X}
C {lab_pin.sym} -320 -60 0 0 {name=l63 lab=INP}
C {lab_pin.sym} -280 -60 0 1 {name=l64 lab=VDD}
T {40/3 in weak
inversion, 240 um2 a
side, 0.4 mV sigma,
about 25 nV/rtHz} -360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -60 0 0 {name=M2A l=3u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -90 0 1 {name=l65 lab=TAIL}
C {lab_pin.sym} -40 -30 0 1 {name=l66 lab=D}
C {lab_pin.sym} -80 -60 0 0 {name=l67 lab=INN}
C {lab_pin.sym} -40 -60 0 1 {name=l68 lab=VDD}
T {common centroid with
M1A, M1B} -120 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -60 0 0 {name=M2B l=3u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -90 0 1 {name=l69 lab=TAIL}
C {lab_pin.sym} 200 -30 0 1 {name=l70 lab=D}
C {lab_pin.sym} 160 -60 0 0 {name=l71 lab=INN}
C {lab_pin.sym} 200 -60 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -60 0 0 {name=M1B l=3u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -90 0 1 {name=l73 lab=TAIL}
C {lab_pin.sym} 440 -30 0 1 {name=l74 lab=X}
C {lab_pin.sym} 400 -60 0 0 {name=l75 lab=INP}
C {lab_pin.sym} 440 -60 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 200 0 0 {name=M3 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l77 lab=D}
C {lab_pin.sym} -280 230 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} -320 200 0 0 {name=l79 lab=D}
C {lab_pin.sym} -280 200 0 1 {name=l80 lab=VSS}
T {10/10 in strong
inversion, 0.3 mV at
the input, mirror pole
near 4 MHz} -360 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 200 0 0 {name=M4 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 170 0 1 {name=l81 lab=X}
C {lab_pin.sym} -40 230 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} -80 200 0 0 {name=l83 lab=D}
C {lab_pin.sym} -40 200 0 1 {name=l84 lab=VSS}
T {matches M3} -120 260 0 0 0.15 0.15 {}
T {SECOND STAGE AND COMPENSATION} 300 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=M6 l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l85 lab=OUT}
C {lab_pin.sym} 440 230 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 400 200 0 0 {name=l87 lab=X}
C {lab_pin.sym} 440 200 0 1 {name=l88 lab=VSS}
T {12/2, gm about 1.6
times the input gm,
VGS within 0.16 V of
M3} 360 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 660 200 0 0 {name=RZ w=1e-6 l=61.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 170 0 0 {name=l89 lab=X}
C {lab_pin.sym} 660 230 0 0 {name=l90 lab=Z}
T {16 kOhm nulling
resistor, near 1/gm of
M6 at the lowest bias} 600 260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CC1 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l91 lab=Z}
C {lab_pin.sym} 900 230 0 0 {name=l92 lab=OUT}
T {CC1 and CC2 give 8.1
pF, UGF 0.6 to 2 MHz} 840 260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1140 200 0 0 {name=CC2 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 170 0 0 {name=l93 lab=Z}
C {lab_pin.sym} 1140 230 0 0 {name=l94 lab=OUT}
