# Usage: tclsh benches/twopass.tcl BENCH ?-codes {0 1 ...}? ?-jobs N?
#
# ngspice finds no DC operating point of the whole circuit from scratch at the slow and
# fast corners, and its transient fallback leaves a state that corrupts later DC, AC and
# noise points. So a power-up transient (benches/powerup.sp) first runs through the codes,
# its settled node voltages become .nodeset lines, and then benches/BENCH.sp runs once for
# each code from those nodesets with the fallback switched off. benches/post/BENCH.tcl
# reads the runs and prints the figures.

package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts netlist.tcl]

namespace eval twopass {
    variable root $::root
    variable rampEnd 30e-6       ;# s, supplies up, reset released, first code settled
    variable dwell 10e-6         ;# s, each further code, over three R3 x CF time constants
    variable edge 2e-9           ;# s, code pin edges
    variable guard 1e-6          ;# s, a sample is taken this long before a code edge
    variable grid 1e-6           ;# s, output step of the power-up (tran with interp)
    variable failurePattern {Transient op started|simulation\(s\) aborted|^\s*Error\M|Timestep too small|no such vector|[Uu]nknown subckt}
}

proc twopass::fail {message} {
    return -code error "twopass: $message"
}

proc twopass::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    return $::env($name)
}

proc twopass::readText {path} {
    if {![file isfile $path]} { fail "$path: no such file" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc twopass::writeText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The deck without its title line.
proc twopass::deckBody {name} {
    variable root
    set text [readText [file join $root benches $name.sp]]
    return [string range $text [expr {[string first \n $text] + 1}] end]
}

proc twopass::runSpice {folder deck} {
    runSpices $folder [list $deck] 1
}

# Runs the decks, up to jobs at a time, each ngspice on one thread in its deck's folder,
# then reads every log.
proc twopass::runSpices {folder decks jobs} {
    variable failurePattern
    set list [file join $folder decks.txt]
    writeText $list "[join $decks \n]\n"
    set status [catch {exec sh -c "cd '$folder' && xargs -P $jobs -I DECK sh -c 'cd \$(dirname DECK) && ngspice -b \$(basename DECK) > \$(basename DECK .sp).log 2>&1' < decks.txt"} message]
    foreach deck $decks {
        set log [file rootname $deck].log
        set text [readText [file join $folder $log]]
        foreach line [split $text \n] {
            if {[regexp -- $failurePattern $line]} {
                fail "$deck: '[string trim $line]', see [file join $folder $log]"
            }
        }
    }
    if {$status} { fail "ngspice failed on one of $decks ($message)" }
}

# -codes and -jobs of a command bench, with their defaults.
proc twopass::options {arguments codes jobs} {
    foreach {option value} $arguments {
        switch -- $option {
            -codes { set codes $value }
            -jobs { set jobs $value }
            default { fail "unknown option $option" }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} { fail "-jobs '$jobs' is not a positive count" }
    return [list $codes $jobs]
}

# The run folder, corner header, cells and temperature that signoff gives a command.
proc twopass::context {} {
    set temperature [environment SIGNOFF_TEMP]
    if {![string is double -strict $temperature]} { fail "SIGNOFF_TEMP '$temperature' is not a number" }
    return [list [environment SIGNOFF_DIR] [environment SIGNOFF_HEADER] [environment SIGNOFF_NETLIST] $temperature]
}

# PASS 1: POWER-UP

proc twopass::codeSources {codes} {
    variable rampEnd
    variable dwell
    variable edge
    set lines {}
    foreach bit {0 1 2 3} {
        set first [expr {([lindex $codes 0] >> $bit) & 1}]
        set points [list 0 0 10u [expr {$first ? "{vddd}" : 0}]]
        set level $first
        set start $rampEnd
        foreach code [lrange $codes 1 end] {
            set next [expr {($code >> $bit) & 1}]
            if {$next != $level} {
                lappend points [format %.9g $start] [expr {$level ? "{vddd}" : 0}]
                lappend points [format %.9g [expr {$start + $edge}]] [expr {$next ? "{vddd}" : 0}]
                set level $next
            }
            set start [expr {$start + $dwell}]
        }
        lappend lines "Vcode$bit code${bit}_source 0 pwl([join $points { }])"
    }
    return [join $lines \n]
}

proc twopass::sampleTimes {codes} {
    variable rampEnd
    variable dwell
    variable guard
    set times {}
    set end $rampEnd
    foreach code $codes {
        lappend times [expr {$end - $guard}]
        set end [expr {$end + $dwell}]
    }
    return $times
}

# Variables and points of an ASCII raw file. With times given, only the points at those
# times (within tolerance) are kept, because a power-up of every node runs to about 3
# million values.
proc twopass::readRaw {path {times {}} {tolerance 0.0}} {
    if {![file isfile $path]} { fail "$path: no such file" }
    set channel [open $path r]
    try {
        set count {}
        set pointCount {}
        set names {}
        set section header
        while {[gets $channel line] >= 0} {
            if {$section eq "header"} {
                if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} { continue }
                if {[regexp {^No\. Points:\s*(\d+)} $line -> pointCount]} { continue }
                if {$line eq "Variables:"} { set section variables }
                if {$line eq "Values:"} { fail "$path: values before any variable" }
                continue
            }
            if {$section eq "variables"} {
                if {$line eq "Values:"} { break }
                if {![regexp {^\s+\d+\s+(\S+)\s+\S+} $line -> name]} { fail "$path: unreadable variable line '$line'" }
                lappend names [string tolower $name]
            }
        }
        if {$count eq ""} { fail "$path: no variable count" }
        if {$pointCount eq ""} { fail "$path: no point count" }
        if {[llength $names] != $count} { fail "$path: [llength $names] variable names, $count announced" }

        set points {}
        set read 0
        set point {}
        while {1} {
            set more [expr {[gets $channel line] >= 0}]
            set line [string trim $line]
            if {$more && $line eq ""} { continue }
            set starts [expr {$more && [regexp {^(\d+)\s+(\S+)$} $line -> index first]}]
            if {($starts || !$more) && [llength $point] > 0} {
                if {[llength $point] != $count} { fail "$path: point $read holds [llength $point] values, not $count" }
                incr read
                if {[keep [lindex $point 0] $times $tolerance]} {
                    foreach value $point {
                        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} { fail "$path: '$value' is not a number" }
                    }
                    lappend points $point
                }
                set point {}
            }
            if {!$more} { break }
            if {$starts} {
                set point [list $first]
            } elseif {[llength $point] > 0 && [regexp {^\S+$} $line]} {
                lappend point $line
            } else {
                fail "$path: unreadable value line '$line'"
            }
        }
    } finally {
        close $channel
    }
    if {$read != $pointCount} { fail "$path: $read points, $pointCount announced" }
    return [list $names $points]
}

proc twopass::keep {time times tolerance} {
    if {[llength $times] == 0} { return 1 }
    if {![string is double -strict $time]} { return 1 }
    foreach wanted $times {
        if {abs($time - $wanted) <= $tolerance} { return 1 }
    }
    return 0
}

proc twopass::powerUp {folder header netlist codes nodes} {
    writePowerUp $folder $header $netlist $codes
    runSpice $folder powerup.sp
    readPowerUp $folder $codes $nodes
}

proc twopass::writePowerUp {folder header netlist codes} {
    variable rampEnd
    variable dwell
    set stop [expr {$rampEnd + $dwell * ([llength $codes] - 1)}]
    set sources "[codeSources $codes]\n.csparam powerup_stop = [format %.9g $stop]\n[deckBody powerup]"
    set deck "katslope power-up for nodesets\n.include $header\n.include $netlist\n$sources"
    writeText [file join $folder powerup.sp] $deck
}

proc twopass::readPowerUp {folder codes nodes} {
    variable grid
    lassign [readRaw [file join $folder powerup.raw] [sampleTimes $codes] [expr {1e-3 * $grid}]] names points
    writeNodesets $folder $names $points $codes $nodes
}

proc twopass::writeNodesets {folder names points codes nodes} {
    variable grid
    if {[lindex $names 0] ne "time"} { fail "powerup.raw: first variable is [lindex $names 0], not time" }
    if {[llength $nodes] == 0} { fail "no node to set" }
    set columns {}
    foreach node $nodes {
        set column [lsearch -exact $names "v($node)"]
        if {$column < 0} { fail "powerup.raw holds no v($node)" }
        lappend columns $column
    }
    foreach code $codes time [sampleTimes $codes] {
        set sample {}
        foreach point $points {
            if {abs([lindex $point 0] - $time) < 1e-3 * $grid} { set sample $point; break }
        }
        if {$sample eq ""} { fail "powerup.raw has no point at [format %.4g $time] s" }
        set lines [list "* settled power-up state for code $code at [format %.4g $time] s"]
        foreach column $columns {
            lappend lines ".nodeset [lindex $names $column] = [lindex $sample $column]"
        }
        writeText [file join $folder nodeset_code$code.spice] "[join $lines \n]\n"
    }
}

# PASS 2: THE BENCH

proc twopass::runBench {folder header netlist bench codes temperature jobs} {
    runSpices $folder [writeBench $folder $header $netlist $bench $codes $temperature] $jobs
}

proc twopass::writeBench {folder header netlist bench codes temperature} {
    set body [deckBody $bench]
    set title [lindex [split [readText [file join $::twopass::root benches $bench.sp]] \n] 0]
    set decks {}
    foreach code $codes {
        set deck "$title (code $code)\n.include $header\n.include $netlist\n"
        append deck ".param code=$code corner_temperature=$temperature\n"
        append deck ".include nodeset_code$code.spice\n$body"
        writeText [file join $folder ${bench}_code$code.sp] $deck
        lappend decks ${bench}_code$code.sp
    }
    return $decks
}

# Nets of the whole circuit under xdut that get nodesets. The header brings
# the kit's standard cells, whose inner nets between the off transistors of a
# stack are held by leakage alone. Without their nodesets, direct Newton did
# not converge at codes 0 and 12 of the psrr bench at tt and paid for gmin
# stepping, which at code 13 failed.
proc twopass::nodesetNets {header netlist} {
    variable root
    set circuit [netlist::read [list $header $netlist [file join $root spice katslope.spice]]]
    return [netlist::nodesetNodes $circuit katslope_loops xdut]
}

proc twopass::main {arguments} {
    variable root
    set bench [lindex $arguments 0]
    if {$bench eq "" || ![file isfile [file join $root benches $bench.sp]]} { fail "no bench deck benches/$bench.sp" }
    lassign [options [lrange $arguments 1 end] {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 1] codes jobs
    lassign [context] folder header netlist temperature

    # only nets that KLU can clamp, see scripts/netlist.tcl
    powerUp $folder $header $netlist $codes [nodesetNets $header $netlist]
    runBench $folder $header $netlist $bench $codes $temperature $jobs

    set post [file join $root benches post $bench.tcl]
    if {[catch {exec tclsh $post 2>@1} output]} { fail "$post: $output" }
    puts $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {twopass::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
