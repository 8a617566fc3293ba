source [file join [file dirname [info script]] common.tcl]

# the clamps on VA and VB start to open at 30 us
set release 30e-6
set tempC [cornerTemperature]
lassign [measure::readVectors [runFile startup_state.txt] {real real real real real}] time vout dvbe loop va vb
checkCore [lindex $dvbe end] $tempC [lindex $loop end]
measure::figure va_held_v [measure::valueAt $time $va $release]
measure::figure vb_held_v [measure::valueAt $time $vb $release]
measure::figure recover_us [expr {1e6 * [measure::settleTime $time $vout $release 0.01]}]
