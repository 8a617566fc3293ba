v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SENSE} -60 -120 0 0 0.4 0.4 {}
T {one unit on VA copies a ninth of Q1, so only a running core turns it on} -60 -90 0 0 0.2 0.2 {}
T {hv cascode holds the collector near 0.7 V, under the 1.2 V VCE limit} -60 380 0 0 0.2 0.2 {}
T {THRESHOLD AND KICK} 400 -120 0 0 0.4 0.4 {}
T {1:1 copy of the sense current against a 60 nA sink: KOFF rises once Q1 runs} 400 -90 0 0 0.2 0.2 {}
T {selft=0 on QS as in the core: its self-heating stops the DC solve} -60 420 0 0 0.2 0.2 {}
T {PMOS kick from VG to VSS: off hard once KOFF sits at VDD, above its source} 700 380 0 0 0.2 0.2 {}
T {BIAS} 1000 -120 0 0 0.4 0.4 {}
T {16 rhigh units, about 2.4 MOhm: 0.8 uA at 3.3 V, independent of the core} 1000 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=XC}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=VA}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MCS l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1/1: sub-uA cascode} 40 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=PQ}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=VBS}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=XC}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPQ l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2/2 diode} 40 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=PQ}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=PQ}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPQ2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2/2 copy} 440 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=PQ}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=KOFF}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MNT l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.5/8 on the 2/2 diode: 60 nA threshold, a fifth of the sense current at slow, -40 C} 440 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 1 {name=l17 lab=KOFF}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=NT}
C {lab_pin.sym} 420 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=MK l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2/0.5: sinks tens of uA, far above the amplifier's output load} 740 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 270 0 1 {name=l21 lab=KICK}
C {lab_pin.sym} 680 300 0 0 {name=l22 lab=KOFF}
C {lab_pin.sym} 720 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RB[15:0] w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l25 lab=VDD,NR[0:14]}
C {lab_pin.sym} 1000 30 0 0 {name=l26 lab=NR[0:14],VBS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=MNB1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {two 2/2 diodes: VBS about 1.4 V for the cascode} 1040 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 120 0 1 {name=l27 lab=VBS}
C {lab_pin.sym} 980 150 0 0 {name=l28 lab=VBS}
C {lab_pin.sym} 1020 180 0 1 {name=l29 lab=NT}
C {lab_pin.sym} 1020 150 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MNB2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l31 lab=NT}
C {lab_pin.sym} 980 300 0 0 {name=l32 lab=NT}
C {lab_pin.sym} 1020 330 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l34 lab=VSS}
T {WIRE LOADS} 1300 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l35 lab=KOFF}
C {lab_pin.sym} 1300 30 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l37 lab=KICK}
C {lab_pin.sym} 1400 30 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l39 lab=PQ}
C {lab_pin.sym} 1500 30 0 0 {name=l40 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=VA}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=KICK}
