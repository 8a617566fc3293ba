source [file join [file dirname [info script]] common.tcl]

# the supply is up at 10 us; dVBE must have settled before the record ends
set rampEnd 10e-6
set tempC [cornerTemperature]
lassign [measure::readVectors [runFile core_mismatch.txt] {real real real}] time vout dvbe loop
measure::settleTime $time $dvbe $rampEnd 0.001
measure::settleTime $time $vout $rampEnd 0.001
set final [lindex $dvbe end]
checkCore $final $tempC [lindex $loop end]
measure::figure dvbe_mv [expr {1000.0 * $final}]
measure::figure dvbe_error_mv [expr {1000.0 * ($final - [measure::idealDvbe $tempC [measure::cardNf $tempC]])}]
