package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts model_fit.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] katslope_[file rootname [file tail [info script]]]_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc grid {} {
    set temperatures {}
    for {set tempC -40} {$tempC <= 125} {incr tempC 5} { lappend temperatures $tempC }
    return $temperatures
}

# Writes wrdata columns (scale, value pairs) of the given vectors.
proc writeSweep {path scale args} {
    set channel [open $path w]
    for {set index 0} {$index < [llength $scale]} {incr index} {
        set row {}
        foreach vector $args { append row [format " %.10e %.10e" [lindex $scale $index] [lindex $vector $index]] }
        puts $channel $row
    }
    close $channel
}

# SOLVER

test solve-1 {a 3 x 3 system with a zero first pivot} -body {
    lmap value [modelfit::solve {{0 2 1} {1 1 1} {2 1 3}} {5 5 12}] { format %.9f $value }
} -result {1.000000000 1.000000000 3.000000000}

test solve-2 {a singular matrix fails} -body {
    modelfit::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {singular matrix*}

test leastSquares-1 {a line through noisy points, residual the largest miss} -body {
    lassign [modelfit::leastSquares {{1 1 1 1} {0 1 2 3}} {1.1 2.9 5.1 6.9}] coefficients residual
    list [format %.4f [lindex $coefficients 0]] [format %.4f [lindex $coefficients 1]] [format %.4f $residual]
} -result {1.0600 1.9600 0.1200}

test leastSquares-2 {a text value fails} -body {
    modelfit::leastSquares {{1 1 1} {0 1 2}} {1 x 3}
} -returnCodes error -match glob -result {*'x' is not a number}

test leastSquares-3 {basis and values of unequal length fail} -body {
    modelfit::leastSquares {{1 1 1} {0 1 2}} {1 2 3 4}
} -returnCodes error -match glob -result {basis vector holds 3 values, fewer than 4}

# CORE

test vbeFit-1 {VBE made by the model's equation gives back its parameters} -body {
    set temperatures [grid]
    set values [lmap tempC $temperatures { modelfit::vbe $tempC 1.17 0.65 3.5 }]
    set fit [modelfit::vbeFit $temperatures $values]
    list [format %.6f [dict get $fit vg0]] [format %.6f [dict get $fit vbe0]] [format %.4f [dict get $fit eta]] \
        [expr {[dict get $fit residual] < 1e-9}]
} -result {1.170000 0.650000 3.5000 1}

test vbeFit-2 {a curvature of twice the size reads twice the eta} -body {
    set temperatures [grid]
    set values [lmap tempC $temperatures { modelfit::vbe $tempC 1.17 0.65 7.0 }]
    format %.4f [dict get [modelfit::vbeFit $temperatures $values] eta]
} -result {7.0000}

test vbeFit-3 {VBE rises with temperature when vg0 lies below vbe0} -body {
    set temperatures [grid]
    set values [lmap tempC $temperatures { modelfit::vbe $tempC 0.5 0.65 0.0 }]
    set fit [modelfit::vbeFit $temperatures $values]
    list [format %.6f [dict get $fit vg0]] [expr {[lindex $values end] > [lindex $values 0]}]
} -result {0.500000 1}

test vbeFit-4 {two temperatures are too few} -body {
    modelfit::vbeFit {-40 125} {0.8 0.5}
} -returnCodes error -match glob -result {temperatures holds 2 values*}

test dvbeFit-1 {a PTAT dVBE with its corrections comes back} -body {
    set temperatures [grid]
    set values [lmap tempC $temperatures { modelfit::dvbe $tempC 0.0538 1.5e-4 2e-7 }]
    set fit [modelfit::dvbeFit $temperatures $values]
    list [format %.6f [dict get $fit dvbe0]] [format %.3e [dict get $fit tc1]] [format %.3e [dict get $fit tc2]]
} -result {0.053800 1.500e-04 2.000e-07}

test dvbeFit-2 {a dVBE of the wrong sign fails} -body {
    set temperatures [grid]
    modelfit::dvbeFit $temperatures [lmap tempC $temperatures { expr {-[modelfit::dvbe $tempC 0.0538 0 0]} }]
} -returnCodes error -match glob -result {dVBE fits to -0.0538*}

# RATIOS, OFFSET AND BIAS

test quadraticFit-1 {a ratio with its coefficients, normalised at 27 C} -body {
    set temperatures [grid]
    set values [lmap tempC $temperatures { expr {0.6 * (1 + 2e-5 * ($tempC - 27) - 3e-8 * ($tempC - 27) ** 2)} }]
    set fit [modelfit::quadraticFit $temperatures $values]
    list [format %.6f [dict get $fit value]] [format %.3e [dict get $fit tc1]] [format %.3e [dict get $fit tc2]]
} -result {0.600000 2.000e-05 -3.000e-08}

test quadraticFit-2 {a falling ratio keeps its sign} -body {
    set temperatures [grid]
    set values [lmap tempC $temperatures { expr {11.2 * (1 - 1e-4 * ($tempC - 27))} }]
    format %.3e [dict get [modelfit::quadraticFit $temperatures $values] tc1]
} -result {-1.000e-04}

test polynomialFit-1 {an offset that crosses zero} -body {
    set temperatures [grid]
    set values [lmap tempC $temperatures { expr {2e-6 - 1e-7 * ($tempC - 27)} }]
    set fit [modelfit::polynomialFit $temperatures $values]
    list [format %.3e [dict get $fit c0]] [format %.3e [dict get $fit c1]] [expr {abs([dict get $fit c2]) < 1e-15}]
} -result {2.000e-06 -1.000e-07 1}

# AGREEMENT

test largestError-1 {the largest miss, whichever side it lies on} -body {
    list [modelfit::largestError {0 1 2} {1.0 2.0 3.0} {1.1 1.7 3.0}] \
        [modelfit::largestError {0 1 2} {1.1 1.7 3.0} {1.0 2.0 3.0}]
} -result {0.30000000000000004 0.30000000000000004}

test largestError-2 {a model one point short fails} -body {
    modelfit::largestError {0 1 2} {1.0 2.0} {1.0 2.0 3.0}
} -returnCodes error -match glob -result {model values holds 2 values, fewer than 3}

# LEGS OF A SWEEP

test legSweep-1 {two legs from 25 C join on the 5 C grid} -body {
    set folder [makeDirectory legs1]
    writeSweep [file join $folder core_to125_code7.txt] {25 30 125} {1.0 1.1 2.0}
    writeSweep [file join $folder core_to-40_code7.txt] {25 20 -40} {1.0 0.9 0.2}
    measure::legSweep $folder core 7 25 {real}
} -result {{-40.0 20.0 25.0 30.0 125.0} {0.2 0.9 1.0 1.1 2.0}}

test legSweep-2 {one leg when the start is an end of the range} -body {
    set folder [makeDirectory legs2]
    writeSweep [file join $folder core_to-40_code8.txt] {125 120 -40} {2.0 1.9 0.2}
    measure::legSweep $folder core 8 125 {real}
} -result {{-40.0 120.0 125.0} {0.2 1.9 2.0}}

test legSweep-3 {a missing leg fails} -body {
    set folder [makeDirectory legs3]
    writeSweep [file join $folder core_to125_code7.txt] {25 30} {1.0 1.1}
    measure::legSweep $folder core 7 25 {real}
} -returnCodes error -match glob -result {*core_to-40_code7.txt*}

test legSweep-4 {legs that start in two states fail} -body {
    set folder [makeDirectory legs4]
    writeSweep [file join $folder core_to125_code7.txt] {25 30} {1.0 1.1}
    writeSweep [file join $folder core_to-40_code7.txt] {25 20} {1.2 0.9}
    measure::legSweep $folder core 7 25 {real}
} -returnCodes error -match glob -result {the sweeps disagree*}

cleanupTests
