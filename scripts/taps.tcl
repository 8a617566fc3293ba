package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval taps {
    variable lowTemperature -40.0
    variable highTemperature 125.0
    variable referenceTemperature 27.0
    variable targetVoltage 1.0       ;# V at 27 C
    variable voltageLimit 0.003      ;# V, largest VOUT(27 C) error from rounding
    variable span 4                  ;# units searched either side of the ideal tap
    variable codes 16
}

# CORE MODEL

# VOUT = alpha VBE + beta dVBE. The model holds VBE and dVBE at 27 C (V) and
# their least-squares slopes over -40 to 125 C (V/C).
proc taps::model {temperatures vbe dvbe} {
    variable lowTemperature
    variable highTemperature
    variable referenceTemperature
    ::measure::checkList $temperatures temperatures 3
    ::measure::checkIncreasing $temperatures temperatures
    if {[lindex $temperatures 0] != $lowTemperature || [lindex $temperatures end] != $highTemperature} {
        error "table runs from [lindex $temperatures 0] to [lindex $temperatures end] C, not $lowTemperature to $highTemperature C"
    }
    dict create \
        vbe [::measure::valueAt $temperatures $vbe $referenceTemperature] \
        dvbe [::measure::valueAt $temperatures $dvbe $referenceTemperature] \
        vbe_slope [dict get [::measure::lineFit $temperatures $vbe] slope] \
        dvbe_slope [dict get [::measure::lineFit $temperatures $dvbe] slope]
}

proc taps::predict {model alpha beta} {
    dict with model {
        list [expr {$alpha * $vbe + $beta * $dvbe}] \
             [expr {1000.0 * ($alpha * $vbe_slope + $beta * $dvbe_slope)}]
    }
}

# Solves alpha VBE(27) + beta dVBE(27) = voltage and
# alpha slope(VBE) + beta slope(dVBE) = slope, with slope in mV/C.
proc taps::solve {model voltage slope} {
    dict with model {
        set determinant [expr {$vbe * $dvbe_slope - $dvbe * $vbe_slope}]
        if {abs($determinant) < 1e-12 * abs($vbe * $dvbe_slope)} {
            error "VBE and dVBE are proportional, so alpha and beta cannot be solved"
        }
        set slope [expr {$slope / 1000.0}]
        set alpha [expr {($voltage * $dvbe_slope - $dvbe * $slope) / $determinant}]
        set beta [expr {($vbe * $slope - $vbe_slope * $voltage) / $determinant}]
    }
    if {$alpha <= 0.0 || $beta <= 0.0} {
        error "alpha $alpha and beta $beta must both be positive for a resistor ladder"
    }
    list $alpha $beta
}

# TAP SEARCH

# R1 = n1 units, R2 = n2 units, R3 = n3 units, so alpha = n3/n1 and
# beta = n3/n2. The offset {V mV/C} is added to the model's prediction, so a
# correction pass aims the model at the target minus what the whole circuit
# adds.
proc taps::codeTaps {model n2 code {offset {0.0 0.0}}} {
    variable targetVoltage
    variable voltageLimit
    variable span
    lassign $offset voltageOffset slopeOffset
    set slopeTarget [::measure::targetSlope $code]
    lassign [solve $model [expr {$targetVoltage - $voltageOffset}] [expr {$slopeTarget - $slopeOffset}]] alpha beta

    set best {}
    set center3 [expr {round($beta * $n2)}]
    for {set n3 [expr {max(1, $center3 - $span)}]} {$n3 <= $center3 + $span} {incr n3} {
        set center1 [expr {round($n3 / $alpha)}]
        for {set n1 [expr {max(1, $center1 - $span)}]} {$n1 <= $center1 + $span} {incr n1} {
            lassign [predict $model [expr {double($n3) / $n1}] [expr {double($n3) / $n2}]] voltage slope
            set voltage [expr {$voltage + $voltageOffset}]
            set slope [expr {$slope + $slopeOffset}]
            set voltageError [expr {abs($voltage - $targetVoltage)}]
            set slopeError [expr {abs($slope - $slopeTarget)}]
            if {$voltageError >= $voltageLimit} {
                continue
            }
            if {$best ne {}} {
                lassign $best bestSlopeError bestVoltageError
                if {$slopeError > $bestSlopeError ||
                    ($slopeError == $bestSlopeError && $voltageError >= $bestVoltageError)} {
                    continue
                }
            }
            set best [list $slopeError $voltageError $n1 $n3 $voltage $slope]
        }
    }
    if {$best eq {}} {
        error "code $code: no taps within $span units of n1 = [expr {$beta * $n2 / $alpha}], n3 = [expr {$beta * $n2}] keep VOUT(27 C) within [expr {1000 * $voltageLimit}] mV"
    }

    lassign $best slopeError voltageError n1 n3 voltage slope
    dict create code $code target_mv_per_c $slopeTarget \
        alpha_ideal $alpha beta_ideal $beta n1 $n1 n3 $n3 \
        alpha [expr {double($n3) / $n1}] beta [expr {double($n3) / $n2}] \
        vout_v $voltage slope_mv_per_c $slope \
        slope_err_mv_per_c [expr {$slope - $slopeTarget}]
}

