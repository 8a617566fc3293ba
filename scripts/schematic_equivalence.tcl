#!/usr/bin/env tclsh
# Usage: tclsh scripts/schematic_equivalence.tcl BUILD_DIR COMMIT CELL...
#
# Netlists each xschem/CELL.sch as it stands and as it was at COMMIT, then
# fails unless netgen finds the two circuits matching uniquely and the
# device lines and port lists are textually equal.

package require Tcl 8.6

# NETLIST TEXT

# Returns {name ports devices}: the top cell's name and port list, taken
# from the commented .subckt line that xschem writes for a top-level
# schematic, and the device lines in netlist order. Every other line must be a comment or
# .end, so that nothing is left out of the comparison unread.
proc netlistContents {path} {
    if {![file isfile $path]} { error "$path: no such file" }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set name {}
    set ports {}
    set subcircuits 0
    set devices {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[regexp {^\*\*\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            incr subcircuits
            set ports [regexp -all -inline {\S+} $ports]
        } elseif {[regexp -nocase {^x\S*\s} $line]} {
            lappend devices [join [regexp -all -inline {\S+} $line] " "]
        } elseif {[string index $line 0] eq "*" || $line eq ".end"} {
            continue
        } else {
            error "$path: unexpected line '$line'"
        }
    }
    if {$subcircuits != 1} { error "$path: $subcircuits .subckt lines, expected one" }
    if {[llength $devices] == 0} { error "$path: no device lines" }
    return [list $name $ports $devices]
}

# Returns a list of differences, empty when the port lists and the device
# lines are equal. The order of the device lines is compared too: ngspice
# draws each instance's mismatch in netlist order, so a reordered netlist
# gives other samples under the same seed.
proc compareNetlists {oldPath newPath} {
    lassign [netlistContents $oldPath] oldName oldPorts oldDevices
    lassign [netlistContents $newPath] newName newPorts newDevices
    set differences {}
    if {$oldName ne $newName} {
        lappend differences "cell $oldName became $newName"
    }
    if {$oldPorts ne $newPorts} {
        lappend differences "ports '$oldPorts' became '$newPorts'"
    }
    set oldSorted [lsort $oldDevices]
    set newSorted [lsort $newDevices]
    foreach line $oldSorted {
        if {[lsearch -exact -sorted $newSorted $line] < 0} { lappend differences "lost: $line" }
    }
    foreach line $newSorted {
        if {[lsearch -exact -sorted $oldSorted $line] < 0} { lappend differences "added: $line" }
    }
    if {[llength $differences] == 0 && $oldDevices ne $newDevices} {
        lappend differences "same device lines in another order"
    }
    return $differences
}

# NETGEN REPORT

# Returns {devices nets} of the top cell when the report says that every
# compared cell matches uniquely, and raises an error otherwise. Kit
# devices without a model here are black boxes, whose pins and classes
# must be reported equivalent.
proc netgenVerdict {path cell} {
    if {![file isfile $path]} { error "$path: no such file" }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set blackBoxes [regexp -all -line {^Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes\.$} $text]
    set equivalent [regexp -all -line {^Device classes (\S+) and \1 are equivalent\.$} $text]
    if {$equivalent < $blackBoxes} {
        error "$path: $blackBoxes black boxes but $equivalent equivalent device classes"
    }

    set summaries [regexp -all -line {^Subcircuit summary:$} $text]
    set unique [regexp -all -line {^Netlists match uniquely\.$} $text]
    if {$summaries == 0} { error "$path: no subcircuit summary" }
    if {$unique != $summaries} {
        error "$path: $summaries compared cells but $unique match uniquely"
    }
    if {[regexp -line {^Netlists (do not match|match with).*$} $text failure]} {
        error "$path: '$failure'"
    }

    set pattern "^Circuit 1: $cell\\s+\\|Circuit 2: $cell\\s*\$"
    if {![regexp -line $pattern $text]} { error "$path: no comparison of cell $cell" }
    if {![regexp -line {^Number of devices: (\d+)\s+\|Number of devices: (\d+)\s*$} $text -> devices otherDevices]
            || ![regexp -line {^Number of nets: (\d+)\s+\|Number of nets: (\d+)\s*$} $text -> nets otherNets]} {
        error "$path: no device or net count"
    }
    if {$devices != $otherDevices || $nets != $otherNets} {
        error "$path: $devices and $otherDevices devices, $nets and $otherNets nets"
    }

    set finals [regexp -all -inline -line {^Final result:.*$} $text]
    if {$finals ne [list "Final result: Circuits match uniquely."]} {
        error "$path: final result '[join $finals {; }]'"
    }
    return [list $devices $nets]
}

# RUNS

proc requireTools {names} {
    foreach name $names {
        if {[auto_execok $name] eq ""} { error "$name is not installed" }
    }
}

# Same command line as the Makefile's netlist rule
proc netlistSchematic {schematic directory} {
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    file mkdir [file join $::env(HOME) .xschem]
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory} -o $directory $schematic 2>@1} message]} {
        error "xschem failed on $schematic: $message"
    }
    set netlist [file join $directory [file rootname [file tail $schematic]].spice]
    if {![file size $netlist]} { error "xschem wrote no netlist for $schematic" }
    return $netlist
}

