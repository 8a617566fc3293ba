source [file join [file dirname [info script]] common.tcl]

# VDDA is back at 3.0 V at 70 us
set returnTime 70e-6
set tempC [cornerTemperature]
lassign [measure::readVectors [runFile brownout.txt] {real real real}] time vout dvbe loop
checkCore [lindex $dvbe end] $tempC [lindex $loop end]
measure::figure recover_us [expr {1e6 * [measure::settleTime $time $vout $returnTime 0.01]}]
