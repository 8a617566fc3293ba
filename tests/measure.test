package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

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

proc complexNear {value expected tolerance} {
    expr {hypot([lindex $value 0] - [lindex $expected 0], [lindex $value 1] - [lindex $expected 1]) <= $tolerance}
}

# Runs an ngspice deck from tests/cases in a scratch folder and returns it.
proc runDeck {name} {
    set folder [makeDirectory ngspice_$name]
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b [case $name] >& ngspice.log
    } finally {
        cd $here
    }
    return $folder
}

# WRDATA READERS

test readTable-1 {appended runs read as one table} -body {
    lassign [measure::readTable [case measure_dc_sweeps.txt] 4] scale out sweep in
    list [llength $scale] [lrange $out 0 2] [lindex $out 4] [lindex $in 8]
} -result {9 {0.0 0.375 0.75} 0.25 1.0}

test readTable-2 {missing file fails} -body {
    measure::readTable [case measure_absent.txt] 4
} -returnCodes error -match glob -result {*no such file}

test readTable-3 {text in a number column fails} -body {
    measure::readTable [case measure_text_field.txt] 4
} -returnCodes error -match glob -result {*line 3 column 2: 'abc' is not a number}

test readTable-4 {truncated line fails} -body {
    measure::readTable [case measure_truncated.txt] 4
} -returnCodes error -match glob -result {*line 4: 3 fields, expected 4}

test readTable-5 {NaN fails} -body {
    measure::readTable [case measure_nan.txt] 4
} -returnCodes error -match glob -result {*line 5 column 2: nan is not a finite number}

test readTable-6 {file without data fails} -setup {
    set file [makeFile {} measure_empty.txt]
} -body {
    measure::readTable $file 2
} -cleanup {
    removeFile measure_empty.txt
} -returnCodes error -match glob -result {*no data}

test readTable-7 {wrong column count fails} -body {
    measure::readTable [case measure_dc_sweeps.txt] 2
} -returnCodes error -match glob -result {*line 1: 4 fields, expected 2}

test readTable-8 {lines of names are skipped} -body {
    lassign [measure::readTable [case measure_vecnames.txt] 4] scale out
    list $scale $out
} -result {{-40.0 15.0 70.0 125.0 -40.0 15.0 70.0 125.0} {0.746 0.7515 0.757 0.7625 1.492 1.503 1.514 1.525}}

test readTable-9 {lines of names must repeat exactly} -body {
    measure::readTable [case measure_names_differ.txt] 4
} -returnCodes error -match glob -result {*line 6: names*differ*}

test readTable-10 {names after unnamed data fail} -setup {
    set file [makeFile " 1.0 2.0\n 2.0 3.0\n x y\n 1.0 2.0\n" measure_late_names.txt]
} -body {
    measure::readTable $file 2
} -cleanup {
    removeFile measure_late_names.txt
} -returnCodes error -match glob -result {*line 3: line of names after data*}

test readSweeps-1 {runs split where the scale restarts} -body {
    set runs [measure::readSweeps [case measure_dc_sweeps.txt] 4 3]
    lmap run $runs {lindex $run 1}
} -result {{0.0 0.375 0.75} {0.0 0.25 0.5} {0.0 0.125 0.25}}

test readSweeps-2 {descending runs split too} -body {
    set runs [measure::readSweeps [case measure_descending.txt] 4 2]
    lmap run $runs {lindex $run 1}
} -result {{0.5 0.25 0.0} {1.0 0.5 0.0}}

test readSweeps-3 {wrong run count fails} -body {
    measure::readSweeps [case measure_dc_sweeps.txt] 4 2
} -returnCodes error -match glob -result {*3 runs, expected 2}

test readSweeps-4 {a one-point run fails} -body {
    measure::readSweeps [case measure_single_point.txt] 4
} -returnCodes error -match glob -result {*run 2 has 1 point*}

test readSweeps-5 {lines of names split runs} -body {
    set runs [measure::readSweeps [case measure_vecnames.txt] 4 2]
    lmap run $runs {lindex $run 3}
} -result {{1.0 1.0 1.0 1.0} {2.0 2.0 2.0 2.0}}

test readSweeps-6 {garbled run fails} -body {
    measure::readSweeps [case measure_truncated.txt] 4 3
} -returnCodes error -match glob -result {*line 4: 3 fields, expected 4}

test readVectors-1 {complex vectors as pairs} -body {
    measure::readVectors [case measure_ac.txt] {complex complex}
} -result {{10.0 100.0 1000.0} {{0.8 -0.4} {0.5 -0.5} {0.1 -0.3}} {{1.0 0.0} {1.0 0.0} {1.0 0.0}}}

test readVectors-2 {scales that disagree fail} -body {
    measure::readVectors [case measure_scale_mismatch.txt] {real real}
} -returnCodes error -match glob -result {*scale of vector 2 differs from the first at point 1}

test readVectors-3 {complex read as real fails on the column count} -body {
    measure::readVectors [case measure_ac.txt] {real real}
} -returnCodes error -match glob -result {*6 fields, expected 4}

test readVectors-4 {unknown vector type fails} -body {
    measure::readVectors [case measure_ac.txt] {complex imaginary}
} -returnCodes error -result {vector type 'imaginary' is neither real nor complex}

test readVectorSweeps-1 {runs of one real vector} -body {
    set runs [measure::readVectorSweeps [case measure_dc_sweeps.txt] {real real} 3]
    list [llength $runs] [lindex $runs 2 1]
} -result {3 {0.0 0.125 0.25}}

