katslope startup_state: recovery from the state with current in R1 but not in the bipolars
.include spice/katslope.spice

* SUPPLIES
Vvdda vdda_source 0 pwl(0 0 10u {vdd})
Rvdda vdda_source vdda 2
Vvddd vddd_source 0 pwl(0 0 10u {vddd})
Rvddd vddd_source vddd 1

* CODE PINS
* Code 0, where R1 is smallest and the false state holds the most current.
Vcode code_source 0 0
Vrstn rstn_source 0 pwl(0 0 10u {vddd})
Rcode3 code_source code3 1k
Rcode2 code_source code2 1k
Rcode1 code_source code1 1k
Rcode0 code_source code0 1k
Rrstn rstn_source rstn 1k

* DEVICE AND LOAD
Xdut vdda vddd 0 code3 code2 code1 code0 rstn vout katslope
Cload vout 0 10p
Rload vout 0 50k

* FALSE STATE
* At slow, -40 C, VA = VB = 0.62 V leaves the bipolars at a few nA while R1
* carries about 5 uA. Two kit NMOS clamps hold VA and VB there until 30 us
* and open in 1 us. They reach the inner nets by their flattened names. An
* .ic does the same in principle, but the operating point that holds it does
* not converge (gmin and source stepping both fail), and ngspice then drops
* the .ic in its transient operating point.
Vhold hold 0 0.62
Vclamp clamp 0 pwl(0 0 10u {vdd} 30u {vdd} 31u 0)
XMhold_va xdut.xloops.va clamp hold 0 sg13_hv_nmos w=100u l=0.45u ng=10
XMhold_vb xdut.xloops.vb clamp hold 0 sg13_hv_nmos w=100u l=0.45u ng=10

* With the default trtol of 7 some samples stop with a timestep too small in
* Q1 as the clamps open; a tighter truncation error limit runs them. With
* kat_core extracted, sample 2 at slow stopped on a timestep too small in a Q2
* unit 3.3 us into the ramp; rshunt (1 TOhm from every node, under 1 pA at
* VA) runs it. KLU ran slow samples 2 and 5 in 60 s against 71 s for the
* default solver on sample 2, with the same recovery times.
.options klu method=gear reltol=1e-4 trtol=1 rshunt=1e12
.control
save v(vout) v(xdut.xloops.va) v(xdut.xloops.vb) v(xdut.xloops.xref.xcore.e2)
* Steps of up to 1 us, and 25 us after the release: the post script reads
* a recovery of up to 20 us with 5 us of record after it.
tran 100n 55u 0 1u uic
let loop_error = v(xdut.xloops.va) - v(xdut.xloops.vb)
let dvbe = v(xdut.xloops.va) - v(xdut.xloops.xref.xcore.e2)
wrdata startup_state.txt v(vout) dvbe loop_error v(xdut.xloops.va) v(xdut.xloops.vb)
.endc
.end
