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

# A uniform time grid and a signal on it from a Tcl expression of t.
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

# WINDOW

test window-1 {ends are interpolated, inner points kept} -body {
    measure::window {0 1 2 3} {0 10 20 30} 0.5 2.5
} -result {{0.5 1 2 2.5} {5.0 10 20 25.0}}

test window-2 {a point on an end is not repeated} -body {
    lindex [measure::window {0 1 2 3} {0 10 20 30} 1 2] 0
} -result {1 2}

test window-3 {a window past the record fails} -body {
    measure::window {0 1 2 3} {0 10 20 30} 2 4
} -returnCodes error -match glob -result {window 2 to 4 lies outside the record*}

test window-4 {swapped ends fail} -body {
    measure::window {0 1 2 3} {0 10 20 30} 2 1
} -returnCodes error -result {window from 2 to 1 is empty}

test window-5 {text in the record fails} -body {
    measure::window {0 1 2 3} {0 10 abc 30} 0 3
} -returnCodes error -match glob -result {v point 2: 'abc' is not a finite number}

test window-6 {unequal lengths fail} -body {
    measure::window {0 1 2 3} {0 10 20} 0 2
} -returnCodes error -result {t has 4 points and v 3}

test window-7 {time running back fails} -body {
    measure::window {0 2 1 3} {0 10 20 30} 0 3
} -returnCodes error -match glob -result {t must rise*}

# WINDOW MAXIMUM AND MAGNITUDE

# a peak of 9 at t = 4 lies outside the window and one of 5 at t = 1 inside
test windowMaximum-1 {the peak inside the window, not the larger one outside} -body {
    set t {0 1 2 3 4 5}
    set v {1 5 2 3 9 0}
    list [measure::windowMaximum $t $v 0.5 3] [measure::windowMaximum $t $v 3 5]
} -result {5 9}

test windowMaximum-2 {an interpolated end can be the maximum} -body {
    measure::windowMaximum {0 1 2} {0 10 0} 0.25 0.75
} -result 7.5

test largestMagnitude-1 {a negative peak counts by its size} -body {
    list [measure::largestMagnitude {0 1 2 3} {0.1 -0.7 0.4 0} 0 3] \
         [measure::largestMagnitude {0 1 2 3} {0.1 0.7 -0.4 0} 0 3]
} -result {0.7 0.7}

test largestMagnitude-2 {garbled input fails} -body {
    measure::largestMagnitude {0 1 2} {0 nan 1} 0 2
} -returnCodes error -match glob -result {*'nan' is not a finite number}

# TURNS

test turns-1 {exponential decay does not turn} -body {
    measure::turns [signal [grid 0 10e-6 10e-9] {exp(-$t / 1e-6)}] 0.01
} -result 0

test turns-2 {one overshoot turns once} -body {
    measure::turns {0 0.5 1.0 1.2 1.1 1.0 1.0} 0.05
} -result 1

# 2 MHz, decaying over 2 us: four half periods above the band in 1 us
test turns-3 {ringing turns often} -body {
    set values [signal [grid 0 1e-6 5e-9] {exp(-$t / 2e-6) * sin(2 * acos(-1) * 2e6 * $t)}]
    measure::turns $values 0.02
} -result 4

test turns-4 {steps within the band do not count} -body {
    list [measure::turns {0 1 0 1 0 1} 1.5] [measure::turns {0 1 0 1 0 1} 0.5]
} -result {0 4}

test turns-5 {a band of zero fails} -body {
    measure::turns {0 1 0} 0
} -returnCodes error -result {band 0 is not positive}

test checkNoRinging-1 {ringing fails, with its name} -body {
    set t [grid 0 2e-6 5e-9]
    set v [signal $t {1e-4 + 5e-5 * exp(-$t / 2e-6) * sin(2 * acos(-1) * 2e6 * $t)}]
    measure::checkNoRinging $t $v 0 2e-6 0.02 "supply current"
} -returnCodes error -match glob -result {supply current rings: * turns of more than *}

test checkNoRinging-2 {a settling without ringing passes} -body {
    set t [grid 0 2e-6 5e-9]
    measure::checkNoRinging $t [signal $t {4e-4 + 3e-4 * exp(-$t / 0.5e-6)}] 0 2e-6 0.02 "supply current"
} -result 0

test checkNoRinging-3 {ringing outside the window is not judged} -body {
    set t [grid 0 4e-6 5e-9]
    set v [signal $t {$t < 2e-6 ? 1e-4 * sin(2 * acos(-1) * 2e6 * $t) : 1e-4}]
    list [measure::checkNoRinging $t $v 2e-6 4e-6 0.02 late] [catch {measure::checkNoRinging $t $v 0 2e-6 0.02 early}]
} -result {0 1}

