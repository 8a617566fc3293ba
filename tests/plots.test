package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts plots.tcl]
source $script

# scratch files outside the checkout
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] katslope_[file rootname [file tail [info script]]]_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc writeFile {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# wrdata columns: the scale before every vector, real parts only here
proc wrdataLine {scale values} {
    set line {}
    foreach value $values {
        append line [format " %.10e %.10e" $scale $value]
    }
    return $line\n
}

# SWEEP CASES

# VOUT of one code: the slope in mV/C plus a pattern with zero sum and zero
# correlation with temperature, so the fitted slope is exact and the largest
# distance from the line is the deviation itself.
proc sweepText {slope deviation {from -40} {to 125}} {
    set temperatures {}
    for {set t $from} {$t <= $to} {incr t 5} {
        lappend temperatures $t
    }
    set pattern [lrepeat [llength $temperatures] 0.0]
    if {[llength $pattern] == 34} {
        lset pattern 0 1.0
        lset pattern end 1.0
        lset pattern 16 -1.0
        lset pattern 17 -1.0
    }
    set text {}
    foreach t $temperatures w $pattern {
        set vout [expr {1.0 + 1e-3 * $slope * ($t - 27.0) + 1e-3 * $deviation * $w}]
        append text [wrdataLine $t [list $vout 0.7 0.045 1e-4]]
    }
    return $text
}

# Slope offsets and deviations differ by corner, so a swap of corners or of
# columns shows.
set sweepCorners {tt {0.0 0.5} slow {0.02 1.0} fast {-0.03 2.0}}

proc sweepRun {name {corners {}}} {
    if {$corners eq {}} { set corners $::sweepCorners }
    set run [file join $::scratch $name]
    foreach {corner shape} $corners {
        lassign $shape offset deviation
        for {set code 0} {$code < 16} {incr code} {
            writeFile [file join $run sweep $corner sweep_code$code.txt] \
                [sweepText [expr {0.5 + 0.1 * $code + $offset}] $deviation]
        }
    }
    return $run
}

test sweep-1 {slope, slope error and deviation of each corner in its own columns} -body {
    set rows [plots::sweepRows [sweepRun sweep1]]
    set row [lindex $rows 3]
    set expected {3 0.8 0.8 0.0 0.5 0.82 0.02 1.0 0.77 -0.03 2.0}
    list [llength $rows] [llength $row] [lmap value $row want $expected {near $value $want 1e-6}]
} -result {16 11 {1 1 1 1 1 1 1 1 1 1 1}}

test sweep-2 {a corner that was not run fails} -body {
    plots::sweepRows [sweepRun sweep2 {tt {0.0 0.5} slow {0.0 0.5}}]
} -returnCodes error -match glob -result {*fast: no such run folder}

test sweep-3 {a missing code fails} -body {
    set run [sweepRun sweep3]
    file delete [file join $run sweep slow sweep_code9.txt]
    plots::sweepRows $run
} -returnCodes error -match glob -result {*sweep_code9.txt: no such file}

test sweep-4 {a garbled number fails} -body {
    set run [sweepRun sweep4]
    set file [file join $run sweep tt sweep_code4.txt]
    set channel [open $file a]
    puts $channel " 1.3000000000e+02 9.7e-01 1.3000000000e+02 0.7 1.3000000000e+02 4.5e-02 1.3000000000e+02 x"
    close $channel
    plots::sweepRows $run
} -returnCodes error -match glob -result {*'x' is not a number}

test sweep-5 {a sweep short of 125 C fails} -body {
    set run [file join $scratch sweep5]
    for {set code 0} {$code < 16} {incr code} {
        writeFile [file join $run sweep_code$code.txt] [sweepText 0.5 0.0 -40 100]
    }
    plots::sweepCorner $run
} -returnCodes error -match glob -result {*covers -40.0 to 100.0 C, not -40 to 125 C}

# LOOP CASES

# Double injection data of a loop gain T with a returning-side impedance ratio
# r, as in the measure tests: Tv = T (1 + r) + r and Ti = (T (1 + r) + 1) / r.
proc loopFiles {voltageFile currentFile frequencies gains} {
    set r 0.25
    set voltage {0.3 0.2}
    set current {-0.001 0.004}
    set voltageText {}
    set currentText {}
    foreach f $frequencies gain $gains {
        lassign $gain real imaginary
        set ar [expr {$real * (1.0 + $r)}]
        set ai [expr {$imaginary * (1.0 + $r)}]
        set vy [measure::complexMultiply [list [expr {$ar + $r}] $ai] $voltage]
        set iy [measure::complexMultiply [list [expr {($ar + 1.0) / $r}] [expr {$ai / $r}]] $current]
        append voltageText [format " %.10e %.10e %.10e %.10e %.10e %.10e\n" $f {*}$voltage $f \
            [expr {-[lindex $vy 0]}] [expr {-[lindex $vy 1]}]]
        append currentText [format " %.10e %.10e %.10e %.10e %.10e %.10e\n" $f {*}$current $f \
            [expr {-[lindex $iy 0]}] [expr {-[lindex $iy 1]}]]
    }
    writeFile $voltageFile $voltageText
    writeFile $currentFile $currentText
}

# 10 Hz to 100 MHz, 40 points a decade
proc frequencies {} {
    set result {}
    for {set i 0} {$i <= 280} {incr i} {
        lappend result [expr {10.0 * 10.0 ** ($i / 40.0)}]
    }
    return $result
}

# T = A / ((1 + j f/p1) (1 + j f/p2)), with p2 empty for one pole
proc poleGains {frequencies gain p1 {p2 {}}} {
    lmap f $frequencies {
        set value [measure::complexDivide [list $gain 0.0] [list 1.0 [expr {$f / $p1}]] test]
        if {$p2 ne {}} {
            set value [measure::complexDivide $value [list 1.0 [expr {$f / $p2}]] test]
        }
        set value
    }
}

# The same margin from the closed form, with |T| = 1 found by bisection.
proc twoPoleMargin {gain p1 p2} {
    set low 1.0
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$magnitude > 1.0} { set low $f } else { set high $f }
    }
    expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / acos(-1.0)}
}

