v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include spice/katslope.spice"
}
T {@symname} -38 -6 0 0 0.3 0.3 {}
T {@name} 50 -78 0 0 0.2 0.2 {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDDA dir=inout}
L 7 -40 -80 -40 -60 {}
T {VDDA} -44 -56 0 0 0.2 0.2 {}
B 5 37.5 -82.5 42.5 -77.5 {name=VDDD dir=inout}
L 7 40 -80 40 -60 {}
T {VDDD} 36 -56 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 7 0 60 0 80 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CODE[3:0] dir=in}
L 4 -120 -20 -100 -20 {bus=true}
T {CODE[3:0]} -95 -24 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=RST_N dir=in}
L 4 -120 20 -100 20 {}
T {RST_N} -95 16 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VOUT dir=out}
L 4 100 0 120 0 {}
T {VOUT} 95 -4 0 1 0.2 0.2 {}
