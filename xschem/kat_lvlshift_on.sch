v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kat_lvlshift_on: VDDD (1.2 V) to VDDA (3.0-3.6 V) level shifter, no static current.} -960 -500 0 0 0.25 0.25 {}
T {OUT follows IN with VDDD up; with VDDD at 0 while VDDA rises it wakes with OUT HIGH (for ladder bit 0).} -960 -480 0 0 0.25 0.25 {}
T {Core as kat_lvlshift (P wakes high, Q low, held by MK); here IN pulls Q low and OUT = not Q.} -960 -460 0 0 0.25 0.25 {}
T {lv PMOS 1u/0.13u at VDDD: 2x the NMOS for equal
edges; charges the 4u hv gate (~8 fF) in <0.1 ns} -760 -250 0 0 0.18 0.18 {}
T {lv NMOS 0.5u/0.13u: inverter for INB; small so that
IN (a decoder gate) sees only a few fF} -760 60 0 0 0.18 0.18 {}
T {hv PMOS 0.3u/2u: long and narrow so MNP wins at
1.08 V, ss, -40 C (switches down to VDDD = 0.85 V);
its pull-up of P sets the slower edge (2-4 ns)} -460 -260 0 0 0.18 0.18 {}
T {hv PMOS 0.3u/2u: same as MPP (symmetric
contention, the keeper sets the wake state)} 170 -250 0 0 0.18 0.18 {}
T {hv NMOS 4u/0.45u (2 fingers), gate INB at VDDD:
at 1.08 V ss -40 C it sinks ~8x what MPP sources
(P at 0.5 V); it still switches at VDDD = 0.85 V} -460 40 0 0 0.18 0.18 {}
T {hv NMOS 4u/0.45u (2 fingers), gate IN:
as MNP, and it also overcomes MK} 110 40 0 0 0.18 0.18 {}
T {keeper hv NMOS 1u/0.45u, gate P: the only pull-down
in the VDDA domain with VDDD at 0, so P high / Q low
is the one stable wake state; off whenever P is low,
so no static current. Strong enough to beat MPQ
(0.3u/2u) while P rises during the supply ramp} 450 60 0 0 0.18 0.18 {}
T {output hv PMOS 1.5u/0.4u: raises a 10-20 fF
switch gate in ~0.2 ns; kept small to load the
latch node little} 800 -220 0 0 0.18 0.18 {}
T {output hv NMOS 0.8u/0.45u: pulls the switch
gate down in ~0.2 ns} 800 50 0 0 0.18 0.18 {}
T {OUT = not Q} 800 -70 0 0 0.25 0.25 {}
T {ESTIMATED WIRE LOADS} -860 290 0 0 0.3 0.3 {}
T {P: ~15 um of Metal1/2 to
5 gates and 2 drains} -810 520 0 0 0.18 0.18 {}
T {Q: as P} -610 520 0 0 0.18 0.18 {}
T {INB: inverter to one gate} -410 520 0 0 0.18 0.18 {}
T {IN: two gates} -210 520 0 0 0.18 0.18 {}
T {OUT: inside the cell; the
switch wire is the user's} -10 520 0 0 0.18 0.18 {}
N -960 -360 740 -360 {lab=VDDA}
N -780 -280 -680 -280 {lab=VDDD}
N -960 240 740 240 {lab=VSS}
N -960 -320 -840 -320 {lab=IN}
N -840 -320 -20 -320 {lab=IN}
N -20 -320 -20 0 {lab=IN}
N -20 0 60 0 {lab=IN}
N -840 -320 -840 -160 {lab=IN}
N -840 -160 -840 0 {lab=IN}
N -840 -160 -820 -160 {lab=IN}
N -840 0 -820 0 {lab=IN}
N -780 -190 -780 -280 {lab=VDDD}
N -780 -160 -780 -190 {lab=VDDD}
N -780 -130 -780 -80 {lab=INB}
N -780 -80 -780 -30 {lab=INB}
N -780 0 -780 30 {lab=VSS}
N -780 30 -780 240 {lab=VSS}
N -780 -80 -220 -80 {lab=INB}
N -220 -80 -220 0 {lab=INB}
N -220 0 -180 0 {lab=INB}
N -140 -190 -140 -360 {lab=VDDA}
N -140 -160 -140 -190 {lab=VDDA}
N -140 -130 -140 -80 {lab=P}
N -140 -80 -140 -30 {lab=P}
N -140 0 -140 30 {lab=VSS}
N -140 30 -140 240 {lab=VSS}
N 100 -190 100 -360 {lab=VDDA}
N 100 -160 100 -190 {lab=VDDA}
N 100 -130 100 -100 {lab=Q}
N 100 -100 100 -50 {lab=Q}
N 100 -50 100 -30 {lab=Q}
N 100 0 100 30 {lab=VSS}
N 100 30 100 240 {lab=VSS}
N 60 -160 20 -160 {lab=P}
N 20 -160 20 -80 {lab=P}
N 20 -80 -140 -80 {lab=P}
N -100 -160 -60 -160 {lab=Q}
N -60 -160 -60 -100 {lab=Q}
N -60 -100 100 -100 {lab=Q}
N 20 -80 440 -80 {lab=P}
N 380 -30 380 -50 {lab=Q}
N 380 -50 100 -50 {lab=Q}
N 380 -50 660 -50 {lab=Q}
N 420 0 440 0 {lab=P}
N 440 0 440 -80 {lab=P}
N 380 0 380 30 {lab=VSS}
N 380 30 380 240 {lab=VSS}
N 660 -160 700 -160 {lab=Q}
N 660 -160 660 -50 {lab=Q}
N 660 -50 660 0 {lab=Q}
N 660 0 700 0 {lab=Q}
N 740 -190 740 -360 {lab=VDDA}
N 740 -160 740 -190 {lab=VDDA}
N 740 -130 740 -80 {lab=OUT}
N 740 -80 740 -30 {lab=OUT}
N 740 -80 960 -80 {lab=OUT}
N 740 0 740 30 {lab=VSS}
N 740 30 740 240 {lab=VSS}
N -800 470 -800 500 {lab=VSS}
N -600 470 -600 500 {lab=VSS}
N -400 470 -400 500 {lab=VSS}
N -200 470 -200 500 {lab=VSS}
N 0 470 0 500 {lab=VSS}
N -860 500 0 500 {lab=VSS}
N -800 370 -800 410 {lab=P}
N -600 370 -600 410 {lab=Q}
N -400 370 -400 410 {lab=INB}
N -200 370 -200 410 {lab=IN}
N 0 370 0 410 {lab=OUT}
C {devices/iopin.sym} -680 -280 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} -960 -360 0 1 {name=p2 lab=VDDA}
C {devices/iopin.sym} -960 240 0 1 {name=p3 lab=VSS}
C {devices/ipin.sym} -960 -320 0 0 {name=p4 lab=IN}
C {devices/opin.sym} 960 -80 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -160 0 0 {name=MPI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 0 0 0 {name=MNI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -160 0 1 {name=MPP
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -160 0 0 {name=MPQ
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 0 0 0 {name=MNP
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 0 0 0 {name=MNQ
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 1 {name=MK
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -160 0 0 {name=MOP
l=0.4u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MON
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -800 440 0 0 {name=CWP model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -600 440 0 0 {name=CWQ model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -400 440 0 0 {name=CWB model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -200 440 0 0 {name=CWI model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=CWO model=cparasitic C=1f spiceprefix=X}
C {devices/lab_wire.sym} -600 -80 0 0 {name=lINB sig_type=std_logic lab=INB}
C {devices/lab_wire.sym} 300 -80 0 0 {name=lP sig_type=std_logic lab=P}
C {devices/lab_wire.sym} 240 -50 0 0 {name=lQ sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -800 370 1 0 {name=lCWP sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -600 370 1 0 {name=lCWQ sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -400 370 1 0 {name=lCWB sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} -200 370 1 0 {name=lCWI sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 0 370 1 0 {name=lCWO sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -860 500 0 0 {name=lVSS sig_type=std_logic lab=VSS}
