# Usage: tclsh benches/buffer_out.tcl
#
# kat_buffer alone, biased as the core biases it at code 8, over -40 to 125 C: the
# offset, gain and DC output resistance that the model bench gives the model, without
# the model and the transistor sweep, so that a fault in the buffer is caught quickly.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval bufferOut {
    variable code 8
}

proc bufferOut::main {} {
    variable code
    lassign [twopass::context] folder header netlist temperature
    set start [expr {5 * floor($temperature / 5.0 + 0.5)}]

    set deck core_code$code/[model::writeDeck [file join $folder core_code$code] model_core_powerup $header $netlist \
        ".param code=$code" [model::switchSources $code 1]]
    model::runSpices $folder [list $deck] 1
    model::runSpices $folder [model::coreDecks $folder $header $netlist [list $code] $temperature] 1
    lassign [model::coreSweep [file join $folder core_code$code] $code $start] temperatures vbe dvbe bias
    set biasFit [modelfit::quadraticFit $temperatures $bias $model::tref]
    model::runSpices $folder [list [model::bufferDeck $folder $header $netlist $biasFit]] 1
    set buffer [model::bufferFits $folder]

    measure::figure rout_ohm [dict get $buffer rout_max]
    measure::figure offset_mv [expr {1e3 * [dict get $buffer offset c0]}]
    measure::figure gain_error_ppm [expr {1e6 * [dict get $buffer gain]}]
    measure::figure bias_ua [expr {1e6 * [dict get $biasFit value]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bufferOut::main} message]} {
        puts stderr $message
        exit 1
    }
}
