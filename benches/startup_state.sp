katslope startup_state: recovery from the state with current in R1 but not in the bipolars
.include spice/katslope.spice

* SUPPLIES
* Already up: the run starts from the initial condition below.
Vvdda vdda_source 0 {vdd}
Rvdda vdda_source vdda 2
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 1

* CODE PINS
* Code 0, where R1 is smallest and the false state holds the most current.
Vcode code_source 0 0
Vrstn rstn_source 0 {vddd}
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
* VA = VB = 0.62 V leaves the bipolars at a few nA while R1 carries about 5 uA.
.ic v(xdut.xloops.va)=0.62 v(xdut.xloops.vb)=0.62 v(xdut.xloops.xref.xcore.e2)=0.62

.options method=gear reltol=1e-4
.control
save v(vout) v(xdut.xloops.va) v(xdut.xloops.xref.xcore.e2) @n.xdut.xloops.xref.xcore.xmc1.nsg13_hv_pmos[ids] @n.xdut.xloops.xref.xcore.xmc3.nsg13_hv_pmos[ids]
tran 20n 60u uic
let q1_branch = @n.xdut.xloops.xref.xcore.xmc1.nsg13_hv_pmos[ids]
let q2_branch = @n.xdut.xloops.xref.xcore.xmc3.nsg13_hv_pmos[ids]
let dvbe = v(xdut.xloops.va) - v(xdut.xloops.xref.xcore.e2)
wrdata startup_state.txt v(vout) dvbe q1_branch q2_branch
.endc
.end
