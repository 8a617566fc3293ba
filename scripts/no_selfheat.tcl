#!/usr/bin/env tclsh
# Usage: tclsh scripts/no_selfheat.tcl IN.spice OUT.spice
#
# Gives every npn13G2 instance of an extracted netlist selft=0, as the
# schematic's instances have. Magic writes only the device's geometry, so
# the kit card's self-heating comes back with its thermal node, which makes
# the first Newton step of the whole circuit read NaN from the card's
# temperature limit. Each unit dissipates under 1 uW, under 10 mK.

source [file join [file dirname [file normalize [info script]]] rewrite.tcl]

proc noSelfHeat {text} {
    set lines {}
    set changed 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} $line] || [lsearch -nocase -exact $words npn13g2] < 0} {
            lappend lines $line
            continue
        }
        if {[lsearch -nocase -exact $words npn13g2] != 5} { error "unreadable npn13G2 line '$line'" }
        if {[regexp -nocase {(^|\s)selft=} $line]} { error "npn13G2 line already sets selft: '$line'" }
        lappend lines "[string trimright $line] selft=0"
        incr changed
    }
    if {$changed == 0} { error "no npn13G2 instance" }
    return [list [join $lines \n] $changed]
}

proc main {arguments} {
    if {[llength $arguments] != 2} { error "usage: no_selfheat.tcl IN.spice OUT.spice" }
    lassign $arguments inPath outPath
    lassign [noSelfHeat [readNetlist $inPath]] out changed
    writeRewritten $outPath $out "with selft=0 on each npn13G2 by scripts/no_selfheat.tcl"
    puts "$outPath: selft=0 on $changed npn13G2 instances"
}

if {[info exists argv0] && [file tail $argv0] eq "no_selfheat.tcl"} {
    if {[catch {main $argv} message]} {
        puts stderr "no_selfheat: $message"
        exit 1
    }
}