# Core loops have one pole (90 deg), buffer loops a second pole that differs
# by corner and code.
set loopCorners {tt 1e5 slow 2e5 fast 4e4}

proc buffersPole {corner code} {
    expr {[dict get $::loopCorners $corner] * (1.0 + 0.05 * $code)}
}

proc stabilityRun {name} {
    set scale [frequencies]
    set run [file join $::scratch $name]
    foreach {corner pole} $::loopCorners {
        set folder [file join $run stability $corner]
        for {set code 0} {$code < 16} {incr code} {
            loopFiles [file join $folder stability_core_voltage$code.txt] \
                [file join $folder stability_core_current$code.txt] $scale [poleGains $scale 1000.0 100.0]
            loopFiles [file join $folder stability_buffer_voltage$code.txt] \
                [file join $folder stability_buffer_current$code.txt] $scale \
                [poleGains $scale 1000.0 100.0 [buffersPole $corner $code]]
        }
    }
    return $run
}

set stability [stabilityRun stability]

test margin-1 {core and buffer margins of each corner in their own columns} -body {
    set rows [plots::marginRows $stability]
    set result {}
    foreach code {0 15} {
        set row [lindex $rows $code]
        set expected [list $code]
        foreach corner {tt slow fast} {
            lappend expected [twoPoleMargin 1000.0 100.0 1e30] [twoPoleMargin 1000.0 100.0 [buffersPole $corner $code]]
        }
        lappend result [llength $row] [lmap value $row want $expected {near $value $want 0.2}]
    }
    return $result
} -result {7 {1 1 1 1 1 1 1} 7 {1 1 1 1 1 1 1}}

