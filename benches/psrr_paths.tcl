# Usage: tclsh benches/psrr_paths.tcl ?-codes {0 15}? ?-jobs N?
#
# Breaks the rejection of VDDA at 1 kHz into its paths by superposition. The product's
# power-up (benches/twopass.tcl) gives the nodesets, benches/psrr_paths.sp drives each
# block's VDDA alone and then all at once on a copy of the circuit with split supplies,
# and benches/psrr.sp runs on the product's own netlist at the same codes, against which
# the copy is held.

package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts netlist.tcl]
source [file join $root benches twopass.tcl]

namespace eval psrrPaths {
    variable root $::root
    # kat_core's devices and wires on VDD, by the first of these nets that they touch
    variable coreLegs {d1 mirror d3 mirror d5 mirror d7 iba d9 ibb nb bias vcp bias}
    variable coreClasses {mirror iba ibb bias rest}
    variable corePorts {vdd vss vg va vb ir3 iba ibb}
}

proc psrrPaths::fail {message} {
    return -code error "psrr_paths: $message"
}

# file, environment and simulation helpers of the whole-circuit two-pass driver
foreach name {environment readText writeText powerUp runBench nodesetNets} {
    interp alias {} psrrPaths::$name {} twopass::$name
}

# CORE WITH A SPLIT SUPPLY

# Statements of one subcircuit in the netlist file, continuation lines joined.
proc psrrPaths::subcircuitLines {path name} {
    set lines {}
    set inside 0
    foreach line [netlist::logicalLines $path] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                lappend lines $line
            }
            continue
        }
        lappend lines $line
        if {[lindex $words 0] eq ".ends"} { return $lines }
    }
    if {$inside} { fail "$path: subcircuit $name has no .ends" }
    fail "$path: no subcircuit $name"
}

# Node positions of an element line: X calls up to their model, two-terminal R and C.
proc psrrPaths::nodeCount {words} {
    switch -- [string index [lindex $words 0] 0] {
        x {
            set count 0
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} { break }
                incr count
            }
            if {$count < 2} { fail "[lindex $words 0] has no nodes" }
            return [expr {$count - 1}]
        }
        r - c { return 2 }
        default { fail "element [lindex $words 0] of a kind the split does not know" }
    }
}

# kat_core as kat_core_split, whose VDD port becomes one port for each class: each
# element on VDD joins the class of the first leg net it touches, or rest.
proc psrrPaths::splitCore {netlist} {
    variable coreLegs
    variable coreClasses
    variable corePorts
    set lines [subcircuitLines $netlist kat_core]
    set header [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    if {[lrange $header 2 end] ne $corePorts} {
        fail "kat_core has ports '[lrange $header 2 end]', the split expects '$corePorts'"
    }

    set counts [dict create]
    foreach class $coreClasses { dict set counts $class 0 }
    set body {}
    foreach line [lrange $lines 1 end-1] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string index [lindex $words 0] 0] eq "."} { fail "kat_core holds '$line'" }
        set count [nodeCount $words]
        set nodes [lrange $words 1 $count]
        if {"vdd" ni $nodes} {
            lappend body $line
            continue
        }
        set class rest
        foreach {net legClass} $coreLegs {
            if {$net in $nodes} { set class $legClass; break }
        }
        dict incr counts $class
        set nodes [lmap node $nodes {expr {$node eq "vdd" ? "vdd_$class" : $node}}]
        lappend body [join [concat [lindex $words 0] $nodes [lrange $words [expr {$count + 1}] end]]]
    }
    foreach class [lrange $coreClasses 0 end-1] {
        if {[dict get $counts $class] == 0} { fail "no element of kat_core on VDD falls in class $class" }
    }

    set ports [concat [lmap class $coreClasses {string cat vdd_ $class}] [lrange $corePorts 1 end]]
    set text "* kat_core with VDD split by mirror leg ([join [lmap {class count} $counts {string cat $class " " $count}] {, }] elements), written by benches/psrr_paths.tcl\n"
    append text ".subckt kat_core_split [join $ports]\n[join $body \n]\n.ends kat_core_split\n"
    return $text
}

proc psrrPaths::main {arguments} {
    variable root
    lassign [twopass::options $arguments {0 15} 1] codes jobs
    lassign [twopass::context] folder header netlist temperature

    writeText [file join $folder kat_core_split.spice] [splitCore $netlist]

    powerUp $folder $header $netlist $codes [nodesetNets $header $netlist]
    runBench $folder $header $netlist psrr_paths $codes $temperature $jobs
    runBench $folder $header $netlist psrr $codes $temperature $jobs

    set post [file join $root benches post psrr_paths.tcl]
    if {[catch {exec tclsh $post {*}$codes 2>@1} output]} { fail "$post: $output" }
    puts $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {psrrPaths::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
