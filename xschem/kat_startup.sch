v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kat_startup: start-up of the core} -300 -600 0 0 0.5 0.5 {}
T {SENSE} -300 -500 0 0 0.4 0.4 {}
T {one unit on VA copies a ninth
of Q1, so only a running core
turns it on} -250 110 0 0 0.2 0.2 {}
T {selft=0 on QS as in the core:
its self-heating stops the DC
solve} -250 220 0 0 0.2 0.2 {}
T {1/1: sub-uA cascode} -300 -40 0 0 0.2 0.2 {}
T {hv cascode holds the collector
near 0.7 V, under the 1.2 V VCE
limit} -300 -10 0 0 0.2 0.2 {}
T {2/2 diode} -150 -240 0 0 0.2 0.2 {}
T {2/2 copy} 270 -300 0 0 0.2 0.2 {}
T {THRESHOLD AND KICK} 160 -520 0 0 0.4 0.4 {}
T {1:1 copy of the sense current against a 60 nA
sink: KOFF rises once Q1 runs} 160 -470 0 0 0.2 0.2 {}
T {0.5/8 on the 2/2 diode: 60 nA
threshold, a fifth of the sense
current at slow, -40 C} 300 -10 0 0 0.2 0.2 {}
T {2/0.5: sinks tens of uA, far above
the amplifier's output load} 1010 -50 0 0 0.2 0.2 {}
T {PMOS kick from VG to VSS: off hard
once KOFF sits at VDD, above its source} 1010 0 0 0 0.2 0.2 {}
T {BIAS} 720 -520 0 0 0.4 0.4 {}
T {16 rhigh units, about 2.4 MOhm:
0.8 uA at 3.3 V, independent
of the core} 720 -300 0 0 0.2 0.2 {}
T {two 2/2 diodes: VBS about
1.4 V for the cascode} 700 20 0 0 0.2 0.2 {}
T {WIRE LOADS} -250 320 0 0 0.4 0.4 {}
N -300 -400 200 -400 {lab=VDD}
N -300 300 920 300 {lab=VSS}
N -300 200 -20 200 {lab=VA}
N 20 200 20 230 {lab=VSS}
N 20 230 20 300 {lab=VSS}
N 20 80 20 170 {lab=XC}
N 20 -270 20 20 {lab=PQ}
N 20 -300 20 -330 {lab=VDD}
N 20 -330 20 -400 {lab=VDD}
N 60 -300 160 -300 {lab=PQ}
N 100 -300 100 -240 {lab=PQ}
N 100 -240 20 -240 {lab=PQ}
N 200 -300 200 -330 {lab=VDD}
N 200 -330 200 -400 {lab=VDD}
N 200 -270 200 20 {lab=KOFF}
N 200 50 200 80 {lab=VSS}
N 200 80 200 300 {lab=VSS}
N 20 50 -30 50 {lab=VSS}
N 540 -60 80 -60 {lab=VBS}
N 80 -60 80 50 {lab=VBS}
N 80 50 60 50 {lab=VBS}
N 600 70 280 70 {lab=NT}
N 280 70 280 50 {lab=NT}
N 280 50 240 50 {lab=NT}
N 200 -100 880 -100 {lab=KOFF}
N 920 -130 920 -180 {lab=KICK}
N 920 -180 1000 -180 {lab=KICK}
N 920 -70 920 300 {lab=VSS}
N 920 -100 970 -100 {lab=VDD}
N 600 -160 600 -30 {lab=VBS}
N 560 0 540 0 {lab=VBS}
N 540 0 540 -60 {lab=VBS}
N 540 -60 600 -60 {lab=VBS}
N 600 0 650 0 {lab=VSS}
N 600 30 600 120 {lab=NT}
N 560 150 540 150 {lab=NT}
N 540 150 540 90 {lab=NT}
N 540 90 600 90 {lab=NT}
N 600 150 600 180 {lab=VSS}
N 600 180 600 300 {lab=VSS}
N -200 400 -200 440 {lab=KOFF}
N 0 400 0 440 {lab=KICK}
N 200 400 200 440 {lab=PQ}
N -200 500 -200 530 {lab=VSS}
N 0 500 0 530 {lab=VSS}
N 200 500 200 530 {lab=VSS}
N -260 530 200 530 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 50 0 1 {name=MCS l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -300 0 1 {name=MPQ l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -300 0 0 {name=MPQ2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 50 0 1 {name=MNT l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MK l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 600 -250 0 0 {name=RB[15:0] w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 0 0 0 {name=MNB1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 150 0 0 {name=MNB2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -200 470 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 470 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 470 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 200 0 0 {name=p3 lab=VA}
C {iopin.sym} 1000 -180 0 0 {name=p4 lab=KICK}
C {lab_pin.sym} -30 50 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 970 -100 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 650 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 600 -280 0 0 {name=l4 lab=VDD,NR[0:14]}
C {lab_pin.sym} 600 -220 0 0 {name=l5 lab=NR[0:14],VBS}
C {lab_pin.sym} 600 -160 1 0 {name=l6 lab=VBS}
C {lab_wire.sym} 20 130 0 0 {name=l7 lab=XC}
C {lab_wire.sym} 20 -150 0 0 {name=l8 lab=PQ}
C {lab_wire.sym} 400 70 0 0 {name=l9 lab=NT}
C {lab_wire.sym} 700 -100 0 0 {name=l10 lab=KOFF}
C {lab_pin.sym} -200 400 1 0 {name=l11 lab=KOFF}
C {lab_pin.sym} 0 400 1 0 {name=l12 lab=KICK}
C {lab_pin.sym} 200 400 1 0 {name=l13 lab=PQ}
C {lab_pin.sym} -260 530 0 0 {name=l14 lab=VSS}
