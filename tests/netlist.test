package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts netlist.tcl]

proc case {name} {
    file join $::root tests cases $name
}

test nodes-1 {nets that a device other than a resistor touches, flattened} -body {
    set circuit [netlist::read [list [case netlist_cells.spice]]]
    lsort [netlist::nodesetNodes $circuit top xdut]
} -result {xdut.active xdut.gate {xdut.n[1]} xdut.xleft.spare}

test nodes-2 {the prefix is lower case, as ngspice prints it} -body {
    set circuit [netlist::read [list [case netlist_cells.spice]]]
    lsort [netlist::nodesetNodes $circuit top XDUT]
} -result {xdut.active xdut.gate {xdut.n[1]} xdut.xleft.spare}

test nodes-3 {a port that only a resistor touches inside a child stays out} -body {
    set circuit [netlist::read [list [case netlist_cells.spice]]]
    expr {"xdut.resistive" in [netlist::nodesetNodes $circuit top xdut]}
} -result 0

test nodes-4 {continuation lines keep their nodes} -body {
    set circuit [netlist::read [list [case netlist_cells.spice]]]
    lindex [dict get $circuit top instances] 0
} -result {xm1 {gate a vss vss} sg13_hv_nmos}

test nodes-5 {a missing file fails} -body {
    netlist::read [list [case netlist_missing.spice]]
} -returnCodes error -match glob -result {*no such file}

test nodes-6 {a subcircuit with no .ends fails} -body {
    netlist::read [list [case netlist_unbalanced.spice]]
} -returnCodes error -match glob -result {*has no .ends}

test nodes-7 {an instance with the wrong node count fails} -body {
    set circuit [netlist::read [list [case netlist_ports.spice]]]
    netlist::nodesetNodes $circuit top xdut
} -returnCodes error -match glob -result {*has 1 nodes, leaf has 2 ports}

test nodes-8 {an unknown top fails} -body {
    set circuit [netlist::read [list [case netlist_cells.spice]]]
    netlist::nodesetNodes $circuit nowhere xdut
} -returnCodes error -result {no subcircuit nowhere}

cleanupTests
