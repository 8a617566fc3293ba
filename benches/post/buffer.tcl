source [file join [file dirname [info script]] common.tcl]

set tempC [cornerTemperature]
set records [readRecords [runFile buffer.txt] {input output dvbe loop_error}]
if {[llength $records] != 13} { error "buffer.txt holds [llength $records] input levels, not 13" }
set inputs {}
set outputs {}
foreach record $records {
    dict with record {
        checkCore $dvbe $tempC $loop_error
        lappend inputs $input
        lappend outputs $output
    }
}
if {[lindex $inputs 0] > 0.751 || [lindex $inputs end] < 1.319} {
    error "input runs from [lindex $inputs 0] to [lindex $inputs end] V, not 0.75 to 1.32 V"
}
measure::figure gain_err_pct [measure::followerError $inputs $outputs]
