package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

# scratch files outside the checkout
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] katslope_[file rootname [file tail [info script]]]_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# The kit's xschemrc sources files of the kit named by PDK, and appends
# XSCHEM_USER_LIBRARY_PATH to the symbol path, where xschem/katslope.sym lies.
# xschem exits 1 with no netlist when HOME has no .xschem.
# xschem runs in the scratch folder, because from the project root it finds
# spice/katslope.spice through the symbol's .include and orders the pins by
# its .subckt line, which would hide a wrong pin order on the symbol.
proc netlistCase {name} {
    set ::env(PDK_ROOT) $::pdkRoot
    set ::env(PDK) ihp-sg13g2
    set ::env(XSCHEM_USER_LIBRARY_PATH) [file join $::root xschem]
    file mkdir [file join $::env(HOME) .xschem]
    set folder [file join $::scratch [file rootname $name]]
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        exec xschem -n -s -q -x --rcfile [file join $::pdkRoot ihp-sg13g2 libs.tech xschem xschemrc] \
            --tcl {set undo_type memory} -o $folder [file join $::root tests cases $name] >& [file join $folder xschem.log]
    } finally {
        cd $here
    }
    set netlist [file join $folder [file rootname $name].spice]
    if {![file isfile $netlist]} {
        error "xschem wrote no $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    return $text
}

# The ports of .subckt katslope, each mapped to the net that the case
# schematic labels it with.
proc expectedLine {} {
    set channel [open [file join $::root spice katslope.spice]]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\.subckt\s+katslope\s+(.*)$} $text -> ports]} {
        error "spice/katslope.spice has no .subckt katslope"
    }
    set nets {VDDA AVDD VDDD DVDD VSS GND RST_N RESET VOUT REF}
    set line xref
    foreach port [regexp -all -inline {\S+} $ports] {
        if {[regexp {^CODE\[(\d)\]$} $port -> bit]} {
            append line " B\[$bit\]"
        } elseif {[dict exists $nets $port]} {
            append line " [dict get $nets $port]"
        } else {
            error "port $port of katslope is not on the symbol"
        }
    }
    return "$line katslope"
}

test symbol-1 {the instance line lists the nets in the order of .subckt katslope} -body {
    set netlist [netlistCase katslope_symbol.sch]
    set lines [lsearch -all -inline -regexp [split $netlist \n] {^xref\s}]
    list [llength $lines] [expr {[lindex $lines 0] eq [expectedLine]}] [expectedLine]
} -result {1 1 {xref AVDD DVDD GND B[3] B[2] B[1] B[0] RESET REF katslope}}

test symbol-2 {the netlist takes the subcircuit from spice/katslope.spice} -body {
    set netlist [netlistCase katslope_symbol.sch]
    list [regexp -line {^\.include spice/katslope\.spice$} $netlist] [regexp -line -nocase {^\.subckt katslope\s} $netlist]
} -result {1 0}

file delete -force $scratch
cleanupTests
