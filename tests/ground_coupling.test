package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ground_coupling.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc readCase {name} {
    set channel [open [case $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc capacitors {text} {
    lmap line [split $text \n] { if {[regexp -nocase {^c} $line]} { set line } else continue }
}

test ground-1 {a coupling capacitor becomes one to ground at each end, with its value} -body {
    lassign [groundCoupling [readCase coupling_ladder.spice] VSS] out moved
    list $moved [capacitors $out]
} -result {2 {{Cw0 VA VSS 2.5e-15} {Cw1a VA VSS 4e-16} {Cw1b n1 VSS 4e-16} {Cw2a n1 VSS 1.5f} {Cw2b VB VSS 1.5f} {Cw3 VB 0 3e-17}}}

test ground-2 {total capacitance on each net grows by the coupling, nothing else moves} -body {
    lassign [groundCoupling [readCase coupling_ladder.spice] VSS] out moved
    set others [lmap line [split $out \n] { if {![regexp -nocase {^c} $line]} { set line } else continue }]
    set before [lmap line [split [readCase coupling_ladder.spice] \n] { if {![regexp -nocase {^c} $line]} { set line } else continue }]
    expr {$others eq $before}
} -result 1

test ground-3 {the ground is the one named, in either node order} -body {
    lassign [groundCoupling "C1 VSS a 1e-15\nC2 a VSS 2e-15\nC3 a b 3e-15" VSS] out moved
    list $moved [capacitors $out]
} -result {1 {{C1 VSS a 1e-15} {C2 a VSS 2e-15} {C3a a VSS 3e-15} {C3b b VSS 3e-15}}}

test ground-4 {a garbled capacitor line fails} -body {
    list [catch {groundCoupling "C1 a b" VSS} message] $message \
         [catch {groundCoupling "C1 a b one" VSS} other] $other
} -result {1 {unreadable capacitor line 'C1 a b'} 1 {capacitor C1 has no value in 'C1 a b one'}}

test ground-5 {a netlist with no coupling fails, so a wrong file is not passed on} -body {
    catch {groundCoupling "C1 a VSS 1e-15" VSS} message
    set message
} -result {no coupling capacitor to move}

test ground-6 {a missing input file fails from the command line} -body {
    set status [catch {exec [info nameofexecutable] [file join $root scripts ground_coupling.tcl] \
        [case no_such_netlist.spice] VSS [file join [temporaryDirectory] out.spice]} message]
    list $status [string match "*no such file*" $message]
} -result {1 1}

cleanupTests
