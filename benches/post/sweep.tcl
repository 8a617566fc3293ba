source [file join [file dirname [info script]] common.tcl]

# JOIN THE LEGS
# Each code was swept in 5 C steps from the grid point nearest the corner
# temperature up to 125 C and down to -40 C, in one leg where that point is
# an end of the range. The joined sweep, on the 5 C grid of the figures, is
# written as sweep_codeN.txt in wrdata's columns, for the tap design and the
# plot.
set types {real real real real}
set start [expr {5 * floor([cornerTemperature] / 5.0 + 0.5)}]
set temperatures {}
set voutByCode {}
for {set code 0} {$code < 16} {incr code} {
    set sweep [measure::legSweep [runFile {}] sweep $code $start $types]
    set points [measure::transpose $sweep]
    lassign $sweep scale vout va dvbe loop
    set channel [open [runFile sweep_code$code.txt] w]
    foreach point $points {
        set row {}
        foreach value [lrange $point 1 end] { append row [format " %.10e %.10e" [lindex $point 0] $value] }
        puts $channel $row
    }
    close $channel

    if {$code == 0} {
        set temperatures $scale
    } elseif {$scale ne $temperatures} {
        error "code $code was swept over other temperatures"
    }
    foreach tempC $scale d $dvbe error $loop {
        checkCore $d $tempC $error
    }
    lappend voutByCode $vout
}

set coldest [tcl::mathfunc::min {*}$temperatures]
set hottest [tcl::mathfunc::max {*}$temperatures]
if {$coldest != -40 || $hottest != 125} {
    error "sweep covers $coldest to $hottest C, not -40 to 125 C"
}
set figures [measure::sweepFigures $temperatures $voutByCode]
set kinks {}
for {set code 0} {$code < 16} {incr code} {
    measure::figure slope_code$code [lindex [dict get $figures slopes] $code]
    measure::figure line_dev_code$code [lindex [dict get $figures deviations] $code]
    lappend kinks [expr {1e3 * [measure::largestKink $temperatures [lindex $voutByCode $code]]}]
}

# WORST OVER EVERY CODE
# A sweep that steps between neighbouring solutions shows in the second difference first.
measure::figure line_dev_all_mv [tcl::mathfunc::max {*}[dict get $figures deviations]]
measure::figure kink_mv [tcl::mathfunc::max {*}$kinks]
foreach name {slope_err_mv_per_c monotonic_steps step_ratio_min step_ratio_max line_dev_mv} {
    measure::figure $name [dict get $figures $name]
}
