source [file join [file dirname [info script]] common.tcl]

set tempC [cornerTemperature]
set records [readRecords [runFile vddd_late.txt] {time vout dvbe loop_error switches_high}]
if {[llength $records] != 2} { error "vddd_late.txt holds [llength $records] moments, not 2" }
lassign $records absent present
foreach record $records {
    dict with record { checkCore $dvbe $tempC $loop_error }
}
measure::figure switches_high [dict get $absent switches_high]
measure::figure vout_error_pct [expr {100.0 * abs([dict get $absent vout] / [dict get $present vout] - 1.0)}]
