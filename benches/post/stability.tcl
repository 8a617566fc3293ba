source [file join [file dirname [info script]] common.tcl]

# CORE STATE
# Every AC analysis solves its own operating point, so each of the four runs
# of a code is checked.
set tempC [cornerTemperature]
for {set expected 0} {$expected < 16} {incr expected} {
    set name stability_core$expected.txt
    set records [readRecords [runFile $name] {code dvbe loop_error}]
    if {[llength $records] != 4} { error "$name holds [llength $records] runs, not 4" }
    foreach record $records {
        dict with record {
            if {$code != $expected} { error "$name holds a run of code $code" }
            checkCore $dvbe $tempC $loop_error
        }
    }
}

# PHASE MARGINS
foreach loop {core buffer} {
    set worst {}
    for {set code 0} {$code < 16} {incr code} {
        lassign [measure::readVectors [runFile stability_${loop}_voltage$code.txt] {complex complex}] frequencies vx vy
        lassign [measure::readVectors [runFile stability_${loop}_current$code.txt] {complex complex}] currentFrequencies ix iy
        if {$frequencies ne $currentFrequencies} { error "$loop loop, code $code: runs differ in frequency" }
        if {[catch {measure::phaseMargin $frequencies [measure::loopGain $vx $vy $ix $iy]} margin]} {
            error "$loop loop, code $code: $margin"
        }
        measure::figure pm_${loop}_code$code $margin
        if {$worst eq {} || $margin < $worst} { set worst $margin }
    }
    measure::figure pm_${loop}_deg $worst
}