test stackRuns-1 {runs of two vectors fail} -body {
    measure::stackRuns [measure::readVectorSweeps [case measure_vecnames.txt] {real real} 2]
} -returnCodes error -result {run 0 holds 2 vectors, expected 1}

test stackRuns-2 {values stacked by run} -body {
    measure::stackRuns {{{0 1 2} {5 6 7}} {{0 1 2} {8 9 10}}}
} -result {{0 1 2} {{5 6 7} {8 9 10}}}

test stackRuns-3 {runs on different scales fail} -body {
    list [catch {measure::stackRuns {{{0 1 2} {5 6 7}} {{0 1.5 2} {8 9 10}}}} message] $message \
         [catch {measure::stackRuns {{{0 1 2} {5 6 7}} {{0 1} {8 9}}}} message] $message
} -result {1 {run 1 has scale point 1.5 where run 0 has 1} 1 {run 1 has 2 points, run 0 has 3}}

# NGSPICE OUTPUT

test ngspice-1 {readers parse what ngspice writes} -body {
    set folder [runDeck measure_rc_deck.txt]
    set results {}

    lassign [measure::readVectors [file join $folder rc_op.txt] {real real}] scale out in
    lappend results [list [llength $out] [lindex $out 0] [lindex $in 0]]

    lassign [measure::readVectors [file join $folder rc_dc.txt] {real real}] sweep out in
    lappend results [list $sweep $out]

    # 1k into 3k || 1u, 1k at 27 C
    lassign [measure::readVectors [file join $folder rc_ac.txt] {complex complex}] frequencies out in
    set ok 1
    foreach f $frequencies value $out {
        set omega [expr {2 * acos(-1) * $f}]
        set expected [measure::complexDivide {1.0 0.0} [list [expr {1.0 + 1000.0 / 3000.0}] [expr {1000.0 * $omega * 1e-6}]] test]
        set ok [expr {$ok && [complexNear $value $expected 1e-7]}]
    }
    lappend results [list $frequencies $ok]

    # r1 has tc1 = 1e-3
    set runs [measure::readVectorSweeps [file join $folder rc_temp.txt] {real} 3]
    set ok 1
    foreach run $runs supply {1 2 3} {
        lassign $run temperatures out
        foreach t $temperatures value $out {
            set expected [expr {$supply * 3000.0 / (3000.0 + 1000.0 * (1.0 + 1e-3 * ($t - 27.0)))}]
            set ok [expr {$ok && [near $value $expected 1e-8]}]
        }
    }
    lappend results [list [lindex $runs 0 0] $ok]

    lassign [measure::readVectors [file join $folder rc_names.txt] {real real}] sweep out in
    lappend results $out
} -result {{1 0.75 1.0} {{0.0 0.5 1.0} {0.0 0.375 0.75}} {{10.0 100.0 1000.0} 1} {{-40.0 15.0 70.0 125.0} 1} {0.0 0.375 0.75}}

test ngspice-2 {settling of an ngspice RC step} -body {
    set folder [runDeck measure_rc_deck.txt]
    lassign [measure::readVectors [file join $folder rc_tran.txt] {real}] time out

    # 0.75 ms time constant, step edge from 0.1 to 0.101 ms, so 1 % is
    # reached about 0.75 ms ln 100 after the edge's middle
    set expected [expr {0.1005e-3 + 0.75e-3 * log(100.0) - 0.101e-3}]
    set settle [measure::settleTime $time $out 0.101e-3 0.01]
    list [near $settle $expected [expr {0.005 * $expected}]] [format %.2f [expr {1e3 * $expected}]]
} -result {1 3.45}

test ngspice-3 {double injection matches the return ratio} -body {
    set folder [runDeck measure_loop_deck.txt]
    set loop [measure::readLoopGain [file join $folder loop_v.txt] [file join $folder loop_i.txt]]
    lassign [measure::readVectors [file join $folder loop_r.txt] {complex complex}] frequencies xr xc
    set worst 0.0
    foreach gain [dict get $loop gain] value $xr control $xc {
        set expected [measure::complexDivide [list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]] $control test]
        set error [expr {hypot([lindex $gain 0] - [lindex $expected 0], [lindex $gain 1] - [lindex $expected 1]) / [measure::complexMagnitude $expected]}]
        set worst [expr {max($worst, $error)}]
    }

    # gm 1 mS into 100k || 25k, then 20k / 25k
    list [expr {$worst < 1e-6}] [near [lindex [dict get $loop gain] 0 0] 16.0 0.001]
} -result {1 1}

# FITS

# w = 1 -2 0 2 -1 has zero sum and zero correlation with x = 0..4, so the
# fit keeps slope -3 and intercept 2 and the deviation is 0.1 * 2
test lineFit-1 {slope, intercept and deviation} -body {
    set x {0 1 2 3 4}
    set y [lmap u $x w {1 -2 0 2 -1} {expr {2.0 - 3.0 * $u + 0.1 * $w}}]
    set fit [measure::lineFit $x $y]
    list [near [dict get $fit slope] -3.0 1e-12] [near [dict get $fit intercept] 2.0 1e-12] [near [dict get $fit deviation] 0.2 1e-12]
} -result {1 1 1}

test lineFit-2 {two points are too few} -body {
    measure::lineFit {0 1} {0 1}
} -returnCodes error -match glob -result {*2 points, at least 3 needed}

