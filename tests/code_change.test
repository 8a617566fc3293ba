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

proc grid {start stop step} {
    set count [expr {int(round(($stop - $start) / $step))}]
    set times {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$start + $i * $step}]
    }
    return $times
}

proc signal {times body} {
    lmap t $times {expr $body}
}

# EXCURSION

test excursion-1 {overshoot of a step up, above the final value} -body {
    format %.6f [measure::excursion {0 10 12 20 40} {1.0 1.0 1.25 1.16 1.15} 10 40]
} -result 0.100000

test excursion-2 {undershoot of a step down, below the final value} -body {
    format %.6f [measure::excursion {0 10 12 20 40} {1.15 1.15 0.9 0.99 1.0} 10 40]
} -result -0.100000

test excursion-3 {a step up that first dips goes below its start} -body {
    format %.6f [measure::excursion {0 10 12 20 40} {1.0 1.0 0.95 1.1 1.15} 10 40]
} -result -0.050000

test excursion-4 {a step down that first rises goes above its start} -body {
    format %.6f [measure::excursion {0 10 12 20 40} {1.15 1.15 1.2 1.05 1.0} 10 40]
} -result 0.050000

test excursion-5 {a monotonic step has none} -body {
    list [measure::excursion {0 10 12 20 40} {1.0 1.0 1.1 1.14 1.15} 10 40] \
         [measure::excursion {0 10 12 20 40} {1.15 1.15 1.05 1.01 1.0} 10 40]
} -result {0.0 0.0}

test excursion-6 {the larger side wins, in either order} -body {
    list [format %.3f [measure::excursion {0 10 12 14 40} {1.0 1.0 0.97 1.2 1.15} 10 40]] \
         [format %.3f [measure::excursion {0 10 12 14 40} {1.0 1.0 1.2 0.97 1.15} 10 40]] \
         [format %.3f [measure::excursion {0 10 12 14 40} {1.0 1.0 0.93 1.17 1.15} 10 40]] \
         [format %.3f [measure::excursion {0 10 12 14 40} {1.0 1.0 1.17 0.93 1.15} 10 40]]
} -result {0.050 0.050 -0.070 -0.070}

# 0.1 (x / tau) exp(1 - x / tau) peaks at 0.1 at x = tau, and its tail
# lifts the final value by 1.2 uV
test excursion-7 {smooth pulse on a flat output, in volts and seconds} -body {
    set t [grid 0 40e-6 10e-9]
    set up [signal $t {$t < 10e-6 ? 1.0 : 1.0 + 0.1 * ($t - 10e-6) / 2e-6 * exp(1.0 - ($t - 10e-6) / 2e-6)}]
    set down [lmap value $up {expr {2.0 - $value}}]
    list [near [measure::excursion $t $up 10e-6 40e-6] 0.1 2e-6] \
         [near [measure::excursion $t $down 10e-6 40e-6] -0.1 2e-6]
} -result {1 1}

test excursion-8 {only the window counts, with its ends interpolated} -body {
    set t {0 10 12 20 30 40}
    set v {1.5 1.0 1.1 1.0 1.0 0.5}
    list [format %.6f [measure::excursion $t $v 10 30]] [measure::excursion $t $v 5 30]
} -result {0.100000 0.0}

test excursion-9 {garbled, short or outside input fails} -body {
    list [catch {measure::excursion {0 10 20} {1.0 nan 1.0} 0 20} nan] $nan \
         [catch {measure::excursion {0 10 20} {1.0 1.0} 0 20}] \
         [catch {measure::excursion {0 10 20} {1.0 1.1 1.0} 10 30}] \
         [catch {measure::excursion {0 20 10} {1.0 1.1 1.0} 0 10}] \
         [catch {measure::excursion {} {} 0 10}]
} -result {1 {v point 1: 'nan' is not a finite number} 1 1 1 1}

test largestSize-1 {largest size in every order, either sign} -body {
    list [measure::largestSize {100.5 -120.25 5.5} x] [measure::largestSize {-120.25 5.5 100.5} x] \
         [measure::largestSize {5.5 100.5 -120.25} x] [measure::largestSize {-5.5 -100.5 120.25} x]
} -result {120.25 120.25 120.25 120.25}

test largestSize-2 {no values or a garbled value fails} -body {
    list [catch {measure::largestSize {} excursions} empty] $empty [catch {measure::largestSize {1.0 x} excursions}]
} -result {1 {excursions: 0 points, at least 1 needed} 1}

# POST SCRIPT
# A synthetic run of benches/code_change.sp: VOUT jumps at each edge to its
# final value plus a signed kick, which decays with its own time constant.
# Code 7 is reached at 120 us and settles by 150 us. The core sits at its
# ideal dVBE at 27 C.

set schedule {0 15 40e-6 80e-6  15 0 80e-6 120e-6  7 8 150e-6 190e-6}
set step 20e-9

# steps: {final kick tau} for the three measured steps, in order
proc writeRun {folder steps} {
    file mkdir $folder
    set channel [open [file join $folder code_change_schedule.txt] w]
    puts $channel "from to edge end"
    foreach {from to edge end} $::schedule {
        puts $channel "$from $to $edge $end"
    }
    close $channel

    set events [list 40e-6 {*}[lindex $steps 0] 80e-6 {*}[lindex $steps 1] 120e-6 1.10 -0.02 1e-6 150e-6 {*}[lindex $steps 2]]
    set dvbe [measure::idealDvbe 27 [measure::cardNf 27]]
    set channel [open [file join $folder code_change.txt] w]
    foreach t [grid 0 190e-6 $::step] {
        set vout 1.0
        foreach {edge final kick tau} $events {
            # grid times carry rounding, so the edge is compared with a margin
            if {$t > $edge + 1e-12} {
                set vout [expr {$final + $kick * exp(-($t - $edge) / $tau)}]
            }
        }
        puts $channel [format "%.12e %.12e %.12e %.12e %.12e %.12e" $t $vout $t $dvbe $t 0.0]
    }
    close $channel
}

