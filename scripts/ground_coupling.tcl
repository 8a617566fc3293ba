#!/usr/bin/env tclsh
# Usage: tclsh scripts/ground_coupling.tcl IN.spice GROUND OUT.spice
#
# Moves every coupling capacitor of an extracted netlist to ground at both
# ends, keeping its value on each net. ngspice's default solver, which .noise
# needs, spends minutes on each step of the whole circuit once the ladder's
# 18,000 coupling capacitors are in its matrix.

source [file join [file dirname [file normalize [info script]]] rewrite.tcl]

proc groundCoupling {text ground} {
    set lines {}
    set moved 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^c} $line]} {
            lappend lines $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} { error "unreadable capacitor line '$line'" }
        lassign $words name first second value
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?[a-zA-Z]*$} $value]} {
            error "capacitor $name has no value in '$line'"
        }
        if {$first eq $ground || $second eq $ground || $first eq "0" || $second eq "0"} {
            lappend lines $line
            continue
        }
        lappend lines "${name}a $first $ground $value" "${name}b $second $ground $value"
        incr moved
    }
    if {$moved == 0} { error "no coupling capacitor to move" }
    return [list [join $lines \n] $moved]
}

proc main {arguments} {
    if {[llength $arguments] != 3} { error "usage: ground_coupling.tcl IN.spice GROUND OUT.spice" }
    lassign $arguments inPath ground outPath
    lassign [groundCoupling [readNetlist $inPath] $ground] out moved
    writeRewritten $outPath $out "with coupling moved to $ground by scripts/ground_coupling.tcl"
    puts "$outPath: $moved coupling capacitors moved to $ground"
}

if {[info exists argv0] && [file tail $argv0] eq "ground_coupling.tcl"} {
    if {[catch {main $argv} message]} {
        puts stderr "ground_coupling: $message"
        exit 1
    }
}
