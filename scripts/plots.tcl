# Usage: tclsh scripts/plots.tcl PLOT RUN_FOLDER RUN_NAME PNG
# PLOT is slope, deviation, margin, noise, psrr or startup, and RUN_FOLDER is the
# spec folder of a katslope sign-off run.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt slow fast}
    variable colours {tt #1f4e9c slow #c0392b fast #27864a}
    variable source "schematic, kat_core, kat_amp and kat_ladder extracted"
    variable noiseCode 15
    variable noiseCorner slow
    variable startupTemperature -40
}

proc plots::runFolder {run bench corner} {
    set folder [file join $run $bench $corner]
    if {![file isdirectory $folder]} {
        error "$folder: no such run folder"
    }
    return $folder
}

# SWEEP

# Each code's slope (mV/C) and line deviation (mV) in one corner's sweep folder.
proc plots::sweepCorner {folder} {
    set temperatures {}
    set voutByCode {}
    for {set code 0} {$code < 16} {incr code} {
        set file [file join $folder sweep_code$code.txt]
        lassign [measure::readVectors $file {real real real real}] scale vout
        if {$code == 0} {
            set temperatures $scale
        } elseif {$scale ne $temperatures} {
            error "$file: swept over other temperatures than code 0"
        }
        lappend voutByCode $vout
    }
    set coldest [tcl::mathfunc::min {*}$temperatures]
    set hottest [tcl::mathfunc::max {*}$temperatures]
    if {$coldest != -40 || $hottest != 125} {
        error "$folder: sweep covers $coldest to $hottest C, not -40 to 125 C"
    }
    set figures [measure::sweepFigures $temperatures $voutByCode]
    dict create slopes [dict get $figures slopes] deviations [dict get $figures deviations]
}

# One row a code: code, ideal slope, then slope, slope error and line
# deviation for each corner in turn.
proc plots::sweepRows {run} {
    variable corners
    set byCorner {}
    foreach corner $corners {
        dict set byCorner $corner [sweepCorner [runFolder $run sweep $corner]]
    }
    set rows {}
    for {set code 0} {$code < 16} {incr code} {
        set ideal [measure::targetSlope $code]
        set row [list $code $ideal]
        foreach corner $corners {
            set slope [lindex [dict get $byCorner $corner slopes] $code]
            lappend row $slope [expr {$slope - $ideal}] [lindex [dict get $byCorner $corner deviations] $code]
        }
        lappend rows $row
    }
    return $rows
}

# STABILITY

# Phase margin in degrees from one double injection pair, as the stability
# bench computes it.
proc plots::loopMargin {voltageFile currentFile} {
    lassign [measure::readVectors $voltageFile {complex complex}] frequencies vx vy
    lassign [measure::readVectors $currentFile {complex complex}] currentFrequencies ix iy
    if {$frequencies ne $currentFrequencies} {
        error "$voltageFile and $currentFile differ in frequency"
    }
    if {[catch {measure::phaseMargin $frequencies [measure::loopGain $vx $vy $ix $iy]} margin]} {
        error "$voltageFile: $margin"
    }
    return $margin
}

# One row a code: code, then core and buffer loop margin for each corner.
proc plots::marginRows {run} {
    variable corners
    set rows {}
    for {set code 0} {$code < 16} {incr code} {
        lappend rows [list $code]
    }
    foreach corner $corners {
        set folder [runFolder $run stability $corner]
        for {set code 0} {$code < 16} {incr code} {
            foreach loop {core buffer} {
                set margin [loopMargin \
                    [file join $folder stability_${loop}_voltage$code.txt] \
                    [file join $folder stability_${loop}_current$code.txt]]
                lset rows $code end+1 $margin
            }
        }
    }
    return $rows
}

# NOISE

# Output noise density from wrdata of noise1's onoise_spectrum (V/sqrt(Hz)),
# returned in nV/sqrt(Hz) on a frequency scale that spans 1 Hz to 1 MHz.
proc plots::noiseDensity {file} {
    lassign [measure::readVectors $file {real}] frequencies density
    measure::checkIncreasing $frequencies "$file frequency"
    if {[lindex $frequencies 0] > 1.0 * (1 + 1e-9) || [lindex $frequencies end] < 1e6 * (1 - 1e-9)} {
        error "$file: spectrum covers [lindex $frequencies 0] to [lindex $frequencies end] Hz, not 1 Hz to 1 MHz"
    }
    set nanovolts {}
    foreach value $density {
        if {$value <= 0.0} {
            error "$file: density $value is not positive"
        }
        lappend nanovolts [expr {1e9 * $value}]
    }
    list $frequencies $nanovolts
}

# START-UP

# Time in us, VOUT in V and its distance from the last point in percent.
proc plots::startupRecord {file} {
    lassign [measure::readVectors $file {real real real}] times vout
    measure::checkList $times "$file time" 3
    measure::checkIncreasing $times "$file time"
    set final [lindex $vout end]
    if {$final <= 0.0} {
        error "$file: VOUT ends at $final V"
    }
    set microseconds {}
    set errors {}
    foreach time $times value $vout {
        lappend microseconds [expr {1e6 * $time}]
        lappend errors [expr {100.0 * ($value / $final - 1.0)}]
    }
    list $microseconds $vout $errors
}

