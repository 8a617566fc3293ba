# Usage: tclsh scripts/plot_sweep.tcl RUN_FOLDER PNG

source [file join [file dirname [file normalize [info script]]] measure.tcl]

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

# PLOT
set script [file join $folder plot.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 640,440 font ',9'
set output '$png'
set xlabel 'temperature (C)'
set ylabel 'VOUT (V)'
set xrange \[-40:125\]
set grid
set key off
set cbrange \[0:15\]
set cblabel 'code'
set title 'katslope VOUT, codes 0 to 15, typical, core, amplifier and ladder extracted'
plot for \[code=0:15\] '$data' index code using 1:2 with lines lw 1.2 lc palette cb code"
close $channel
exec gnuplot $script
puts "wrote $png"
