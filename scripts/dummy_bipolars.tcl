#!/usr/bin/env tclsh
# Usage: tclsh scripts/dummy_bipolars.tcl IN.spice OUT.spice
#
# Replaces every npn13G2 unit whose terminals all sit on one net, the ring of
# dummies around kat_core's array, by a stand-in that carries no device. At
# zero bias the inner nodes of such a unit are held by nothing but the
# junctions' gmin, and with the 40 dummies in the netlist no operating point
# of the whole circuit converged by direct Newton from its nodesets.
#
# The stand-in still draws the unit's area mismatch, as the kit's card does,
# because ngspice draws mismatch in netlist order: without the draw every
# later device of a mismatch sample would take another value, and
# core_mismatch read 1.2 mV where the netlist with its dummies reads 0.7 mV.

source [file join [file dirname [file normalize [info script]]] rewrite.tcl]

variable standIn {
* Stand-in for a dummy npn13G2 unit: the area draw of the kit's mismatch card,
* used in the coefficient of a resistor with both ends on one net, so that it
* is evaluated, and a plain value that signoff's netlist reader takes.
.subckt kat_npn13g2_draw node
.param qarea='agauss(1, 0.1, 1)'
Rdraw node node 1k tc1={0*qarea}
.ends kat_npn13g2_draw
}

proc standInDummies {text} {
    variable standIn
    set lines {}
    set replaced 0
    set previous {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [regexp -nocase {^x} $previous]} {
            error "continuation of a device line: '$line'"
        }
        set previous $line
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} $line] || [lsearch -nocase -exact $words npn13g2] < 0} {
            lappend lines $line
            continue
        }
        if {[lsearch -nocase -exact $words npn13g2] != 5} { error "unreadable npn13G2 line '$line'" }
        set nets [lsort -unique -nocase [lrange $words 1 4]]
        if {[llength $nets] != 1} {
            lappend lines $line
            continue
        }
        lappend lines "[lindex $words 0] [lindex $words 1] kat_npn13g2_draw"
        incr replaced
    }
    if {$replaced == 0} { error "no npn13G2 unit with every terminal on one net" }
    return [list "[join $lines \n]\n$standIn" $replaced]
}

proc main {arguments} {
    if {[llength $arguments] != 2} { error "usage: dummy_bipolars.tcl IN.spice OUT.spice" }
    lassign $arguments inPath outPath
    lassign [standInDummies [readNetlist $inPath]] out replaced
    writeRewritten $outPath $out "with $replaced dummy npn13G2 units replaced by stand-ins by scripts/dummy_bipolars.tcl"
    puts "$outPath: $replaced dummy npn13G2 units replaced by stand-ins"
}

if {[info exists argv0] && [file tail $argv0] eq "dummy_bipolars.tcl"} {
    if {[catch {main $argv} message]} {
        puts stderr "dummy_bipolars: $message"
        exit 1
    }
}
