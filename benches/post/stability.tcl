source [file join [file dirname [info script]] common.tcl]

set tempC [cornerTemperature]
foreach record [readRecords [runFile stability_core.txt] {code dvbe q1_branch q2_branch}] {
    dict with record { checkCore $dvbe $tempC $q1_branch $q2_branch }
}

foreach loop {core buffer} {
    set voltageRuns [measure::readVectorSweeps [runFile stability_${loop}_voltage.txt] {complex complex} 16]
    set currentRuns [measure::readVectorSweeps [runFile stability_${loop}_current.txt] {complex complex} 16]
    set worst {}
    for {set code 0} {$code < 16} {incr code} {
        lassign [lindex $voltageRuns $code] frequencies vx vy
        lassign [lindex $currentRuns $code] currentFrequencies ix iy
        if {$frequencies ne $currentFrequencies} { error "$loop loop, code $code: runs differ in frequency" }
        set margin [measure::phaseMargin $frequencies [measure::loopGain $vx $vy $ix $iy]]
        if {$worst eq {} || $margin < $worst} { set worst $margin }
    }
    measure::figure pm_${loop}_deg $worst
}
