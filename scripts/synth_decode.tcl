# Maps kat_decode to the sg13g2 standard cells; writes build/kat_decode.v and build/kat_decode.spice.
# Run from anywhere: yosys -c scripts/synth_decode.tcl   (set TMPDIR=/tmp for abc where it is long)
yosys -import
package require json

set root  [file normalize [file join [file dirname [info script]] ..]]
set pdk   [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set scdir $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell
set lib   $scdir/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {![file exists $lib]} {
    set typ [lsort [glob -nocomplain $scdir/lib/sg13g2_stdcell_typ_*.lib]]
    if {$typ eq ""} { error "no typical sg13g2 Liberty in $scdir/lib" }
    set lib [lindex $typ 0]
}
set cellspice $scdir/spice/sg13g2_stdcell.spice
set build $root/build
file mkdir $build
if {![info exists ::env(TMPDIR)] || [string length $::env(TMPDIR)] > 30} { set ::env(TMPDIR) /tmp }

# Cells that the kit's flow keeps out, and the tie cells, which this netlist must not need.
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2 sg13g2_tiehi sg13g2_tielo}

read_liberty -lib $lib
read_slang $root/rtl/kat_decode.sv --top kat_decode
hierarchy -check -top kat_decode
synth -top kat_decode -flatten
set du {}
foreach c $dont_use { lappend du -dont_use $c }
abc -liberty $lib {*}$du
opt_clean -purge
setundef -undriven -zero
check -assert
tee -o $build/kat_decode.stat.txt stat -liberty $lib
write_verilog -noattr -noexpr $build/kat_decode.v
write_json $build/kat_decode.json

# ---------------------------------------------------------------------------
# SPICE: Yosys's write_spice knows neither the kit's pin order nor the supplies,
# so the netlist is written here from the JSON, with each cell's pins in the
# order of its .subckt line in the kit's SPICE and its VDD/VSS on VDDD/VSS.
# ---------------------------------------------------------------------------
set pins [dict create]
set fh [open $cellspice r]
while {[gets $fh line] >= 0} {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
        dict set pins $name [regexp -all -inline {\S+} $rest]
    }
}
close $fh

set fh [open $build/kat_decode.json r]
set mods [dict get [json::json2dict [read $fh]] modules]
close $fh
set top [dict get $mods kat_decode]

# Net name of every bit: the port names (upper case, as the ladder names them), else a netname, else n<bit>.
set bitname [dict create]
set portlist {}
# Port order: RST_N, CODE[3..0], SEL[15..0].
foreach p {rst_n code sel} {
    set bits [dict get $top ports $p bits]
    set w [llength $bits]
    for {set i [expr {$w - 1}]} {$i >= 0} {incr i -1} {
        set nm [string toupper $p]
        if {$w > 1} { append nm "\[$i\]" }
        dict set bitname [lindex $bits $i] $nm
        lappend portlist $nm
    }
}
dict for {nn info} [dict get $top netnames] {
    set bits [dict get $info bits]
    set w [llength $bits]
    for {set i 0} {$i < $w} {incr i} {
        set b [lindex $bits $i]
        if {[dict exists $bitname $b] || ![string is integer -strict $b]} continue
        set clean [string map {\\ "" . _ / _ $ _ : _} $nn]
        dict set bitname $b [expr {$w > 1 ? "n_${clean}_$i" : "n_$clean"}]
    }
}

set errors {}
set lines {}
set k 0
dict for {iname c} [dict get $top cells] {
    set type [dict get $c type]
    if {[lsearch -exact $dont_use $type] >= 0} { lappend errors "$iname: $type is not allowed" }
    if {![dict exists $pins $type]} { lappend errors "$iname: $type has no subcircuit in the kit"; continue }
    set conn [dict get $c connections]
    set nodes {}
    foreach pin [dict get $pins $type] {
        switch -- $pin {
            VDD { lappend nodes VDDD; continue }
            VSS { lappend nodes VSS; continue }
        }
        if {![dict exists $conn $pin] || [llength [dict get $conn $pin]] != 1} {
            lappend errors "$iname ($type): pin $pin unconnected"; continue
        }
        set b [lindex [dict get $conn $pin] 0]
        if {![string is integer -strict $b]} {
            lappend errors "$iname ($type): pin $pin tied to constant '$b'"; continue
        }
        lappend nodes [dict get $bitname $b]
    }
    foreach pin [dict keys $conn] {
        if {[lsearch -exact [dict get $pins $type] $pin] < 0} { lappend errors "$iname ($type): pin $pin not in the kit's subcircuit" }
    }
    lappend lines "X[incr k] [join $nodes] $type"
}
# Every output port must be driven by a cell (no constant or feed-through left).
foreach p {sel} {
    foreach b [dict get $top ports $p bits] {
        if {![string is integer -strict $b]} { lappend errors "output bit of $p is constant '$b'" }
    }
}
if {[llength $errors]} {
    foreach e $errors { puts stderr "synth_decode: $e" }
    error "synth_decode: [llength $errors] netlist errors"
}

set fh [open $build/kat_decode.spice w]
puts $fh "* kat_decode: sg13g2 standard cells, from scripts/synth_decode.tcl; supplies VDDD and VSS"
puts $fh ".subckt kat_decode VDDD VSS [join $portlist]"
foreach l $lines { puts $fh $l }
puts $fh ".ends kat_decode"
close $fh
puts "synth_decode: $k cells, no tie cells, every pin connected; wrote $build/kat_decode.v and $build/kat_decode.spice"
