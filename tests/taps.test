package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts taps.tcl]

# scratch files outside the checkout
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] katslope_[file rootname [file tail [info script]]]_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc case {name} {
    file join $::root tests cases $name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relativeNear {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc runTaps {args} {
    exec [info nameofexecutable] [file join $::root scripts taps.tcl] {*}$args
}

# VBE = 0.7 - 1.8 mV/C (T - 27) + 0.5 uV/C2 (T - 27)^2 and dVBE = k T/q ln 8,
# in 1 C steps. Over -40 to 125 C the curvature adds 2 (42.5 - 27) 0.5 uV/C
# to the fitted VBE slope, so slope(VBE) = -1.7845 mV/C, and
# slope(dVBE) = 0.1791924 mV/C with dVBE(27) = 53.7846 mV.
proc syntheticModel {} {
    set temperatures {}
    set vbe {}
    set dvbe {}
    for {set t -40} {$t <= 125} {incr t} {
        lappend temperatures [expr {double($t)}]
        lappend vbe [expr {0.7 - 1.8e-3 * ($t - 27) + 5e-7 * ($t - 27) ** 2}]
        lappend dvbe [expr {8.617333e-5 * log(8.0) * ($t + 273.15)}]
    }
    taps::model $temperatures $vbe $dvbe
}

# alpha = 0.8 and beta = 8 meet code 0 exactly, so n2 = 10 gives n1 = 100
# and n3 = 80 with no error
set exactModel {vbe 0.75 dvbe 0.05 vbe_slope -1.175e-3 dvbe_slope 1.8e-4}

# CORE MODEL

test model-1 {values at 27 C and fitted slopes} -body {
    set model [syntheticModel]
    list [near [dict get $model vbe] 0.7 1e-12] [relativeNear [dict get $model dvbe] 0.0537846 1e-6] \
        [relativeNear [dict get $model vbe_slope] -1.7845e-3 1e-9] \
        [relativeNear [dict get $model dvbe_slope] 1.791924e-4 1e-6]
} -result {1 1 1 1}

test model-2 {value at 27 C is interpolated between grid points} -body {
    set model [taps::model {-40 15 70 125} {0.828725 0.7641 0.699475 0.63485} {0.03794 0.04784 0.05774 0.06764}]
    list [near [dict get $model vbe] 0.75 1e-12] [near [dict get $model dvbe] 0.05 1e-12] \
        [near [dict get $model vbe_slope] -1.175e-3 1e-12] [near [dict get $model dvbe_slope] 1.8e-4 1e-12]
} -result {1 1 1 1}

test model-3 {table short of 125 C fails} -body {
    taps::model {-40 15 70 100} {0.8 0.76 0.7 0.66} {0.038 0.048 0.058 0.063}
} -returnCodes error -result {table runs from -40 to 100 C, not -40.0 to 125.0 C}

test model-4 {garbled table fails} -body {
    taps::model {-40 15 70 125} {0.8 0.76 x 0.66} {0.038 0.048 0.058 0.063}
} -returnCodes error -match glob -result {*'x' is not a finite number}

# SOLUTION

test solve-1 {alpha and beta recovered for codes 0, 7 and 15} -body {
    set design [taps::design [syntheticModel] 20]
    set result {}
    foreach {code alpha beta} {0 0.6878544 9.640342  7 0.5178139 11.853398  15 0.3234819 14.382605} {
        set row [lindex $design $code]
        lappend result [relativeNear [dict get $row alpha_ideal] $alpha 2e-7] \
            [relativeNear [dict get $row beta_ideal] $beta 2e-7]
    }
    set result
} -result {1 1 1 1 1 1}

test solve-2 {exact taps are found} -body {
    set row [lindex [taps::design $exactModel 10] 0]
    list [dict get $row n1] [dict get $row n3] [near [dict get $row vout_v] 1.0 1e-12] \
        [near [dict get $row slope_mv_per_c] 0.5 1e-9]
} -result {100 80 1 1}

test solve-3 {rounded taps keep VOUT(27 C) within 3 mV and predict exactly} -body {
    set model [syntheticModel]
    set worst 0.0
    set consistent 1
    foreach row [taps::design $model 20] {
        set worst [expr {max($worst, abs([dict get $row vout_v] - 1.0))}]
        set alpha [expr {double([dict get $row n3]) / [dict get $row n1]}]
        set beta [expr {[dict get $row n3] / 20.0}]
        set vout [expr {$alpha * 0.7 + $beta * [dict get $model dvbe]}]
        set slope [expr {1000.0 * ($alpha * -1.7845e-3 + $beta * [dict get $model dvbe_slope])}]
        set consistent [expr {$consistent && [near $vout [dict get $row vout_v] 1e-9]
            && [near $slope [dict get $row slope_mv_per_c] 1e-6]}]
    }
    list [expr {$worst < 0.003}] $consistent
} -result {1 1}

test solve-4 {slope out of reach fails} -body {
    taps::solve $exactModel 1.0 20.0
} -returnCodes error -match glob -result {alpha * and beta * must both be positive*}

test solve-5 {no taps within the window fails} -setup {
    set saved $taps::span
    set taps::span 0
} -body {
    taps::design $exactModel 1
} -cleanup {
    set taps::span $saved
} -returnCodes error -match glob -result {code 2: no taps within 0 units*}

test solve-6 {R2 unit count must be a positive integer} -body {
    list [catch {taps::design $exactModel 10.5}] [catch {taps::design $exactModel 0}]
} -result {1 1}

# LADDER

test ladder-1 {rising taps pass} -body {
    llength [taps::checkLadder {{n1 10 n3 5} {n1 11 n3 6} {n1 13 n3 7}}]
} -result 3

test ladder-2 {falling n1 fails} -body {
    taps::checkLadder {{n1 10 n3 5} {n1 11 n3 6} {n1 9 n3 7}}
} -returnCodes error -match glob -result {n1 does not rise from code 1 (11) to code 2 (9)*}

test ladder-3 {repeated n3 fails} -body {
    taps::checkLadder {{n1 10 n3 5} {n1 11 n3 5} {n1 13 n3 7}}
} -returnCodes error -match glob -result {n3 does not rise from code 0 (5) to code 1 (5)*}

# CORRECTION

proc linearSweeps {slopes voltages} {
    set temperatures {}
    for {set t -40} {$t <= 125} {incr t 5} {
        lappend temperatures [expr {double($t)}]
    }
    set voutByCode {}
    foreach slope $slopes voltage $voltages {
        lappend voutByCode [lmap t $temperatures {expr {$voltage + 1e-3 * $slope * ($t - 27.0)}}]
    }
    list $temperatures $voutByCode
}

test measured-1 {slope and VOUT(27 C) per code} -body {
    set slopes [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {0.5 + 0.1 * $code}}]
    set measured [taps::measuredCodes {*}[linearSweeps $slopes [lrepeat 16 1.002]]]
    set ok 1
    foreach row $measured slope $slopes {
        set ok [expr {$ok && [near [dict get $row slope_mv_per_c] $slope 1e-9] && [near [dict get $row vout_v] 1.002 1e-12]}]
    }
    list [llength $measured] $ok
} -result {16 1}

test measured-2 {fifteen codes fail} -body {
    taps::measuredCodes {*}[linearSweeps [lrepeat 15 1.0] [lrepeat 15 1.0]]
} -returnCodes error -result {15 codes measured, expected 16}

test measured-3 {a garbled code fails and is named} -body {
    lassign [linearSweeps [lrepeat 16 1.0] [lrepeat 16 1.0]] temperatures voutByCode
    lset voutByCode 9 3 abc
    taps::measuredCodes $temperatures $voutByCode
} -returnCodes error -match glob -result {code 9: *'abc'*}

# The circuit reads 5 mV and 0.02 mV/C above the model at every code, so
# the corrected code 0 solves 0.75 alpha + 0.05 beta = 0.995 and
# -1.175 alpha + 0.18 beta = 0.48 (mV/C): alpha = 0.8005161, beta = 7.892258.
test correct-1 {one step removes a constant error} -body {
    set used [taps::design $exactModel 10]
    set measured {}
    foreach row $used {
        lassign [taps::predict $exactModel [dict get $row alpha] [dict get $row beta]] vout slope
        lappend measured [dict create vout_v [expr {$vout + 0.005}] slope_mv_per_c [expr {$slope + 0.02}]]
    }
    set corrected [taps::correct $exactModel $used $measured 10]
    set row [lindex $corrected 0]
    set worst 0.0
    foreach row15 $corrected {
        set worst [expr {max($worst, abs([dict get $row15 vout_v] - 1.0))}]
    }
    list [relativeNear [dict get $row alpha_ideal] 0.8005161 2e-7] [relativeNear [dict get $row beta_ideal] 7.892258 2e-7] \
        [expr {$worst < 0.003}] [llength $corrected]
} -result {1 1 1 16}

test correct-2 {a circuit that matches the model keeps its taps} -body {
    set used [taps::design $exactModel 10]
    set measured {}
    foreach row $used {
        lassign [taps::predict $exactModel [dict get $row alpha] [dict get $row beta]] vout slope
        lappend measured [dict create vout_v $vout slope_mv_per_c $slope]
    }
    set same 1
    foreach row $used again [taps::correct $exactModel $used $measured 10] {
        set same [expr {$same && [dict get $row n1] == [dict get $again n1] && [dict get $row n3] == [dict get $again n3]}]
    }
    set same
} -result 1

test correct-3 {counts that differ fail} -body {
    taps::correct $exactModel [lrange [taps::design $exactModel 10] 0 14] [lrepeat 16 {vout_v 1.0 slope_mv_per_c 0.5}] 10
} -returnCodes error -result {15 tap rows and 16 measured codes, expected 16 of each}

# TAP TABLES

test readTaps-1 {table read back} -setup {
    set file [makeFile [taps::table [taps::design $exactModel 10] 10 1000.0] taps_table.txt]
} -body {
    set rows [taps::readTaps $file]
    list [llength $rows] [lindex $rows 0] [lindex $rows 15]
} -cleanup {
    removeFile taps_table.txt
} -result {16 {code 0 n1 100 n3 80} {code 15 n1 335 n3 138}}

test readTaps-2 {falling n1 fails} -body {
    taps::readTaps [case taps_falling.txt]
} -returnCodes error -match glob -result {n1 does not rise from code 4 (138) to code 5 (137)*}

test readTaps-3 {codes out of order fail} -body {
    taps::readTaps [case taps_out_of_order.txt]
} -returnCodes error -match glob -result {*line 6: code 3 out of order}

test readTaps-4 {text for a unit count fails} -body {
    taps::readTaps [case taps_garbled.txt]
} -returnCodes error -match glob -result {*line 6: '8x' is not a unit count}

test readTaps-5 {missing code fails} -body {
    taps::readTaps [case taps_short.txt]
} -returnCodes error -match glob -result {*15 codes, expected 16}

test readTaps-6 {missing file fails} -body {
    taps::readTaps [case taps_absent.txt]
} -returnCodes error -match glob -result {*no such file}

# COMMAND LINE

test command-1 {first pass from a core file} -body {
    set output [runTaps [case taps_core.txt] 10 1000]
    set lines [split $output \n]
    list [string match "# generated by scripts/taps.tcl from *taps_core.txt" [lindex $lines 0]] \
        [lrange [lindex $lines 3] 0 2] [lrange [lindex $lines 3] end-1 end] [llength $lines]
} -result {1 {0 100 80} {100.000 80.000} 19}

# The sweep file is written here from the model plus 5 mV and 0.02 mV/C at
# the first pass's taps, in ngspice's layout.
test command-2 {second pass matches the correction in process} -setup {
    set first [makeFile [runTaps [case taps_core.txt] 10 1000] taps_first.txt]
    set used [taps::readTaps $first]
    set lines {}
    foreach row $used {
        set alpha [expr {double([dict get $row n3]) / [dict get $row n1]}]
        set beta [expr {[dict get $row n3] / 10.0}]
        lassign [taps::predict $exactModel $alpha $beta] vout slope
        foreach t {-40 15 70 125} {
            lappend lines [format "% .8e % .8e " $t [expr {$vout + 0.005 + 1e-3 * ($slope + 0.02) * ($t - 27.0)}]]
        }
    }
    set sweep [makeFile [join $lines \n] taps_sweep.txt]
} -body {
    set output [runTaps [case taps_core.txt] 10 1000 $first $sweep]
    set measured [taps::measuredCodes {-40.0 15.0 70.0 125.0} [lmap index {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        set row [lindex $used $index]
        lassign [taps::predict $exactModel [expr {double([dict get $row n3]) / [dict get $row n1]}] [expr {[dict get $row n3] / 10.0}]] vout slope
        lmap t {-40 15 70 125} {expr {$vout + 0.005 + 1e-3 * ($slope + 0.02) * ($t - 27.0)}}
    }]]
    set expected [taps::correct $exactModel $used $measured 10]
    set rows [lrange [split $output \n] 3 end]
    set same 1
    foreach line $rows row $expected {
        set same [expr {$same && [lindex $line 1] == [dict get $row n1] && [lindex $line 2] == [dict get $row n3]}]
    }
    list [llength $rows] $same [string match "*corrected by*" [lindex [split $output \n] 0]]
} -cleanup {
    removeFile taps_first.txt
    removeFile taps_sweep.txt
} -result {16 1 1}

test command-9 {ladder form holds code, n1 and n3 and reads back} -setup {
    set output [runTaps -ladder [case taps_core.txt] 10 1000]
    set file [makeFile $output taps_ladder.txt]
} -body {
    set lines [lrange [split $output \n] 3 end]
    list [llength $lines] [lindex $lines 0] [lindex $lines 15] [lindex [taps::readTaps $file] 15]
} -cleanup {
    removeFile taps_ladder.txt
} -result {16 {     0   100    80} {    15   335   138} {code 15 n1 335 n3 138}}

test command-3 {wrong arguments fail with the usage} -body {
    runTaps [case taps_core.txt] 10
} -returnCodes error -match glob -result {taps.tcl: usage:*}

test command-4 {missing core file fails} -body {
    runTaps [case taps_absent.txt] 10 1000
} -returnCodes error -match glob -result {*no such file}

test command-5 {short table fails} -body {
    runTaps [case taps_short_range.txt] 10 1000
} -returnCodes error -match glob -result {*not -40.0 to 125.0 C}

test command-6 {sweep with too few codes fails} -setup {
    set first [makeFile [runTaps [case taps_core.txt] 10 1000] taps_first.txt]
    set run "-4.00000000e+01  0.9 \n 1.50000000e+01  0.95 \n 7.00000000e+01  1.0 \n 1.25000000e+02  1.1 "
    set sweep [makeFile [join [lrepeat 15 $run] \n] taps_sweep_short.txt]
} -body {
    runTaps [case taps_core.txt] 10 1000 $first $sweep
} -cleanup {
    removeFile taps_first.txt
    removeFile taps_sweep_short.txt
} -returnCodes error -match glob -result {*15 runs, expected 16}

test command-7 {sweep at other temperatures fails} -setup {
    set first [makeFile [runTaps [case taps_core.txt] 10 1000] taps_first.txt]
    set run "-4.00000000e+01  0.9 \n 2.00000000e+01  0.95 \n 7.00000000e+01  1.0 \n 1.25000000e+02  1.1 "
    set sweep [makeFile [join [lrepeat 16 $run] \n] taps_sweep_shifted.txt]
} -body {
    runTaps [case taps_core.txt] 10 1000 $first $sweep
} -cleanup {
    removeFile taps_first.txt
    removeFile taps_sweep_shifted.txt
} -returnCodes error -match glob -result {*temperature 20.0 where * has 15.0}

test command-8 {taps table that cannot be a ladder fails} -setup {
    set run "-4.00000000e+01  0.9 \n 1.50000000e+01  0.95 \n 7.00000000e+01  1.0 \n 1.25000000e+02  1.1 "
    set sweep [makeFile [join [lrepeat 16 $run] \n] taps_sweep_flat.txt]
} -body {
    runTaps [case taps_core.txt] 10 1000 [case taps_falling.txt] $sweep
} -cleanup {
    removeFile taps_sweep_flat.txt
} -returnCodes error -match glob -result {*n1 does not rise from code 4*}

cleanupTests
file delete -force $scratch
