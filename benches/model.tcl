# Usage: tclsh benches/model.tcl ?-codes {7 8}? ?-jobs N?
#
# Takes the parameters of model/kat_ref.va from block runs at the corner that signoff
# gives (kat_ladder alone, R2 of kat_core alone, the core loop without the buffer, then
# kat_buffer alone), runs the model over -40 to 125 C, and compares it with a sweep of
# the whole circuit on transistors at the same codes.

package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts netlist.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts model_fit.tcl]
source [file join $root benches twopass.tcl]

namespace eval model {
    variable root $::root
    variable tref 27.0
    # testbench nets of the core-loop decks that a device other than a resistor touches
    variable coreNets {vdda vg va vb vtap ibb}
    variable sweepTypes {real real real real real real}
}

proc model::fail {message} {
    return -code error "model: $message"
}

foreach name {environment readText writeText runSpices deckBody} {
    interp alias {} model::$name {} twopass::$name
}

# One source for each switch line, high for the selected code; ramped with VDDA for a power-up.
proc model::switchSources {code ramp} {
    set lines {}
    for {set line 15} {$line >= 0} {incr line -1} {
        set level [expr {$line == $code ? "{vdd}" : 0}]
        if {$ramp} {
            lappend lines "Vsw$line sw$line 0 pwl(0 0 10u $level)"
        } else {
            lappend lines "Vsw$line sw$line 0 $level"
        }
    }
    return "[join $lines \n]\n"
}

# Writes benches/NAME.sp into folder with the corner, cells, parameters and switch sources.
proc model::writeDeck {folder name header netlist parameters switches} {
    variable root
    file mkdir $folder
    set title [lindex [split [readText [file join $root benches $name.sp]] \n] 0]
    set deck "$title\n.include $header\n.include $netlist\n$parameters\n[deckBody $name]"
    writeText [file join $folder $name.sp] $deck
    if {$switches ne ""} { writeText [file join $folder model_switches.spice] $switches }
    return $name.sp
}

# wrnodev's .ic lines of the power-up as .nodeset lines, for the nets that may take one.
proc model::nodesets {folder nodes} {
    set lines [list "* settled power-up state"]
    set found [dict create]
    foreach line [split [readText [file join $folder powerup_state.txt]] \n] {
        if {![regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$} $line -> node value]} { continue }
        set node [string tolower $node]
        if {$node ni $nodes} { continue }
        measure::checkNumber $value "power-up v($node)"
        lappend lines ".nodeset v($node) = $value"
        dict set found $node 1
    }
    foreach node $nodes {
        if {![dict exists $found $node]} { fail "[file join $folder powerup_state.txt] holds no v($node)" }
    }
    writeText [file join $folder nodeset.spice] "[join $lines \n]\n"
}

# BLOCK RESULTS

proc model::ladderRatios {folder code r2} {
    lassign [measure::readVectors [file join $folder ladder_code$code ladder_code$code.txt] {real real real}] \
        temperatures r1a r1b r3
    if {$temperatures ne [lindex $r2 0]} { fail "the ladder and R2 runs differ in temperature" }
    set alpha {}
    set beta {}
    foreach r1 $r1b r3tap $r3 r2value [lindex $r2 1] {
        lappend alpha [expr {$r3tap / $r1}]
        lappend beta [expr {$r3tap / $r2value}]
    }
    return [list $temperatures $alpha $beta $r1a $r1b]
}

# The core loop's sweep as {temperatures vbe dvbe bias supply}. The model's VBE is VB, which the
# loop holds at Q1's VBE within the amplifier's offset, and its dVBE is VB - VE2 across R2:
# beta (about 11) would carry an offset of 85 uV taken from VA into VOUT as 1 mV.
proc model::coreSweep {folder code start} {
    variable sweepTypes
    lassign [measure::legSweep $folder core $code $start $sweepTypes] temperatures va dvbe loop vtap bias supply
    set vb {}
    set across {}
    foreach tempC $temperatures a $va d $dvbe error $loop {
        measure::coreRunning $d $tempC [measure::cardNf $tempC] $error
        lappend vb [expr {$a - $error}]
        lappend across [expr {$d - $error}]
    }
    return [list $temperatures $vb $across $bias $supply]
}

