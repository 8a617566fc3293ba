v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kat_buffer: output buffer amplifier with hold-off and current limit} -1500 -800 0 0 0.5 0.5 {}
T {NOISE FILTER} -1400 -230 0 0 0.3 0.3 {}
T {CF1 to CF4, 12 pF,
pole with R3 near 57
kHz at slow} -1400 0 0 0 0.15 0.15 {}
T {BIAS} -860 -680 0 0 0.3 0.3 {}
T {IB diode, four units,
0.7 to 0.95 V over 4
to 16 uA} -860 0 0 0 0.15 0.15 {}
T {one unit, IB/4 to the
reference} -200 140 0 0 0.15 0.15 {}
T {reference diode} -320 -600 0 0 0.15 0.15 {}
T {tail, two units, IB/2} -180 -600 0 0 0.15 0.15 {}
T {INPUT PAIR AND MIRRORS} -250 -245 0 0 0.3 0.3 {}
T {30/3 in its own well
on TAIL, so INP
reaches 1.32 V at 3.0
V, 0.5 mV sigma} 0 -265 0 0 0.15 0.15 {}
T {common centroid with
M1A, M1B} 0 -205 0 0 0.15 0.15 {}
T {4/8, 0.7 mV
input-referred a
mirror, low VGS keeps
the pair saturated at
0.75 V in} 630 5 0 0 0.15 0.15 {}
T {copy of M3} 790 200 0 0 0.15 0.15 {}
T {matches M3} 450 200 0 0 0.15 0.15 {}
T {copy of M4} 200 200 0 0 0.15 0.15 {}
T {24/3, the finger of
M9, so X rests near
the VSG of M7} 740 -620 0 0 0.15 0.15 {}
T {copy of M7} 900 -600 0 0 0.15 0.15 {}
T {HOLD OFF WITHOUT IB} 1040 -680 0 0 0.3 0.3 {}
T {two units, IB/2 lifts
NOFF to VDD against
ROFF above 1.5 uA} 1040 -620 0 0 0.15 0.15 {}
T {holds X at VDD and M9
off while IB is 0} 1180 -610 0 0 0.15 0.15 {}
T {5 MOhm, 0.7 uA while
biased, pulls NOFF low
without IB} 1110 -200 0 0 0.15 0.15 {}
T {CURRENT LIMIT} 1320 -680 0 0 0.3 0.3 {}
T {sense, 6/3 beside
384/3, 1/64 of the
M9 current} 1320 -620 0 0 0.15 0.15 {}
T {one unit, IB/4, holds
S low until M9 passes
16 IB} 1370 200 0 0 0.15 0.15 {}
T {takes the sense
current above IB/4} 1530 200 0 0 0.15 0.15 {}
T {four units, so M8
lifts X against M6 and
holds M9 near 24 IB,
one pole, no ringing} 1580 0 0 0 0.15 0.15 {}
T {OUTPUT STAGE AND COMPENSATION} 1720 -720 0 0 0.3 0.3 {}
T {16 fingers of 24/3,
1.5 IB plus the load
in weak inversion} 1940 -620 0 0 0.15 0.15 {}
T {19 kOhm nulling
resistor, above 1/gm9
at the open load, so
the zero stays in the
LHP} 1720 -110 0 0 0.15 0.15 {}
T {12.2 pF Miller
capacitor, sized for
the open load with 20
pF} 1720 215 0 0 0.15 0.15 {}
T {sink, six units, 1.5
IB whatever the load,
so M9 keeps its gm
open} 2050 200 0 0 0.15 0.15 {}
T {ESTIMATED WIRE LOADS} -1400 340 0 0 0.3 0.3 {}
N -1500 -560 1980 -560 {lab=VDD}
N -1500 300 1980 300 {lab=VSS}
N -1500 80 -340 80 {lab=IB}
N -1500 -150 600 -150 {lab=INP}
N -1500 -280 440 -280 {lab=INN}
N -340 -390 1020 -390 {lab=PB}
N -140 -320 640 -320 {lab=TAIL}
N 320 -120 480 -120 {lab=DB}
N 160 -80 640 -80 {lab=DA}
N 280 -20 1900 -20 {lab=X}
N -1420 -150 -1420 -120 {lab=INP}
N -1420 -60 -1420 -30 {lab=VSS}
N -1240 -150 -1240 -120 {lab=INP}
N -1240 -60 -1240 -30 {lab=VSS}
N -1060 -150 -1060 -120 {lab=INP}
N -1060 -60 -1060 -30 {lab=VSS}
N -880 -150 -880 -120 {lab=INP}
N -880 -60 -880 -30 {lab=VSS}
N -1420 -30 -840 -30 {lab=VSS}
N -880 150 -900 150 {lab=IB}
N -900 150 -900 80 {lab=IB}
N -840 150 -840 180 {lab=VSS}
N -840 180 -840 300 {lab=VSS}
N -840 120 -840 80 {lab=IB}
N -740 150 -760 150 {lab=IB}
N -760 150 -760 80 {lab=IB}
N -700 150 -700 180 {lab=VSS}
N -700 180 -700 300 {lab=VSS}
N -700 120 -700 80 {lab=IB}
N -600 150 -620 150 {lab=IB}
N -620 150 -620 80 {lab=IB}
N -560 150 -560 180 {lab=VSS}
N -560 180 -560 300 {lab=VSS}
N -560 120 -560 80 {lab=IB}
N -460 150 -480 150 {lab=IB}
N -480 150 -480 80 {lab=IB}
N -420 150 -420 180 {lab=VSS}
N -420 180 -420 300 {lab=VSS}
N -420 120 -420 80 {lab=IB}
N -320 150 -340 150 {lab=IB}
N -340 150 -340 80 {lab=IB}
N -280 150 -280 180 {lab=VSS}
N -280 180 -280 300 {lab=VSS}
N -280 120 -280 -390 {lab=PB}
N -280 -390 -280 -430 {lab=PB}
N -320 -460 -340 -460 {lab=PB}
N -340 -460 -340 -390 {lab=PB}
N -280 -460 -280 -490 {lab=VDD}
N -280 -490 -280 -560 {lab=VDD}
N -140 -460 -140 -490 {lab=VDD}
N -140 -490 -140 -560 {lab=VDD}
N -180 -460 -200 -460 {lab=PB}
N -200 -460 -200 -390 {lab=PB}
N 0 -460 0 -490 {lab=VDD}
N 0 -490 0 -560 {lab=VDD}
N -40 -460 -60 -460 {lab=PB}
N -60 -460 -60 -390 {lab=PB}
N 1080 -460 1080 -490 {lab=VDD}
N 1080 -490 1080 -560 {lab=VDD}
N 1040 -460 1020 -460 {lab=PB}
N 1020 -460 1020 -390 {lab=PB}
N -140 -430 -140 -320 {lab=TAIL}
N 0 -430 0 -320 {lab=TAIL}
N 160 -220 160 -250 {lab=TAIL}
N 160 -250 160 -320 {lab=TAIL}
N 120 -220 120 -150 {lab=INP}
N 160 -190 160 -80 {lab=DA}
N 320 -220 320 -250 {lab=TAIL}
N 320 -250 320 -320 {lab=TAIL}
N 280 -220 280 -280 {lab=INN}
N 320 -190 320 -120 {lab=DB}
N 480 -220 480 -250 {lab=TAIL}
N 480 -250 480 -320 {lab=TAIL}
N 440 -220 440 -280 {lab=INN}
N 480 -190 480 -120 {lab=DB}
N 640 -220 640 -250 {lab=TAIL}
N 640 -250 640 -320 {lab=TAIL}
N 600 -220 600 -150 {lab=INP}
N 640 -190 640 -80 {lab=DA}
N 320 150 400 150 {lab=DB}
N 360 150 360 90 {lab=DB}
N 360 90 440 90 {lab=DB}
N 440 120 440 -120 {lab=DB}
N 280 120 280 -20 {lab=X}
N 660 150 740 150 {lab=DA}
N 700 150 700 90 {lab=DA}
N 700 90 620 90 {lab=DA}
N 620 120 620 -80 {lab=DA}
N 780 120 780 -430 {lab=PC}
N 820 -460 900 -460 {lab=PC}
N 860 -460 860 -410 {lab=PC}
N 860 -410 780 -410 {lab=PC}
N 940 -430 940 -20 {lab=X}
N 280 150 280 180 {lab=VSS}
N 280 180 280 300 {lab=VSS}
N 440 150 440 180 {lab=VSS}
N 440 180 440 300 {lab=VSS}
N 620 150 620 180 {lab=VSS}
N 620 180 620 300 {lab=VSS}
N 780 150 780 180 {lab=VSS}
N 780 180 780 300 {lab=VSS}
N 780 -460 780 -490 {lab=VDD}
N 780 -490 780 -560 {lab=VDD}
N 940 -460 940 -490 {lab=VDD}
N 940 -490 940 -560 {lab=VDD}
N 1080 -430 1080 -300 {lab=NOFF}
N 1080 -360 1160 -360 {lab=NOFF}
N 1160 -360 1160 -460 {lab=NOFF}
N 1160 -460 1180 -460 {lab=NOFF}
N 1080 -240 1080 -210 {lab=VSS}
N 1220 -430 1220 -20 {lab=X}
N 1220 -460 1220 -490 {lab=VDD}
N 1220 -490 1220 -560 {lab=VDD}
N 1360 -460 1360 -490 {lab=VDD}
N 1360 -490 1360 -560 {lab=VDD}
N 1320 -460 1300 -460 {lab=X}
N 1300 -460 1300 -20 {lab=X}
N 1360 -430 1360 120 {lab=S}
N 1320 150 1280 150 {lab=IB}
N 1560 150 1660 150 {lab=S}
N 1600 150 1600 90 {lab=S}
N 1600 90 1520 90 {lab=S}
N 1520 120 1520 60 {lab=S}
N 1520 60 1360 60 {lab=S}
N 1700 120 1700 60 {lab=PC}
N 1360 150 1360 180 {lab=VSS}
N 1360 180 1360 300 {lab=VSS}
N 1520 150 1520 180 {lab=VSS}
N 1520 180 1520 300 {lab=VSS}
N 1700 150 1700 180 {lab=VSS}
N 1700 180 1700 300 {lab=VSS}
N 1980 -460 1980 -490 {lab=VDD}
N 1980 -490 1980 -560 {lab=VDD}
N 1940 -460 1900 -460 {lab=X}
N 1900 -460 1900 -20 {lab=X}
N 1840 -20 1840 10 {lab=X}
N 1840 70 1840 100 {lab=Z}
N 1840 160 1840 200 {lab=OUT}
N 1840 200 1980 200 {lab=OUT}
N 1980 -430 1980 200 {lab=OUT}
N 1980 -200 2100 -200 {lab=OUT}
N 1940 230 1900 230 {lab=IB}
N 1980 230 1980 260 {lab=VSS}
N 1980 260 1980 300 {lab=VSS}
N -1400 390 -1400 430 {lab=IB}
N -1400 490 -1400 520 {lab=VSS}
N -1240 390 -1240 430 {lab=PB}
N -1240 490 -1240 520 {lab=VSS}
N -1080 390 -1080 430 {lab=TAIL}
N -1080 490 -1080 520 {lab=VSS}
N -920 390 -920 430 {lab=INP}
N -920 490 -920 520 {lab=VSS}
N -760 390 -760 430 {lab=INN}
N -760 490 -760 520 {lab=VSS}
N -600 390 -600 430 {lab=DA}
N -600 490 -600 520 {lab=VSS}
N -440 390 -440 430 {lab=DB}
N -440 490 -440 520 {lab=VSS}
N -280 390 -280 430 {lab=PC}
N -280 490 -280 520 {lab=VSS}
N -120 390 -120 430 {lab=X}
N -120 490 -120 520 {lab=VSS}
N 40 390 40 430 {lab=Z}
N 40 490 40 520 {lab=VSS}
N 200 390 200 430 {lab=OUT}
N 200 490 200 520 {lab=VSS}
N 360 390 360 430 {lab=S}
N 360 490 360 520 {lab=VSS}
N -1460 520 360 520 {lab=VSS}
C {iopin.sym} -1500 -560 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1500 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1500 -150 0 0 {name=p3 lab=INP}
C {ipin.sym} -1500 -280 0 0 {name=p4 lab=INN}
C {opin.sym} 2100 -200 0 0 {name=p5 lab=OUT}
C {ipin.sym} -1500 80 0 0 {name=p6 lab=IB}
C {sg13g2_pr/sg13_hv_nmos.sym} -860 150 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 150 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 150 0 0 {name=MB3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 150 0 0 {name=MB4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 150 0 0 {name=MB5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -460 0 0 {name=MP0 l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -460 0 0 {name=MT1 l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -460 0 0 {name=MT2 l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 230 0 0 {name=M10 l=4u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -460 0 0 {name=MOFF1 l=4u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1080 -270 0 0 {name=ROFF w=0.5e-6 l=1690e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -460 0 0 {name=MOFF2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -220 0 0 {name=M1A l=3u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -220 0 0 {name=M2A l=3u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -220 0 0 {name=M2B l=3u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -220 0 0 {name=M1B l=3u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 150 0 1 {name=M3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 150 0 0 {name=M5 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 150 0 0 {name=M4 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 1 {name=M6 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -460 0 1 {name=M7 l=3u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -460 0 0 {name=M8 l=3u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -460 0 0 {name=M9 l=3u w=384u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1840 40 0 0 {name=RZ w=1e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1840 130 0 0 {name=CC model=cap_cmim w=90e-6 l=90e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -460 0 0 {name=MS l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 150 0 0 {name=MREF l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 150 0 1 {name=MD l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 150 0 0 {name=MM l=4u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1420 -90 0 0 {name=CF1 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1240 -90 0 0 {name=CF2 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1060 -90 0 0 {name=CF3 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -880 -90 0 0 {name=CF4 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1400 460 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1240 460 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1080 460 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -920 460 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -760 460 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -600 460 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -440 460 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -280 460 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -120 460 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 40 460 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 460 0 0 {name=CW11 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 460 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -840 -30 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 1080 -210 3 0 {name=l2 lab=VSS}
C {lab_pin.sym} 1280 150 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 1700 60 1 0 {name=l4 lab=PC}
C {lab_pin.sym} 1900 230 0 0 {name=l5 lab=IB}
C {lab_pin.sym} -1460 520 0 0 {name=l6 lab=VSS}
C {lab_wire.sym} -100 -390 0 0 {name=l7 lab=PB}
C {lab_wire.sym} 100 -320 0 0 {name=l8 lab=TAIL}
C {lab_wire.sym} 400 -120 0 0 {name=l9 lab=DB}
C {lab_wire.sym} 560 -80 0 0 {name=l10 lab=DA}
C {lab_wire.sym} 1100 -20 0 0 {name=l11 lab=X}
C {lab_wire.sym} 780 -250 0 0 {name=l12 lab=PC}
C {lab_wire.sym} 1120 -360 0 0 {name=l13 lab=NOFF}
C {lab_wire.sym} 1440 60 0 0 {name=l14 lab=S}
C {lab_wire.sym} 1900 200 0 0 {name=l15 lab=OUT}
C {lab_wire.sym} 1840 80 0 0 {name=l16 lab=Z}
C {lab_pin.sym} -1400 390 1 0 {name=l17 lab=IB}
C {lab_pin.sym} -1240 390 1 0 {name=l18 lab=PB}
C {lab_pin.sym} -1080 390 1 0 {name=l19 lab=TAIL}
C {lab_pin.sym} -920 390 1 0 {name=l20 lab=INP}
C {lab_pin.sym} -760 390 1 0 {name=l21 lab=INN}
C {lab_pin.sym} -600 390 1 0 {name=l22 lab=DA}
C {lab_pin.sym} -440 390 1 0 {name=l23 lab=DB}
C {lab_pin.sym} -280 390 1 0 {name=l24 lab=PC}
C {lab_pin.sym} -120 390 1 0 {name=l25 lab=X}
C {lab_pin.sym} 40 390 1 0 {name=l26 lab=Z}
C {lab_pin.sym} 200 390 1 0 {name=l27 lab=OUT}
C {lab_pin.sym} 360 390 1 0 {name=l28 lab=S}
