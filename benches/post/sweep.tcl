source [file join [file dirname [info script]] common.tcl]

set temperatures {}
set voutByCode {}
for {set code 0} {$code < 16} {incr code} {
    lassign [measure::readVectors [runFile sweep_code$code.txt] {real real real real real}] scale vout va dvbe q1 q2
    if {$code == 0} {
        set temperatures $scale
    } elseif {$scale ne $temperatures} {
        error "code $code was swept over other temperatures"
    }
    # a device vector that was not saved reads as one value at every point
    if {[llength [lsort -unique -real $q1]] < 2 || [llength [lsort -unique -real $q2]] < 2} {
        error "code $code: a branch current holds one value at every temperature, so it was not saved"
    }
    foreach tempC $scale d $dvbe a $q1 b $q2 {
        checkCore $d $tempC $a $b
    }
    lappend voutByCode $vout
}

set coldest [tcl::mathfunc::min {*}$temperatures]
set hottest [tcl::mathfunc::max {*}$temperatures]
if {$coldest != -40 || $hottest != 125} {
    error "sweep covers $coldest to $hottest C, not -40 to 125 C"
}
set figures [measure::sweepFigures $temperatures $voutByCode]
for {set code 0} {$code < 16} {incr code} {
    measure::figure slope_code$code [lindex [dict get $figures slopes] $code]
    measure::figure line_dev_code$code [lindex [dict get $figures deviations] $code]
}
foreach name {slope_err_mv_per_c monotonic_steps step_ratio_min step_ratio_max line_dev_mv} {
    measure::figure $name [dict get $figures $name]
}