# RECOVERY

# 1 - exp(-x / tau) enters a 1 % band at x = tau ln 100
test recoveryTime-1 {exponential rise from a short to VSS} -body {
    set t [grid 0 30e-6 10e-9]
    set v [signal $t {$t < 5e-6 ? 0.0 : 1.0 - exp(-($t - 5e-6) / 1e-6)}]
    set recovery [measure::recoveryTime $t $v 5e-6 30e-6 0.01]
    near $recovery [expr {1e-6 * log(100.0)}] 5e-9
} -result 1

# from 3.3 V down to 1 V: 2.3 exp(-x / tau) = 0.01
test recoveryTime-2 {exponential fall from a short to VDDA, timed from the release} -body {
    set t [grid 0 40e-6 10e-9]
    set v [signal $t {$t < 10e-6 ? 3.3 : 1.0 + 2.3 * exp(-($t - 10e-6) / 2e-6)}]
    set recovery [measure::recoveryTime $t $v 10e-6 40e-6 0.01]
    near $recovery [expr {2e-6 * log(230.0)}] 5e-9
} -result 1

test recoveryTime-3 {a recovery that the window does not show fails} -body {
    set t [grid 0 10e-6 10e-9]
    measure::recoveryTime $t [signal $t {1.0 - exp(-$t / 3e-6)}] 0 10e-6 0.01
} -returnCodes error -match glob -result {*not shown to settle}

# WORST

test largest-1 {largest in every order} -body {
    list [measure::largest {1.5 3.25 2.0} x] [measure::largest {3.25 1.5 2.0} x] [measure::largest {2.0 1.5 3.25} x]
} -result {3.25 3.25 3.25}

test largest-2 {no values fail} -body {
    measure::largest {} "recovery times"
} -returnCodes error -result {recovery times: 0 points, at least 1 needed}

test largest-3 {a garbled value fails} -body {
    measure::largest {1.0 x} "recovery times"
} -returnCodes error -match glob -result {recovery times point 1: 'x' is not a finite number}

# POST SCRIPT
# A synthetic run of benches/short.sp: each short to VSS draws a plateau plus
# a decay of 0.5 us, each short to VDDA a constant current, and VOUT recovers
# exponentially after each release until the next short. The core sits at
# its ideal dVBE.

set schedule {
    light low 10e-6 20e-6 45e-6
    light high 45e-6 55e-6 80e-6
    heavy low 80e-6 90e-6 115e-6
    heavy high 115e-6 125e-6 150e-6
}

# cases: load_short -> {plateau A, kick A, VDDA current A, tau s}
proc writeRun {folder cases {ringing 0}} {
    file mkdir $folder
    set channel [open [file join $folder short_schedule.txt] w]
    puts $channel "load short close open end"
    foreach {load short close open end} $::schedule {
        puts $channel "$load $short $close $open $end"
    }
    close $channel

    set idle 30e-6
    # grid times carry rounding, so events are compared with a margin
    set epsilon 1e-12
    set dvbe [measure::idealDvbe 27 [measure::cardNf 27]]
    set channel [open [file join $folder short.txt] w]
    foreach t [grid 0 151e-6 20e-9] {
        set vout 1.0
        set supply $idle
        set output 0.0
        foreach {load short close open end} $::schedule {
            lassign [dict get $cases ${load}_$short] plateau kick sink tau
            if {$t > $close + $epsilon && $t <= $open + $epsilon} {
                if {$short eq "low"} {
                    set vout 0.0
                    set output [expr {$plateau + $kick * exp(-($t - $close) / 0.5e-6)}]
                    set supply [expr {$idle + $output}]
                    if {$ringing && $load eq "light"} {
                        set supply [expr {$supply + 5e-5 * sin(2 * acos(-1) * 2e6 * ($t - $close))}]
                    }
                } else {
                    set vout 3.3
                    set output $sink
                    set supply [expr {$idle - 15e-6}]
                }
            } elseif {$t > $open + $epsilon} {
                set start [expr {$short eq "low" ? 0.0 : 3.3}]
                set vout [expr {1.0 + ($start - 1.0) * exp(-($t - $open) / $tau)}]
            }
        }
        puts $channel [format "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e" \
            $t $vout $t $supply $t $output $t $dvbe $t 0.0]
    }
    close $channel
}

# Recovery of 1 + (start - 1) exp(-x / tau) into 1 % of its value at the end of
# a window of the given length.
proc recovery {start tau window} {
    set final [expr {1.0 + ($start - 1.0) * exp(-$window / $tau)}]
    expr {-$tau * log(0.01 * $final / abs($start - 1.0) + exp(-$window / $tau))}
}

