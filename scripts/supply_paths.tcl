package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval supplyPaths {
    namespace export readRuns breakdown
    variable columns {path real imag dvbe loop_error}
    variable tolerance 0.01   ;# sum of the paths against the run with every source on
}

# READING

# One run a line under a line of names, as the psrr_paths deck echoes them:
# the path (a name), the real and imaginary parts of VOUT, dVBE and VA - VB.
# Returns a dict of path to {real imag dvbe loopError} in the order of the file.
proc supplyPaths::readRuns {file} {
    variable columns
    if {![file isfile $file]} {
        error "$file: no such file"
    }
    set channel [open $file r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [regexp -all -inline {\S+} [string map {\" {}} [lindex $lines 0]]]
    if {$header ne $columns} {
        error "$file: header '$header', expected '$columns'"
    }
    set runs [dict create]
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} [string map {\" {}} $line]]
        if {[llength $fields] != [llength $columns]} {
            error "$file line $lineNumber: [llength $fields] fields, expected [llength $columns]"
        }
        set path [lindex $fields 0]
        if {![measure::isName $path]} {
            error "$file line $lineNumber: '$path' is not a path name"
        }
        if {[dict exists $runs $path]} {
            error "$file line $lineNumber: path $path given twice"
        }
        set values {}
        foreach name [lrange $columns 1 end] field [lrange $fields 1 end] {
            lappend values [measure::parseNumber $field "$file line $lineNumber $name"]
        }
        dict set runs $path $values
    }
    if {[dict size $runs] == 0} {
        error "$file: no data"
    }
    return $runs
}

# SHARES

# transfers: path to {real imag}, each path's source alone; total: {real imag},
# every source on at once. A path's share is its transfer projected on the
# total, Re(H conj(T)) / |T|^2, so the shares add up to 100 % and a path that
# works against the others has a negative share. Returns a dict with
# total_db, sum_error_pct and paths (path to {db phase_deg share_pct}).
proc supplyPaths::breakdown {transfers total} {
    variable tolerance
    if {[dict size $transfers] == 0} {
        error "no path to add up"
    }
    measure::checkComplex [list $total] total 1
    lassign $total totalReal totalImag
    set totalSquare [expr {$totalReal * $totalReal + $totalImag * $totalImag}]
    if {$totalSquare == 0.0} {
        error "the total transfer is zero"
    }

    set sumReal 0.0
    set sumImag 0.0
    set paths [dict create]
    dict for {path transfer} $transfers {
        measure::checkComplex [list $transfer] $path 1
        lassign $transfer real imag
        set sumReal [expr {$sumReal + $real}]
        set sumImag [expr {$sumImag + $imag}]
        set magnitude [measure::complexMagnitude $transfer]
        set db [expr {$magnitude > 0.0 ? 20.0 * log10($magnitude) : -400.0}]
        set share [expr {100.0 * ($real * $totalReal + $imag * $totalImag) / $totalSquare}]
        dict set paths $path [list $db [measure::complexPhase $transfer] $share]
    }

    set error [expr {hypot($sumReal - $totalReal, $sumImag - $totalImag) / sqrt($totalSquare)}]
    if {$error > $tolerance} {
        error [format "the paths add up to %.4g%+.4gj, but every source at once gives %.4g%+.4gj (%.2f %% apart)" \
            $sumReal $sumImag $totalReal $totalImag [expr {100.0 * $error}]]
    }
    dict create total_db [expr {20.0 * log10(sqrt($totalSquare))}] \
        sum_error_pct [expr {100.0 * $error}] paths $paths
}
