package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts drop_shorted.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc readCase {name} {
    set channel [open [case $name]]
    set text [read $channel]
    close $channel
    return $text
}

test shorted-1 {devices with every terminal on one net go, in either case of the net's name, and nothing else changes} -body {
    lassign [dropShorted [readCase shorted_core.spice]] out dropped
    set kept {}
    foreach line [split $out \n] {
        if {[regexp {^X(\d+)} $line -> index]} { lappend kept $index }
    }
    list $dropped $kept [expr {[llength [split $out \n]] + 4 == [llength [split [readCase shorted_core.spice] \n]]}]
} -result {4 {0 4 6} 1}

test shorted-2 {a device with two nets stays, whichever terminal differs} -body {
    lassign [dropShorted "X0 VSS VSS VSS a npn13g2 nx=1\nX1 a VSS VSS VSS npn13g2 nx=1\nX2 VSS VSS a rsil l=1u w=0.5u"] out dropped
    list $dropped [llength [split $out \n]]
} -result {0 3}

test shorted-3 {a device line that cannot be read, or runs on a continuation line, fails} -body {
    list [catch {dropShorted "X0 VSS npn13g2"} message] $message \
         [catch {dropShorted "X0 VSS VSS VSS VSS\n+ npn13g2 nx=1"} other] $other
} -result {1 {unreadable device line 'X0 VSS npn13g2'} 1 {continuation of a device line: '+ npn13g2 nx=1'}}

test shorted-4 {a missing input file fails from the command line} -body {
    set status [catch {exec [info nameofexecutable] [file join $root scripts drop_shorted.tcl] \
        [case no_such_netlist.spice] [file join [temporaryDirectory] out.spice]} message]
    list $status [string match "*no such file*" $message]
} -result {1 1}

cleanupTests