# MODEL CARD

proc model::card {parameters} {
    set lines [list ".model kat_ref_model kat_ref_va"]
    foreach {name value} $parameters {
        lappend lines "+ $name = [format %.10g $value]"
    }
    return "[join $lines \n]\n"
}

# STAGES
# The block runs and their fits, shared by this bench and the logic bench, each of
# which runs them in its own folder.

proc model::blockDecks {folder header netlist ladderCodes coreCodes} {
    set decks [list r2/[writeDeck [file join $folder r2] model_r2 $header $netlist "" ""]]
    foreach code $ladderCodes {
        lappend decks ladder_code$code/[writeDeck [file join $folder ladder_code$code] model_ladder $header $netlist \
            ".param code=$code" [switchSources $code 0]]
    }
    foreach code $coreCodes {
        lappend decks core_code$code/[writeDeck [file join $folder core_code$code] model_core_powerup $header $netlist \
            ".param code=$code" [switchSources $code 1]]
    }
    return $decks
}

proc model::coreDecks {folder header netlist coreCodes temperature} {
    variable root
    variable coreNets
    set circuit [netlist::read [list $netlist [file join $root spice kat_ref.spice]]]
    set nodes [concat $coreNets [netlist::nodesetNodes $circuit kat_ref xref]]
    set decks {}
    foreach code $coreCodes {
        set coreFolder [file join $folder core_code$code]
        nodesets $coreFolder $nodes
        lappend decks core_code$code/[writeDeck $coreFolder model_core $header $netlist \
            ".param code=$code corner_temperature=$temperature\n.include nodeset.spice" [switchSources $code 0]]
    }
    return $decks
}

# Fits of the core and the ladder, as a dict with the model parameters so far.
proc model::coreFits {folder ladderCodes coreCodes start} {
    variable tref
    lassign [measure::readVectors [file join $folder r2 r2.txt] {real}] r2Temperatures r2
    set alphas [dict create]
    set betas [dict create]
    foreach code $ladderCodes {
        lassign [ladderRatios $folder $code [list $r2Temperatures $r2]] temperatures alpha beta
        dict set alphas $code [modelfit::quadraticFit $temperatures $alpha $tref]
        dict set betas $code [modelfit::quadraticFit $temperatures $beta $tref]
    }
    set cores [dict create]
    foreach code $coreCodes {
        dict set cores $code [coreSweep [file join $folder core_code$code] $code $start]
    }

    # VBE(T) and dVBE(T) of one code stand for every code, since the bipolars carry
    # dVBE/R2 at every code; the spread between the codes run is printed.
    set middle [lindex $coreCodes [expr {[llength $coreCodes] / 2}]]
    set spread 0.0
    foreach code $coreCodes {
        foreach vbe [lindex [dict get $cores $code] 1] reference [lindex [dict get $cores $middle] 1] {
            set spread [expr {max($spread, abs($vbe - $reference))}]
        }
    }
    lassign [dict get $cores $middle] temperatures vbe dvbe bias supply
    set vbeFit [modelfit::vbeFit $temperatures $vbe $tref]
    set dvbeFit [modelfit::dvbeFit $temperatures $dvbe $tref]
    set parameters [list tref $tref vg0 [dict get $vbeFit vg0] vbe0 [dict get $vbeFit vbe0] eta [dict get $vbeFit eta] \
        dvbe0 [dict get $dvbeFit dvbe0] dvbe_tc1 [dict get $dvbeFit tc1] dvbe_tc2 [dict get $dvbeFit tc2]]

    # the ratios' small temperature coefficients, averaged over the codes run
    set tc [dict create alpha_tc1 0.0 alpha_tc2 0.0 beta_tc1 0.0 beta_tc2 0.0]
    foreach code $ladderCodes {
        lappend parameters alpha$code [dict get $alphas $code value] beta$code [dict get $betas $code value]
        foreach ratio {alpha beta} fits [list $alphas $betas] {
            foreach order {1 2} {
                set sum [expr {[dict get $tc ${ratio}_tc$order] + [dict get $fits $code tc$order] / [llength $ladderCodes]}]
                dict set tc ${ratio}_tc$order $sum
            }
        }
    }
    lappend parameters {*}$tc
    return [dict create parameters $parameters vbe $vbeFit dvbe $dvbeFit alphas $alphas betas $betas spread $spread \
        bias [modelfit::quadraticFit $temperatures $bias $tref] temperatures $temperatures supply $supply]
}

