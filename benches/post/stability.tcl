source [file join [file dirname [info script]] common.tcl]

# CORE STATE
# Every AC analysis solves its own operating point, so each of the four runs
# of a code is checked.
set tempC [cornerTemperature]
set records [readRecords [runFile stability_core.txt] {code dvbe q1_branch q2_branch}]
if {[llength $records] != 64} { error "stability_core.txt holds [llength $records] runs, not 4 for each of 16 codes" }
set index 0
foreach record $records {
    dict with record {
        if {$code != $index / 4} { error "stability_core.txt run $index is for code $code, expected [expr {$index / 4}]" }
        checkCore $dvbe $tempC $q1_branch $q2_branch
    }
    incr index
}

# PHASE MARGINS
foreach loop {core buffer} {
    set voltageRuns [measure::readVectorSweeps [runFile stability_${loop}_voltage.txt] {complex complex} 16]
    set currentRuns [measure::readVectorSweeps [runFile stability_${loop}_current.txt] {complex complex} 16]
    set worst {}
    for {set code 0} {$code < 16} {incr code} {
        lassign [lindex $voltageRuns $code] frequencies vx vy
        lassign [lindex $currentRuns $code] currentFrequencies ix iy
        if {$frequencies ne $currentFrequencies} { error "$loop loop, code $code: runs differ in frequency" }
        if {[catch {measure::phaseMargin $frequencies [measure::loopGain $vx $vy $ix $iy]} margin]} {
            error "$loop loop, code $code: $margin"
        }
        if {$worst eq {} || $margin < $worst} { set worst $margin }
    }
    measure::figure pm_${loop}_deg $worst
}
