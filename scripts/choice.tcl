#!/usr/bin/env tclsh
# Usage: tclsh scripts/choice.tcl ?-build BUILD_DIR? ?RUN_DIR?

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval choice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable types {rsil rppd rhigh}
    # Widths of a type other than the committed one. rhigh is 3 um wide so
    # that a unit down to 0.5 kOhm keeps the kit's minimum length.
    variable widths {rsil 0.5e-6 rppd 1e-6 rhigh 3e-6}  ;# m
    variable minimumLengths {rsil 0.5e-6 rppd 0.5e-6 rhigh 0.96e-6}  ;# m, the kit's
    variable grid 5e-9                 ;# m, drawing grid of a solved length
    variable trialLengths {1e-6 100e-6}
    variable resistanceTolerance 0.005 ;# largest relative distance from the committed unit at 27 C
    variable unitCurrent 5e-6          ;# A, sizing runs, about the core branch current
    variable lowTemperature -40
    variable highTemperature 125
    variable temperatureStep 5         ;# C, swept from the hot end down
    variable lineCodes {7 8}
    variable coreCode 7                ;# its sweep gives VBE and dVBE to the tap fit
    variable noiseCode 15
    variable parallel 2
    # Solver options of the first and the second attempt of a sweep. The
    # first is the locked sweep testbench's own.
    variable sweepOptions {klu {klu itl2=500}}
    # At the default reltol the solver leaves up to 0.4 mV of second difference
    # in a good sweep, and the false solutions seen jumped by 8 mV or more.
    variable kinkLimit 1e-3            ;# V, largest second difference of VOUT between 5 C steps
    variable cells {kat_core kat_ladder kat_amp kat_buffer kat_startup kat_lvlshift kat_lvlshift_on}
    variable unitPattern {^(XR(?:2|1A|1B|3)\[[0-9]+\](?:\s+\S+){3}\s+)(rsil|rppd|rhigh)\s+w=(\S+)\s+l=(\S+)(.*)$}
    variable errorPattern {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)|^\s*error:|simulation\(s\) aborted|Timestep too small|no such command|Unable to open|[Uu]nknown subckt}
}

# FILES