test lineFit-3 {text in the data fails} -body {
    measure::lineFit {0 1 2} {0 x 2}
} -returnCodes error -match glob -result {y point 1: 'x' is not a finite number}

test lineFit-4 {NaN in the data fails} -body {
    measure::lineFit {0 1 2} {0 NaN 2}
} -returnCodes error -match glob -result {y point 1: 'NaN' is not a finite number}

test lineFit-5 {constant x fails} -body {
    measure::lineFit {1 1 1} {0 1 2}
} -returnCodes error -match glob -result {*does not vary*}

test lineFit-6 {unequal lengths fail} -body {
    measure::lineFit {0 1 2 3} {0 1 2}
} -returnCodes error -match glob -result {x has 4 points and y 3}

test valueAt-1 {interpolation between grid points, either order} -body {
    list [measure::valueAt {20 25 30} {1.0 2.0 3.0} 27] [measure::valueAt {30 25 20} {3.0 2.0 1.0} 27]
} -result {2.4 2.4}

test valueAt-2 {outside the table fails} -body {
    measure::valueAt {20 25 30} {1.0 2.0 3.0} 31
} -returnCodes error -match glob -result {*outside*}

# y = 3 x^2 on a 5-step grid has second difference 2 * 3 * 25 = 150
test largestKink-1 {parabola gives 2 a h^2} -body {
    set x {-10 -5 0 5 10 15}
    set y [lmap u $x {expr {3.0 * $u * $u}}]
    near [measure::largestKink $x $y] 150.0 1e-9
} -result 1

test largestKink-2 {a dip counts by size, and the larger of two wins in either order} -body {
    set x {0 1 2 3 4 5 6}
    list [measure::largestKink $x {0 0 -2 0 0 1 0}] [measure::largestKink $x {0 1 0 0 -2 0 0}] \
        [measure::largestKink {6 5 4 3 2 1 0} {0 0 -2 0 0 1 0}]
} -result {4.0 4.0 4.0}

test largestKink-3 {a straight line has none} -body {
    expr {[measure::largestKink {125 120 115 110} {1.125 1.12 1.115 1.11}] < 1e-12}
} -result 1

test largestKink-4 {uneven grid fails} -body {
    measure::largestKink {0 1 3 4} {0 1 2 3}
} -returnCodes error -match glob -result {x is not evenly spaced at point 2*}

test largestKink-5 {two points are too few} -body {
    measure::largestKink {0 1} {0 1}
} -returnCodes error -match glob -result {*2 points, at least 3 needed}

test largestKink-6 {text in the data fails} -body {
    measure::largestKink {0 1 2} {0 x 2}
} -returnCodes error -match glob -result {y point 1: 'x' is not a finite number}

test largestKink-7 {unequal lengths fail} -body {
    measure::largestKink {0 1 2 3} {0 1 2}
} -returnCodes error -match glob -result {x has 4 points and y 3}

# SWEEP FIGURES

# Sweeps in 5 C steps. Each code's deviation multiplies a pattern with zero
# sum and zero correlation with temperature, so the fitted slope is exact and
# the largest distance from the line is the deviation itself.
proc sweepData {slopes deviations} {
    set temperatures {}
    for {set t -40} {$t <= 125} {incr t 5} {
        lappend temperatures [expr {double($t)}]
    }
    set pattern [lrepeat [llength $temperatures] 0.0]
    lset pattern 0 1.0
    lset pattern end 1.0
    lset pattern 16 -1.0
    lset pattern 17 -1.0
    set voutByCode {}
    foreach slope $slopes deviation $deviations {
        lappend voutByCode [lmap t $temperatures w $pattern {
            expr {1.0 + 1e-3 * $slope * ($t - 27.0) + 1e-3 * $deviation * $w}
        }]
    }
    list $temperatures $voutByCode
}

proc idealSlopes {} {
    lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {0.5 + 0.1 * $code}}
}

proc figures {slopes deviations} {
    measure::sweepFigures {*}[sweepData $slopes $deviations]
}

test sweep-1 {ideal slopes} -body {
    set result [figures [idealSlopes] [lrepeat 16 0.0]]
    list [near [dict get $result slope_err_mv_per_c] 0.0 1e-9] [dict get $result monotonic_steps] \
        [near [dict get $result step_ratio_min] 1.0 1e-9] [near [dict get $result step_ratio_max] 1.0 1e-9] \
        [near [dict get $result line_dev_mv] 0.0 1e-9]
} -result {1 15 1 1 1}

test sweep-2 {slope error takes the worst code, either order} -body {
    set slopes [idealSlopes]
    lset slopes 5 [expr {[lindex $slopes 5] + 0.03}]
    lset slopes 11 [expr {[lindex $slopes 11] - 0.04}]
    set first [dict get [figures $slopes [lrepeat 16 0.0]] slope_err_mv_per_c]
    set slopes [idealSlopes]
    lset slopes 5 [expr {[lindex $slopes 5] - 0.04}]
    lset slopes 11 [expr {[lindex $slopes 11] + 0.03}]
    set second [dict get [figures $slopes [lrepeat 16 0.0]] slope_err_mv_per_c]
    list [near $first 0.04 1e-9] [near $second 0.04 1e-9]
} -result {1 1}

