package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts dummy_bipolars.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc readCase {name} {
    set channel [open [case $name]]
    set text [read $channel]
    close $channel
    return $text
}

test dummies-1 {npn13G2 units with every terminal on one net, in either case of the name, become stand-ins in place} -body {
    lassign [standInDummies [readCase dummy_core.spice]] out replaced
    set devices {}
    foreach line [split $out \n] {
        if {[regexp {^X\d+} $line]} { lappend devices $line }
    }
    list $replaced $devices
} -result {2 {{X0 VA VA VSS VSS npn13g2 nx=1 selft=0} {X1 VSS kat_npn13g2_draw} {X2 vss kat_npn13g2_draw} {X3 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0} {X4 VSS VSS VSS rsil l=42.04u w=0.5u} {X5 E2 E2 VSS VSS npn13g2 nx=1 selft=0} {X6 VSS VSS VSS E2 npn13g2 nx=1 selft=0}}}

test dummies-2 {the stand-in draws the card's area mismatch once and uses it} -body {
    lassign [standInDummies [readCase dummy_core.spice]] out replaced
    list [regexp -all {agauss\(1, 0\.1, 1\)} $out] [regexp {\nRdraw node node 1k tc1=\{0\*qarea\}\n} $out] \
        [regexp {\.subckt kat_npn13g2_draw node\n} $out]
} -result {1 1 1}

test dummies-3 {a netlist with no dummy unit, a line that cannot be read, or a continuation fails} -body {
    list [catch {standInDummies "X0 VA VA VSS VSS npn13g2 nx=1"} one] $one \
         [catch {standInDummies "X0 VSS VSS VSS npn13g2 nx=1"} two] $two \
         [catch {standInDummies "X0 VSS VSS VSS VSS npn13g2\n+ nx=1"} three] $three
} -result {1 {no npn13G2 unit with every terminal on one net} 1 {unreadable npn13G2 line 'X0 VSS VSS VSS npn13g2 nx=1'} 1 {continuation of a device line: '+ nx=1'}}

test dummies-4 {a missing input file fails from the command line} -body {
    set status [catch {exec [info nameofexecutable] [file join $root scripts dummy_bipolars.tcl] \
        [case no_such_netlist.spice] [file join [temporaryDirectory] out.spice]} message]
    list $status [string match "*no such file*" $message]
} -result {1 1}

cleanupTests
