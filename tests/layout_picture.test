package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(KLAYOUT_PYTHON)] ? $::env(KLAYOUT_PYTHON) : "/opt/eda/bin/python3"}]
set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set script [file join $root scripts layout_picture.py]
set properties [file join $pdkRoot ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]

# scratch files outside the checkout
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] katslope_[file rootname [file tail [info script]]]_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# A cell of one Metal1 box, 12.5 um by 4 um, with its origin inside it.
set gds [file join $scratch box_cell.gds]
exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("box_cell")
cell.shapes(layout.layer(8, 0)).insert(db.DBox(-2.5, -1.0, 10.0, 3.0))
layout.write(sys.argv[1])
} $gds

proc picture {args} {
    set status [catch {exec $::python $::script {*}$args 2>@1} output]
    list $status $output
}

test picture-1 {the caption gives the cell's width and height in um} -body {
    set png [file join $scratch box_cell.png]
    lassign [picture $gds $properties "test run" $png] status output
    list $status $output [file size $png]
} -match glob -result {0 {wrote *box_cell.png: box_cell, 12.5 x 4.0 um, drawn layout, test run} [1-9]*}

test picture-2 {a missing GDS fails} -body {
    picture [file join $scratch absent.gds] $properties "test run" [file join $scratch absent.png]
} -match glob -result {1 {*absent.gds: no such file*}}

test picture-3 {missing layer properties fail} -body {
    picture $gds [file join $scratch absent.lyp] "test run" [file join $scratch b.png]
} -match glob -result {1 {*absent.lyp: no such file*}}

test picture-4 {a GDS without a top cell of its own name fails} -body {
    file copy -force $gds [file join $scratch other.gds]
    picture [file join $scratch other.gds] $properties "test run" [file join $scratch c.png]
} -match glob -result {1 {*no top cell other*}}

test picture-5 {a garbled GDS fails} -body {
    set garbled [file join $scratch garbled.gds]
    set channel [open $garbled w]
    puts $channel "not a stream file"
    close $channel
    lindex [picture $garbled $properties "test run" [file join $scratch e.png]] 0
} -result 1

test picture-6 {an empty run name fails} -body {
    lindex [picture $gds $properties "" [file join $scratch d.png]] 0
} -result 1

file delete -force $scratch
cleanupTests
