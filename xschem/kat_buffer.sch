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
T {tail, two units, IB/2} -360 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -300 0 0 {name=MT2 l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -330 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -40 -270 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} -80 -300 0 0 {name=l31 lab=PB}
C {lab_pin.sym} -40 -300 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -300 0 0 {name=M10 l=4u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -330 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 440 -270 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 400 -300 0 0 {name=l35 lab=IB}
C {lab_pin.sym} 440 -300 0 1 {name=l36 lab=VSS}
T {sink, six units, 1.5
IB whatever the load,
so M9 keeps its gm
open} 360 -240 0 0 0.15 0.15 {}
T {HOLD OFF WITHOUT IB} 420 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -300 0 0 {name=MOFF1 l=4u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -330 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 680 -270 0 1 {name=l38 lab=NOFF}
C {lab_pin.sym} 640 -300 0 0 {name=l39 lab=PB}
C {lab_pin.sym} 680 -300 0 1 {name=l40 lab=VDD}
T {two units, IB/2 lifts
NOFF to VDD against
ROFF above 1.5 uA} 600 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 900 -300 0 0 {name=ROFF w=0.5e-6 l=1690e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -330 0 0 {name=l41 lab=NOFF}
C {lab_pin.sym} 900 -270 0 0 {name=l42 lab=VSS}
T {5 MOhm, 0.7 uA while
biased, pulls NOFF low
without IB} 840 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -300 0 0 {name=MOFF2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -330 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1160 -270 0 1 {name=l44 lab=X}
C {lab_pin.sym} 1120 -300 0 0 {name=l45 lab=NOFF}
C {lab_pin.sym} 1160 -300 0 1 {name=l46 lab=VDD}
T {holds X at VDD and M9
off while IB is 0} 1080 -240 0 0 0.15 0.15 {}
T {INPUT PAIR AND MIRRORS} -300 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -60 0 0 {name=M1A l=3u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -90 0 1 {name=l47 lab=TAIL}
C {lab_pin.sym} -280 -30 0 1 {name=l48 lab=DA}
C {lab_pin.sym} -320 -60 0 0 {name=l49 lab=INP}
C {lab_pin.sym} -280 -60 0 1 {name=l50 lab=TAIL}
T {30/3 in its own well
on TAIL, so INP
reaches 1.32 V at 3.0
V, 0.5 mV sigma} -360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -60 0 0 {name=M2A l=3u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -90 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} -40 -30 0 1 {name=l52 lab=DB}
C {lab_pin.sym} -80 -60 0 0 {name=l53 lab=INN}
C {lab_pin.sym} -40 -60 0 1 {name=l54 lab=TAIL}
T {common centroid with
M1A, M1B} -120 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -60 0 0 {name=M2B l=3u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -90 0 1 {name=l55 lab=TAIL}
C {lab_pin.sym} 200 -30 0 1 {name=l56 lab=DB}
C {lab_pin.sym} 160 -60 0 0 {name=l57 lab=INN}
C {lab_pin.sym} 200 -60 0 1 {name=l58 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -60 0 0 {name=M1B l=3u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -90 0 1 {name=l59 lab=TAIL}
C {lab_pin.sym} 440 -30 0 1 {name=l60 lab=DA}
C {lab_pin.sym} 400 -60 0 0 {name=l61 lab=INP}
C {lab_pin.sym} 440 -60 0 1 {name=l62 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 200 0 0 {name=M3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l63 lab=DA}
C {lab_pin.sym} -280 230 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} -320 200 0 0 {name=l65 lab=DA}
C {lab_pin.sym} -280 200 0 1 {name=l66 lab=VSS}
T {4/8, 0.7 mV
input-referred a
mirror, low VGS keeps
the pair saturated at
0.75 V in} -360 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 200 0 0 {name=M5 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 170 0 1 {name=l67 lab=PC}
C {lab_pin.sym} -40 230 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} -80 200 0 0 {name=l69 lab=DA}
C {lab_pin.sym} -40 200 0 1 {name=l70 lab=VSS}
T {copy of M3} -120 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 200 0 0 {name=M4 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l71 lab=DB}
C {lab_pin.sym} 200 230 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 160 200 0 0 {name=l73 lab=DB}
C {lab_pin.sym} 200 200 0 1 {name=l74 lab=VSS}
T {matches M3} 120 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=M6 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l75 lab=X}
C {lab_pin.sym} 440 230 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 400 200 0 0 {name=l77 lab=DB}
C {lab_pin.sym} 440 200 0 1 {name=l78 lab=VSS}
T {copy of M4} 360 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 460 0 0 {name=M7 l=3u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 430 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} -280 490 0 1 {name=l80 lab=PC}
C {lab_pin.sym} -320 460 0 0 {name=l81 lab=PC}
C {lab_pin.sym} -280 460 0 1 {name=l82 lab=VDD}
T {24/3, the finger of
M9, so X rests near
the VSG of M7} -360 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 460 0 0 {name=M8 l=3u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 430 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} -40 490 0 1 {name=l84 lab=X}
C {lab_pin.sym} -80 460 0 0 {name=l85 lab=PC}
C {lab_pin.sym} -40 460 0 1 {name=l86 lab=VDD}
T {copy of M7} -120 520 0 0 0.15 0.15 {}
T {OUTPUT STAGE AND COMPENSATION} 420 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 460 0 0 {name=M9 l=3u w=384u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 440 490 0 1 {name=l88 lab=OUT}
C {lab_pin.sym} 400 460 0 0 {name=l89 lab=X}
C {lab_pin.sym} 440 460 0 1 {name=l90 lab=VDD}
T {16 fingers of 24/3,
1.5 IB plus the load
in weak inversion} 360 520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 660 460 0 0 {name=RZ w=1e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 430 0 0 {name=l91 lab=X}
C {lab_pin.sym} 660 490 0 0 {name=l92 lab=Z}
T {19 kOhm nulling
resistor, above 1/gm9
at the open load, so
the zero stays in the
LHP} 600 520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 460 0 0 {name=CC model=cap_cmim w=90e-6 l=90e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 430 0 0 {name=l93 lab=Z}
C {lab_pin.sym} 900 490 0 0 {name=l94 lab=OUT}
T {12.2 pF Miller
capacitor, sized for
the open load with 20
pF} 840 520 0 0 0.15 0.15 {}
T {CURRENT LIMIT} 1140 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 460 0 0 {name=MS l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 430 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1160 490 0 1 {name=l126 lab=S}
C {lab_pin.sym} 1120 460 0 0 {name=l127 lab=X}
C {lab_pin.sym} 1160 460 0 1 {name=l128 lab=VDD}
T {sense, 6/3 beside
384/3, 1/64 of the
M9 current} 1080 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 460 0 0 {name=MREF l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 430 0 1 {name=l129 lab=S}
C {lab_pin.sym} 1400 490 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1360 460 0 0 {name=l131 lab=IB}
C {lab_pin.sym} 1400 460 0 1 {name=l132 lab=VSS}
T {one unit, IB/4, holds
S low until M9 passes
16 IB} 1320 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 460 0 0 {name=MD l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 430 0 1 {name=l133 lab=S}
C {lab_pin.sym} 1640 490 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1600 460 0 0 {name=l135 lab=S}
C {lab_pin.sym} 1640 460 0 1 {name=l136 lab=VSS}
T {takes the sense
current above IB/4} 1560 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 460 0 0 {name=MM l=4u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 430 0 1 {name=l137 lab=PC}
C {lab_pin.sym} 1880 490 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1840 460 0 0 {name=l139 lab=S}
C {lab_pin.sym} 1880 460 0 1 {name=l140 lab=VSS}
T {four units, so M8
lifts X against M6 and
holds M9 near 24 IB,
one pole, no ringing} 1800 520 0 0 0.15 0.15 {}
T {NOISE FILTER} -300 640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 740 0 0 {name=CF1 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 710 0 0 {name=l95 lab=INP}
C {lab_pin.sym} -300 770 0 0 {name=l96 lab=VSS}
T {CF1 to CF4, 12 pF,
pole with R3 near 57
kHz at slow} -360 800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -60 740 0 0 {name=CF2 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -60 710 0 0 {name=l97 lab=INP}
C {lab_pin.sym} -60 770 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 180 740 0 0 {name=CF3 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 710 0 0 {name=l99 lab=INP}
C {lab_pin.sym} 180 770 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 420 740 0 0 {name=CF4 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 710 0 0 {name=l101 lab=INP}
C {lab_pin.sym} 420 770 0 0 {name=l102 lab=VSS}
T {ESTIMATED WIRE LOADS} -300 900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 1000 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -300 970 0 0 {name=l103 lab=IB}
C {lab_pin.sym} -300 1030 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -60 1000 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -60 970 0 0 {name=l105 lab=PB}
C {lab_pin.sym} -60 1030 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 180 1000 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 180 970 0 0 {name=l107 lab=TAIL}
C {lab_pin.sym} 180 1030 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 1000 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l109 lab=INP}
C {lab_pin.sym} 420 1030 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 1000 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 660 970 0 0 {name=l111 lab=INN}
C {lab_pin.sym} 660 1030 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1000 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l113 lab=DA}
C {lab_pin.sym} 900 1030 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1140 1000 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1140 970 0 0 {name=l115 lab=DB}
C {lab_pin.sym} 1140 1030 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1380 1000 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1380 970 0 0 {name=l117 lab=PC}
C {lab_pin.sym} 1380 1030 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1620 1000 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l119 lab=X}
C {lab_pin.sym} 1620 1030 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1860 1000 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1860 970 0 0 {name=l121 lab=Z}
C {lab_pin.sym} 1860 1030 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 1000 0 0 {name=CW11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l123 lab=OUT}
C {lab_pin.sym} 2100 1030 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2340 1000 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2340 970 0 0 {name=l141 lab=S}
C {lab_pin.sym} 2340 1030 0 0 {name=l142 lab=VSS}