proc taps::checkLadder {design} {
    for {set i 1} {$i < [llength $design]} {incr i} {
        foreach key {n1 n3} {
            set below [dict get [lindex $design $i-1] $key]
            set here [dict get [lindex $design $i] $key]
            if {$here <= $below} {
                error "$key does not rise from code [expr {$i - 1}] ($below) to code $i ($here), so the taps cannot form a ladder"
            }
        }
    }
    return $design
}

proc taps::checkUnits {n2} {
    if {![string is integer -strict $n2] || $n2 < 1} {
        error "R2 unit count '$n2' is not a positive integer"
    }
}

proc taps::design {model n2 {offsets {}}} {
    variable codes
    checkUnits $n2
    if {$offsets eq {}} {
        set offsets [lrepeat $codes {0.0 0.0}]
    }
    set design {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend design [codeTaps $model $n2 $code [lindex $offsets $code]]
    }
    return [checkLadder $design]
}

# CORRECTION

proc taps::measuredCodes {temperatures voutByCode} {
    variable codes
    variable referenceTemperature
    if {[llength $voutByCode] != $codes} {
        error "[llength $voutByCode] codes measured, expected $codes"
    }
    set result {}
    set code 0
    foreach vout $voutByCode {
        if {[catch {
            lappend result [dict create \
                slope_mv_per_c [expr {1000.0 * [dict get [::measure::lineFit $temperatures $vout] slope]}] \
                vout_v [::measure::valueAt $temperatures $vout $referenceTemperature]]
        } message]} {
            error "code $code: $message"
        }
        incr code
    }
    return $result
}

# One Newton step. The whole circuit differs from the core model by an offset
# per code, taken at the taps that were swept. Because both equations are
# linear in alpha and beta, aiming the model at the target minus that offset
# is the Newton step with the model's own sensitivities.
proc taps::correct {model used measured n2} {
    variable codes
    checkUnits $n2
    if {[llength $used] != $codes || [llength $measured] != $codes} {
        error "[llength $used] tap rows and [llength $measured] measured codes, expected $codes of each"
    }
    set offsets {}
    foreach row $used result $measured {
        lassign [predict $model \
            [expr {double([dict get $row n3]) / [dict get $row n1]}] \
            [expr {double([dict get $row n3]) / $n2}]] voltage slope
        lappend offsets [list \
            [expr {[dict get $result vout_v] - $voltage}] \
            [expr {[dict get $result slope_mv_per_c] - $slope}]]
    }
    return [design $model $n2 $offsets]
}

# TABLES

