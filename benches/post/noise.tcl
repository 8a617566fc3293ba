source [file join [file dirname [info script]] common.tcl]

set tempC [cornerTemperature]
foreach record [readRecords [runFile noise_core.txt] {dvbe q1_branch q2_branch}] {
    dict with record { checkCore $dvbe $tempC $q1_branch $q2_branch }
}