# Start-up folders at the given temperature, in corner order, as a list of
# corner and folder. A corner that was not run is left out.
proc plots::startupFolders {run} {
    variable corners
    variable startupTemperature
    set result {}
    foreach corner $corners {
        set folder [file join $run startup ${corner}_temp_$startupTemperature]
        if {[file isdirectory $folder]} {
            lappend result $corner $folder
        }
    }
    if {[llength $result] == 0} {
        error "[file join $run startup]: no start-up run at $startupTemperature C"
    }
    return $result
}

# DRAWING

proc plots::writeRows {file rows} {
    set channel [open $file w]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.8g $value}] " "]
    }
    close $channel
}

proc plots::workFolder {name} {
    variable root
    set folder [file join $root build plots $name]
    file mkdir $folder
    return $folder
}

proc plots::caption {title runName} {
    variable source
    return "$title\\n$source, $runName"
}

# gnuplot writes warnings to stderr, which exec turns into a failure.
proc plots::draw {folder png lines} {
    set script [file join $folder plot.gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 640,440 font ',9' noenhanced"
    puts $channel "set output '$png'"
    puts $channel [join $lines \n]
    close $channel
    exec gnuplot $script
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    puts "wrote $png"
}

proc plots::slopePlot {run runName png} {
    variable corners
    variable colours
    set folder [workFolder slope]
    set data [file join $folder sweep.txt]
    writeRows $data [sweepRows $run]
    set slopes {}
    set errors {}
    set column 3
    foreach corner $corners {
        set colour [dict get $colours $corner]
        lappend slopes "'$data' using 1:$column with points pt 7 ps 0.8 lc rgb '$colour' title '$corner'"
        lappend errors "'$data' using 1:[expr {$column + 1}] with linespoints pt 7 ps 0.6 lc rgb '$colour' notitle"
        incr column 3
    }
    draw $folder $png [list \
        "set multiplot layout 2,1 title \"[caption {Least-squares slope, -40 to 125 C} $runName]\"" \
        "set grid" \
        "set xrange \[-0.5:15.5\]" \
        "set xtics 1" \
        "set ylabel 'slope (mV/C)'" \
        "set key top left" \
        "plot '$data' using 1:2 with lines lw 1.5 lc rgb 'gray50' title 'ideal 0.5 + 0.1 x code', [join $slopes {, }]" \
        "set xlabel 'code'" \
        "set ylabel 'slope error (mV/C)'" \
        "set yrange \[-0.06:0.06\]" \
        "set label 'limit 0.05 mV/C' at 0, 0.042" \
        "plot 0.05 with lines dt 2 lw 1.5 lc rgb 'black' notitle, -0.05 with lines dt 2 lw 1.5 lc rgb 'black' notitle, [join $errors {, }]" \
        "unset multiplot"]
}

proc plots::deviationPlot {run runName png} {
    variable corners
    variable colours
    set folder [workFolder deviation]
    set data [file join $folder sweep.txt]
    writeRows $data [sweepRows $run]
    set curves {}
    set column 5
    foreach corner $corners {
        lappend curves "'$data' using 1:$column with linespoints pt 7 ps 0.7 lc rgb '[dict get $colours $corner]' title '$corner'"
        incr column 3
    }
    draw $folder $png [list \
        "set title \"[caption {Line deviation from the best-fit line, -40 to 125 C} $runName]\"" \
        "set grid" \
        "set xrange \[-0.5:15.5\]" \
        "set xtics 1" \
        "set yrange \[0:4.5\]" \
        "set xlabel 'code'" \
        "set ylabel 'line deviation (mV)'" \
        "set key at graph 0.02, graph 0.75 left" \
        "plot 4 with lines dt 2 lw 1.5 lc rgb 'black' title 'limit 4 mV', 1.5 with lines dt 3 lw 1.5 lc rgb 'gray40' title 'stretch 1.5 mV', [join $curves {, }]"]
}

proc plots::marginPlot {run runName png} {
    variable corners
    variable colours
    set folder [workFolder margin]
    set data [file join $folder margin.txt]
    writeRows $data [marginRows $run]
    set curves {}
    set column 2
    foreach corner $corners {
        set colour [dict get $colours $corner]
        lappend curves "'$data' using 1:$column with linespoints pt 7 ps 0.6 lc rgb '$colour' title 'core loop, $corner'"
        lappend curves "'$data' using 1:[expr {$column + 1}] with linespoints dt 2 pt 5 ps 0.6 lc rgb '$colour' title 'buffer loop, $corner'"
        incr column 2
    }
    draw $folder $png [list \
        "set title \"[caption {Phase margin, buffer on 10 pF and 50 kOhm} $runName]\"" \
        "set grid" \
        "set xrange \[-0.5:15.5\]" \
        "set xtics 1" \
        "set yrange \[0:130\]" \
        "set xlabel 'code'" \
        "set ylabel 'phase margin (deg)'" \
        "set key bottom right maxrows 4" \
        "plot 50 with lines dt 2 lw 1.5 lc rgb 'black' title 'limit 50 deg', [join $curves {, }]"]
}

proc plots::noisePlot {run runName png} {
    variable noiseCode
    variable noiseCorner
    set folder [workFolder noise]
    set data [file join $folder density.txt]
    lassign [noiseDensity [file join [runFolder $run noise $noiseCorner] noise_density.txt]] frequencies density
    writeRows $data [lmap frequency $frequencies value $density {list $frequency $value}]
    draw $folder $png [list \
        "set title \"[caption "Output noise density, code $noiseCode, $noiseCorner corner" $runName]\"" \
        "set grid xtics ytics mxtics" \
        "set logscale xy" \
        "set xrange \[1:1e6\]" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'VOUT noise density (nV/sqrt(Hz))'" \
        "set key off" \
        "plot '$data' using 1:2 with lines lw 1.5 lc rgb '#1f4e9c'"]
}

proc plots::psrrPlot {run runName png} {
    variable corners
    variable colours
    set folder [workFolder psrr]
    set curves {}
    foreach corner $corners {
        set runFolder [runFolder $run psrr $corner]
        foreach code {0 15} dash {1 2} {
            set data [file join $folder ${corner}_code$code.txt]
            lassign [measure::readRejection [file join $runFolder psrr_spectrum_code$code.txt] 10.0 10e6] frequencies rejection
            writeRows $data [lmap frequency $frequencies value $rejection {list $frequency $value}]
            lappend curves "'$data' using 1:2 with lines lw 1.3 dt $dash lc rgb '[dict get $colours $corner]' title '$corner, code $code'"
        }
    }
    draw $folder $png [list \
        "set title \"[caption "Rejection of VDDA at VOUT, codes 0 and 15" $runName]\"" \
        "set grid xtics ytics mxtics" \
        "set logscale x" \
        "set xrange \[10:1e7\]" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'rejection (dB)'" \
        "set key outside right top" \
        "set arrow from 1e3, graph 0 to 1e3, graph 1 nohead dt 3 lc rgb 'gray40'" \
        "set samples 2" \
        "plot '+' using (1e3):(45) every ::0::0 with points pt 7 ps 1.2 lc rgb 'black' title 'limit, 45 dB at 1 kHz', [join $curves {, }]"]
}

proc plots::startupPlot {run runName png} {
    variable colours
    variable startupTemperature
    set folder [workFolder startup]
    set voltages {}
    set errors {}
    foreach {corner runFolder} [startupFolders $run] {
        foreach code {0 15} dash {1 2} {
            set data [file join $folder ${corner}_code$code.txt]
            lassign [startupRecord [file join $runFolder startup_code$code.txt]] times vout percent
            writeRows $data [lmap time $times value $vout error $percent {list $time $value $error}]
            set style "with lines lw 1.3 dt $dash lc rgb '[dict get $colours $corner]' title '$corner, code $code'"
            lappend voltages "'$data' using 1:2 $style"
            lappend errors "'$data' using 1:3 $style"
        }
    }
    draw $folder $png [list \
        "set multiplot layout 2,1 title \"[caption "Start-up after a 10 us supply ramp at $startupTemperature C" $runName]\"" \
        "set grid" \
        "set xrange \[0:40\]" \
        "set ylabel 'VOUT (V)'" \
        "set key at graph 0.98, graph 0.5 right maxrows 3" \
        "set arrow from 10, graph 0 to 10, graph 1 nohead dt 3 lc rgb 'gray40'" \
        "plot [join $voltages {, }]" \
        "set key off" \
        "set xlabel 'time (us)'" \
        "set ylabel 'from final value (%)'" \
        "set yrange \[-5:5\]" \
        "set arrow from 30, graph 0 to 30, graph 1 nohead dt 2 lc rgb 'black'" \
        "set object rectangle from 0, -1 to 40, 1 behind fillcolor rgb '#e8e8e8' fillstyle solid noborder" \
        "set label '1 % band' at 31, 2" \
        "set label '20 us after the ramp' at 30.5, -3.5" \
        "plot [join $errors {, }]" \
        "unset multiplot"]
}

proc plots::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh scripts/plots.tcl slope|deviation|margin|noise|psrr|startup RUN_FOLDER RUN_NAME PNG"
    }
    lassign $arguments plot run runName png
    if {$run eq {} || $runName eq {}} {
        error "the run folder and the run's name must both be given"
    }
    if {![file isdirectory $run]} {
        error "$run: no such run folder"
    }
    set png [file normalize $png]
    switch -- $plot {
        slope     { slopePlot $run $runName $png }
        deviation { deviationPlot $run $runName $png }
        margin    { marginPlot $run $runName $png }
        noise     { noisePlot $run $runName $png }
        psrr      { psrrPlot $run $runName $png }
        startup   { startupPlot $run $runName $png }
        default   { error "unknown plot '$plot'" }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
