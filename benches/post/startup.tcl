source [file join [file dirname [info script]] common.tcl]

# the supplies reach their final value at 10 us
set rampEnd 10e-6
set tempC [cornerTemperature]
set worst {}
foreach code {0 15} {
    lassign [measure::readVectors [runFile startup_code$code.txt] {real real real}] time vout dvbe loop
    checkCore [lindex $dvbe end] $tempC [lindex $loop end]
    set settle [expr {1e6 * [measure::settleTime $time $vout $rampEnd 0.01]}]
    measure::figure settle_code${code}_us $settle
    if {$worst eq {} || $settle > $worst} { set worst $settle }
}
measure::figure settle_us $worst