# netgen needs the top cell as a subcircuit, which xschem leaves commented
proc subcircuitCopy {netlist copy} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set text [regsub -all -line {^\*\*\.(subckt|ends)} $text {.\1}]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
}

proc compareCell {buildDirectory commit cell} {
    set cellDirectory [file join $buildDirectory $cell]
    file delete -force $cellDirectory
    foreach side {old new lvs} { file mkdir [file join $cellDirectory $side] }

    set oldSchematic [file join $cellDirectory old $cell.sch]
    set channel [open $oldSchematic w]
    puts -nonewline $channel [exec git show $commit:xschem/$cell.sch]
    close $channel

    set oldNetlist [netlistSchematic $oldSchematic [file join $cellDirectory old]]
    set newNetlist [netlistSchematic [file join xschem $cell.sch] [file join $cellDirectory new]]

    set differences [compareNetlists $oldNetlist $newNetlist]
    foreach difference $differences { puts "$cell: $difference" }

    set oldCopy [file join $cellDirectory lvs old.spice]
    set newCopy [file join $cellDirectory lvs new.spice]
    subcircuitCopy $oldNetlist $oldCopy
    subcircuitCopy $newNetlist $newCopy
    set setup [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl]
    set report [file join $cellDirectory lvs report.txt]
    set log [file join $cellDirectory lvs netgen.log]
    if {[catch {exec netgen -batch lvs "$oldCopy $cell" "$newCopy $cell" $setup $report > $log 2>@1} message]} {
        error "$cell: netgen failed, see $log: $message"
    }
    lassign [netgenVerdict $report $cell] devices nets
    set lines [llength [lindex [netlistContents $newNetlist] 2]]
    if {[llength $differences] > 0} {
        puts "$cell: netgen matches uniquely ($devices devices, $nets nets), but the device lines differ"
        return 0
    }
    puts "$cell: netgen matches uniquely ($devices devices, $nets nets); $lines device lines and the ports are equal"
    return 1
}

proc main {arguments} {
    if {[llength $arguments] < 3} { error "usage: schematic_equivalence.tcl BUILD_DIR COMMIT CELL..." }
    set cells [lassign $arguments buildDirectory commit]
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    requireTools {git xschem netgen}

    set failed {}
    foreach cell $cells {
        if {[catch {compareCell $buildDirectory $commit $cell} passed]} {
            puts "$cell: $passed"
            set passed 0
        }
        if {!$passed} { lappend failed $cell }
    }
    if {[llength $failed] > 0} { error "[llength $failed] of [llength $cells] cells differ: $failed" }
    puts "[llength $cells] of [llength $cells] cells equivalent to $commit"
}

if {[info exists argv0] && [file tail $argv0] eq "schematic_equivalence.tcl"} {
    if {[catch {main $argv} message]} {
        puts stderr "schematic_equivalence: $message"
        exit 1
    }
}
