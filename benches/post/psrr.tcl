source [file join [file dirname [info script]] common.tcl]

set tempC [cornerTemperature]
set rejections {}
for {set expected 0} {$expected < 16} {incr expected} {
    set records [readRecords [runFile psrr_code$expected.txt] {code psrr_db dvbe loop_error}]
    if {[llength $records] != 1} { error "psrr_code$expected.txt holds [llength $records] runs, not 1" }
    set record [lindex $records 0]
    dict with record {
        if {$code != $expected} { error "psrr_code$expected.txt holds code $code" }
        checkCore $dvbe $tempC $loop_error
        measure::figure psrr_code$expected $psrr_db

        # the spectrum must come from the same operating point
        lassign [measure::readRejection [runFile psrr_spectrum_code$expected.txt] 10.0 10e6] frequencies spectrum
        set atKilohertz [measure::valueAt $frequencies $spectrum 1e3]
        if {abs($atKilohertz - $psrr_db) > 0.01} {
            error "psrr_spectrum_code$expected.txt reads $atKilohertz dB at 1 kHz against $psrr_db dB"
        }
        lappend rejections $psrr_db
    }
}
measure::figure psrr_db [tcl::mathfunc::min {*}$rejections]
