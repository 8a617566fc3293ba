source [file join [file dirname [info script]] common.tcl]

set tempC [cornerTemperature]
foreach record [readRecords [runFile core_mismatch.txt] {dvbe q1_branch q2_branch}] {
    dict with record {
        checkCore $dvbe $tempC $q1_branch $q2_branch
        measure::figure dvbe_mv [expr {1000.0 * $dvbe}]
    }
}
