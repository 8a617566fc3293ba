package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

# scratch files outside the checkout
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] katslope_[file rootname [file tail [info script]]]_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# A running core at 27 C, as the psrr deck echoes it.
set dvbe [measure::idealDvbe 27 [measure::cardNf 27]]

proc writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Rejection falling by 20 dB a decade through the given figure at 1 kHz,
# ten points a decade from 10 Hz to top.
proc spectrum {atKilohertz {top 1e7}} {
    set text {}
    for {set i 0} {10.0 * 10.0 ** ($i / 10.0) <= $top * (1 + 1e-9)} {incr i} {
        set frequency [expr {10.0 * 10.0 ** ($i / 10.0)}]
        append text [format " %.10e %.10e\n" $frequency [expr {$atKilohertz + 20.0 * (2 - $i / 10.0)}]]
    }
    return $text
}

# One run folder with the rejection of each code at 1 kHz.
proc writeRun {name rejections} {
    set folder [makeDirectory $name]
    foreach rejection $rejections code [lsearch -all $rejections *] {
        writeFile [file join $folder psrr_code$code.txt] "code psrr_db dvbe loop_error\n$code $rejection $::dvbe -0.0001\n"
        writeFile [file join $folder psrr_spectrum_code$code.txt] [spectrum $rejection]
    }
    return $folder
}

proc runPost {folder} {
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_TEMP=27 [info nameofexecutable] \
        [file join $::root benches post psrr.tcl] 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    list $status $figures $output
}

set rising {41.0 40.6 40.2 39.8 39.4 39.0 38.6 38.2 37.8 37.4 37.0 36.6 36.2 35.8 35.4 35.0}

test post-1 {the smallest rejection over the codes, at code 15 and at code 0} -body {
    lassign [runPost [writeRun rising $rising]] first figures
    lassign [runPost [writeRun falling [lreverse $rising]]] second reversed
    list $first [dict get $figures psrr_db] [dict get $figures psrr_code3] \
        $second [dict get $reversed psrr_db] [dict get $reversed psrr_code15]
} -result {0 35 39.8 0 35 41}

test post-2 {a spectrum that reads 0.5 dB off the 1 kHz figure fails} -body {
    set folder [writeRun offset $rising]
    writeFile [file join $folder psrr_spectrum_code7.txt] [spectrum [expr {[lindex $rising 7] + 0.5}]]
    lassign [runPost $folder] status figures output
    list $status [string match "*psrr_spectrum_code7.txt reads*" $output]
} -result {1 1}

test post-3 {a missing spectrum or one that stops at 1 MHz fails} -body {
    set missing [writeRun missing $rising]
    file delete [file join $missing psrr_spectrum_code12.txt]
    set short [writeRun short $rising]
    writeFile [file join $short psrr_spectrum_code4.txt] [spectrum [lindex $rising 4] 1e6]
    list [lindex [runPost $missing] 0] [lindex [runPost $short] 0] \
        [string match "*psrr_spectrum_code4.txt*not 10.0 to*" [lindex [runPost $short] 2]]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