test sweep-3 {a falling step is counted and sets both ratios} -body {
    set slopes [idealSlopes]
    lset slopes 9 1.29
    set result [figures $slopes [lrepeat 16 0.0]]
    list [dict get $result monotonic_steps] [near [dict get $result step_ratio_min] -0.1 1e-9] \
        [near [dict get $result step_ratio_max] 2.1 1e-9]
} -result {14 1 1}

test sweep-4 {step ratios against the mean step} -body {
    set slopes [idealSlopes]
    lset slopes 4 0.95
    set result [figures $slopes [lrepeat 16 0.0]]
    list [near [dict get $result step_ratio_min] 0.5 1e-9] [near [dict get $result step_ratio_max] 1.5 1e-9]
} -result {1 1}

test sweep-5 {line deviation takes the worse of codes 7 and 8, either order} -body {
    set deviations [lrepeat 16 0.0]
    lset deviations 3 5.0
    lset deviations 7 1.2
    lset deviations 8 0.7
    set first [dict get [figures [idealSlopes] $deviations] line_dev_mv]
    lset deviations 7 0.7
    lset deviations 8 1.2
    set second [dict get [figures [idealSlopes] $deviations] line_dev_mv]
    list [near $first 1.2 1e-9] [near $second 1.2 1e-9]
} -result {1 1}

test sweep-6 {slopes that fall overall fail} -body {
    figures [lreverse [idealSlopes]] [lrepeat 16 0.0]
} -returnCodes error -match glob -result {slope does not rise from code 0*}

test sweep-7 {fifteen codes fail} -body {
    figures [lrange [idealSlopes] 0 14] [lrepeat 15 0.0]
} -returnCodes error -result {15 codes, expected 16}

test sweep-8 {a short code fails and is named} -body {
    lassign [sweepData [idealSlopes] [lrepeat 16 0.0]] temperatures voutByCode
    lset voutByCode 6 [lrange [lindex $voutByCode 6] 0 end-1]
    measure::sweepFigures $temperatures $voutByCode
} -returnCodes error -result {code 6: 33 points against 34 temperatures}

test sweep-9 {NaN in a code fails and is named} -body {
    lassign [sweepData [idealSlopes] [lrepeat 16 0.0]] temperatures voutByCode
    lset voutByCode 12 4 NaN
    measure::sweepFigures $temperatures $voutByCode
} -returnCodes error -match glob -result {code 12: y point 4:*}

# SETTLING

proc exponential {start end step rampEnd tau} {
    set t {}
    set v {}
    for {set i 0} {$start + $i * $step <= $end + 1e-12} {incr i} {
        set time [expr {$start + $i * $step}]
        lappend t $time
        lappend v [expr {$time <= $rampEnd ? 0.0 : 1.0 - exp(-($time - $rampEnd) / $tau)}]
    }
    list $t $v
}

test settle-1 {exponential in microseconds gives microseconds} -body {
    lassign [exponential 0.0 60.0 0.01 10.0 2.0] t v
    near [measure::settleTime $t $v 10.0 0.01] [expr {2.0 * log(100.0)}] 0.002
} -result 1

test settle-2 {same signal in seconds gives seconds} -body {
    lassign [exponential 0.0 60.0 0.01 10.0 2.0] t v
    set t [lmap time $t {expr {$time * 1e-6}}]
    near [measure::settleTime $t $v 10e-6 0.01] [expr {2e-6 * log(100.0)}] 2e-9
} -result 1

test settle-3 {last entry counts, not the first} -body {
    measure::settleTime {0 10 12 14 15 16 18 30} {0 0.5 1.0 1.0 1.05 1.0 1.0 1.0} 10 0.01
} -result 5.800000000000001

test settle-4 {rising and falling edges} -body {
    list [format %.6f [measure::settleTime {0 10 20 40} {0.0 0.0 1.0 1.0} 10 0.01]] \
         [format %.6f [measure::settleTime {0 10 20 40} {2.0 2.0 1.0 1.0} 10 0.01]] \
         [format %.6f [measure::settleTime {0 10 20 40} {0.0 0.0 -1.0 -1.0} 10 0.01]]
} -result {9.900000 9.900000 9.900000}

test settle-5 {tolerance is relative to the final value} -body {
    format %.6f [measure::settleTime {0 10 20 40} {0.0 0.0 2.0 2.0} 10 0.05]
} -result 9.500000

test settle-6 {settled before the ramp ends gives 0} -body {
    measure::settleTime {0 5 10 20 40} {0.0 1.0 1.0 1.0 1.0} 10 0.01
} -result 0.0

test settle-7 {still moving at the end fails} -body {
    measure::settleTime {0 10 20 30 40} {0.0 0.0 0.5 0.9 1.0} 10 0.01
} -returnCodes error -match glob -result {*not shown to settle}

test settle-8 {record ending before the ramp fails} -body {
    measure::settleTime {0 5 8} {0.0 0.5 1.0} 10 0.01
} -returnCodes error -match glob -result {record ends at 8*}

test settle-9 {final value of zero fails} -body {
    measure::settleTime {0 10 20 40} {1.0 1.0 0.0 0.0} 10 0.01
} -returnCodes error -match glob -result {final value is 0*}

test settle-10 {garbled and short records fail} -body {
    list [catch {measure::settleTime {0 10 x 40} {0 0 1 1} 10 0.01}] \
         [catch {measure::settleTime {0 10} {0 1} 5 0.01}] \
         [catch {measure::settleTime {0 10 10 40} {0 0 1 1} 5 0.01}] \
         [catch {measure::settleTime {0 10 20 40} {0 0 1} 5 0.01}]
} -result {1 1 1 1}

