v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {katslope.sym} 0 0 0 0 {name=xref}
C {iopin.sym} -40 -80 0 1 {name=p1 lab=AVDD}
C {iopin.sym} 40 -80 0 0 {name=p2 lab=DVDD}
C {iopin.sym} 0 80 0 0 {name=p3 lab=GND}
C {ipin.sym} -120 -20 0 0 {name=p4 lab=B[3:0]}
C {ipin.sym} -120 20 0 0 {name=p5 lab=RESET}
C {opin.sym} 120 0 0 0 {name=p6 lab=REF}
