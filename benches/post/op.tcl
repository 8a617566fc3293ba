source [file join [file dirname [info script]] common.tcl]

set tempC [cornerTemperature]
set records [readRecords [runFile op_codes.txt] {code vout dvbe loop_error supply}]
if {[llength $records] != 16} { error "op_codes.txt holds [llength $records] codes, not 16" }

set vouts {}
set supplies {}
set code 0
foreach record $records {
    dict with record {
        if {$code != [llength $vouts]} { error "codes out of order at $code" }
        set code [expr {int(round($code))}]
        checkCore $dvbe $tempC $loop_error
        measure::figure vout_code$code $vout
        lappend vouts $vout
        lappend supplies $supply
    }
}
measure::figure vout_min_v [tcl::mathfunc::min {*}$vouts]
measure::figure vout_max_v [tcl::mathfunc::max {*}$vouts]
measure::figure idd_ua [expr {1e6 * [tcl::mathfunc::max {*}$supplies]}]
