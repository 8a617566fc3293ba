# Logic bench of kat_decode: synthesises it, runs the self-checking bench on the RTL and on the gate netlist,
# the reset test on the gate netlist, and a DC check of the transistor-level netlist in ngspice (signoff's
# $SIGNOFF_NETLIST with $SIGNOFF_HEADER when signoff runs it, else build/kat_decode.spice at typical).
# Prints exactly 'mismatches = N' (all value errors of the four) and 'reset_unknowns = N'.
# tclsh benches/logic.tcl   (exit 1 if a tool is missing, a step fails or a count line is missing)
set root [file normalize [file join [file dirname [info script]] ..]]
set pdk  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set cells $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set out  $root/build/logic
file mkdir $out

proc fail {msg} { puts stderr "logic bench failed: $msg"; exit 1 }

foreach tool {yosys iverilog vvp ngspice} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}
foreach f [list $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v] {
    if {![file exists $f]} { fail "no cell model $f" }
}

# Run a command; its output goes to a log. Non-zero exit or a write to stderr by the tool is not an error by
# itself (iverilog warns there), only the exit status.
proc run {log args} {
    set rc [catch {exec {*}$args >& $log} err]
    if {$rc} {
        set code [lindex $::errorCode 0]
        if {$code eq "CHILDSTATUS" || $code eq "POSIX" || $code eq "CHILDKILLED"} {
            fail "[lindex $args 0] failed, see $log"
        }
    }
}
proc count {log name} {
    set fh [open $log r]; set text [read $fh]; close $fh
    if {![regexp -line "^$name = (\\d+)\\s*\$" $text -> n]} { fail "no '$name = N' line in $log" }
    return $n
}

# 1. The netlist, from the RTL as it stands.
set ::env(TMPDIR) /tmp
run $out/synth.log yosys -q -c $root/scripts/synth_decode.tcl
set net $root/build/kat_decode.v
if {![file exists $net] || [file mtime $net] < [file mtime $root/rtl/kat_decode.sv]} { fail "no fresh $net" }

# 2. Self-checking bench on the RTL and on the netlist with the kit's cell models.
run $out/rtl_compile.log iverilog -g2012 -o $out/rtl.vvp -s tb_kat_decode $root/tb/tb_kat_decode.sv $root/rtl/kat_decode.sv
run $out/rtl_run.log vvp -n $out/rtl.vvp
run $out/gate_compile.log iverilog -g2012 -o $out/gate.vvp -s tb_kat_decode \
    $root/tb/tb_kat_decode.sv $net $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v
run $out/gate_run.log vvp -n $out/gate.vvp

# 3. Reset test on the netlist.
run $out/reset_compile.log iverilog -g2012 -o $out/reset.vvp -s tb_kat_decode_reset \
    $root/tb/tb_kat_decode_reset.sv $net $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v
run $out/reset_run.log vvp -n $out/reset.vvp

# 4. The transistor-level netlist, at DC.
set spargs [list -dir $out/spice]
if {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
    lappend spargs -netlist $::env(SIGNOFF_NETLIST)
    if {[info exists ::env(SIGNOFF_HEADER)]} { lappend spargs -header $::env(SIGNOFF_HEADER) }
    if {[info exists ::env(SIGNOFF_VDDD)]}   { lappend spargs -vddd $::env(SIGNOFF_VDDD) }
}
catch {exec tclsh $root/tb/decode_spice.tcl {*}$spargs >& $out/spice.log}

set want_checks [expr {32 + 16 * 16 * 4}]
foreach log [list $out/rtl_run.log $out/gate_run.log] {
    if {[count $log checks] != $want_checks} { fail "$log ran [count $log checks] of $want_checks checks" }
}
if {[count $out/reset_run.log reset_checks] != 22} { fail "reset test ran too few checks" }

set mism [expr {[count $out/rtl_run.log mismatches] + [count $out/gate_run.log mismatches] \
                + [count $out/reset_run.log reset_not_code0] + [count $out/spice.log spice_errors]}]
set unk  [count $out/reset_run.log reset_unknowns]

# 5. The decoder and the shifters on transistors driving the chip model, whose parameters
# come from block runs of this bench at typical. Every code must give its slope and
# VOUT at 27 C, and RST_N low with code 15 must give code 0.
source $root/benches/model.tcl
source $root/benches/twopass.tcl

proc modelChecks {folder} {
    set header [twopass::environment SIGNOFF_HEADER]
    set netlist [twopass::environment SIGNOFF_NETLIST]
    set temperature [twopass::environment SIGNOFF_TEMP]
    set vddd [twopass::environment SIGNOFF_VDDD]
    set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    model::extract $folder $header $netlist $codes {8} $temperature 3

    set lines [list .control "set strict_errorhandling" "optran 1 1 1 0 1u 0"]
    set cases {}
    foreach code $codes { lappend cases [list code$code 1 $code] }
    lappend cases [list reset 0 15]
    foreach case $cases {
        lassign $case name reset code
        lappend lines "alter vrstn dc = [expr {$reset * $vddd}]"
        foreach bit {0 1 2 3} { lappend lines "alter vcode$bit dc = [expr {(($code >> $bit) & 1) * $vddd}]" }
        lappend lines "dc temp -40 125 5" "wrdata logic_$name.txt v(vout)" "destroy all"
    }
    lappend lines .endc
    twopass::writeText [file join $folder logic_sweeps.spice] "[join $lines \n]\n"
    set title [lindex [split [twopass::readText $::root/benches/logic_model.sp] \n] 0]
    set deck "$title\n.include $header\n.include $netlist\n.include [file join $folder model_card.spice]\n[twopass::deckBody logic_model]"
    twopass::writeText [file join $folder logic_model.sp] $deck
    twopass::runSpices $folder {logic_model.sp} 1

    set failures 0
    set voutByCode {}
    foreach code $codes {
        lassign [measure::readVectors [file join $folder logic_code$code.txt] {real}] temperatures vout
        lappend voutByCode $vout
    }
    set slopes [dict get [measure::sweepFigures $temperatures $voutByCode] slopes]
    foreach code $codes slope $slopes vout $voutByCode {
        set error [expr {abs($slope - [measure::targetSlope $code])}]
        set at27 [measure::valueAt $temperatures $vout 27.0]
        set miss [expr {$error > 0.05 || abs($at27 - 1.0) > 0.1}]
        puts [format "model code %2d: slope %.4f mV/C (error %.4f), VOUT(27 C) %.4f V%s" $code $slope $error $at27 [expr {$miss ? ", MISS" : ""}]]
        incr failures $miss
    }
    lassign [measure::readVectors [file join $folder logic_reset.txt] {real}] resetTemperatures reset
    if {$resetTemperatures ne $temperatures} { error "the reset sweep ran at other temperatures" }
    set difference [modelfit::largestError $temperatures $reset [lindex $voutByCode 0]]
    set miss [expr {$difference > 1e-4}]
    puts [format "model RST_N low, code 15: %.3f mV from code 0%s" [expr {1e3 * $difference}] [expr {$miss ? ", MISS" : ""}]]
    incr failures $miss
    return $failures
}

set folder [file join [twopass::environment SIGNOFF_DIR] model]
file mkdir $folder
if {[catch {modelChecks $folder} result]} { fail "model checks: $result" }
puts "model_mismatches = $result"
puts "mismatches = [expr {$mism + $result}]"
puts "reset_unknowns = $unk"