test margin-2 {the closed form is far from 90 deg for the buffer} -body {
    list [format %.1f [twoPoleMargin 1000.0 100.0 1e5]] [format %.1f [twoPoleMargin 1000.0 100.0 4e4]]
} -result {51.9 35.0}

test margin-3 {a missing current file fails} -body {
    set run [stabilityRun stability3]
    file delete [file join $run stability fast stability_buffer_current7.txt]
    plots::marginRows $run
} -returnCodes error -match glob -result {*stability_buffer_current7.txt: no such file}

test margin-4 {a loop that never falls through unity fails} -body {
    set scale [frequencies]
    set folder [file join $scratch stability4]
    loopFiles [file join $folder v.txt] [file join $folder i.txt] $scale [poleGains $scale 1e12 100.0]
    plots::loopMargin [file join $folder v.txt] [file join $folder i.txt]
} -returnCodes error -match glob -result {*stays above 1*}

# NOISE CASES

proc noiseText {from to value} {
    set text {}
    for {set i 0} {$i <= 20 * round(log10($to / $from))} {incr i} {
        append text [wrdataLine [expr {$from * 10.0 ** ($i / 20.0)}] [list $value]]
    }
    return $text
}

test noise-1 {density in nV/sqrt(Hz) from 1 Hz to 1 MHz} -body {
    set file [file join $scratch noise1.txt]
    writeFile $file [noiseText 1.0 1e6 2.5e-7]
    lassign [plots::noiseDensity $file] frequencies density
    list [llength $frequencies] [near [lindex $frequencies end] 1e6 1e-3] \
        [near [lindex $density 0] 250.0 1e-6] [near [lindex $density end] 250.0 1e-6]
} -result {121 1 1 1}

test noise-2 {a spectrum that stops at 100 kHz fails} -body {
    set file [file join $scratch noise2.txt]
    writeFile $file [noiseText 1.0 1e5 2.5e-7]
    plots::noiseDensity $file
} -returnCodes error -match glob -result {*not 1 Hz to 1 MHz}

test noise-3 {a missing file fails} -body {
    plots::noiseDensity [file join $scratch noise_absent.txt]
} -returnCodes error -match glob -result {*no such file}

test noise-4 {a negative density fails} -body {
    set file [file join $scratch noise4.txt]
    writeFile $file [noiseText 1.0 1e6 -2.5e-7]
    plots::noiseDensity $file
} -returnCodes error -match glob -result {*is not positive}

# SUPPLY REJECTION

# Rejection falling by 10 dB a decade from 80 dB at 10 Hz, ten points a decade.
proc rejectionText {from to} {
    set text {}
    for {set i 0} {$i <= 10 * round(log10($to / $from))} {incr i} {
        append text [wrdataLine [expr {$from * 10.0 ** ($i / 10.0)}] [list [expr {80.0 - 1.0 * $i}]]]
    }
    return $text
}

test psrr-1 {rejection read back in dB at its frequencies, 60 dB at 1 kHz and 20 dB at 10 MHz} -body {
    set file [file join $scratch psrr1.txt]
    writeFile $file [rejectionText 10.0 1e7]
    lassign [measure::readRejection $file 10.0 1e7] frequencies rejection
    list [llength $frequencies] [near [measure::valueAt $frequencies $rejection 1e3] 60.0 1e-9] \
        [near [lindex $rejection end] 20.0 1e-9]
} -result {61 1 1}

test psrr-2 {a spectrum that stops at 1 MHz or starts at 100 Hz fails} -body {
    set short [file join $scratch psrr2a.txt]
    writeFile $short [rejectionText 10.0 1e6]
    set late [file join $scratch psrr2b.txt]
    writeFile $late [rejectionText 100.0 1e7]
    list [catch {measure::readRejection $short 10.0 1e7} one] [string match "*not 10.0 to 1e7 Hz*" $one] \
        [catch {measure::readRejection $late 10.0 1e7} two] [string match "*not 10.0 to 1e7 Hz*" $two]
} -result {1 1 1 1}

