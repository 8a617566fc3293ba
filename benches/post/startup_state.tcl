source [file join [file dirname [info script]] common.tcl]

set tempC [cornerTemperature]
lassign [measure::readVectors [runFile startup_state.txt] {real real real real}] time vout dvbe q1 q2
checkCore [lindex $dvbe end] $tempC [lindex $q1 end] [lindex $q2 end]
measure::figure recover_us [expr {1e6 * [measure::settleTime $time $vout 0.0 0.01]}]
