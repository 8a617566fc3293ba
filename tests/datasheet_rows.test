package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet_rows.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] katslope_[file rootname [file tail [info script]]]_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc case {name} {
    file join $::root tests cases $name
}

test readRows-1 {rows of the file and of the file it includes, in order} -body {
    lmap row [datasheet::readRows [case datasheet_rows.toml]] { dict get $row name }
} -result {phase_margin_core psrr_stretch short_current buffer_output_resistance}

test readRows-2 {a missing include fails} -body {
    set path [makeFile "include = \"tests/cases/no_such.toml\"\n" broken.toml]
    datasheet::readRows $path
} -returnCodes error -match glob -result {*no_such.toml: no such file}

test readValues-1 {quoted places keep their commas} -body {
    dict get [datasheet::readValues [case datasheet_values.csv]] short_current
} -result {{tt 520.8} {{tt, 3sigma of 30 samples} 610.2} {{tt, 3sigma of 30 samples} 480.5}}

test readValues-2 {a value that is not a number fails} -body {
    datasheet::readValues [case datasheet_values_garbled.csv]
} -returnCodes error -match glob -result {*line 2: 'ninety' is not a number}

test readValues-3 {a missing file fails} -body {
    datasheet::readValues [case no_such_values.csv]
} -returnCodes error -match glob -result {*no such file}

test cell-1 {least and greatest of a corner, in either order} -body {
    list [datasheet::cell {{tt 2.5} {tt 1.25} {slow 9}} tt] [datasheet::cell {{tt 1.25} {tt 2.5} {slow 9}} tt]
} -result {{1.25 to 2.5} {1.25 to 2.5}}

test cell-2 {a corner that is not run is blank, and slow is not read as tt} -body {
    list [datasheet::cell {{slow 9} {fast 3}} tt] [datasheet::cell {{slow 9} {fast 3}} slow]
} -result {{} 9}

test table-1 {limits, stretch, corners and sources} -body {
    set rows [datasheet::readRows [case datasheet_rows.toml]]
    set values [datasheet::readValues [case datasheet_values.csv]]
    lrange [split [datasheet::table $rows $values "CI run of test"] \n] 4 end
} -result {{| phase_margin_core | min 50 | deg | 98.1 | 100.5 | 93.6 | transistors, blocks extracted |} {| psrr_stretch (stretch) | min 45 | dB | no value | no value | no value | transistors, blocks extracted |} {| short_current | max 1000 | uA | 480.5 to 610.2 |  |  | transistors, blocks extracted |} {| buffer_output_resistance | max 10 | Ohm |  |  | 5.46 | transistors, kat_buffer alone |}}

test main-1 {a datasheet without the markers fails} -body {
    set path [makeFile "no markers here\n" sheet.md]
    set ::datasheet::root $::root
    datasheet::main [list [file dirname [case datasheet_values.csv]] "CI run of test" $path]
} -returnCodes error -match glob -result {*values.csv: no such file}

cleanupTests