# The ladder form holds only code, n1 and n3, as the ladder schematic writer
# reads them.
proc taps::table {design n2 unit {source {}} {form full}} {
    set lines {}
    lappend lines "# generated by scripts/taps.tcl[expr {$source eq {} ? {} : " from $source"}]"
    lappend lines [format "# R2 = %d units of %g ohm" $n2 $unit]
    switch -- $form {
        full {
            lappend lines [format "# %4s %5s %5s %8s %8s %8s %11s %11s %9s %9s" \
                code n1 n3 alpha beta vout_v slope_mv/C error_mv/C r1_kohm r3_kohm]
        }
        ladder {
            lappend lines [format "# %4s %5s %5s" code n1 n3]
        }
        default {
            error "table form '$form' is neither full nor ladder"
        }
    }
    foreach row $design {
        dict with row {
            if {$form eq "ladder"} {
                lappend lines [format "  %4d %5d %5d" $code $n1 $n3]
                continue
            }
            lappend lines [format "  %4d %5d %5d %8.5f %8.5f %8.5f %11.5f %11.5f %9.3f %9.3f" \
                $code $n1 $n3 $alpha $beta $vout_v $slope_mv_per_c $slope_err_mv_per_c \
                [expr {$n1 * $unit / 1000.0}] [expr {$n3 * $unit / 1000.0}]]
        }
    }
    return [join $lines \n]
}

# Reads back the taps of a table written by taps::table, in either form.
proc taps::readTaps {file} {
    variable codes
    if {![file isfile $file]} {
        error "$file: no such file"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set rows {}
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        set text [string trim $line]
        if {$text eq {} || [string index $text 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] != 3 && [llength $fields] != 10} {
            error "$file line $lineNumber: [llength $fields] fields, expected 3 or 10"
        }
        lassign $fields code n1 n3
        foreach value [list $code $n1 $n3] {
            if {![string is integer -strict $value] || $value < 0} {
                error "$file line $lineNumber: '$value' is not a unit count"
            }
        }
        if {$code != [llength $rows]} {
            error "$file line $lineNumber: code $code out of order"
        }
        lappend rows [dict create code $code n1 $n1 n3 $n3]
    }
    if {[llength $rows] != $codes} {
        error "$file: [llength $rows] codes, expected $codes"
    }
    return [checkLadder $rows]
}

# COMMAND LINE

# The core file holds VBE and dVBE against temperature (wrdata, two real
# vectors). The sweep file holds VOUT against temperature for codes 0 to 15,
# appended in that order, swept with the taps of the taps file.
proc taps::main {arguments} {
    set usage "usage: tclsh taps.tcl ?-ladder? CORE_FILE N2 UNIT_OHMS ?TAPS_FILE SWEEP_FILE?"
    set form full
    if {[lindex $arguments 0] eq "-ladder"} {
        set form ladder
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] != 3 && [llength $arguments] != 5} {
        error $usage
    }
    lassign $arguments coreFile n2 unit tapsFile sweepFile
    checkUnits $n2
    ::measure::checkNumber $unit "unit resistance"
    if {$unit <= 0.0} {
        error "unit resistance $unit is not positive"
    }

    lassign [::measure::readVectors $coreFile {real real}] temperatures vbe dvbe
    set model [model $temperatures $vbe $dvbe]
    if {$tapsFile eq {}} {
        puts [table [design $model $n2] $n2 $unit $coreFile $form]
        return
    }

    variable codes
    set used [readTaps $tapsFile]
    if {[catch {::measure::stackRuns [::measure::readVectorSweeps $sweepFile {real} $codes]} stacked]} {
        error "$sweepFile: $stacked"
    }
    lassign $stacked sweptTemperatures voutByCode
    if {[llength $sweptTemperatures] != [llength $temperatures]} {
        error "$sweepFile: [llength $sweptTemperatures] temperatures, $coreFile has [llength $temperatures]"
    }
    foreach swept $sweptTemperatures core $temperatures {
        if {abs($swept - $core) > 1e-6} {
            error "$sweepFile: temperature $swept where $coreFile has $core"
        }
    }
    set measured [measuredCodes $temperatures $voutByCode]
    puts [table [correct $model $used $measured $n2] $n2 $unit "$coreFile corrected by $sweepFile" $form]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {taps::main $argv} message]} {
        puts stderr "taps.tcl: $message"
        exit 1
    }
}