# kat_buffer alone, biased as the core biases it at the middle code.
proc model::bufferDeck {folder header netlist biasFit} {
    set parameters [format ".param bias_i0=%.10g bias_tc1=%.10g bias_tc2=%.10g" \
        [dict get $biasFit value] [dict get $biasFit tc1] [dict get $biasFit tc2]]
    return buffer/[writeDeck [file join $folder buffer] model_buffer $header $netlist $parameters ""]
}

proc model::bufferFits {folder} {
    variable tref
    set offsets [dict create]
    foreach input {0.9 1.0 1.1} {
        lassign [measure::readVectors [file join $folder buffer buffer_input$input.txt] {real real real}] \
            temperatures offset load supply
        dict set offsets $input $offset
        dict set loads $input $load
        dict set supplies $input $supply
    }
    lassign [measure::readVectors [file join $folder buffer buffer_loaded.txt] {real real}] loadedTemperatures loaded
    if {$loadedTemperatures ne $temperatures} { fail "the buffer's runs differ in temperature" }
    set gains {}
    set resistances {}
    set unloaded {}
    foreach low [dict get $offsets 0.9] high [dict get $offsets 1.1] base [dict get $offsets 1.0] more $loaded \
            current [dict get $loads 1.0] {
        lappend gains [expr {($high - $low) / 0.2}]
        set resistance [expr {($base - $more) / 20e-6}]
        lappend resistances $resistance
        # the offset without load, since the model's own load draws through rout
        lappend unloaded [expr {$base + $resistance * $current}]
    }
    set offsetFit [modelfit::polynomialFit $temperatures $unloaded $tref]
    set gainError [expr {[tcl::mathop::+ {*}$gains] / [llength $gains]}]
    set routFit [modelfit::quadraticFit $temperatures $resistances $tref]
    set parameters [list offset0 [dict get $offsetFit c0] offset_tc1 [dict get $offsetFit c1] \
        offset_tc2 [dict get $offsetFit c2] offset_at 1.0 gain_error $gainError \
        rout [dict get $routFit value] rout_tc1 [dict get $routFit tc1] rout_tc2 [dict get $routFit tc2]]
    return [dict create parameters $parameters offset $offsetFit gain $gainError rout $routFit \
        rout_max [tcl::mathfunc::max {*}$resistances] temperatures $temperatures supply [dict get $supplies 1.0]]
}

# Every block run and fit; writes model_card.spice and returns {core buffer} fits.
proc model::extract {folder header netlist ladderCodes coreCodes temperature jobs {extraDecks {}}} {
    set start [expr {5 * floor($temperature / 5.0 + 0.5)}]
    runSpices $folder [concat [blockDecks $folder $header $netlist $ladderCodes $coreCodes] $extraDecks] $jobs
    runSpices $folder [coreDecks $folder $header $netlist $coreCodes $temperature] $jobs
    set core [coreFits $folder $ladderCodes $coreCodes $start]
    runSpices $folder [list [bufferDeck $folder $header $netlist [dict get $core bias]]] 1
    set buffer [bufferFits $folder]
    writeText [file join $folder model_card.spice] [card [concat [dict get $core parameters] [dict get $buffer parameters]]]
    return [list $core $buffer]
}

