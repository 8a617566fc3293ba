package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches twopass.tcl]

# scratch files outside the checkout
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] katslope_twopass_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc case {name} {
    file join $::root tests cases $name
}

# POWER-UP SCHEDULE

test schedule-1 {code pins step through the codes at the dwell} -body {
    twopass::codeSources {0 1 2 3}
} -result [join [list \
    "Vcode0 code0_source 0 pwl(0 0 10u 0 3e-05 0 3.0002e-05 {vddd} 4e-05 {vddd} 4.0002e-05 0 5e-05 0 5.0002e-05 {vddd})" \
    "Vcode1 code1_source 0 pwl(0 0 10u 0 4e-05 0 4.0002e-05 {vddd})" \
    "Vcode2 code2_source 0 pwl(0 0 10u 0)" \
    "Vcode3 code3_source 0 pwl(0 0 10u 0)"] \n]

test schedule-2 {a single code ramps with VDDD and holds} -body {
    lindex [split [twopass::codeSources {15}] \n] 3
} -result "Vcode3 code3_source 0 pwl(0 0 10u {vddd})"

test schedule-3 {samples fall just before each code edge} -body {
    lmap time [twopass::sampleTimes {4 5 6}] {format %.5g $time}
} -result {2.9e-05 3.9e-05 4.9e-05}

# RAW FILES

test raw-1 {names and points of an ASCII raw file} -body {
    lassign [twopass::readRaw [case twopass_small_raw.txt]] names points
    list $names [lindex $points 2]
} -result {{time v(xdut.va) v(xdut.vb)} {2.000000000000000e-05 7.200000000000000e-01 7.300000000000000e-01}}

test raw-2 {fewer values than the announced points fail} -body {
    twopass::readRaw [case twopass_short_raw.txt]
} -returnCodes error -match glob -result {*3 points, 4 announced}

test raw-3 {a value that is not a number fails} -body {
    twopass::readRaw [case twopass_nan_raw.txt]
} -returnCodes error -match glob -result {*'nan' is not a number}

test raw-5 {only the points at the asked times are kept} -body {
    lassign [twopass::readRaw [case twopass_small_raw.txt] {1e-05} 1e-9] names points
    lmap point $points {lindex $point 1}
} -result {7.000000000000000e-01}

test raw-6 {a value line with two words fails} -body {
    twopass::readRaw [case twopass_garbled_raw.txt]
} -returnCodes error -match glob -result {*unreadable value line*}

test raw-4 {a missing file fails} -body {
    twopass::readRaw [case twopass_missing_raw.txt]
} -returnCodes error -match glob -result {*no such file}

# NODESETS

test nodesets-1 {each code takes the nodes of xdut at its own sample} -setup {
    set folder [makeDirectory nodesets]
} -body {
    set names {time v(vout) v(xdut.va) {v(xdut.xladder.a[3])} i(vvdda)}
    set points {{2.8e-05 1 2 3 4} {2.9e-05 0.9 0.7 0.01 -1e-4} {3.9e-05 0.8 0.71 0.02 -2e-4}}
    twopass::writeNodesets $folder $names $points {4 5} {xdut.va xdut.xladder.a[3]}
    list [viewFile nodeset_code4.spice $folder] [viewFile nodeset_code5.spice $folder]
} -result [list \
    "* settled power-up state for code 4 at 2.9e-05 s\n.nodeset v(xdut.va) = 0.7\n.nodeset v(xdut.xladder.a\[3\]) = 0.01" \
    "* settled power-up state for code 5 at 3.9e-05 s\n.nodeset v(xdut.va) = 0.71\n.nodeset v(xdut.xladder.a\[3\]) = 0.02"]

test nodesets-2 {a sample time missing from the grid fails} -setup {
    set folder [makeDirectory nodesets_gap]
} -body {
    twopass::writeNodesets $folder {time v(xdut.va)} {{2.9e-05 0.7}} {4 5} {xdut.va}
} -returnCodes error -match glob -result {*no point at 3.9e-05 s}

test nodesets-3 {a node missing from the raw file fails} -setup {
    set folder [makeDirectory nodesets_none]
} -body {
    twopass::writeNodesets $folder {time v(vout) v(xdut.va)} {{2.9e-05 0.7 0.7}} {4} {xdut.va xdut.vb}
} -returnCodes error -match glob -result {*holds no v(xdut.vb)}

# RUNS

test runs-1 {every deck runs and leaves its log} -setup {
    set folder [makeDirectory runs_good]
    file copy -force [case twopass_good.sp] [file join $folder one.sp]
    file copy -force [case twopass_good.sp] [file join $folder two.sp]
} -body {
    twopass::runSpices $folder {one.sp two.sp} 2
    list [file exists [file join $folder one.log]] [file exists [file join $folder two.log]]
} -result {1 1}

test runs-2 {a deck that ngspice refuses fails the run, whatever its neighbour did} -setup {
    set folder [makeDirectory runs_bad]
    file copy -force [case twopass_good.sp] [file join $folder one.sp]
    file copy -force [case twopass_bad.sp] [file join $folder two.sp]
} -body {
    twopass::runSpices $folder {one.sp two.sp} 2
} -returnCodes error -match glob -result {twopass: two.sp: *}

# POWER-UP

test powerup-1 {a power-up that ngspice refuses fails and leaves no nodesets} -setup {
    set folder [makeDirectory powerup_fail]
    set header [file join $folder header.spice]
    set cells [file join $folder cells.spice]
    twopass::writeText $header "* tt\n.temp 27\n"
    twopass::writeText $cells "* cells\nXnone a b no_such_cell\n"
} -body {
    set status [catch {twopass::powerUp $folder $header $cells {0} {xdut.va}} message]
    list $status [glob -nocomplain -tails -directory $folder nodeset_*]
} -result {1 {}}

cleanupTests