# LOOP GAIN

# Builds double injection data for a loop gain T, given the ratio r of the
# returning side's impedance to the input side's: A = T (1 + r),
# Tv = A + r and Ti = (A + 1) / r. The injected levels are arbitrary.
proc injection {gains r} {
    set vx {}
    set vy {}
    set ix {}
    set iy {}
    foreach gain $gains {
        lassign $gain real imaginary
        set ar [expr {$real * (1.0 + $r)}]
        set ai [expr {$imaginary * (1.0 + $r)}]
        set tv [list [expr {$ar + $r}] $ai]
        set ti [list [expr {($ar + 1.0) / $r}] [expr {$ai / $r}]]
        set voltage {0.3 0.2}
        set current {-0.001 0.004}
        lappend vx $voltage
        set product [measure::complexMultiply $tv $voltage]
        lappend vy [list [expr {-[lindex $product 0]}] [expr {-[lindex $product 1]}]]
        lappend ix $current
        set product [measure::complexMultiply $ti $current]
        lappend iy [list [expr {-[lindex $product 0]}] [expr {-[lindex $product 1]}]]
    }
    list $vx $vy $ix $iy
}

proc logSweep {start stop perDecade} {
    set count [expr {int(round(log10($stop / $start) * $perDecade))}]
    set frequencies {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$start * 10.0 ** (double($i) / $perDecade)}]
    }
    return $frequencies
}

# T = A0 / ((1 + j f/p1) (1 + j f/p2) ...), poles in Hz
proc poleGains {frequencies gain poles} {
    lmap f $frequencies {
        set value [list $gain 0.0]
        foreach pole $poles {
            set value [measure::complexDivide $value [list 1.0 [expr {$f / $pole}]] test]
        }
        set value
    }
}

test loadName-1 {open, kilohm and picofarad loads} -body {
    list [measure::loadName 1e15 0] [measure::loadName 50e3 10e-12] [measure::loadName 25e3 2e-11] \
         [measure::loadName 1e12 20e-12]
} -result {open_0p 50k_10p 25k_20p open_20p}

test loadName-2 {a load in other units than the grid's fails} -body {
    measure::loadName 50e3 10.5e-12
} -returnCodes error -match glob -result {*whole number of pF}

test loadName-3 {a garbled or negative value fails} -body {
    list [catch {measure::loadName 50k 1e-11}] [catch {measure::loadName -50e3 1e-11}] [catch {measure::loadName 50e3 -1e-11}]
} -result {1 1 1}

test loopGain-1 {one point recovers T} -body {
    set gains [measure::loopGain {*}[injection {{3.0 -4.0}} 0.25]]
    complexNear [lindex $gains 0] {3.0 -4.0} 1e-12
} -result 1