proc model::main {arguments} {
    variable root
    lassign [twopass::options $arguments {7 8} 4] codes jobs
    lassign [twopass::context] folder header netlist temperature
    set start [expr {5 * floor($temperature / 5.0 + 0.5)}]
    set osdi [file join $root build model kat_ref.osdi]
    if {![file isfile $osdi]} { fail "no compiled model $osdi (make build/model/kat_ref.osdi)" }

    # The transistors' power-up runs beside the block runs.
    set transistors [file join $folder transistors]
    file mkdir $transistors
    twopass::writePowerUp $transistors $header $netlist $codes
    lassign [extract $folder $header $netlist $codes $codes $temperature $jobs [list transistors/powerup.sp]] core buffer

    # THE MODEL AND THE TRANSISTORS
    twopass::readPowerUp $transistors $codes [twopass::nodesetNets $header $netlist]
    set decks {}
    foreach deck [twopass::writeBench $transistors $header $netlist sweep $codes $temperature] {
        lappend decks transistors/$deck
    }
    foreach code $codes {
        lappend decks model_code$code/[writeDeck [file join $folder model_code$code] model_run $header $netlist \
            ".param code=$code sweep_step=5\n.include [file join $folder model_card.spice]" [switchSources $code 0]]
    }
    runSpices $folder $decks $jobs

    # AGREEMENT
    set worst 0.0
    foreach code $codes {
        lassign [measure::readVectors [file join $folder model_code$code model_code$code.txt] {real}] modelTemperatures modelVout
        lassign [measure::legSweep $transistors sweep $code $start {real real real real}] sweepTemperatures vout va sweepDvbe loop
        foreach tempC $sweepTemperatures d $sweepDvbe error $loop {
            measure::coreRunning $d $tempC [measure::cardNf $tempC] $error
        }
        if {$modelTemperatures ne $sweepTemperatures} { fail "code $code: the model and the transistors ran at other temperatures" }
        set error [expr {1e3 * [modelfit::largestError $sweepTemperatures $modelVout $vout]}]
        measure::figure err_code${code}_mv $error
        set worst [expr {max($worst, $error)}]
        measure::figure alpha$code [dict get $core alphas $code value]
        measure::figure beta$code [dict get $core betas $code value]
    }
    measure::figure err_mv $worst
    measure::figure vg0_v [dict get $core vbe vg0]
    measure::figure vbe0_v [dict get $core vbe vbe0]
    measure::figure eta [dict get $core vbe eta]
    measure::figure vbe_code_spread_uv [expr {1e6 * [dict get $core spread]}]
    measure::figure vbe_fit_uv [expr {1e6 * [dict get $core vbe residual]}]
    measure::figure dvbe0_mv [expr {1e3 * [dict get $core dvbe dvbe0]}]
    measure::figure dvbe_tc1_ppm [expr {1e6 * [dict get $core dvbe tc1]}]
    measure::figure dvbe_fit_uv [expr {1e6 * [dict get $core dvbe residual]}]
    measure::figure offset_mv [expr {1e3 * [dict get $buffer offset c0]}]
    measure::figure gain_error_ppm [expr {1e6 * [dict get $buffer gain]}]
    measure::figure rout_ohm [dict get $buffer rout_max]
    measure::figure rout_fit_ohm [dict get $buffer rout residual]

    # SUPPLY CURRENT BY BLOCK at the corner's temperature, the core at the middle code with IBB
    measure::figure core_idd_ua [expr {1e6 * [measure::valueAt [dict get $core temperatures] [dict get $core supply] $temperature]}]
    measure::figure buffer_idd_ua [expr {1e6 * [measure::valueAt [dict get $buffer temperatures] [dict get $buffer supply] $temperature]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
