* katslope reference core: core, error amplifier, start-up and ladder

* AMPOUT and VG are separate ports so that a stability testbench can break the
* core loop between them; katslope ties both to one net.
.subckt kat_ref VDD VSS AMPOUT VG VA VB VTAP IBB
+ SW[15] SW[14] SW[13] SW[12] SW[11] SW[10] SW[9] SW[8]
+ SW[7] SW[6] SW[5] SW[4] SW[3] SW[2] SW[1] SW[0]
Xcore VDD VSS VG VA VB IR3 IBA IBB kat_core

* VB on the non-inverting input: a rise in VB lifts VG and cuts the mirror
Xamp VDD VSS VB VA AMPOUT IBA kat_amp
Xstart VDD VSS VA VG kat_startup
Xladder VSS VA VB IR3 VTAP
+ SW[15] SW[14] SW[13] SW[12] SW[11] SW[10] SW[9] SW[8]
+ SW[7] SW[6] SW[5] SW[4] SW[3] SW[2] SW[1] SW[0] kat_ladder
.ends kat_ref
