# Usage: tclsh benches/model_sweep.tcl PNG
#
# The model's long record, outside CI: parameters from block runs at signoff's corner
# (every code of the ladder, the core loop at code 8), then every code on a 1 C grid
# from -40 to 125 C. Prints each code's slope and line deviation and plots each code's
# distance from its best-fit line.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join $root scripts plot_sweep.tcl]

namespace eval modelSweep {
    variable codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
}

proc modelSweep::main {arguments} {
    variable codes
    if {[llength $arguments] != 1} { model::fail "usage: tclsh benches/model_sweep.tcl PNG" }
    set png [file normalize [lindex $arguments 0]]
    set folder [model::environment SIGNOFF_DIR]
    set header [model::environment SIGNOFF_HEADER]
    set netlist [model::environment SIGNOFF_NETLIST]
    set corner [model::environment SIGNOFF_CORNER]
    set temperature [model::environment SIGNOFF_TEMP]
    model::extract $folder $header $netlist $codes {8} $temperature 4

    set decks {}
    foreach code $codes {
        lappend decks model_code$code/[model::writeDeck [file join $folder model_code$code] model_run $header $netlist \
            ".param code=$code sweep_step=1\n.include [file join $folder model_card.spice]" [model::switchSources $code 0]]
    }
    model::runSpices $folder $decks 4

    set voutByCode {}
    foreach code $codes {
        lassign [measure::readVectors [file join $folder model_code$code model_code$code.txt] {real}] temperatures vout
        if {[llength $temperatures] != 166} { model::fail "code $code: [llength $temperatures] points, not 166" }
        lappend voutByCode $vout
    }
    set figures [measure::sweepFigures $temperatures $voutByCode]
    foreach code $codes slope [dict get $figures slopes] deviation [dict get $figures deviations] {
        measure::figure slope_code$code $slope
        measure::figure line_dev_code$code $deviation
    }
    foreach name {slope_err_mv_per_c line_dev_mv step_ratio_min step_ratio_max} {
        measure::figure $name [dict get $figures $name]
    }
    measure::figure line_dev_all_mv [tcl::mathfunc::max {*}[dict get $figures deviations]]

    # PLOT
    set data [file join $folder residuals.txt]
    set channel [open $data w]
    foreach vout $voutByCode {
        set fit [measure::lineFit $temperatures $vout]
        set slope [dict get $fit slope]
        set intercept [dict get $fit intercept]
        foreach tempC $temperatures value $vout {
            puts $channel [format "%g %.6f" $tempC [expr {1e3 * ($value - $intercept - $slope * $tempC)}]]
        }
        puts $channel "\n"
    }
    close $channel
    plotCodes $data $png "VOUT less its best-fit line (mV)" \
        "katslope model, codes 0 to 15 on a 1 C grid, $corner, parameters from block runs (make model-sweep)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {modelSweep::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