proc choice::readFile {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc choice::writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# xschem writes its subcircuit lines as comments, for signoff to restore, a
# long port list with commented continuation lines too, and closes every
# netlist with .end, which would stop ngspice at the first cell.
proc choice::cellText {path} {
    set lines {}
    set continued 0
    foreach line [split [readFile $path] \n] {
        if {[regexp {^\*\*(\.subckt|\.ends)(.*)$} $line -> keyword rest]} {
            set line $keyword$rest
            set continued [expr {$keyword eq ".subckt"}]
        } elseif {$continued && [regexp {^\*(\+.*)$} $line -> rest]} {
            set line $rest
        } elseif {[string tolower [string trim $line]] eq ".end"} {
            continue
        } else {
            set continued 0
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc choice::standardCells {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    return $path
}

# INPUTS

# Every input is checked before anything runs, so that one message lists all
# that make has not built yet.
proc choice::inputs {build} {
    variable root
    variable cells
    set missing {}
    set paths [dict create]
    foreach cell $cells {
        dict set paths $cell [file join $build xschem $cell.spice]
    }
    dict set paths kat_decode [file join $build kat_decode.spice]
    dict set paths kat_ref [file join $root spice kat_ref.spice]
    dict set paths katslope [file join $root spice katslope.spice]
    foreach script {taps.tcl ladder.tcl} {
        dict set paths $script [file join $root scripts $script]
    }
    dict for {name path} $paths {
        if {![file isfile $path]} {
            lappend missing $path
        }
    }
    foreach tool {ngspice xschem} {
        if {[auto_execok $tool] eq {}} {
            lappend missing "$tool (not on PATH)"
        }
    }
    if {[catch {standardCells} message]} {
        lappend missing $message
    }
    if {[llength $missing] > 0} {
        error "missing inputs:\n  [join $missing "\n  "]"
    }

    # other cells of the build, such as children of the amplifier
    foreach path [lsort [glob -nocomplain -directory [file join $build xschem] *.spice]] {
        set cell [file rootname [file tail $path]]
        if {![dict exists $paths $cell]} {
            dict set paths $cell $path
        }
    }
    return $paths
}

# UNIT RESISTORS

proc choice::unitsOf {text where} {
    variable unitPattern
    set units {}
    foreach line [split $text \n] {
        if {[regexp $unitPattern $line -> head model w l tail]} {
            lappend units [list $model $w $l]
        }
    }
    if {[llength $units] == 0} {
        error "$where: no unit resistors (XR2, XR1A, XR1B, XR3)"
    }
    return $units
}

proc choice::committedUnit {coreText ladderText} {
    set unit {}
    foreach {text where} [list $coreText kat_core $ladderText kat_ladder] {
        foreach found [lsort -unique [unitsOf $text $where]] {
            if {$unit eq {}} {
                set unit $found
            } elseif {$found ne $unit} {
                error "$where holds unit '$found' beside '$unit', so the ladder is not one unit throughout"
            }
        }
    }
    return $unit
}

proc choice::retype {text unit} {
    variable unitPattern
    lassign $unit model w l
    set lines {}
    foreach line [split $text \n] {
        if {[regexp $unitPattern $line -> head oldModel oldW oldL tail]} {
            set line "$head$model w=$w l=$l$tail"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc choice::countUnits {text} {
    llength [unitsOf $text netlist]
}

# SIZING

# The kit's start-up file names the kit through $PDK, which may name another
# kit in this shell, so the paths are written out.
proc choice::spiceInit {folder} {
    set source [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set text [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK/} ihp-sg13g2/] [readFile $source]]
    writeFile [file join $folder .spiceinit] "$text\nset num_threads=1\n"
}

proc choice::header {} {
    return [join {
        ".lib cornerMOShv.lib mos_tt"
        ".lib cornerMOSlv.lib mos_tt"
        ".lib cornerRES.lib res_typ"
        ".lib cornerCAP.lib cap_typ"
        ".lib cornerHBT.lib hbt_typ"
        ".lib cornerDIO.lib dio_tt"
        ".temp 27"
        ".param vdd=3.3"
        ".param vddd=1.2"
    } \n]
}

proc choice::lengthText {length} {
    variable grid
    set steps [expr {round($length / $grid)}]
    if {$steps < 1} {
        error "length $length m rounds to nothing on the $grid m grid"
    }
    return "[format %g [expr {$steps * $grid * 1e6}]]e-6"
}

# Runs one deck of 27 C operating points in the folder and returns the figures
# that it echoes as name = value.
proc choice::resistances {folder name units} {
    variable unitCurrent
    set lines [list "katslope resistor choice: $name" [header]]
    set index 0
    foreach unit $units {
        lassign $unit model w l
        lappend lines "I$index 0 top$index dc $unitCurrent" \
            "X$index top$index 0 0 $model w=$w l=$l m=1 b=0"
        incr index
    }
    lappend lines .control op
    for {set i 0} {$i < $index} {incr i} {
        lappend lines "let resistance = v(top$i)/$unitCurrent" "echo \"r$i = \$&resistance\""
    }
    lappend lines .endc .end
    set deck [file join $folder $name.sp]
    writeFile $deck [join $lines \n]\n
    set output [runNow $folder $name.sp $name.log]

    set result {}
    for {set i 0} {$i < $index} {incr i} {
        if {![regexp -line "^r$i = (\\S+)\\s*\$" $output -> value]} {
            error "[file join $folder $name.log]: no resistance of unit $i"
        }
        lappend result [::measure::parseNumber $value "$name unit $i"]
    }
    return $result
}

# R is linear in l for b = 0, so two trial lengths give the length that
# meets the committed unit, which is then rounded to the grid and measured.
proc choice::sizeUnits {folder committed} {
    variable types
    variable widths
    variable minimumLengths
    variable trialLengths
    variable resistanceTolerance
    lassign $committed committedModel
    lassign $trialLengths short long

    set trials [list $committed]
    foreach type $types {
        if {$type ne $committedModel} {
            set w [dict get $widths $type]
            lappend trials [list $type $w $short] [list $type $w $long]
        }
    }
    set measured [resistances $folder trial $trials]
    set target [lindex $measured 0]

    set units [dict create $committedModel $committed]
    set index 1
    foreach type $types {
        if {$type eq $committedModel} {
            continue
        }
        set shortOhms [lindex $measured $index]
        set longOhms [lindex $measured $index+1]
        incr index 2
        if {$longOhms <= $shortOhms} {
            error "$type: R does not rise with length ($shortOhms ohm, then $longOhms ohm)"
        }
        set length [expr {$short + ($target - $shortOhms) * ($long - $short) / ($longOhms - $shortOhms)}]
        if {$length < [dict get $minimumLengths $type]} {
            error "$type: [format %.3g [expr {$length * 1e6}]] um at [dict get $widths $type] m wide is under the kit's minimum length"
        }
        dict set units $type [list $type [dict get $widths $type] [lengthText $length]]
    }

    set chosen [lmap type $types {dict get $units $type}]
    set ohms [resistances $folder sized $chosen]
    set result [dict create]
    foreach type $types unit $chosen value $ohms {
        if {abs($value / $target - 1.0) > $resistanceTolerance} {
            error "$type unit $unit measures $value ohm against the committed $target ohm"
        }
        dict set result $type [dict create unit $unit ohms $value]
    }
    return $result
}

# EXTERNAL RUNS

proc choice::logErrors {text} {
    variable errorPattern
    set found {}
    foreach line [split $text \n] {
        if {[regexp $errorPattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc choice::runNow {folder deck log} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    writeFile [file join $folder $log] $output
    set errors [logErrors $output]
    if {$status != 0 || [llength $errors] > 0} {
        error "[file join $folder $log]: ngspice failed: [lindex [concat $errors [list $output]] 0]"
    }
    return $output
}

proc choice::tool {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        error "[file tail [lindex $args 0]] [lrange $args 1 end] failed: $output"
    }
    return $output
}

# TESTBENCH

# Supplies through 2 Ohm and 1 Ohm, code pins through 1 kOhm, and the 10 pF
# and 50 kOhm load, as in the project's sweep testbench.
proc choice::testbench {code {supplyAc {}}} {
    return [join [list \
        "Vvdda vdda_source 0 {vdd}[expr {$supplyAc eq {} ? {} : " ac $supplyAc"}]" \
        "Rvdda vdda_source vdda 2" \
        "Vvddd vddd_source 0 {vddd}" \
        "Rvddd vddd_source vddd 1" \
        ".param code=$code" \
        "Vcode3 code3_source 0 {vddd*floor(code/8)}" \
        "Vcode2 code2_source 0 {vddd*(floor(code/4)-2*floor(code/8))}" \
        "Vcode1 code1_source 0 {vddd*(floor(code/2)-2*floor(code/4))}" \
        "Vcode0 code0_source 0 {vddd*(code-2*floor(code/2))}" \
        "Vrstn rstn_source 0 {vddd}" \
        "Rcode3 code3_source code3 1k" \
        "Rcode2 code2_source code2 1k" \
        "Rcode1 code1_source code1 1k" \
        "Rcode0 code0_source code0 1k" \
        "Rrstn rstn_source rstn 1k" \
        "Xdut vdda vddd 0 code3 code2 code1 code0 rstn vout katslope" \
        "Cload vout 0 10p" \
        "Rload vout 0 50k"] \n]
}

proc choice::coreVectors {} {
    return {
        let q1_branch = @n.xdut.xloops.xref.xcore.xmc1.nsg13_hv_pmos[ids]
        let q2_branch = @n.xdut.xloops.xref.xcore.xmc3.nsg13_hv_pmos[ids]
    }
}

proc choice::saveLine {} {
    return "save v(vout) v(xdut.xloops.va) v(xdut.xloops.xref.xcore.e2) @n.xdut.xloops.xref.xcore.xmc1.nsg13_hv_pmos\[ids\] @n.xdut.xloops.xref.xcore.xmc3.nsg13_hv_pmos\[ids\]"
}

# The operating point is found from scratch at 125 C and the sweep follows
# the running core down to -40 C. KLU halves the time of the 12,000-node
# circuit. Each code runs in its own process, so that a log tells which code
# fell back to a transient operating point.
proc choice::sweepDeck {title netlist code options} {
    variable lowTemperature
    variable highTemperature
    variable temperatureStep
    set lines [list $title [header] ".include \"[standardCells]\"" ".include \"$netlist\"" \
        [testbench $code] ".option $options" .control [saveLine] \
        "dc temp $highTemperature $lowTemperature -$temperatureStep" \
        [coreVectors] \
        "wrdata sweep_code$code.txt v(vout) v(xdut.xloops.va) v(xdut.xloops.xref.xcore.e2) q1_branch q2_branch" \
        .endc .end]
    join $lines \n
}

# Newton, gmin and source stepping miss the noise operating point of some
# types, and ngspice's transient fallback leaves each bipolar's capacitor
# companion conductance in the small-signal model (about 23 % more noise with
# rsil units). So a power-up transient with the supplies and code pins ramped
# over 10 us runs first, and its final node voltages become nodesets of the
# noise deck, which switches the fallback off.
proc choice::rampDeck {title netlist} {
    variable noiseCode
    set supplies [string map [list \
        "Vvdda vdda_source 0 {vdd}" "Vvdda vdda_source 0 pwl(0 0 10u {vdd})" \
        "Vvddd vddd_source 0 {vddd}" "Vvddd vddd_source 0 pwl(0 0 10u {vddd})"] [testbench $noiseCode]]
    set lines {}
    foreach line [split $supplies \n] {
        if {[regexp {^(V(?:code\d|rstn) \S+ 0) \{(.*)\}$} $line -> head level]} {
            set line "$head pwl(0 0 10u {$level})"
        }
        lappend lines $line
    }
    set lines [list $title [header] ".include \"[standardCells]\"" ".include \"$netlist\"" \
        [join $lines \n] ".options method=gear reltol=1e-4 trtol=1" \
        .control "save v(vout)" "tran 100n 60u uic" "wrnodev noise_ramp.ic" .endc .end]
    join $lines \n
}

proc choice::writeNodesets {folder} {
    set lines {}
    foreach line [split [readFile [file join $folder noise_ramp.ic]] \n] {
        if {[regexp {^\.ic\s+(v\(\S+\))\s*=\s*(\S+)\s*$} $line -> node value]} {
            lappend lines ".nodeset $node=$value"
        }
    }
    if {[llength $lines] == 0} {
        error "[file join $folder noise_ramp.ic]: no node voltages"
    }
    writeFile [file join $folder noise_nodesets.sp] [join $lines \n]\n
}

# KLU breaks .noise and nodesets, so this deck keeps the default solver. The
# noise plots hold only what the save list names, so it saves all.
proc choice::noiseDeck {title netlist} {
    variable noiseCode
    set lines [list $title [header] ".include \"[standardCells]\"" ".include \"$netlist\"" \
        [testbench $noiseCode 1] ".include noise_nodesets.sp" .control \
        "set strict_errorhandling" "optran 1 1 1 0 1u 0" \
        [string map {{save } {save all }} [saveLine]] op [coreVectors] \
        "let dvbe = v(xdut.xloops.va) - v(xdut.xloops.xref.xcore.e2)" \
        "echo \"\$&dvbe \$&q1_branch \$&q2_branch\" > noise_core.txt" \
        "noise v(vout) vvdda dec 20 1 1meg 1" \
        "print all > noise_sources.txt" \
        "let vn_uvrms = onoise_total*1e6" \
        "echo \"vn_uvrms = \$&vn_uvrms\"" \
        .endc .end]
    join $lines \n
}

# Leaf cells first, then the levels above with their own include dropped,
# because kat_ref is written out here.
proc choice::netlistText {paths coreText ladderText title} {
    set parts [list "* $title" "* generated by scripts/choice.tcl"]
    dict for {name path} $paths {
        if {$name in {kat_core kat_ladder kat_ref katslope taps.tcl ladder.tcl}} {
            continue
        }
        lappend parts [cellText $path]
    }
    lappend parts $coreText $ladderText
    foreach name {kat_ref katslope} {
        set kept {}
        foreach line [split [readFile [dict get $paths $name]] \n] {
            if {![regexp -nocase {^\s*\.include\s+\S*kat_ref\.spice} $line]} {
                lappend kept $line
            }
        }
        lappend parts [join $kept \n]
    }
    join $parts \n
}

# RESULTS

proc choice::temperatures {} {
    variable lowTemperature
    variable highTemperature
    variable temperatureStep
    set result {}
    set count [expr {($highTemperature - $lowTemperature) / $temperatureStep + 1}]
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {double($lowTemperature + $i * $temperatureStep)}]
    }
    return $result
}

proc choice::checkCore {dvbe temperature q1 q2 where} {
    if {$q1 == 0.0} {
        error "$where: no current in the Q1 branch at $temperature C"
    }
    if {[catch {::measure::coreRunning $dvbe $temperature [::measure::cardNf $temperature] [expr {$q2 / $q1}]} message]} {
        error "$where: $message"
    }
}

# Returns the fit of VOUT and the core's VBE and dVBE against temperature.
# A sweep whose first point came from the transient fallback is refused, and
# so is one with a kink in VOUT. Both were seen with rhigh units, where the
# continuation jumped between false solutions from point to point (dVBE
# 57 and 81 mV against 72 mV at 115 and 120 C).
proc choice::readSweep {folder code output} {
    variable kinkLimit
    set expected [temperatures]
    set file [file join $folder sweep_code$code.txt]
    if {[string match "*Transient op started*" $output]} {
        error "code $code: no DC operating point at the first temperature, only the transient fallback"
    }
    set vectors [::measure::readVectors $file {real real real real real}]
    if {[lindex $vectors 0 0] > [lindex $vectors 0 end]} {
        set vectors [lmap vector $vectors {lreverse $vector}]
    }
    lassign $vectors scale vout va e2 q1 q2
    if {[llength $scale] != [llength $expected]} {
        error "$file: [llength $scale] temperatures, expected [llength $expected]"
    }
    foreach t $scale e $expected {
        if {abs($t - $e) > 1e-6} {
            error "$file: temperature $t where $e was expected"
        }
    }
    if {[llength [lsort -unique -real $q1]] == 1} {
        error "$file: the Q1 branch current does not move with temperature, so it was not saved point by point"
    }
    set dvbe {}
    foreach t $scale a $va b $e2 i1 $q1 i2 $q2 {
        set difference [expr {$a - $b}]
        checkCore $difference $t $i1 $i2 "$file code $code"
        lappend dvbe $difference
    }
    set kink [::measure::largestKink $scale $vout]
    if {$kink > $kinkLimit} {
        error [format "code %d: VOUT jumps by %.2f mV between neighbouring steps, more than %.2f mV" \
            $code [expr {1000.0 * $kink}] [expr {1000.0 * $kinkLimit}]]
    }
    set fit [::measure::lineFit $scale $vout]
    dict create \
        slope [expr {1000.0 * [dict get $fit slope]}] \
        deviation [expr {1000.0 * [dict get $fit deviation]}] \
        core [list $scale $va $dvbe]
}

proc choice::readNoise {folder output} {
    set fields [regexp -all -inline {\S+} [readFile [file join $folder noise_core.txt]]]
    if {[llength $fields] != 3} {
        error "[file join $folder noise_core.txt]: [llength $fields] fields, expected dvbe, Q1 and Q2 branch currents"
    }
    lassign [lmap field $fields {::measure::parseNumber $field noise_core.txt}] dvbe q1 q2
    checkCore $dvbe 27.0 $q1 $q2 "[file join $folder noise.log] at code 15"
    set lines [regexp -all -line -inline {^vn_uvrms = (\S+)\s*$} $output]
    if {[llength $lines] != 2} {
        error "[file join $folder noise.log]: no single vn_uvrms line"
    }
    set noise [::measure::noiseShares [file join $folder noise_sources.txt] [noiseGroups]]
    list [::measure::parseNumber [lindex $lines 1] vn_uvrms] [dict get $noise shares]
}

# the first group that matches a source takes it
proc choice::noiseGroups {} {
    return {
        pair      {*.xref.xamp.xm1?.* *.xref.xamp.xm2?.*}
        load      {*.xref.xamp.xm3.* *.xref.xamp.xm4.*}
        amp       {*.xref.xamp.*}
        bipolars  {*.xref.xcore.xq*}
        resistors {*.xref.xcore.xr2* *.xref.xladder.xr*}
        mirror    {*.xref.xcore.*}
        buffer    {*.xbuffer.*}
        other     {*}
    }
}

proc choice::writeCore {path core} {
    lassign $core scale vbe dvbe
    set lines {}
    foreach t $scale a $vbe b $dvbe {
        lappend lines [format "%.6e %.9e %.6e %.9e" $t $a $t $b]
    }
    writeFile $path [join $lines \n]\n
}

# STEPS OF ONE TYPE

# A type runs its committed-tap sweeps, then its own-tap sweeps and noise, one
# ngspice process at a time. A failed code is kept as a failure of that step
# and the type goes on, so that one run reports all it can.
proc choice::prepare {type} {
    variable state
    variable paths
    variable run
    variable sizes
    variable lineCodes
    set unit [dict get $sizes $type unit]
    set folder [file join $run $type committed]
    file mkdir $folder
    spiceInit $folder

    set core [retype [cellText [dict get $paths kat_core]] $unit]
    set ladder [retype [cellText [dict get $paths kat_ladder]] $unit]
    set netlist [file join $folder netlist.spice]
    writeFile $netlist [netlistText $paths $core $ladder "katslope, $type units, committed taps"]
    set queue {}
    foreach code $lineCodes {
        lappend queue [sweepAttempt $folder committed $code 1]
    }
    dict set state $type core $core
    dict set state $type committedUnits [expr {[countUnits $core] + [countUnits $ladder]}]
    dict set state $type queue $queue
}

# The taps are fitted to VBE and dVBE of the core code, or of the other line
# code where that one failed. Either serves, because the bipolar current is
# dVBE/R2 whatever R1 is.
proc choice::prepareOwn {type} {
    variable state
    variable paths
    variable run
    variable root
    variable sizes
    variable lineCodes
    variable coreCode
    set unit [dict get $sizes $type unit]
    set ohms [dict get $sizes $type ohms]
    set folder [file join $run $type own]
    file mkdir [file join $folder xschem]
    spiceInit $folder

    set fitCode {}
    foreach code [concat $coreCode [lsearch -all -inline -not $lineCodes $coreCode]] {
        if {[dict exists $state $type committed $code]} {
            set fitCode $code
            break
        }
    }
    if {$fitCode eq {}} {
        error "no committed-tap sweep ran, so no taps can be fitted"
    }
    dict set state $type fitCode $fitCode

    set core [dict get $state $type core]
    set coreFile [file join $folder core.txt]
    writeCore $coreFile [dict get $state $type committed $fitCode core]
    set n2 [llength [regexp -all -line -inline {^XR2\[} $core]]
    set taps [tool [info nameofexecutable] [file join $root scripts taps.tcl] -ladder $coreFile $n2 $ohms]
    set tapsFile [file join $folder taps.txt]
    writeFile $tapsFile $taps\n
    set unitFile [file join $folder unit.txt]
    writeFile $unitFile "$unit\n"

    set schematic [file join $folder xschem kat_ladder.sch]
    tool [info nameofexecutable] [file join $root scripts ladder.tcl] $tapsFile $unitFile $schematic
    file delete [file join $folder xschem kat_ladder.spice]
    file mkdir [file join $::env(HOME) .xschem]
    tool xschem -n -s -q -x --rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc] \
        --tcl {set undo_type memory} -o [file join $folder xschem] $schematic
    set ladder [cellText [file join $folder xschem kat_ladder.spice]]

    set netlist [file join $folder netlist.spice]
    writeFile $netlist [netlistText $paths $core $ladder "katslope, $type units, own taps"]
    set queue {}
    foreach code $lineCodes {
        lappend queue [sweepAttempt $folder own $code 1]
    }
    writeFile [file join $folder noise_ramp.sp] [rampDeck "katslope resistor choice: $type, own taps, power-up ramp for the noise operating point" $netlist]
    writeFile [file join $folder noise.sp] [noiseDeck "katslope resistor choice: $type, own taps, noise" $netlist]
    lappend queue [list $folder noise_ramp.sp ramp {} 1] [list $folder noise.sp noise {} 1]
    dict set state $type ownUnits [expr {[countUnits $core] + [countUnits $ladder]}]
    dict set state $type queue $queue
}

# Writes the deck of one attempt in the folder of a type and its taps, beside
# its netlist, and returns its queue entry.
proc choice::sweepAttempt {folder step code attempt} {
    variable sweepOptions
    set options [lindex $sweepOptions $attempt-1]
    set deck sweep${code}_$attempt.sp
    set title "katslope resistor choice: [file tail [file dirname $folder]], $step taps, code $code, .option $options"
    writeFile [file join $folder $deck] [sweepDeck $title [file join $folder netlist.spice] $code $options]
    list $folder $deck $step $code $attempt
}

proc choice::finish {type step code folder output} {
    variable state
    switch -- $step {
        committed - own {
            dict set state $type $step $code [readSweep $folder $code $output]
        }
        ramp {
            writeNodesets $folder
        }
        noise {
            lassign [readNoise $folder $output] vn shares
            dict set state $type noise $vn
            dict set state $type noiseShares $shares
        }
    }
}

# Once every committed-tap code has an outcome, the own taps are fitted.
proc choice::advance {type step} {
    variable state
    variable lineCodes
    if {$step ne "committed"} {
        return
    }
    foreach code $lineCodes {
        if {![dict exists $state $type committed $code] && ![dict exists $state $type failures committed$code]} {
            return
        }
    }
    if {[catch {prepareOwn $type} message]} {
        dict set state $type failure $message
    }
}

# SCHEDULING

proc choice::launch {type} {
    variable state
    variable running
    variable outputs
    set queue [dict get $state $type queue]
    lassign [lindex $queue 0] folder deck step code attempt
    dict set state $type queue [lrange $queue 1 end]
    file delete {*}[glob -nocomplain -directory $folder sweep_code$code.txt noise_core.txt noise_sources.txt]
    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -b $deck 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    set outputs($type) {}
    dict set state $type step [list $folder $deck $step $code $attempt]
    fileevent $channel readable [list ::choice::collect $type $channel]
    incr running
    puts "started $type: [file join $folder $deck]"
}

# A sweep that falls back to a transient operating point will be refused, and
# its continuation can spend many minutes in gmin stepping, so it is stopped there.
proc choice::collect {type channel} {
    variable state
    variable outputs
    set chunk [read $channel]
    set from [expr {max(0, [string length $outputs($type)] - 32)}]
    append outputs($type) $chunk
    if {![eof $channel]} {
        set step [lindex [dict get $state $type step] 2]
        if {$step in {committed own} && ![dict exists $state $type stopped]
                && [string first "Transient op started" $outputs($type) $from] >= 0} {
            dict set state $type stopped 1
            catch {exec kill {*}[pid $channel]}
        }
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict set state $type status $status
    lappend ::choice::finished $type
}

proc choice::settle {type} {
    variable state
    variable running
    variable outputs
    incr running -1
    variable sweepOptions
    lassign [dict get $state $type step] folder deck step code attempt
    set output $outputs($type)
    set log [file join $folder [file rootname $deck].log]
    writeFile $log $output
    set errors [logErrors $output]
    if {[dict exists $state $type stopped]} {
        dict unset state $type stopped
        set message "code $code: no DC operating point at the first temperature, only the transient fallback, so the run was stopped"
    } elseif {[dict get $state $type status] != 0 || [llength $errors] > 0} {
        set message "$log: ngspice failed: [lindex [concat $errors {{exit status not 0}}] 0]"
    } elseif {[catch {finish $type $step $code $folder $output} message] == 0} {
        set message {}
    }
    puts "finished $type: [file join $folder $deck][expr {$message eq {} ? {} : ", refused: $message"}]"
    if {$message ne {} && $step in {committed own} && $attempt < [llength $sweepOptions]} {
        set refused [expr {[dict exists $state $type refused] ? [dict get $state $type refused] : {}}]
        lappend refused "$step-tap sweep at code $code with .option [lindex $sweepOptions $attempt-1] was refused ($message)"
        dict set state $type refused $refused
        set retry [sweepAttempt $folder $step $code [expr {$attempt + 1}]]
        dict set state $type queue [linsert [dict get $state $type queue] 0 $retry]
        return
    }
    if {$message ne {}} {
        dict set state $type failures $step$code $message
    } elseif {$step in {committed own}} {
        dict set state $type $step $code attempt $attempt
    }
    advance $type $step
}

proc choice::runAll {} {
    variable types
    variable state
    variable running 0
    variable finished {}
    variable parallel

    # up to ten ngspice runs a type, and one wait for each
    set limit [expr {10 * [llength $types] + 1}]
    for {set round 0} {$round < $limit} {incr round} {
        foreach type $types {
            if {$running >= $parallel} {
                break
            }
            if {[dict exists $state $type failure] || [dict get $state $type busy]} {
                continue
            }
            if {[llength [dict get $state $type queue]] > 0} {
                dict set state $type busy 1
                launch $type
            }
        }
        if {$running == 0} {
            return
        }
        vwait ::choice::finished
        foreach type $finished {
            dict set state $type busy 0
            settle $type
        }
        set finished {}
    }
    error "the runs did not finish within $limit waits"
}

# TABLE

proc choice::cell {type step code key format} {
    variable state
    if {[dict exists $state $type $step $code $key]} {
        return [format $format [dict get $state $type $step $code $key]]
    }
    return [format [regsub {\.\d+f$} $format s] failed]
}

proc choice::table {} {
    variable types
    variable state
    variable sizes
    variable lineCodes
    lassign $lineCodes first second
    set lines {}
    lappend lines [format "%-6s %6s %8s %9s %8s %8s %12s %12s %9s %6s %10s" \
        type w_um l_um unit_ohm dev${first}_mv dev${second}_mv slope${first}_mv/C slope${second}_mv/C vn_uvrms units area_um2]
    foreach type $types {
        lassign [dict get $sizes $type unit] model w l
        set row [format "%-6s %6g %8g %9.1f" $type [expr {$w * 1e6}] [expr {$l * 1e6}] [dict get $sizes $type ohms]]
        if {![dict exists $state $type ownUnits]} {
            lappend lines "$row  no own taps, see below"
            continue
        }
        set units [dict get $state $type ownUnits]
        set noise [format %9s failed]
        if {[dict exists $state $type noise]} {
            set noise [format %9.1f [dict get $state $type noise]]
        }
        lappend lines [format "%s %8s %8s %12s %12s %s %6d %10.1f" $row \
            [cell $type own $first deviation %8.3f] [cell $type own $second deviation %8.3f] \
            [cell $type own $first slope %12.4f] [cell $type own $second slope %12.4f] \
            $noise $units [expr {$units * $w * $l * 1e12}]]
    }

    lappend lines {} "Noise at code 15 by source, percent of the noise power:"
    set groups [dict keys [noiseGroups]]
    lappend lines [format "%-6s %9s%s" type vn_uvrms [join [lmap group $groups {format " %9s" $group}] {}]]
    foreach type $types {
        if {[dict exists $state $type noiseShares]} {
            set shares [dict get $state $type noiseShares]
            lappend lines [format "%-6s %9.1f%s" $type [dict get $state $type noise] \
                [join [lmap group $groups {format " %9.1f" [dict get $shares $group]}] {}]]
        }
    }

    lappend lines {} "Committed taps, before each type's own fit:"
    lappend lines [format "%-6s %8s %8s %12s %12s %6s %8s" type dev${first}_mv dev${second}_mv slope${first}_mv/C slope${second}_mv/C units fit_code]
    foreach type $types {
        if {![dict exists $state $type committedUnits]} {
            lappend lines [format "%-6s  not prepared" $type]
            continue
        }
        set fitCode [expr {[dict exists $state $type fitCode] ? [dict get $state $type fitCode] : "-"}]
        lappend lines [format "%-6s %8s %8s %12s %12s %6d %8s" $type \
            [cell $type committed $first deviation %8.3f] [cell $type committed $second deviation %8.3f] \
            [cell $type committed $first slope %12.4f] [cell $type committed $second slope %12.4f] \
            [dict get $state $type committedUnits] $fitCode]
    }

    lappend lines {} "Schematic, typical (tt, 3.3 V), DC sweep 125 to -40 C in 5 C steps, noise at code 15 and 27 C from 1 Hz to 1 MHz on the operating point of a power-up transient."
    lappend lines "Area is the unit's drawn body (w x l) times the unit count of R2 and the ladder, without heads or spacing."
    foreach type $types {
        if {[dict exists $state $type failure]} {
            lappend lines "$type failed: [dict get $state $type failure]"
        }
        if {[dict exists $state $type refused]} {
            foreach message [dict get $state $type refused] {
                lappend lines "$type: $message, so it was run with the next options."
            }
        }
        if {[dict exists $state $type failures]} {
            dict for {step message} [dict get $state $type failures] {
                lappend lines "$type $step failed: $message"
            }
        }
    }
    join $lines \n
}

# COMMAND LINE

proc choice::main {arguments} {
    variable root
    variable types
    variable state
    variable paths
    variable run
    variable sizes
    set usage "usage: tclsh scripts/choice.tcl ?-build BUILD_DIR? ?RUN_DIR?"
    set build [file join $root build]
    if {[lindex $arguments 0] eq "-build"} {
        if {[llength $arguments] < 2} {
            error $usage
        }
        set build [file normalize [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] > 1} {
        error $usage
    }
    set run [file normalize [expr {[llength $arguments] == 1 ? [lindex $arguments 0] : [file join $root build choice]}]]

    set paths [inputs $build]
    set committed [committedUnit [cellText [dict get $paths kat_core]] [cellText [dict get $paths kat_ladder]]]

    # SIZES
    set sizing [file join $run sizing]
    file delete -force $sizing
    file mkdir $sizing
    spiceInit $sizing
    set sizes [sizeUnits $sizing $committed]

    # RUNS
    set state [dict create]
    foreach type $types {
        file delete -force [file join $run $type]
        dict set state $type [dict create queue {} busy 0]
        if {[catch {prepare $type} message]} {
            dict set state $type failure $message
        }
    }
    runAll

    set text [table]
    writeFile [file join $run choice.txt] "$text\n"
    puts $text
    foreach type $types {
        if {[dict exists $state $type failure] || [dict exists $state $type failures]} {
            return 1
        }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {choice::main $argv} status]} {
        puts stderr "choice.tcl: $status"
        exit 1
    }
    exit $status
}
