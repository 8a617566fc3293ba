package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(KLAYOUT_PYTHON)] ? $::env(KLAYOUT_PYTHON) : "/opt/eda/bin/python3"}]
set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set script [file join $root layout rules.py]
set writer [file join $root tests cases rules_layouts.py]

# scratch files outside the checkout
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] katslope_[file rootname [file tail [info script]]]_[pid]]
file mkdir [file join $scratch files]
configure -tmpdir [file join $scratch files]

set layouts [file join $scratch layouts]

proc layout {name} {
    file join $::layouts $name.gds
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc runRules {file args} {
    exec $::python $::script $file {*}$args 2>@1
}

# Every line must read 'name = number', and anything else fails the test.
proc figures {name args} {
    set result {}
    foreach line [split [string trim [runRules [layout $name] {*}$args]] \n] {
        if {![regexp {^(\w+) = (-?[0-9]+(\.[0-9]+)?)$} $line -> key value]} {
            error "unparsed line '$line'"
        }
        dict set result $key $value
    }
    return $result
}

# Checks figures against name-value pairs to one database unit.
proc expect {result pairs} {
    set misses {}
    foreach {key expected} $pairs {
        if {![dict exists $result $key]} {
            lappend misses "$key missing"
        } elseif {![near [dict get $result $key] $expected 0.0011]} {
            lappend misses "$key = [dict get $result $key], expected $expected"
        }
    }
    return $misses
}

proc failure {file args} {
    list [catch {runRules $file {*}$args} message] $message
}

# CASES AND KIT

test layouts-1 {test layouts are written} -body {
    exec $python $writer write $layouts 2>@1
    llength [glob -directory $layouts *.gds]
} -match regexp -result {^[1-9][0-9]+$}

test kit-1 {layer numbers and rule values match the kit's files} -body {
    exec $python $writer kit $pdkRoot 2>@1
} -result {}

# LATCH-UP

test lub-1 {N+ reaching 19.9 um from a tie passes} -body {
    expect [figures lub_19p9] {lub_worst_um 19.9 lub_margin_um 0.1}
} -result {}

test lub-2 {N+ reaching 20.1 um from a tie fails by 0.1 um} -body {
    expect [figures lub_20p1] {lub_worst_um 20.1 lub_margin_um -0.1}
} -result {}

test lub-3 {the farther N+ area is reported, either order} -body {
    list [expect [figures lub_worse_first] {lub_worst_um 20.1}] [expect [figures lub_worse_last] {lub_worst_um 20.1}]
} -result {{} {}}

# far corner 9 um across and 12 um up from the tie's corner
test lub-4 {distance is Euclidean} -body {
    expect [figures lub_diagonal] {lub_worst_um 15.0 lub_margin_um 5.0}
} -result {}

test lub-5 {N+ and P+ inside NWell are neither N+ area nor a tie} -body {
    expect [figures lub_wells] {lub_worst_um 30.0 lub_margin_um -10.0}
} -result {}

test lub-6 {Activ under nSD.block or PWell.block is no N+ area} -body {
    expect [figures lub_blocked] {lub_worst_um 9.0}
} -result {}

test lub-7 {N+ area in a placed subcell} -body {
    expect [figures lub_hierarchy] {lub_worst_um 19.9}
} -result {}

test lub-8 {no N+ area gives a count and no distance} -body {
    set result [figures lub_no_nplus]
    list [dict get $result lub_nplus_areas] [dict exists $result lub_worst_um] [dict exists $result lub_margin_um]
} -result {0 0 0}

test lub-9 {N+ area without any tie fails} -body {
    failure [layout lub_no_tie]
} -match glob -result {1 {*N+ area outside NWell (1 shapes) and no substrate tie*}}

# METAL1

test m1-1 {0.21 um beside a wide line over 2 um fails} -body {
    expect [figures m1_0p21] {m1_wide_lines 1 m1_wide_space_um 0.21 m1_wide_margin_um -0.01}
} -result {}

test m1-2 {0.23 um beside a wide line over 2 um passes} -body {
    expect [figures m1_0p23] {m1_wide_lines 1 m1_wide_space_um 0.23 m1_wide_margin_um 0.01}
} -result {}

test m1-3 {a 0.9 um run is outside the rule} -body {
    lmap name {m1_run0p9_0p21 m1_run0p9_0p23} {
        set result [figures $name]
        list [expect $result {m1_wide_lines 1 m1_wide_neighbours 0}] [dict exists $result m1_wide_space_um]
    }
} -result {{{} 0} {{} 0}}

test m1-4 {the run must be more than 1 um} -body {
    list [dict exists [figures m1_run1p0] m1_wide_space_um] [expect [figures m1_run1p01] {m1_wide_space_um 0.21}]
} -result {0 {}}

test m1-5 {the line must be wider than 0.3 um} -body {
    set result [figures m1_width0p3]
    list [dict get $result m1_wide_lines] [dict exists $result m1_wide_space_um] \
        [expect [figures m1_width0p31] {m1_wide_lines 1 m1_wide_space_um 0.21}]
} -result {0 0 {}}

test m1-6 {two wide lines side by side} -body {
    expect [figures m1_both_wide] {m1_wide_lines 2 m1_wide_space_um 0.21}
} -result {}

test m1-7 {a notch of the wide line's own shape} -body {
    expect [figures m1_notch] {m1_wide_lines 1 m1_wide_space_um 0.21}
} -result {}

test m1-8 {the smaller space is reported, either order} -body {
    list [expect [figures m1_worse_first] {m1_wide_lines 2 m1_wide_space_um 0.21}] \
        [expect [figures m1_worse_last] {m1_wide_lines 2 m1_wide_space_um 0.21}]
} -result {{} {}}

# METAL2 TO METAL5

test mn-1 {Metal2 at 0.23 um fails} -body {
    expect [figures m2_0p23] {mn_wide_lines 1 mn_wide_space_um 0.23 mn_wide_margin_um -0.01 mn_wide_metal 2}
} -result {}

test mn-2 {Metal2 at 0.25 um passes} -body {
    expect [figures m2_0p25] {mn_wide_lines 1 mn_wide_space_um 0.25 mn_wide_margin_um 0.01 mn_wide_metal 2}
} -result {}

test mn-3 {a 0.35 um line is not wide on Metal2} -body {
    set result [figures m2_width0p35]
    list [dict get $result mn_wide_lines] [dict exists $result mn_wide_space_um]
} -result {0 0}

test mn-4 {the smaller space and its layer are reported, either order} -body {
    list [expect [figures mn_worse_first] {mn_wide_space_um 0.23 mn_wide_metal 3}] \
        [expect [figures mn_worse_last] {mn_wide_space_um 0.23 mn_wide_metal 4}]
} -result {{} {}}

# LINES WIDER THAN 10 UM

test wide10-1 {0.59 um beside a 12 um line over 12 um fails} -body {
    expect [figures wide10_0p59] {wide10_lines 1 wide10_space_um 0.59 wide10_margin_um -0.01 wide10_metal 1
        m1_wide_space_um 0.59 m1_wide_margin_um 0.37}
} -result {}

test wide10-2 {0.61 um beside a 12 um line over 12 um passes} -body {
    expect [figures wide10_0p61] {wide10_lines 1 wide10_space_um 0.61 wide10_margin_um 0.01 wide10_metal 1}
} -result {}

test wide10-3 {a 9 um run is outside the rule} -body {
    set result [figures wide10_run9]
    list [expect $result {wide10_lines 1 wide10_neighbours 0 m1_wide_space_um 0.59}] [dict exists $result wide10_space_um]
} -result {{} 0}

test wide10-4 {the smaller space and its layer are reported, either order} -body {
    list [expect [figures wide10_worse_first] {wide10_lines 2 wide10_space_um 0.59 wide10_metal 2}] \
        [expect [figures wide10_worse_last] {wide10_lines 2 wide10_space_um 0.59 wide10_metal 5}]
} -result {{} {}}

# TOPMETAL2

test tm2-1 {4.9 um beside a 6 um line over 60 um fails} -body {
    expect [figures tm2_4p9] {tm2_wide_lines 1 tm2_wide_space_um 4.9 tm2_wide_margin_um -0.1}
} -result {}

test tm2-2 {5.1 um beside a 6 um line over 60 um passes} -body {
    expect [figures tm2_5p1] {tm2_wide_lines 1 tm2_wide_space_um 5.1 tm2_wide_margin_um 0.1}
} -result {}

test tm2-3 {the smaller space is reported, either order} -body {
    list [expect [figures tm2_worse_first] {tm2_wide_space_um 4.9}] [expect [figures tm2_worse_last] {tm2_wide_space_um 4.9}]
} -result {{} {}}

test tm2-4 {lines inside IND are not measured} -body {
    set result [figures tm2_inductor]
    list [dict get $result tm2_wide_lines] [dict exists $result tm2_wide_space_um]
} -result {0 0}

# OUTPUT AND FAILURES

test output-1 {a class without wide lines prints its count only} -body {
    dict keys [figures lub_19p9]
} -result {lub_worst_um lub_margin_um m1_wide_lines mn_wide_lines wide10_lines tm2_wide_lines}

test output-2 {the named top cell is measured} -body {
    list [expect [figures two_tops other] {lub_worst_um 20.1}] [expect [figures two_tops top] {lub_worst_um 19.9}]
} -result {{} {}}

test failure-1 {missing file} -body {
    failure [file join $scratch absent.gds]
} -match glob -result {1 {*absent.gds: no such file*}}

test failure-2 {text instead of GDS} -setup {
    set file [makeFile "not a layout" garbled.gds]
} -body {
    failure $file
} -cleanup {
    removeFile garbled.gds
} -match glob -result {1 {*garbled.gds: not a readable layout*}}

test failure-3 {truncated GDS} -setup {
    set file [file join $scratch truncated.gds]
    set channel [open [layout lub_19p9] rb]
    set data [read $channel 150]
    close $channel
    set channel [open $file wb]
    puts -nonewline $channel $data
    close $channel
} -body {
    failure $file
} -cleanup {
    file delete $file
} -match glob -result {1 {*truncated.gds: not a readable layout*}}

test failure-4 {missing top cell} -body {
    failure [layout lub_19p9] kat_core
} -match glob -result {1 {*no cell kat_core*}}

test failure-5 {two top cells and none named} -body {
    failure [layout two_tops]
} -match glob -result {1 {*2 top cells (other top), name one*}}

test failure-6 {nothing on the measured layers} -body {
    failure [layout no_shapes]
} -match glob -result {1 {*cell top has no shapes on the measured layers*}}

cleanupTests
file delete -force $scratch