test psrr-3 {a missing or garbled spectrum fails} -body {
    set garbled [file join $scratch psrr3.txt]
    writeFile $garbled " 1.0e+01 abc\n 1.0e+02 7.0e+01\n"
    list [catch {measure::readRejection [file join $scratch psrr_absent.txt] 10.0 1e7}] \
        [catch {measure::readRejection $garbled 10.0 100.0}]
} -result {1 1}

test psrr-4 {the psrr plot fails while a corner's run holds no spectrum} -body {
    set run [file join $scratch psrr_run]
    foreach corner {tt slow fast} {
        foreach code {0 15} {
            writeFile [file join $run psrr $corner psrr_spectrum_code$code.txt] [rejectionText 10.0 1e7]
        }
    }
    file delete [file join $run psrr fast psrr_spectrum_code15.txt]
    list [catch {plots::psrrPlot $run "test run" [file join $scratch psrr.png]} message] $message
} -match glob -result {1 {*fast/psrr_spectrum_code15.txt*}}

# START-UP CASES

proc startupText {times values} {
    set text {}
    foreach t $times v $values {
        append text [wrdataLine $t [list $v 0.045 1e-4]]
    }
    return $text
}

test startup-1 {time in us and distance from the last point in percent, with its sign} -body {
    set file [file join $scratch startup1.txt]
    writeFile $file [startupText {0 10e-6 15e-6 20e-6 40e-6} {0.0 0.5 0.95 1.02 1.0}]
    lassign [plots::startupRecord $file] times vout errors
    list [lmap t $times want {0 10 15 20 40} {near $t $want 1e-9}] \
        [lmap e $errors want {-100 -50 -5 2 0} {near $e $want 1e-9}]
} -result {{1 1 1 1 1} {1 1 1 1 1}}

test startup-2 {a record that ends at 0 V fails} -body {
    set file [file join $scratch startup2.txt]
    writeFile $file [startupText {0 10e-6 40e-6} {0.0 0.5 0.0}]
    plots::startupRecord $file
} -returnCodes error -match glob -result {*VOUT ends at 0.0 V}

test startup-3 {corners in order, those not run left out} -body {
    set run [file join $scratch startup3]
    file mkdir [file join $run startup fast_temp_-40] [file join $run startup tt_temp_-40] [file join $run startup slow_temp_27]
    lmap {corner folder} [plots::startupFolders $run] {list $corner [file tail $folder]}
} -result {{tt tt_temp_-40} {fast fast_temp_-40}}

test startup-4 {no run at -40 C fails} -body {
    set run [file join $scratch startup4]
    file mkdir [file join $run startup tt_temp_27]
    plots::startupFolders $run
} -returnCodes error -match glob -result {*no start-up run at -40 C}

# COMMAND LINE

proc runScript {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    list $status $output
}

test main-1 {every plot fails on a run folder that holds no run} -body {
    set empty [file join $scratch empty]
    file mkdir $empty
    lmap plot {slope deviation margin noise psrr startup} {
        lindex [runScript $plot $empty "test run" [file join $scratch $plot.png]] 0
    }
} -result {1 1 1 1 1 1}

test main-2 {a missing run folder, an empty run name or an unknown plot fails} -body {
    list [runScript slope [file join $scratch absent] "test run" [file join $scratch a.png]] \
        [lindex [runScript slope $stability "" [file join $scratch b.png]] 0] \
        [lindex [runScript bode $stability "test run" [file join $scratch c.png]] 0]
} -match glob -result {{1 {*absent: no such run folder*}} 1 1}

test main-3 {the noise plot fails while the noise run holds no density} -body {
    set run [file join $scratch noise_run]
    writeFile [file join $run noise slow noise_sources.txt] "onoise_total = 1.6e-04\n"
    runScript noise $run "test run" [file join $scratch noise.png]
} -match glob -result {1 {*noise_density.txt: no such file*}}

file delete -force $scratch
cleanupTests