# Settling of final + kick exp(-x / tau) into 0.1 % of its value at the end
# of a 40 us window, and its largest excursion, one grid step after the edge.
proc settle {final kick tau} {
    set window 40e-6
    set end [expr {$final + $kick * exp(-$window / $tau)}]
    expr {-1e6 * $tau * log(1e-3 * $end / abs($kick) + exp(-$window / $tau))}
}

proc excursion {kick tau} {
    expr {1e3 * $kick * exp(-$::step / $tau)}
}

proc runPost {folder {temperature 27}} {
    set variables [list SIGNOFF_DIR=$folder SIGNOFF_TEMP=$temperature]
    set output [exec env {*}$variables [info nameofexecutable] [file join $::root benches post code_change.tcl] 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set steps {{1.15 0.1 2e-6} {1.0 -0.09 3e-6} {1.11 0.005 1e-6}}

test post-1 {figures of a synthetic run, slowest step down, largest excursion up} -body {
    set folder [makeDirectory post_first]
    writeRun $folder $steps
    set figures [runPost $folder]
    list [near [dict get $figures settle_us] [settle 1.0 -0.09 3e-6] 0.01] \
         [near [dict get $figures settle_0_to_15_us] [settle 1.15 0.1 2e-6] 0.01] \
         [near [dict get $figures settle_7_to_8_us] [settle 1.11 0.005 1e-6] 0.01] \
         [near [dict get $figures excursion_mv] [excursion 0.1 2e-6] 0.001] \
         [near [dict get $figures excursion_0_to_15_mv] [excursion 0.1 2e-6] 0.001] \
         [near [dict get $figures excursion_15_to_0_mv] [excursion -0.09 3e-6] 0.001] \
         [near [dict get $figures excursion_7_to_8_mv] [excursion 0.005 1e-6] 0.001]
} -result {1 1 1 1 1 1 1}

test post-2 {the other order: slowest step up, largest excursion down} -body {
    set folder [makeDirectory post_second]
    writeRun $folder {{1.15 0.05 3.5e-6} {1.0 -0.12 1.5e-6} {1.11 0.005 1e-6}}
    set figures [runPost $folder]
    list [near [dict get $figures settle_us] [settle 1.15 0.05 3.5e-6] 0.01] \
         [near [dict get $figures excursion_mv] [expr {-[excursion -0.12 1.5e-6]}] 0.001] \
         [near [dict get $figures excursion_15_to_0_mv] [excursion -0.12 1.5e-6] 0.001]
} -result {1 1 1}

test post-3 {a step that does not settle in its window fails} -body {
    set folder [makeDirectory post_slow]
    writeRun $folder {{1.15 0.1 2e-6} {1.0 -0.09 15e-6} {1.11 0.005 1e-6}}
    runPost $folder
} -returnCodes error -match glob -result {*not shown to settle*}

test post-4 {a stopped core fails the run} -body {
    set folder [makeDirectory post_core]
    writeRun $folder $steps
    runPost $folder 125
} -returnCodes error -match glob -result {*core not running at 125*}

test post-5 {a missing waveform file fails} -setup {
    set folder [makeDirectory post_missing]
    writeRun $folder $steps
    file delete [file join $folder code_change.txt]
} -body {
    runPost $folder
} -returnCodes error -match glob -result {*code_change.txt*no such file*}

test post-6 {a missing schedule fails} -setup {
    set folder [makeDirectory post_no_schedule]
    writeRun $folder $steps
    file delete [file join $folder code_change_schedule.txt]
} -body {
    runPost $folder
} -returnCodes error -match glob -result {*code_change_schedule.txt*no such file*}

test post-7 {a garbled schedule fails} -setup {
    set folder [makeDirectory post_garbled]
    writeRun $folder $steps
    file copy -force [case code_change_schedule_garbled.txt] [file join $folder code_change_schedule.txt]
} -body {
    runPost $folder
} -returnCodes error -match glob -result {*'1.9x-04' is not a number*}

test post-8 {a schedule short of a step fails} -setup {
    set folder [makeDirectory post_two]
    writeRun $folder $steps
    file copy -force [case code_change_schedule_two.txt] [file join $folder code_change_schedule.txt]
} -body {
    runPost $folder
} -returnCodes error -match glob -result {*holds 2 steps, not 3*}

test post-9 {a garbled or cut waveform file fails} -setup {
    set folder [makeDirectory post_cut]
    writeRun $folder $steps
    set path [file join $folder code_change.txt]
    set channel [open $path a]
    puts $channel "1.9e-04 1.1 1.9e-04"
    close $channel
    set other [makeDirectory post_text]
    writeRun $other $steps
    set path [file join $other code_change.txt]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {\n(\S+) \S+} $text "\n\\1 abc"]
    close $channel
} -body {
    list [catch {runPost $folder} cut] [string match {*3 fields, expected 6*} $cut] \
         [catch {runPost $other} text] [string match {*'abc' is not a number*} $text]
} -result {1 1 1 1}

cleanupTests
file delete -force $scratch
