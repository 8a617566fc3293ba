v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kat_lvlshift: VDDD (1.2 V) to VDDA (3.0-3.6 V) level shifter, no static current.} -900 -520 0 0 0.25 0.25 {}
T {OUT follows IN with VDDD up; with VDDD at 0 while VDDA rises it wakes with OUT LOW.} -900 -500 0 0 0.25 0.25 {}
T {Core: cross-coupled hv PMOS MPP/MPQ, hv NMOS pull-downs MNP/MNQ, keeper MK (P wakes high, Q low); OUT = not P.} -900 -480 0 0 0.25 0.25 {}
T {lv PMOS 1u/0.13u at VDDD: 2x the NMOS for equal} -530 -240 0 0 0.18 0.18 {}
T {edges; charges the 4u hv gate (~8 fF) in <0.1 ns} -530 -226 0 0 0.18 0.18 {}
T {lv NMOS 0.5u/0.13u: inverter for INB; small so that} -530 -80 0 0 0.18 0.18 {}
T {IN (a decoder gate) sees only a few fF} -530 -66 0 0 0.18 0.18 {}
T {hv PMOS 0.3u/2u: long and narrow so MNP wins at} -130 -240 0 0 0.18 0.18 {}
T {1.08 V, ss, -40 C (switches down to VDDD = 0.85 V);} -130 -226 0 0 0.18 0.18 {}
T {its pull-up of P sets the slower edge (2-4 ns)} -130 -212 0 0 0.18 0.18 {}
T {hv PMOS 0.3u/2u: same as MPP (symmetric} 320 -240 0 0 0.18 0.18 {}
T {contention, the keeper sets the wake state)} 320 -226 0 0 0.18 0.18 {}
T {hv NMOS 4u/0.45u (2 fingers), gate IN at VDDD:} -130 -80 0 0 0.18 0.18 {}
T {at 1.08 V ss -40 C it sinks ~8x what MPP sources} -130 -66 0 0 0.18 0.18 {}
T {(P at 0.5 V); it still switches at VDDD = 0.85 V} -130 -52 0 0 0.18 0.18 {}
T {hv NMOS 4u/0.45u (2 fingers), gate INB:} 320 -80 0 0 0.18 0.18 {}
T {as MNP, and it also overcomes MK} 320 -66 0 0 0.18 0.18 {}
T {keeper hv NMOS 1u/0.45u, gate P: the only pull-down} 320 80 0 0 0.18 0.18 {}
T {in the VDDA domain with VDDD at 0, so P high / Q low} 320 94 0 0 0.18 0.18 {}
T {is the one stable wake state; off whenever P is low,} 320 108 0 0 0.18 0.18 {}
T {so no static current. Strong enough to beat MPQ} 320 122 0 0 0.18 0.18 {}
T {(0.3u/2u) while P rises during the supply ramp} 320 136 0 0 0.18 0.18 {}
T {output hv PMOS 1.5u/0.4u: raises a 10-20 fF} 720 -240 0 0 0.18 0.18 {}
T {switch gate in ~0.2 ns; kept small to load the} 720 -226 0 0 0.18 0.18 {}
T {latch node little} 720 -212 0 0 0.18 0.18 {}
T {output hv NMOS 0.8u/0.45u: pulls the switch} 720 -80 0 0 0.18 0.18 {}
T {gate down in ~0.2 ns} 720 -66 0 0 0.18 0.18 {}
T {OUT = not P} 600 -120 0 0 0.25 0.25 {}
T {P: ~15 um of Metal1/2 to 5 gates and 2 drains} -180 290 0 0 0.18 0.18 {}
T {Q: as P} 70 290 0 0 0.18 0.18 {}
T {INB: inverter to one gate} 320 290 0 0 0.18 0.18 {}
T {IN: two gates} 570 290 0 0 0.18 0.18 {}
T {OUT: inside the cell; the switch wire is the user's} 820 290 0 0 0.18 0.18 {}
N -650 -200 -620 -200 {lab=IN}
N -580 -200 -550 -200 {lab=VDDD}
N -580 -250 -580 -230 {lab=VDDD}
N -580 -170 -580 -150 {lab=INB}
N -650 -40 -620 -40 {lab=IN}
N -580 -40 -550 -40 {lab=VSS}
N -580 -90 -580 -70 {lab=INB}
N -580 -10 -580 10 {lab=VSS}
N -250 -200 -220 -200 {lab=Q}
N -180 -200 -150 -200 {lab=VDDA}
N -180 -250 -180 -230 {lab=VDDA}
N -180 -170 -180 -150 {lab=P}
N 200 -200 230 -200 {lab=P}
N 270 -200 300 -200 {lab=VDDA}
N 270 -250 270 -230 {lab=VDDA}
N 270 -170 270 -150 {lab=Q}
N -250 -40 -220 -40 {lab=IN}
N -180 -40 -150 -40 {lab=VSS}
N -180 -90 -180 -70 {lab=P}
N -180 -10 -180 10 {lab=VSS}
N 200 -40 230 -40 {lab=INB}
N 270 -40 300 -40 {lab=VSS}
N 270 -90 270 -70 {lab=Q}
N 270 -10 270 10 {lab=VSS}
N 200 120 230 120 {lab=P}
N 270 120 300 120 {lab=VSS}
N 270 70 270 90 {lab=Q}
N 270 150 270 170 {lab=VSS}
N 600 -200 630 -200 {lab=P}
N 670 -200 700 -200 {lab=VDDA}
N 670 -250 670 -230 {lab=VDDA}
N 670 -170 670 -150 {lab=OUT}
N 600 -40 630 -40 {lab=P}
N 670 -40 700 -40 {lab=VSS}
N 670 -90 670 -70 {lab=OUT}
N 670 -10 670 10 {lab=VSS}
N -200 250 -200 270 {lab=P}
N -200 330 -200 350 {lab=VSS}
N 50 250 50 270 {lab=Q}
N 50 330 50 350 {lab=VSS}
N 300 250 300 270 {lab=INB}
N 300 330 300 350 {lab=VSS}
N 550 250 550 270 {lab=IN}
N 550 330 550 350 {lab=VSS}
N 800 250 800 270 {lab=OUT}
N 800 330 800 350 {lab=VSS}
C {devices/iopin.sym} -900 -300 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} -900 -260 0 0 {name=p2 lab=VDDA}
C {devices/iopin.sym} -900 -220 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -900 -180 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -900 -140 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=MPI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -650 -200 0 0 {name=lMPIG sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -550 -200 2 0 {name=lMPIB sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -580 -250 1 0 {name=lMPIS sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -580 -150 3 0 {name=lMPID sig_type=std_logic lab=INB}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -40 0 0 {name=MNI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -650 -40 0 0 {name=lMNIG sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -550 -40 2 0 {name=lMNIB sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 -90 1 0 {name=lMNID sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} -580 10 3 0 {name=lMNIS sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -200 0 0 {name=MPP
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -250 -200 0 0 {name=lMPPG sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -150 -200 2 0 {name=lMPPB sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -180 -250 1 0 {name=lMPPS sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -180 -150 3 0 {name=lMPPD sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -200 0 0 {name=MPQ
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -200 0 0 {name=lMPQG sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 300 -200 2 0 {name=lMPQB sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 270 -250 1 0 {name=lMPQS sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 270 -150 3 0 {name=lMPQD sig_type=std_logic lab=Q}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -40 0 0 {name=MNP
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -250 -40 0 0 {name=lMNPG sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -150 -40 2 0 {name=lMNPB sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -90 1 0 {name=lMNPD sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -180 10 3 0 {name=lMNPS sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -40 0 0 {name=MNQ
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -40 0 0 {name=lMNQG sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 300 -40 2 0 {name=lMNQB sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 270 -90 1 0 {name=lMNQD sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 270 10 3 0 {name=lMNQS sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 120 0 0 {name=MK
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 120 0 0 {name=lMKG sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 300 120 2 0 {name=lMKB sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 270 70 1 0 {name=lMKD sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 270 170 3 0 {name=lMKS sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -200 0 0 {name=MOP
l=0.4u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -200 0 0 {name=lMOPG sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 700 -200 2 0 {name=lMOPB sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 670 -250 1 0 {name=lMOPS sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 670 -150 3 0 {name=lMOPD sig_type=std_logic lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 -40 0 0 {name=MON
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -40 0 0 {name=lMONG sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 700 -40 2 0 {name=lMONB sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 670 -90 1 0 {name=lMOND sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 670 10 3 0 {name=lMONS sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -200 300 0 0 {name=CWP model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -200 250 1 0 {name=lCWPa sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -200 350 3 0 {name=lCWPb sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 50 300 0 0 {name=CWQ model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 50 250 1 0 {name=lCWQa sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 50 350 3 0 {name=lCWQb sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=CWB model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 300 250 1 0 {name=lCWBa sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 300 350 3 0 {name=lCWBb sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 550 300 0 0 {name=CWI model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 550 250 1 0 {name=lCWIa sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 550 350 3 0 {name=lCWIb sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=CWO model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 800 250 1 0 {name=lCWOa sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 800 350 3 0 {name=lCWOb sig_type=std_logic lab=VSS}