# |T| = 1 where u = f^2 solves u^2/(p1 p2)^2 + u (1/p1^2 + 1/p2^2) + 1 - A0^2 = 0
test loopGain-2 {two-pole loop: margin and crossing by hand} -body {
    set a0 1000.0
    set p1 100.0
    set p2 150e3
    set qa [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set qb [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set qc [expr {1.0 - $a0 * $a0}]
    set crossing [expr {sqrt((-$qb + sqrt($qb * $qb - 4.0 * $qa * $qc)) / (2.0 * $qa))}]
    set margin [expr {180.0 - (atan($crossing / $p1) + atan($crossing / $p2)) * 180.0 / acos(-1.0)}]

    set frequencies [logSweep 1.0 1e7 50]
    set gains [measure::loopGain {*}[injection [poleGains $frequencies $a0 [list $p1 $p2]] 0.25]]
    set found [dict get [measure::unityCrossing $frequencies $gains] frequency]
    list [format %.1f $margin] [near [measure::phaseMargin $frequencies $gains] $margin 0.05] \
        [near $found $crossing [expr {0.002 * $crossing}]]
} -result {60.1 1 1}

test loopGain-3 {integrator crossing is exact in log frequency} -body {
    set frequencies [logSweep 1.5 1.5e8 2]
    set gains [lmap f $frequencies {list 0.0 [expr {-1e5 / $f}]}]
    set found [dict get [measure::unityCrossing $frequencies $gains] frequency]
    list [near $found 1e5 1e-6] [near [measure::phaseMargin $frequencies $gains] 90.0 1e-9]
} -result {1 1}

# Three poles put the phase past -180 degrees at the crossing, which a
# wrapped phase would report as a large positive margin.
test loopGain-4 {phase is unwrapped past -180 degrees} -body {
    set poles {100.0 2e4 2e4}
    set magnitude {{f poles} {
        set value 1000.0
        foreach pole $poles {
            set value [expr {$value / hypot(1.0, $f / $pole)}]
        }
        return $value
    }}
    set low 1e3
    set high 1e6
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[apply $magnitude $middle $poles] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set margin 180.0
    foreach pole $poles {
        set margin [expr {$margin - atan($low / $pole) * 180.0 / acos(-1.0)}]
    }

    set frequencies [logSweep 1.0 1e7 100]
    set found [measure::phaseMargin $frequencies [poleGains $frequencies 1000.0 $poles]]
    list [expr {$margin < 0.0}] [near $found $margin 0.1]
} -result {1 1}

test loopGain-5 {positive feedback fails} -body {
    set frequencies [logSweep 1.0 1e7 20]
    set gains [lmap gain [poleGains $frequencies 1000.0 {100.0 150e3}] {
        list [expr {-[lindex $gain 0]}] [expr {-[lindex $gain 1]}]
    }]
    set high [catch {measure::phaseMargin $frequencies $gains} message]
    set gains [lmap gain [poleGains $frequencies 1000.0 {0.01 150e3}] {
        list [expr {-[lindex $gain 0]}] [expr {-[lindex $gain 1]}]
    }]
    list $high $message [catch {measure::phaseMargin $frequencies $gains} message] $message
} -match glob -result {1 {T has phase 179.4 deg at 1.0 Hz*} 1 {T has phase 90.6 deg at 1.0 Hz*}}

test loopGain-6 {gain starting below 1 fails} -body {
    set frequencies [logSweep 1.0 1e7 20]
    measure::phaseMargin $frequencies [poleGains $frequencies 0.5 {100.0}]
} -returnCodes error -match glob -result {|T| starts at 0.49997*}

test loopGain-7 {gain that never crosses 1 fails} -body {
    set frequencies [logSweep 1.0 1e3 20]
    measure::phaseMargin $frequencies [poleGains $frequencies 1000.0 {100.0}]
} -returnCodes error -match glob -result {|T| stays above 1 up to 1000.0* Hz}

test loopGain-8 {zero injection and unequal lengths fail} -body {
    list [catch {measure::loopGain {{0 0} {1 0}} {{1 0} {1 0}} {{1 0} {1 0}} {{1 0} {1 0}}} message] $message \
         [catch {measure::loopGain {{1 0} {1 0}} {{1 0}} {{1 0} {1 0}} {{1 0} {1 0}}}] \
         [catch {measure::loopGain {{1 0} {1 x}} {{1 0} {1 0}} {{1 0} {1 0}} {{1 0} {1 0}}}]
} -result {1 {v(x) at point 0: division by zero} 1 1}

test loopGain-9 {falling frequencies fail} -body {
    measure::unityCrossing {10.0 5.0 20.0} {{10 0} {5 0} {0.1 0}}
} -returnCodes error -match glob -result {frequencies must rise, but point 1 is 5.0 after 10.0}

test readLoopGain-1 {T from the two files} -body {
    set loop [measure::readLoopGain [case measure_loop_v.txt] [case measure_loop_i.txt]]
    set gains [dict get $loop gain]
    list [dict get $loop frequency] [complexNear [lindex $gains 0] {10.0 0.0} 1e-12] \
        [complexNear [lindex $gains 1] {1.0 0.0} 1e-12] [complexNear [lindex $gains 2] {0.1 0.0} 1e-12] \
        [near [dict get [measure::unityCrossing [dict get $loop frequency] $gains] frequency] 1e4 1e-8]
} -result {{1000.0 10000.0 100000.0} 1 1 1 1}

test readLoopGain-2 {frequencies that disagree fail} -body {
    measure::readLoopGain [case measure_loop_v.txt] [case measure_loop_i_shifted.txt]
} -returnCodes error -match glob -result {frequencies differ: 10000.0 in *, 11000.0 in *}

test readLoopGain-3 {missing current file fails} -body {
    measure::readLoopGain [case measure_loop_v.txt] [case measure_loop_absent.txt]
} -returnCodes error -match glob -result {*no such file}

# NOISE SHARES

set noiseGroups {amp {*.xamp.*} core {*.xcore.*} ladder {*.xladder.*} load {rload*}}

# the source lines add up to 5 uV rms; the instance sums are wrong on purpose
test noiseShares-1 {shares from the source lines alone} -body {
    set noise [measure::noiseShares [case measure_noise_sources.txt] $noiseGroups]
    list [near [dict get $noise total] 5e-6 1e-12] \
        [lmap {group share} [dict get $noise shares] {list $group [format %.3f $share]}]
} -result {1 {{amp 32.000} {core 32.000} {ladder 0.000} {load 36.000}}}

test noiseShares-2 {a source joins the first group that matches} -body {
    set noise [measure::noiseShares [case measure_noise_sources.txt] {all {*} amp {*.xamp.*}}]
    lmap {group share} [dict get $noise shares] {format %.3f $share}
} -result {100.000 0.000}

test noiseShares-3 {a missing source line fails the sum} -body {
    measure::noiseShares [case measure_noise_missing.txt] $noiseGroups
} -returnCodes error -match glob -result {*the sources add up to 4.583e-06 V rms, but onoise_total is 5e-06 V rms}

test noiseShares-4 {a source in no group fails} -body {
    measure::noiseShares [case measure_noise_sources.txt] {amp {*.xamp.*} core {*.xcore.*}}
} -returnCodes error -match glob -result {*source * is in no group}

test noiseShares-5 {garbled, missing and incomplete files fail} -body {
    list [catch {measure::noiseShares [case measure_noise_garbled.txt] $noiseGroups} garbled] $garbled \
         [catch {measure::noiseShares [case measure_noise_no_total.txt] $noiseGroups} total] $total \
         [catch {measure::noiseShares [case measure_noise_absent.txt] $noiseGroups}] \
         [catch {measure::noiseShares [case measure_noise_sources.txt] {amp}}]
} -match glob -result {1 {*line 18: 'onoise_total_rload_thermal = 3.0e-06 V' is not a line 'name = value'} 1 {*no onoise_total} 1 1}

# kT/C at 27 C over 1 pF is 64.37 uV rms; the 7.5k || 1p pole at 21.2 MHz
# passes 99.87 % of it below 10 GHz. r1 carries 3/4 of the noise power.
test noiseShares-6 {resistor noise from ngspice} -body {
    set folder [runDeck measure_noise_deck.txt]
    set noise [measure::noiseShares [file join $folder noise_sources.txt] {r1 {r1*} r2 {r2*}}]
    list [near [dict get $noise total] 64.33e-6 0.3e-6] \
        [near [dict get $noise shares r1] 75.0 0.1] [near [dict get $noise shares r2] 25.0 0.1]
} -result {1 1 1}

# CORE CHECK

# nf kT/q ln 8 at 125 C with nf = 1 is 71.3455 mV
test followerError-1 {known answer: 1 mV low at 1.0 V is 0.1 %} -body {
    near [measure::followerError {0.8 1.0 1.2} {0.8 0.999 1.2}] 0.1 1e-9
} -result 1

test followerError-2 {the worst point wins wherever it lies, either sign} -body {
    list [near [measure::followerError {0.75 1.32} {0.75075 1.32}] 0.1 1e-9] \
         [near [measure::followerError {0.75 1.32} {0.75 1.3173}] 0.2045454545 1e-9] \
         [near [measure::followerError {1.32 0.75} {1.3173 0.75}] 0.2045454545 1e-9]
} -result {1 1 1}

test followerError-3 {missing, unequal or garbled input fails} -body {
    list [catch {measure::followerError {} {}}] [catch {measure::followerError {1.0 1.1} {1.0}}] \
         [catch {measure::followerError {1.0 nan} {1.0 1.0}}] [catch {measure::followerError {0.0 1.0} {0.0 1.0}}]
} -result {1 1 1 1}

test idealDvbe-1 {kT/q ln 8 at 125 and -40 C, scaled by nf} -body {
    list [near [measure::idealDvbe 125 1.0] 0.0713455 1e-6] \
         [near [measure::idealDvbe -40 1.0077691] 0.0421033 1e-6] \
         [near [measure::idealDvbe 27 2.0] 0.1075692 1e-6]
} -result {1 1 1}

test idealDvbe-2 {garbled or impossible input fails} -body {
    list [catch {measure::idealDvbe {} 1.0}] [catch {measure::idealDvbe 27 abc}] \
         [catch {measure::idealDvbe -300 1.0}] [catch {measure::idealDvbe 27 0}]
} -result {1 1 1 1}

test coreRunning-1 {dVBE inside 10 % passes, in kelvin} -body {
    list [measure::coreRunning 0.0713455 125 1.0 0.0] \
         [measure::coreRunning [expr {0.0713455 * 1.08}] 125 1.0 0.0] \
         [measure::coreRunning [expr {0.0713455 * 0.92}] 125 1.0 0.0] \
         [measure::coreRunning [expr {0.0713455 * 1.018 * 233.15 / 398.15}] -40 1.018 0.0]
} -result {1 1 1 1}

test coreRunning-2 {dVBE outside 10 % fails, either side} -body {
    list [catch {measure::coreRunning [expr {0.0713455 * 1.12}] 125 1.0 0.0} high] $high \
         [catch {measure::coreRunning [expr {0.0713455 * 0.88}] 125 1.0 0.0} low] $low \
         [catch {measure::coreRunning [expr {0.0713455 / 2.0}] 125 1.0 0.0}]
} -result {1 {core not running at 125 C: dVBE 79.91 mV is more than 10 % from nf kT/q ln 8 = 71.35 mV} 1 {core not running at 125 C: dVBE 62.78 mV is more than 10 % from nf kT/q ln 8 = 71.35 mV} 1}

test coreRunning-3 {the emission coefficient scales the expectation} -body {
    catch {measure::coreRunning 0.0713455 125 1.12 0.0}
} -result 1

test coreRunning-4 {loop error within 10 mV, either side} -body {
    list [measure::coreRunning 0.0713455 125 1.0 0.0095] \
         [measure::coreRunning 0.0713455 125 1.0 -0.0095] \
         [catch {measure::coreRunning 0.0713455 125 1.0 0.0105} high] $high \
         [catch {measure::coreRunning 0.0713455 125 1.0 -0.0105} low] $low \
         [catch {measure::coreRunning 0.0713455 125 1.0 0.020}]
} -result {1 1 1 {core not running at 125 C: VA - VB is 10.50 mV, over 10 mV} 1 {core not running at 125 C: VA - VB is -10.50 mV, over 10 mV} 1}

test coreRunning-5 {both failures are named} -body {
    measure::coreRunning 0.01 27 1.0 0.5
} -returnCodes error -match glob -result {*dVBE 10.00 mV*, and VA - VB is 500.00 mV*}

test coreRunning-6 {garbled input fails} -body {
    list [catch {measure::coreRunning abc 27 1.0 0.0}] [catch {measure::coreRunning 0.05 27 nan 0.0}] \
         [catch {measure::coreRunning 0.05 {} 1.0 0.0}] [catch {measure::coreRunning 0.05 27 1.0 abc}]
} -result {1 1 1 1}

# npn13G2 card of the kit: NF 1.018, TNF 1.5e-4 /K, TNOM 27 C
test cardNf-1 {kit card at three temperatures} -body {
    list [near [measure::cardNf 27] 1.018 1e-12] [near [measure::cardNf 127] 1.03327 1e-9] \
         [near [measure::cardNf -40] 1.0077691 1e-9]
} -result {1 1 1}

test cardNf-2 {only the npn13G2 model statement is read} -body {
    near [measure::cardNf 125 [case measure_card.txt]] 1.0404 1e-12
} -result 1

test cardNf-3 {expression instead of a number fails} -body {
    measure::cardNf 27 [case measure_card_expression.txt]
} -returnCodes error -match glob -result {*(nf of npn13G2_NX_vbic): ''1.02*vbic_nf'' is not a number}

test cardNf-4 {missing parameter fails} -body {
    measure::cardNf 27 [case measure_card_no_tnf.txt]
} -returnCodes error -match glob -result {*tnf not found in npn13G2_NX_vbic}

test cardNf-5 {missing card fails} -body {
    measure::cardNf 27 [case measure_card_absent.txt]
} -returnCodes error -match glob -result {*no such file}

test cardNf-6 {file without the subcircuit fails} -body {
    measure::cardNf 27 [case measure_dc_sweeps.txt]
} -returnCodes error -match glob -result {*no subcircuit npn13G2}

# OUTPUT

test figure-1 {figure line} -body {
    measure::figure slope_err_mv_per_c 0.0123456789
    measure::figure monotonic_steps 15
} -output "slope_err_mv_per_c = 0.0123457\nmonotonic_steps = 15\n"

test figure-2 {NaN figure fails} -body {
    measure::figure pm_core_deg NaN
} -returnCodes error -match glob -result {pm_core_deg: 'NaN' is not a finite number}

# JOINED SWEEPS

test risingSweep-1 {a leg swept down from 125 C comes back rising, its vectors with it} -body {
    measure::risingSweep {{125 120 115} {1.20 1.19 1.17} {0.5 0.6 0.7}}
} -result {{115 120 125} {1.17 1.19 1.20} {0.7 0.6 0.5}}

test risingSweep-2 {a rising leg is left as it is} -body {
    measure::risingSweep {{-40 -35 -30} {0.92 0.93 0.95}}
} -result {{-40 -35 -30} {0.92 0.93 0.95}}

test risingSweep-3 {a scale that turns back fails} -body {
    measure::risingSweep {{-40 -35 -37.5} {0.92 0.93 0.95}}
} -returnCodes error -match glob -result {*sweep scale*}

test risingSweep-4 {vectors of unequal length or a garbled value fail} -body {
    list [catch {measure::risingSweep {{-40 -35 -30} {0.92 0.93}}}] [catch {measure::risingSweep {{-40 x -30} {0.92 0.93 0.95}}}] \
         [catch {measure::risingSweep {{-40 -35 -30}}}]
} -result {1 1 1}

test joinSweeps-1 {a rising and a falling leg from 25 C join into one rising sweep} -body {
    measure::joinSweeps {{25 30 35} {1.00 1.01 1.02}} {{25 20 15} {1.00 0.99 0.98}} 1e-6
} -result {{15 20 25 30 35} {0.98 0.99 1.00 1.01 1.02}}

test joinSweeps-2 {the legs in the other order give the same sweep} -body {
    measure::joinSweeps {{25 20 15} {1.00 0.99 0.98}} {{25 30 35} {1.00 1.01 1.02}} 1e-6
} -result {{15 20 25 30 35} {0.98 0.99 1.00 1.01 1.02}}

test joinSweeps-3 {a leg of one point at the cold end} -body {
    measure::joinSweeps {{-40 -35 -30} {0.9 0.91 0.92}} {{-40} {0.9}} 1e-6
} -result {{-40 -35 -30} {0.9 0.91 0.92}}

test joinSweeps-4 {a leg of one point at the hot end} -body {
    measure::joinSweeps {{125} {1.1}} {{125 120 115} {1.1 1.09 1.08}} 1e-6
} -result {{115 120 125} {1.08 1.09 1.1}}

test joinSweeps-5 {every vector follows the scale} -body {
    lindex [measure::joinSweeps {{25 30} {1.0 1.1} {5 6}} {{25 20} {1.0 0.9} {5 4}} 1e-6] 2
} -result {4 5 6}

test joinSweeps-6 {two states at the start point fail} -body {
    measure::joinSweeps {{25 30} {1.000 1.01}} {{25 20} {1.002 0.99}} 1e-3
} -returnCodes error -match glob -result {the sweeps disagree by 0.002* at their start point 25}

test joinSweeps-7 {legs from different start points fail} -body {
    measure::joinSweeps {{25 30} {1.0 1.01}} {{30 25} {1.0 0.99}} 1e-3
} -returnCodes error -result {the sweeps start at 25 and 30}

test joinSweeps-8 {two rising legs fail} -body {
    measure::joinSweeps {{25 30} {1.0 1.01}} {{25 35} {1.0 1.02}} 1e-3
} -returnCodes error -result {both sweeps leave their start point in the same direction}

test joinSweeps-9 {a vector shorter than its scale fails} -body {
    measure::joinSweeps {{25 30} {1.0}} {{25 20} {1.0 0.99}} 1e-3
} -returnCodes error -result {first sweep: vectors of unequal length}

test joinSweeps-10 {a scale with a word in it fails} -body {
    measure::joinSweeps {{25 x} {1.0 1.01}} {{25 20} {1.0 0.99}} 1e-3
} -returnCodes error -match glob -result {*not a finite number}

cleanupTests
file delete -force $scratch
