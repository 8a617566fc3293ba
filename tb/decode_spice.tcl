# Plain ngspice check that the transistor-level kat_decode decodes: every code with rst_n high, and rst_n low
# with every code, as DC operating points with 10 fF on each output.
#   tclsh tb/decode_spice.tcl ?-corner tt|ss|ff? ?-vddd V? ?-netlist FILE? ?-header FILE? ?-dir DIR?
# Default: build/kat_decode.spice with the kit's cell netlists, typical models, VDDD 1.2 V.
# -netlist FILE: a netlist that holds kat_decode and its cells (such as signoff's $SIGNOFF_NETLIST);
# -header FILE: models, temperature and parameters (such as $SIGNOFF_HEADER) in place of -corner.
# Prints spice_errors = N (outputs more than 10 % of VDDD from the expected level); exit 1 on any error.
set root [file normalize [file join [file dirname [info script]] ..]]
set pdk  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
array set opt [list -corner tt -vddd 1.2 -netlist "" -header "" -dir ""]
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "unknown option $k"; exit 1 }
    set opt($k) $v
}
if {[auto_execok ngspice] eq ""} { puts stderr "ngspice not found"; exit 1 }
set vddd $opt(-vddd)
set run [expr {$opt(-dir) ne "" ? $opt(-dir) : "/tmp/kat_decode_spice_[pid]"}]
file mkdir $run
file copy -force $pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit $run/.spiceinit
set ::env(PDK_ROOT) $pdk
set ::env(PDK) ihp-sg13g2

set d [list "* kat_decode netlist check, VDDD = $vddd"]
if {$opt(-header) ne ""} {
    lappend d ".include [file normalize $opt(-header)]"
} else {
    lappend d ".lib cornerMOSlv.lib mos_$opt(-corner)"
}
if {$opt(-netlist) ne ""} {
    lappend d ".include [file normalize $opt(-netlist)]"
} else {
    set net $root/build/kat_decode.spice
    if {![file exists $net]} { puts stderr "missing $net: run yosys -c scripts/synth_decode.tcl"; exit 1 }
    lappend d ".include $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" ".include $net"
}

set states {}
foreach rst {1 0} { for {set c 0} {$c < 16} {incr c} { lappend states [list $rst $c] } }
lappend d "vdd VDDD 0 $vddd" "vrst rst 0 0"
for {set b 0} {$b < 4} {incr b} { lappend d "vc$b c$b 0 0" }
set sels {}
for {set i 15} {$i >= 0} {incr i -1} { lappend sels s$i }
lappend d "Xdut VDDD 0 rst c3 c2 c1 c0 [join $sels] kat_decode"
for {set i 0} {$i < 16} {incr i} { lappend d "cl$i s$i 0 10f" }
lappend d ".control"
set pr {}
for {set i 0} {$i < 16} {incr i} { lappend pr "v(s$i)" }
set k 0
foreach st $states {
    lassign $st rst c
    lappend d "alter vrst dc = [expr {$rst * $vddd}]"
    for {set b 0} {$b < 4} {incr b} { lappend d "alter vc$b dc = [expr {(($c >> $b) & 1) * $vddd}]" }
    lappend d "op" "echo STATE $k" "print [join $pr]"
    incr k
}
lappend d ".endc" ".end"
set fh [open $run/decode.sp w]; puts $fh [join $d \n]; close $fh

set rc [catch {exec sh -c "cd '$run' && ngspice -b decode.sp 2>&1"} out]
set fh [open $run/decode.log w]; puts $fh $out; close $fh

set vals [dict create]
set cur -1
foreach line [split $out \n] {
    if {[regexp {^STATE (\d+)} $line -> cur]} continue
    if {$cur >= 0 && [regexp {^v\(s(\d+)\)\s*=\s*(\S+)} $line -> i v]} { dict set vals $cur $i $v }
}
set errors 0
set k 0
foreach st $states {
    lassign $st rst c
    set want [expr {$rst ? $c : 0}]
    set hi {}
    for {set i 0} {$i < 16} {incr i} {
        if {![dict exists $vals $k $i] || ![string is double -strict [dict get $vals $k $i]]} { incr errors; continue }
        set v [dict get $vals $k $i]
        set exp [expr {$i == $want ? $vddd : 0.0}]
        if {abs($v - $exp) > 0.1 * $vddd} { incr errors }
        if {$v > 0.5 * $vddd} { lappend hi $i }
    }
    puts [format "rst_n=%d code=%2d  high: SEL%s" $rst $c [join $hi ,]]
    incr k
}
puts "spice_errors = $errors"
puts "(deck and log in $run)"
exit [expr {$errors || $rc ? 1 : 0}]
