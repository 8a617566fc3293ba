# Usage: tclsh scripts/plot_sweep.tcl RUN_FOLDER PNG

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# One curve a code, coloured by code, from a gnuplot data file with a data set a code.
proc plotCodes {data png ylabel title} {
    set script [file rootname $data].gp
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 640,440 font ',9'
set output '$png'
set xlabel 'temperature (C)'
set ylabel '$ylabel'
set xrange \[-40:125\]
set grid
set key off
set cbrange \[0:15\]
set cblabel 'code'
set title '$title'
plot for \[code=0:15\] '$data' index code using 1:2 with lines lw 1.2 lc palette cb code"
    close $channel
    exec gnuplot $script
    puts "wrote $png"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/plot_sweep.tcl RUN_FOLDER PNG"
        exit 2
    }
    lassign $argv folder png

    # DATA
    set data [file join $folder plot_data.txt]
    set channel [open $data w]
    for {set code 0} {$code < 16} {incr code} {
        lassign [measure::readVectors [file join $folder sweep_code$code.txt] {real real real real}] temperatures vout
        foreach tempC $temperatures value $vout {
            puts $channel [format "%g %.6f" $tempC $value]
        }
        # two blank lines separate gnuplot data sets
        puts $channel "\n"
    }
    close $channel

    plotCodes $data $png "VOUT (V)" "katslope VOUT, codes 0 to 15, typical, core, amplifier and ladder extracted"
}
