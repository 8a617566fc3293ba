source [file join [file dirname [info script]] common.tcl]

# The load capacitance discharges in the first 200 ns of a short, so the
# currents are judged from then on.
set blanking 200e-9
set ringingFraction 0.02
set recoveryTolerance 0.01

# SCHEDULE
set path [runFile short_schedule.txt]
if {![file isfile $path]} { error "$path: no such file" }
set channel [open $path]
set lines [split [string trim [read $channel]] \n]
close $channel
if {[string trim [lindex $lines 0]] ne "load short close open end"} {
    error "$path: header '[lindex $lines 0]'"
}
set cases {}
foreach line [lrange $lines 1 end] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 5} { error "$path: '$line' has [llength $fields] fields, not 5" }
    lassign $fields load short close open end
    if {$load ni {light heavy} || $short ni {low high}} { error "$path: unknown case '$load $short'" }
    set times {}
    foreach name {close open end} {
        lappend times [measure::parseNumber [set $name] "$path, $load $short $name"]
    }
    lappend cases [list $load $short {*}$times]
}
if {[llength $cases] != 4} { error "$path holds [llength $cases] cases, not 4" }

lassign [measure::readVectors [runFile short.txt] {real real real real real}] time vout supply output dvbe loop

# CORE STATE
# before the first short and at the end
set tempC [cornerTemperature]
set first [lindex $cases 0 2]
checkCore [measure::valueAt $time $dvbe $first] $tempC [measure::valueAt $time $loop $first]
checkCore [lindex $dvbe end] $tempC [lindex $loop end]

# CURRENTS AND RECOVERY
set rises {}
set currents {}
set recoveries {}
foreach case $cases {
    lassign $case load short close open end
    set label ${load}_$short
    set from [expr {$close + $blanking}]
    foreach name {supply output} {
        measure::checkNoRinging $time [set $name] $from $open $ringingFraction "$name current, $load load, short to $short"
    }
    set idle [measure::valueAt $time $supply $close]
    set rise [expr {1e6 * ([measure::windowMaximum $time $supply $from $open] - $idle)}]
    set current [expr {1e6 * [measure::largestMagnitude $time $output $from $open]}]
    set recovery [expr {1e6 * [measure::recoveryTime $time $vout $open $end $recoveryTolerance]}]
    measure::figure supply_rise_${label}_ua $rise
    measure::figure current_${label}_ua $current
    measure::figure recover_${label}_us $recovery
    lappend rises $rise
    lappend currents $current
    lappend recoveries $recovery
}
measure::figure supply_rise_ua [measure::largest $rises "supply rises"]
measure::figure current_ua [measure::largest $currents "output currents"]
measure::figure recover_us [measure::largest $recoveries "recovery times"]
