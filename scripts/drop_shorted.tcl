#!/usr/bin/env tclsh
# Usage: tclsh scripts/drop_shorted.tcl IN.spice OUT.spice
#
# Drops every device whose terminals all sit on one net, such as the ring of
# dummy npn13G2 units around kat_core's array, from an extracted netlist.
# Such a device has no voltage across it, so it carries no current and no
# signal. Its inner nodes are held by nothing but the junctions' gmin at zero
# bias, and with the 40 dummies of kat_core in the netlist no operating point
# of the whole circuit converged by direct Newton from its nodesets.

source [file join [file dirname [file normalize [info script]]] rewrite.tcl]

proc dropShorted {text} {
    set lines {}
    set dropped 0
    set previous {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [regexp -nocase {^x} $previous]} {
            error "continuation of a device line: '$line'"
        }
        set previous $line
        if {![regexp -nocase {^x} $line]} {
            lappend lines $line
            continue
        }
        set positional {}
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string first = $word] >= 0} { break }
            lappend positional $word
        }
        if {[llength $positional] < 3} { error "unreadable device line '$line'" }
        set nets [lsort -unique -nocase [lrange $positional 0 end-1]]
        if {[llength $nets] == 1} {
            incr dropped
            continue
        }
        lappend lines $line
    }
    return [list [join $lines \n] $dropped]
}

proc main {arguments} {
    if {[llength $arguments] != 2} { error "usage: drop_shorted.tcl IN.spice OUT.spice" }
    lassign $arguments inPath outPath
    lassign [dropShorted [readNetlist $inPath]] out dropped
    writeRewritten $outPath $out "less $dropped devices with every terminal on one net by scripts/drop_shorted.tcl"
    puts "$outPath: $dropped devices with every terminal on one net dropped"
}

if {[info exists argv0] && [file tail $argv0] eq "drop_shorted.tcl"} {
    if {[catch {main $argv} message]} {
        puts stderr "drop_shorted: $message"
        exit 1
    }
}
