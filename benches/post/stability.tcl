source [file join [file dirname [info script]] common.tcl]

# the codes that the deck runs over the buffer's whole load range
set gridCodes {0 15}
set gridLoads 4

proc loopMargin {what voltageFile currentFile} {
    lassign [measure::readVectors [runFile $voltageFile] {complex complex}] frequencies vx vy
    lassign [measure::readVectors [runFile $currentFile] {complex complex}] currentFrequencies ix iy
    if {$frequencies ne $currentFrequencies} { error "$what: runs differ in frequency" }
    if {[catch {measure::phaseMargin $frequencies [measure::loopGain $vx $vy $ix $iy]} margin]} {
        error "$what: $margin"
    }
    return $margin
}

# CORE STATE
# Every AC analysis solves its own operating point, so each run of a code is
# checked: four on the specified load, and two more for each load of the grid.
set tempC [cornerTemperature]
for {set expected 0} {$expected < 16} {incr expected} {
    set name stability_core$expected.txt
    set runs 4
    if {$expected in $gridCodes} { incr runs [expr {2 * $gridLoads}] }
    set records [readRecords [runFile $name] {code dvbe loop_error}]
    if {[llength $records] != $runs} { error "$name holds [llength $records] runs, not $runs" }
    foreach record $records {
        dict with record {
            if {$code != $expected} { error "$name holds a run of code $code" }
            checkCore $dvbe $tempC $loop_error
        }
    }
}

# PHASE MARGINS ON THE SPECIFIED LOAD
foreach loop {core buffer} {
    set worst {}
    for {set code 0} {$code < 16} {incr code} {
        set margin [loopMargin "$loop loop, code $code" \
            stability_${loop}_voltage$code.txt stability_${loop}_current$code.txt]
        measure::figure pm_${loop}_code$code $margin
        if {$worst eq {} || $margin < $worst} { set worst $margin }
    }
    measure::figure pm_${loop}_deg $worst
}

# BUFFER LOOP OVER ITS LOADS
set worst {}
foreach code $gridCodes {
    set records [readRecords [runFile stability_loads$code.txt] {load rload cload}]
    if {[llength $records] != $gridLoads} { error "stability_loads$code.txt lists [llength $records] loads, not $gridLoads" }
    set index 0
    foreach record $records {
        dict with record {
            if {$load != $index} { error "stability_loads$code.txt: load $load out of order" }
            set margin [loopMargin "buffer loop, code $code, [measure::loadName $rload $cload]" \
                stability_load${index}_voltage$code.txt stability_load${index}_current$code.txt]
            measure::figure pm_buffer_[measure::loadName $rload $cload]_code$code $margin
            if {$worst eq {} || $margin < $worst} { set worst $margin }
        }
        incr index
    }
}
measure::figure pm_buffer_loads_deg $worst
