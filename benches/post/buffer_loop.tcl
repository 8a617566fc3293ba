source [file join [file dirname [info script]] common.tcl]

set codes $argv
if {[llength $codes] == 0} { set codes {0 15} }
set resistances {1e12 50e3 25e3}
set capacitances {0 10e-12 20e-12}
set loadNames {1e12 open 50e3 50k 25e3 25k 0 0p 10e-12 10p 20e-12 20p}

# CORE STATE
# Every AC analysis solves its own operating point, and the voltage run of
# each case is checked.
set tempC [cornerTemperature]
foreach code $codes {
    set name buffer_loop_op$code.txt
    set records [readRecords [runFile $name] {code resistance capacitance dvbe loop_error vout vtap ib}]
    if {[llength $records] != 9} { error "$name holds [llength $records] runs, not 9" }
    measure::figure ib_code${code}_ua [expr {1e6 * [dict get [lindex $records 0] ib]}]
    foreach record $records {
        dict with record {
            checkCore $dvbe $tempC $loop_error
            if {abs($vout - $vtap) > 0.01} {
                error "code $code, $resistance Ohm, $capacitance F: VOUT [format %.4f $vout] V is off VTAP [format %.4f $vtap] V"
            }
        }
    }
}

# PHASE MARGINS
set worst {}
set worstSpecified {}
set fastest {}
foreach code $codes {
    foreach resistance $resistances {
        foreach capacitance $capacitances {
            set case code${code}_r${resistance}_c$capacitance
            lassign [measure::readVectors [runFile buffer_loop_voltage_$case.txt] {complex complex}] frequencies vx vy
            lassign [measure::readVectors [runFile buffer_loop_current_$case.txt] {complex complex}] currentFrequencies ix iy
            if {$frequencies ne $currentFrequencies} { error "$case: runs differ in frequency" }
            set gains [measure::loopGain $vx $vy $ix $iy]
            if {[catch {measure::phaseMargin $frequencies $gains} margin]} { error "$case: $margin" }
            set crossing [dict get [measure::unityCrossing $frequencies $gains] frequency]
            set label code${code}_[dict get $loadNames $resistance]_[dict get $loadNames $capacitance]
            measure::figure pm_${label}_deg $margin
            measure::figure ugf_${label}_mhz [expr {1e-6 * $crossing}]
            if {$worst eq {} || $margin < $worst} { set worst $margin }
            if {$resistance == 50e3 && $capacitance == 10e-12} {
                if {$worstSpecified eq {} || $margin < $worstSpecified} { set worstSpecified $margin }
            }
            if {$fastest eq {} || $crossing > $fastest} { set fastest $crossing }
        }
    }
}
measure::figure pm_deg $worst
measure::figure pm_specified_load_deg $worstSpecified
measure::figure ugf_mhz [expr {1e-6 * $fastest}]