proc runPost {folder} {
    set variables [list SIGNOFF_DIR=$folder SIGNOFF_TEMP=27]
    set output [exec env {*}$variables [info nameofexecutable] [file join $::root benches post short.tcl] 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# rise at 200 ns: plateau + kick exp(-0.4)
test post-1 {figures of a synthetic run, worst from the heavy load} -body {
    set folder [makeDirectory post_heavy]
    writeRun $folder {
        light_low {300e-6 200e-6 0 1e-6} light_high {0 0 -20e-6 1e-6}
        heavy_low {400e-6 300e-6 0 1e-6} heavy_high {0 0 -25e-6 3e-6}
    }
    set figures [runPost $folder]
    list [near [dict get $figures supply_rise_ua] [expr {400 + 300 * exp(-0.4)}] 0.01] \
         [near [dict get $figures current_ua] [expr {400 + 300 * exp(-0.4)}] 0.01] \
         [near [dict get $figures recover_us] [expr {1e6 * [recovery 3.3 3e-6 25e-6]}] 0.01] \
         [near [dict get $figures recover_light_low_us] [expr {1e6 * [recovery 0.0 1e-6 25e-6]}] 0.01] \
         [near [dict get $figures supply_rise_light_high_ua] -15 0.01]
} -result {1 1 1 1 1}

test post-2 {worst from the light load, and a negative current by its size} -body {
    set folder [makeDirectory post_light]
    writeRun $folder {
        light_low {500e-6 300e-6 0 2e-6} light_high {0 0 -900e-6 3.2e-6}
        heavy_low {400e-6 100e-6 0 1e-6} heavy_high {0 0 -25e-6 1e-6}
    }
    set figures [runPost $folder]
    list [near [dict get $figures supply_rise_ua] [expr {500 + 300 * exp(-0.4)}] 0.01] \
         [near [dict get $figures current_ua] 900 0.01] \
         [near [dict get $figures recover_us] [expr {1e6 * [recovery 3.3 3.2e-6 25e-6]}] 0.01]
} -result {1 1 1}

test post-3 {ringing during a short fails the run} -body {
    set folder [makeDirectory post_ringing]
    writeRun $folder {
        light_low {300e-6 200e-6 0 1e-6} light_high {0 0 -20e-6 1e-6}
        heavy_low {400e-6 300e-6 0 1e-6} heavy_high {0 0 -25e-6 1e-6}
    } 1
    runPost $folder
} -returnCodes error -match glob -result {*supply current, light load, short to low rings*}

test post-4 {a garbled schedule fails} -setup {
    set folder [makeDirectory post_garbled]
    writeRun $folder {
        light_low {300e-6 200e-6 0 1e-6} light_high {0 0 -20e-6 1e-6}
        heavy_low {400e-6 300e-6 0 1e-6} heavy_high {0 0 -25e-6 1e-6}
    }
    file copy -force [case short_schedule_garbled.txt] [file join $folder short_schedule.txt]
} -body {
    runPost $folder
} -returnCodes error -match glob -result {*'5x-05' is not a number*}

test post-5 {a schedule short of a case fails} -setup {
    set folder [makeDirectory post_three]
    writeRun $folder {
        light_low {300e-6 200e-6 0 1e-6} light_high {0 0 -20e-6 1e-6}
        heavy_low {400e-6 300e-6 0 1e-6} heavy_high {0 0 -25e-6 1e-6}
    }
    file copy -force [case short_schedule_three.txt] [file join $folder short_schedule.txt]
} -body {
    runPost $folder
} -returnCodes error -match glob -result {*holds 3 cases, not 4*}

test post-6 {a missing waveform file fails} -setup {
    set folder [makeDirectory post_missing]
    writeRun $folder {
        light_low {300e-6 200e-6 0 1e-6} light_high {0 0 -20e-6 1e-6}
        heavy_low {400e-6 300e-6 0 1e-6} heavy_high {0 0 -25e-6 1e-6}
    }
    file delete [file join $folder short.txt]
} -body {
    runPost $folder
} -returnCodes error -match glob -result {*short.txt*no such file*}

test post-7 {a stopped core fails the run} -setup {
    set folder [makeDirectory post_core]
    writeRun $folder {
        light_low {300e-6 200e-6 0 1e-6} light_high {0 0 -20e-6 1e-6}
        heavy_low {400e-6 300e-6 0 1e-6} heavy_high {0 0 -25e-6 1e-6}
    }
    set variables [list SIGNOFF_DIR=$folder SIGNOFF_TEMP=125]
} -body {
    exec env {*}$variables [info nameofexecutable] [file join $::root benches post short.tcl] 2>@1
} -returnCodes error -match glob -result {*core not running at 125*}

cleanupTests
file delete -force $scratch
