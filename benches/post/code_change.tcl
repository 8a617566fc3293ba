source [file join [file dirname [info script]] common.tcl]

set tolerance 1e-3

# SCHEDULE
set path [runFile code_change_schedule.txt]
set steps {}
foreach record [readRecords $path {from to edge end}] {
    dict with record {
        if {$from != round($from) || $to != round($to) || $from < 0 || $to > 15 || $from == $to} {
            error "$path: step '$from to $to' is not a change between codes 0 and 15"
        }
        if {$edge >= $end} { error "$path: step $from to $to ends at $end, before its edge at $edge" }
        lappend steps [list [expr {round($from)}] [expr {round($to)}] $edge $end]
    }
}
if {[llength $steps] != 3} { error "$path holds [llength $steps] steps, not 3" }

lassign [measure::readVectors [runFile code_change.txt] {real real real}] time vout dvbe loop

# CORE STATE
# before the first edge and at the end
set tempC [cornerTemperature]
set first [lindex $steps 0 2]
checkCore [measure::valueAt $time $dvbe $first] $tempC [measure::valueAt $time $loop $first]
checkCore [lindex $dvbe end] $tempC [lindex $loop end]

# SETTLING AND EXCURSION
# Excursions are signed, positive above the step and negative below it.
set settles {}
set excursions {}
foreach step $steps {
    lassign $step from to edge end
    set settle [expr {1e6 * [measure::recoveryTime $time $vout $edge $end $tolerance]}]
    set excursion [expr {1e3 * [measure::excursion $time $vout $edge $end]}]
    measure::figure settle_${from}_to_${to}_us $settle
    measure::figure excursion_${from}_to_${to}_mv $excursion
    lappend settles $settle
    lappend excursions $excursion
}
measure::figure settle_us [measure::largest $settles "settling times"]
measure::figure excursion_mv [measure::largestSize $excursions "excursions"]
