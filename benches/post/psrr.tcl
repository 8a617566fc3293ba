source [file join [file dirname [info script]] common.tcl]

set tempC [cornerTemperature]
set records [readRecords [runFile psrr_codes.txt] {code psrr_db dvbe q1_branch q2_branch}]
if {[llength $records] != 16} { error "psrr_codes.txt holds [llength $records] codes, not 16" }
set rejections {}
foreach record $records {
    dict with record {
        checkCore $dvbe $tempC $q1_branch $q2_branch
        lappend rejections $psrr_db
    }
}
measure::figure psrr_db [tcl::mathfunc::min {*}$rejections]
