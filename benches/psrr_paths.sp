katslope psrr paths: VDDA to VOUT at 1 kHz, one supply source for each block
.include spice/katslope.spice
* benches/psrr_paths.tcl sets code, includes the nodesets of its power-up and
* writes kat_core_split, kat_core with its VDD split between the legs of VA,
* VB and IR3 (mirror), the two bias outputs and the cascode bias.

* SPLIT CIRCUIT
* katslope_loops and kat_ref again, with a VDDA net for each block. Instance
* and net names are those of spice/, so the nodesets of the product's own
* power-up apply.
.subckt psrr_loops VDDA_MIRROR VDDA_IBA VDDA_IBB VDDA_BIAS VDDA_REST
+ VDDA_AMP VDDA_START VDDA_BUFFER VDDA_SHIFT
+ VDDD VSS CODE[3] CODE[2] CODE[1] CODE[0] RST_N VOUT AMPOUT VG FB
Xcontrol VDDA_SHIFT VDDD VSS CODE[3] CODE[2] CODE[1] CODE[0] RST_N
+ SW15 SW14 SW13 SW12 SW11 SW10 SW9 SW8
+ SW7 SW6 SW5 SW4 SW3 SW2 SW1 SW0 katslope_control
Xref VDDA_MIRROR VDDA_IBA VDDA_IBB VDDA_BIAS VDDA_REST VDDA_AMP VDDA_START
+ VSS AMPOUT VG VA VB VTAP IBB
+ SW15 SW14 SW13 SW12 SW11 SW10 SW9 SW8
+ SW7 SW6 SW5 SW4 SW3 SW2 SW1 SW0 psrr_ref
Xbuffer VDDA_BUFFER VSS VTAP FB VOUT IBB kat_buffer
.ends psrr_loops

.subckt psrr_ref VDD_MIRROR VDD_IBA VDD_IBB VDD_BIAS VDD_REST VDD_AMP VDD_START
+ VSS AMPOUT VG VA VB VTAP IBB
+ SW[15] SW[14] SW[13] SW[12] SW[11] SW[10] SW[9] SW[8]
+ SW[7] SW[6] SW[5] SW[4] SW[3] SW[2] SW[1] SW[0]
Xcore VDD_MIRROR VDD_IBA VDD_IBB VDD_BIAS VDD_REST VSS VG VA VB IR3 IBA IBB kat_core_split
Xamp VDD_AMP VSS VB VA AMPOUT IBA kat_amp
Xstart VDD_START VSS VA VG kat_startup
Xladder VSS VA VB IR3 VTAP
+ SW[15] SW[14] SW[13] SW[12] SW[11] SW[10] SW[9] SW[8]
+ SW[7] SW[6] SW[5] SW[4] SW[3] SW[2] SW[1] SW[0] kat_ladder
.ends psrr_ref

.include kat_core_split.spice

* SUPPLIES
* Each path takes VDDA through a series source of 0 V DC, so every block sits
* at the DC of the product's bench and one run drives one path's AC alone.
Vvdda vdda_source 0 {vdd}
Rvdda vdda_source vdda 2
Vinj_core_mirror vdda vdda_mirror dc 0 ac 0
Vinj_core_iba vdda vdda_iba dc 0 ac 0
Vinj_core_ibb vdda vdda_ibb dc 0 ac 0
Vinj_core_bias vdda vdda_bias dc 0 ac 0
Vinj_core_rest vdda vdda_rest dc 0 ac 0
Vinj_amp vdda vdda_amp dc 0 ac 0
Vinj_startup vdda vdda_start dc 0 ac 0
Vinj_buffer vdda vdda_buffer dc 0 ac 0
Vinj_shifters vdda vdda_shift dc 0 ac 0
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 1

* CODE PINS
Vcode3 code3_source 0 {vddd*floor(code/8)}
Vcode2 code2_source 0 {vddd*(floor(code/4)-2*floor(code/8))}
Vcode1 code1_source 0 {vddd*(floor(code/2)-2*floor(code/4))}
Vcode0 code0_source 0 {vddd*(code-2*floor(code/2))}
Vrstn rstn_source 0 {vddd}
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k
Rrstn rstn_source rstn 1k

* DEVICE AND LOAD
Xdut vdda_mirror vdda_iba vdda_ibb vdda_bias vdda_rest
+ vdda_amp vdda_start vdda_buffer vdda_shift
+ vddd 0 code3 code2 code1 code0 rstn vout vg vg vout psrr_loops
Cload vout 0 10p
Rload vout 0 50k

* OPERATING POINT
* Options of benches/psrr.sp. Every AC run solves its operating point again,
* and each one's core state is written beside its transfer.
.option klu rshunt=1e12 reltol=1e-4 itl2=20 gminfactor=100 keepopinfo
.csparam code = {code}

.control
save v(vout) v(xdut.va) v(xdut.xref.xcore.e2) v(xdut.vb)
set strict_errorhandling
optran 1 1 1 0 1u 0
set paths = ( core_mirror core_iba core_ibb core_bias core_rest amp startup buffer shifters )
echo "path real imag dvbe loop_error" > psrr_paths_code{$&code}.txt

* ONE PATH AT A TIME
foreach path $paths
  alter vinj_$path acmag = 1
  ac lin 1 1k 1k
  let vout_real = real(v(vout))
  let vout_imag = imag(v(vout))
  set vout_real = "$&vout_real"
  set vout_imag = "$&vout_imag"
  setplot previous
  let dvbe = v(xdut.va) - v(xdut.xref.xcore.e2)
  let loop_error = v(xdut.va) - v(xdut.vb)
  echo "$path $vout_real $vout_imag $&dvbe $&loop_error" >> psrr_paths_code{$&code}.txt
  alter vinj_$path acmag = 0
  destroy all
end

* EVERY SOURCE AT ONCE
foreach path $paths
  alter vinj_$path acmag = 1
end
ac lin 1 1k 1k
let vout_real = real(v(vout))
let vout_imag = imag(v(vout))
set vout_real = "$&vout_real"
set vout_imag = "$&vout_imag"
setplot previous
let dvbe = v(xdut.va) - v(xdut.xref.xcore.e2)
let loop_error = v(xdut.va) - v(xdut.vb)
echo "all $vout_real $vout_imag $&dvbe $&loop_error" >> psrr_paths_code{$&code}.txt
.endc
.end
