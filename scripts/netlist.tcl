package require Tcl 8.6

namespace eval netlist {
    namespace export read nodesetNodes
    variable resistorModels {rppd rsil rhigh}
}

# READING

# Returns a dict of subcircuit name -> {ports {...} instances {{name nodes model} ...}}, all in
# lower case as ngspice sees them. Only X instances are kept, because every device of the
# project's cells and of the kit is a subcircuit call.
proc netlist::read {paths} {
    set subcircuits [dict create]
    set seen {}
    foreach path $paths {
        readFile [file normalize $path] subcircuits seen
    }
    return $subcircuits
}

proc netlist::logicalLines {path} {
    if {![file isfile $path]} { error "$path: no such file" }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} { error "$path: continuation line before any statement" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc netlist::readFile {path subcircuitsName seenName} {
    upvar 1 $subcircuitsName subcircuits $seenName seen
    if {$path in $seen} { return }
    lappend seen $path
    set current {}
    foreach line [logicalLines $path] {
        set line [string tolower $line]
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .include {
                set name [string trim [lindex $words 1] {"'}]
                if {[file pathtype $name] ne "absolute"} { set name [file join [file dirname $path] $name] }
                readFile [file normalize $name] subcircuits seen
            }
            .subckt {
                if {$current ne ""} { error "$path: .subckt [lindex $words 1] inside $current" }
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} { break }
                    lappend ports $word
                }
                dict set subcircuits $current [dict create ports $ports instances {}]
            }
            .ends {
                if {$current eq ""} { error "$path: .ends outside a subcircuit" }
                set current {}
            }
            x* {
                if {$current eq ""} { continue }
                set positional {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} { break }
                    lappend positional $word
                }
                if {[llength $positional] < 2} { error "$path: instance [lindex $words 0] has no nodes" }
                dict with subcircuits $current {
                    lappend instances [list [lindex $words 0] [lrange $positional 0 end-1] [lindex $positional end]]
                }
            }
        }
    }
    if {$current ne ""} { error "$path: subcircuit $current has no .ends" }
}

# NODESET NODES

# A net that only resistors touch gets no diagonal entry in ngspice's KLU matrix, so a
# nodeset on it is refused. Newton solves such nets exactly once their ends are known.
proc netlist::activeNets {subcircuits name memoName} {
    upvar 1 $memoName memo
    if {[dict exists $memo $name]} { return [dict get $memo $name] }
    variable resistorModels
    set active {}
    foreach instance [dict get $subcircuits $name instances] {
        lassign $instance instanceName nodes model
        if {[dict exists $subcircuits $model]} {
            set childPorts [dict get $subcircuits $model ports]
            if {[llength $childPorts] != [llength $nodes]} {
                error "$name: $instanceName has [llength $nodes] nodes, $model has [llength $childPorts] ports"
            }
            set childActive [activeNets $subcircuits $model memo]
            foreach node $nodes port $childPorts {
                if {$port in $childActive} { lappend active $node }
            }
        } elseif {$model ni $resistorModels} {
            lappend active {*}$nodes
        }
    }
    set active [lsort -unique $active]
    dict set memo $name $active
    return $active
}

# Flattened names (as ngspice prints them) of every inner net of top, instantiated as
# prefix, that a device other than a resistor touches. The ports of top are the
# testbench's nets, and the nets inside the kit's own cells are left to Newton.
proc netlist::nodesetNodes {subcircuits top prefix} {
    if {![dict exists $subcircuits $top]} { error "no subcircuit $top" }
    set memo [dict create]
    set nodes {}
    walk $subcircuits $top [string tolower $prefix] memo nodes
    return $nodes
}

proc netlist::walk {subcircuits name prefix memoName nodesName} {
    upvar 1 $memoName memo $nodesName nodes
    set ports [dict get $subcircuits $name ports]
    foreach net [activeNets $subcircuits $name memo] {
        if {$net in $ports || $net eq "0"} { continue }
        lappend nodes $prefix.$net
    }
    foreach instance [dict get $subcircuits $name instances] {
        lassign $instance instanceName instanceNodes model
        if {[dict exists $subcircuits $model]} {
            walk $subcircuits $model $prefix.$instanceName memo nodes
        }
    }
}
