# Usage: tclsh benches/buffer_loop.tcl ?-codes {0 15}?
#
# ngspice finds no operating point of kat_ref with the buffer from scratch, even at tt,
# and its transient fallback corrupts the AC figures. So each code first powers up in a
# transient (benches/buffer_powerup.sp), and its settled node voltages become the
# nodesets of benches/buffer_loop.sp, which runs with the fallback off.

package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts netlist.tcl]
source [file join $root benches twopass.tcl]

namespace eval bufferLoop {
    variable root $::root
    variable failurePattern {Transient op started|simulation\(s\) aborted|^\s*Error\M|Timestep too small|no such vector|[Uu]nknown subckt}
    # testbench nets of the two decks that a device other than a resistor touches
    variable benchNets {vg va vb vtap ibb ibb_buffer inn out buffer_node buffer_x}
}

proc bufferLoop::fail {message} {
    return -code error "buffer_loop: $message"
}

# file and environment helpers of the whole-circuit two-pass driver
foreach name {environment readText writeText} {
    interp alias {} bufferLoop::$name {} twopass::$name
}

# A deck of benches/NAME.sp for one code: its title, the corner and cells, then its body
# with the include of kat_ref made absolute.
proc bufferLoop::writeDeck {folder name code header netlist extra} {
    variable root
    set text [readText [file join $root benches $name.sp]]
    set newline [string first \n $text]
    set title [string range $text 0 [expr {$newline - 1}]]
    set body [string range $text [expr {$newline + 1}] end]
    set body [string map [list ".include spice/" ".include $root/spice/"] $body]
    set deck "$title (code $code)\n.include $header\n.include $netlist\n.param code=$code\n$extra$body"
    set file ${name}_code$code.sp
    writeText [file join $folder $file] $deck
    return $file
}

# Runs the decks side by side, each ngspice on one thread in the deck's own folder,
# then reads every log.
proc bufferLoop::runSpices {folder decks} {
    variable failurePattern
    writeText [file join $folder decks.txt] "[join $decks \n]\n"
    set jobs [llength $decks]
    set status [catch {exec sh -c "cd '$folder' && xargs -P $jobs -I DECK sh -c 'cd \$(dirname DECK) && ngspice -b \$(basename DECK) > \$(basename DECK .sp).log 2>&1' < decks.txt"} message]
    foreach deck $decks {
        set log [file rootname $deck].log
        foreach line [split [readText [file join $folder $log]] \n] {
            if {[regexp -- $failurePattern $line]} {
                fail "$deck: '[string trim $line]', see [file join $folder $log]"
            }
        }
    }
    if {$status} { fail "ngspice failed on one of $decks ($message)" }
}

# NODESETS
# wrnodev writes ".ic v(node) = value" for every node. Only the nets that a device other
# than a resistor touches keep theirs, because KLU refuses a nodeset on the others.
proc bufferLoop::writeNodesets {folder code nodes} {
    set state [file join $folder powerup_code$code]
    set lines [list "* settled power-up state of code $code"]
    set found [dict create]
    foreach line [split [readText [file join $state powerup_state.txt]] \n] {
        if {![regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$} $line -> node value]} { continue }
        set node [string tolower $node]
        if {$node ni $nodes} { continue }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "powerup_code$code: v($node) is '$value'"
        }
        lappend lines ".nodeset v($node) = $value"
        dict set found $node 1
    }
    foreach node $nodes {
        if {![dict exists $found $node]} { fail "powerup_code$code wrote no v($node)" }
    }
    set file nodeset_code$code.spice
    writeText [file join $folder $file] "[join $lines \n]\n"
    return $file
}

proc bufferLoop::main {arguments} {
    variable root
    variable benchNets
    set codes {0 15}
    foreach {option value} $arguments {
        switch -- $option {
            -codes { set codes $value }
            default { fail "unknown option $option" }
        }
    }
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]

    set circuit [netlist::read [list $netlist [file join $root spice kat_ref.spice]]]
    set nodes [concat $benchNets \
        [netlist::nodesetNodes $circuit kat_ref xref] \
        [netlist::nodesetNodes $circuit kat_buffer xbuffer]]

    # Each power-up runs in a folder of its own, since wrnodev names its file.
    set decks {}
    foreach code $codes {
        file mkdir [file join $folder powerup_code$code]
        lappend decks [file join powerup_code$code [writeDeck [file join $folder powerup_code$code] buffer_powerup $code $header $netlist {}]]
    }
    runSpices $folder $decks

    set decks {}
    foreach code $codes {
        set nodesets [writeNodesets $folder $code $nodes]
        lappend decks [writeDeck $folder buffer_loop $code $header $netlist ".include $nodesets\n"]
    }
    runSpices $folder $decks

    set post [file join $root benches post buffer_loop.tcl]
    if {[catch {exec tclsh $post {*}$codes 2>@1} output]} { fail "$post: $output" }
    puts $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bufferLoop::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
