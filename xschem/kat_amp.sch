v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kat_amp: two-stage Miller amplifier with a PMOS input pair} -1180 -700 0 0 0.5 0.5 {}
T {BIAS} -1180 -620 0 0 0.3 0.3 {}
T {IB diode, four units,
0.7 to 0.95 V over 4
to 16 uA} -1100 -80 0 0 0.15 0.15 {}
T {one unit, IB/4 to the
reference} -500 150 0 0 0.15 0.15 {}
T {reference diode} -560 -540 0 0 0.15 0.15 {}
T {tail, four units, IB
in total, so 2.25 uA
an input at 4.5 uA} -400 -580 0 0 0.15 0.15 {}
T {second-stage load,
five units, 1.25 IB,
above the tail so that
OUT slews up without a
dip} 1000 -610 0 0 0.15 0.15 {}
T {INPUT PAIR AND MIRROR LOAD} -440 -215 0 0 0.3 0.3 {}
T {40/3 in weak
inversion, 240 um2 a
side, 0.4 mV sigma,
about 25 nV/rtHz} 580 -270 0 0 0.15 0.15 {}
T {common centroid with
M1A, M1B} 580 -200 0 0 0.15 0.15 {}
T {10/10 in strong
inversion, 0.3 mV at
the input, mirror pole
near 4 MHz} -10 50 0 0 0.15 0.15 {}
T {matches M3} 350 140 0 0 0.15 0.15 {}
T {SECOND STAGE AND COMPENSATION} 600 -150 0 0 0.3 0.3 {}
T {12/2, gm about 1.6
times the input gm,
VGS within 0.16 V of
M3} 950 140 0 0 0.15 0.15 {}
T {16 kOhm nulling
resistor, near 1/gm of
M6 at the lowest bias} 720 -60 0 0 0.15 0.15 {}
T {CC1 and CC2 give 8.1
pF, UGF 0.6 to 2 MHz} 620 180 0 0 0.15 0.15 {}
N -1180 -500 1440 -500 {lab=VDD}
N -1180 250 880 250 {lab=VSS}
N -1180 30 -580 30 {lab=IB}
N -1180 -150 360 -150 {lab=INP}
N -1180 -250 200 -250 {lab=INN}
N -580 -330 1380 -330 {lab=PB}
N -360 -280 400 -280 {lab=TAIL}
N 80 -120 240 -120 {lab=D}
N -80 -80 600 -80 {lab=X}
N -1120 100 -1140 100 {lab=IB}
N -1140 100 -1140 30 {lab=IB}
N -1080 100 -1080 130 {lab=VSS}
N -1080 130 -1080 250 {lab=VSS}
N -1080 70 -1080 30 {lab=IB}
N -980 100 -1000 100 {lab=IB}
N -1000 100 -1000 30 {lab=IB}
N -940 100 -940 130 {lab=VSS}
N -940 130 -940 250 {lab=VSS}
N -940 70 -940 30 {lab=IB}
N -840 100 -860 100 {lab=IB}
N -860 100 -860 30 {lab=IB}
N -800 100 -800 130 {lab=VSS}
N -800 130 -800 250 {lab=VSS}
N -800 70 -800 30 {lab=IB}
N -700 100 -720 100 {lab=IB}
N -720 100 -720 30 {lab=IB}
N -660 100 -660 130 {lab=VSS}
N -660 130 -660 250 {lab=VSS}
N -660 70 -660 30 {lab=IB}
N -560 100 -580 100 {lab=IB}
N -580 100 -580 30 {lab=IB}
N -520 100 -520 130 {lab=VSS}
N -520 130 -520 250 {lab=VSS}
N -520 70 -520 -330 {lab=PB}
N -520 -330 -520 -370 {lab=PB}
N -560 -400 -580 -400 {lab=PB}
N -580 -400 -580 -330 {lab=PB}
N -520 -400 -520 -430 {lab=VDD}
N -520 -430 -520 -500 {lab=VDD}
N -360 -400 -360 -430 {lab=VDD}
N -360 -430 -360 -500 {lab=VDD}
N -400 -400 -420 -400 {lab=PB}
N -420 -400 -420 -330 {lab=PB}
N -220 -400 -220 -430 {lab=VDD}
N -220 -430 -220 -500 {lab=VDD}
N -260 -400 -280 -400 {lab=PB}
N -280 -400 -280 -330 {lab=PB}
N -80 -400 -80 -430 {lab=VDD}
N -80 -430 -80 -500 {lab=VDD}
N -120 -400 -140 -400 {lab=PB}
N -140 -400 -140 -330 {lab=PB}
N 60 -400 60 -430 {lab=VDD}
N 60 -430 60 -500 {lab=VDD}
N 20 -400 0 -400 {lab=PB}
N 0 -400 0 -330 {lab=PB}
N 880 -400 880 -430 {lab=VDD}
N 880 -430 880 -500 {lab=VDD}
N 840 -400 820 -400 {lab=PB}
N 820 -400 820 -330 {lab=PB}
N 1020 -400 1020 -430 {lab=VDD}
N 1020 -430 1020 -500 {lab=VDD}
N 980 -400 960 -400 {lab=PB}
N 960 -400 960 -330 {lab=PB}
N 1160 -400 1160 -430 {lab=VDD}
N 1160 -430 1160 -500 {lab=VDD}
N 1120 -400 1100 -400 {lab=PB}
N 1100 -400 1100 -330 {lab=PB}
N 1300 -400 1300 -430 {lab=VDD}
N 1300 -430 1300 -500 {lab=VDD}
N 1260 -400 1240 -400 {lab=PB}
N 1240 -400 1240 -330 {lab=PB}
N 1440 -400 1440 -430 {lab=VDD}
N 1440 -430 1440 -500 {lab=VDD}
N 1400 -400 1380 -400 {lab=PB}
N 1380 -400 1380 -330 {lab=PB}
N -360 -370 -360 -280 {lab=TAIL}
N -220 -370 -220 -280 {lab=TAIL}
N -80 -370 -80 -280 {lab=TAIL}
N 60 -370 60 -280 {lab=TAIL}
N 880 -370 880 -300 {lab=OUT}
N 1020 -370 1020 -300 {lab=OUT}
N 1160 -370 1160 -300 {lab=OUT}
N 1300 -370 1300 -300 {lab=OUT}
N 1440 -370 1440 -300 {lab=OUT}
N 880 -300 1440 -300 {lab=OUT}
N 1440 -300 1560 -300 {lab=OUT}
N 880 -300 880 130 {lab=OUT}
N -80 -230 -80 -280 {lab=TAIL}
N -120 -200 -120 -150 {lab=INP}
N -80 -170 -80 -80 {lab=X}
N 80 -230 80 -280 {lab=TAIL}
N 40 -200 40 -250 {lab=INN}
N 80 -170 80 -120 {lab=D}
N 240 -230 240 -280 {lab=TAIL}
N 200 -200 200 -250 {lab=INN}
N 240 -170 240 -120 {lab=D}
N 400 -230 400 -280 {lab=TAIL}
N 360 -200 360 -150 {lab=INP}
N 400 -170 400 -80 {lab=X}
N 160 -120 160 70 {lab=D}
N 200 100 300 100 {lab=D}
N 240 100 240 40 {lab=D}
N 240 40 160 40 {lab=D}
N 340 70 340 -80 {lab=X}
N 160 100 160 130 {lab=VSS}
N 160 130 160 250 {lab=VSS}
N 340 100 340 130 {lab=VSS}
N 340 130 340 250 {lab=VSS}
N 540 -80 540 160 {lab=X}
N 540 160 840 160 {lab=X}
N 600 -80 600 -50 {lab=X}
N 600 10 600 40 {lab=Z}
N 600 40 760 40 {lab=Z}
N 600 100 600 130 {lab=OUT}
N 760 100 760 130 {lab=OUT}
N 600 130 880 130 {lab=OUT}
N 880 160 880 190 {lab=VSS}
N 880 190 880 250 {lab=VSS}
C {iopin.sym} -1180 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1180 250 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1180 -150 0 0 {name=p3 lab=INP}
C {ipin.sym} -1180 -250 0 0 {name=p4 lab=INN}
C {opin.sym} 1560 -300 0 0 {name=p5 lab=OUT}
C {ipin.sym} -1180 30 0 0 {name=p6 lab=IB}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 100 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 100 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 100 0 0 {name=MB3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -680 100 0 0 {name=MB4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -540 100 0 0 {name=MB5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -540 -400 0 0 {name=MP0 l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -400 0 0 {name=MT1 l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 -400 0 0 {name=MT2 l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -400 0 0 {name=MT3 l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -400 0 0 {name=MT4 l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -400 0 0 {name=M7A l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=M7B l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -400 0 0 {name=M7C l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -400 0 0 {name=M7D l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -400 0 0 {name=M7E l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -200 0 0 {name=M1A l=3u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -200 0 0 {name=M2A l=3u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -200 0 0 {name=M2B l=3u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -200 0 0 {name=M1B l=3u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 100 0 1 {name=M3 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 100 0 0 {name=M4 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 160 0 0 {name=M6 l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 -20 0 0 {name=RZ w=1e-6 l=61.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 600 70 0 0 {name=CC1 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 70 0 0 {name=CC2 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_wire.sym} -300 -330 0 0 {name=l1 lab=PB}
C {lab_wire.sym} 320 -280 0 0 {name=l2 lab=TAIL}
C {lab_wire.sym} 120 -120 0 0 {name=l3 lab=D}
C {lab_wire.sym} 480 -80 0 0 {name=l4 lab=X}
C {lab_wire.sym} 700 40 0 0 {name=l5 lab=Z}
N -80 -200 -30 -200 {lab=VDD}
C {lab_pin.sym} -30 -200 0 1 {name=l6 lab=VDD}
N 80 -200 130 -200 {lab=VDD}
C {lab_pin.sym} 130 -200 0 1 {name=l7 lab=VDD}
N 240 -200 290 -200 {lab=VDD}
C {lab_pin.sym} 290 -200 0 1 {name=l8 lab=VDD}
N 400 -200 450 -200 {lab=VDD}
C {lab_pin.sym} 450 -200 0 1 {name=l9 lab=VDD}
