package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts schematic_equivalence.tcl]

proc case {name} {
    file join $::root tests cases $name
}

# NETLIST TEXT

test equivalence-1 {the port list and the device lines of a level shifter netlist are read in order} -body {
    lassign [netlistContents [case equivalence_lvlshift.spice]] name ports devices
    list $name $ports [llength $devices] [lindex $devices 0] [lindex $devices end]
} -result {kat_lvlshift {VDDD VDDA VSS IN OUT} 14 {XMPI INB IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1} {XCWO OUT VSS cparasitic C=1f}}

test equivalence-2 {a netlist compared with itself has no differences} -body {
    compareNetlists [case equivalence_lvlshift.spice] [case equivalence_lvlshift.spice]
} -result {}

test equivalence-3 {a gate moved to another net is reported as one line lost and one added} -body {
    compareNetlists [case equivalence_lvlshift.spice] [case equivalence_lvlshift_gate.spice]
} -result {{lost: XMNQ Q INB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1} {added: XMNQ Q IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1}}

test equivalence-4 {the same devices in another order fail, because mismatch draws follow the order} -body {
    compareNetlists [case equivalence_lvlshift.spice] [case equivalence_lvlshift_order.spice]
} -result {{same device lines in another order}}

test equivalence-5 {two ports swapped in the port list fail} -body {
    compareNetlists [case equivalence_lvlshift.spice] [case equivalence_lvlshift_ports.spice]
} -result {{ports 'VDDD VDDA VSS IN OUT' became 'VDDA VDDD VSS IN OUT'}}

test equivalence-6 {a line the reader does not know fails instead of being skipped} -body {
    catch {netlistContents [case equivalence_lvlshift_include.spice]} message
    string match "*unexpected line '.include extra.spice'" $message
} -result 1

test equivalence-7 {a missing netlist fails} -body {
    catch {compareNetlists [case no_such_netlist.spice] [case equivalence_lvlshift.spice]} message
    string match "*no such file" $message
} -result 1

# NETGEN REPORT

test netgen-1 {a report of uniquely matching circuits gives the device and net counts of the top cell} -body {
    netgenVerdict [case equivalence_netgen_match.txt] kat_lvlshift
} -result {9 8}

test netgen-2 {a report of circuits that do not match fails} -body {
    catch {netgenVerdict [case equivalence_netgen_nomatch.txt] kat_lvlshift} message
    set message
} -match glob -result {*1 compared cells but 0 match uniquely}

test netgen-3 {a report cut off before its final result fails} -body {
    catch {netgenVerdict [case equivalence_netgen_truncated.txt] kat_lvlshift} message
    set message
} -match glob -result {*final result ''}

test netgen-4 {a report that compares another cell fails} -body {
    catch {netgenVerdict [case equivalence_netgen_match.txt] kat_core} message
    set message
} -match glob -result {*no comparison of cell kat_core}

test netgen-5 {a missing report fails} -body {
    catch {netgenVerdict [case no_such_report.txt] kat_lvlshift} message
    string match "*no such file" $message
} -result 1

test equivalence-8 {the command line without cells fails} -body {
    set status [catch {exec [info nameofexecutable] [file join $root scripts schematic_equivalence.tcl] \
        [temporaryDirectory] aafddac} message]
    list $status [string match "*usage*" $message]
} -result {1 1}

cleanupTests
