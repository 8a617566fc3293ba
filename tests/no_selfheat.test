package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts no_selfheat.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc readCase {name} {
    set channel [open [case $name]]
    set text [read $channel]
    close $channel
    return $text
}

test selfheat-1 {each npn13G2 instance, in either case of the name, gets selft=0 and nothing else changes} -body {
    lassign [noSelfHeat [readCase selfheat_core.spice]] out changed
    set before [split [readCase selfheat_core.spice] \n]
    set after [split $out \n]
    set differ {}
    foreach old $before new $after {
        if {$old ne $new} { lappend differ $new }
    }
    list $changed $differ
} -result {2 {{X0 VA VA VSS VSS npn13g2 nx=1 selft=0} {X1 E2 E2 VSS VSS npn13G2 nx=1 selft=0}}}

test selfheat-2 {a netlist with no npn13G2 fails, so a wrong file is not passed on} -body {
    catch {noSelfHeat "X0 a b VSS rsil l=1u w=0.5u"} message
    set message
} -result {no npn13G2 instance}

test selfheat-3 {an instance that already sets selft, or whose model is not in the fifth place, fails} -body {
    list [catch {noSelfHeat "X0 c b e s npn13g2 nx=1 selft=1"} message] $message \
         [catch {noSelfHeat "X0 c b e npn13g2 nx=1"} other] $other
} -result {1 {npn13G2 line already sets selft: 'X0 c b e s npn13g2 nx=1 selft=1'} 1 {unreadable npn13G2 line 'X0 c b e npn13g2 nx=1'}}

test selfheat-4 {a missing input file fails from the command line} -body {
    set status [catch {exec [info nameofexecutable] [file join $root scripts no_selfheat.tcl] \
        [case no_such_netlist.spice] [file join [temporaryDirectory] out.spice]} message]
    list $status [string match "*no such file*" $message]
} -result {1 1}

cleanupTests
