# Usage: tclsh scripts/datasheet_rows.tcl RUN_SPEC_FOLDER RUN_NAME DATASHEET
#
# Rewrites the rows table of the datasheet, between its two marker lines, from a
# sign-off run's spec/values.csv and the rows of signoff/katslope.toml and the
# files it includes.

package require Tcl 8.6

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt slow fast}
    variable begin "<!-- rows table: written by scripts/datasheet_rows.tcl, do not edit -->"
    variable end "<!-- end of rows table -->"
    # where each bench's figures come from
    variable sources {
        sweep "transistors, blocks extracted" op "transistors, blocks extracted"
        stability "transistors, blocks extracted" startup "transistors, blocks extracted"
        noise "transistors, blocks extracted" psrr "transistors, blocks extracted"
        core_mismatch "transistors, blocks extracted" startup_state "transistors, blocks extracted"
        brownout "transistors, blocks extracted" vddd_late "transistors, blocks extracted"
        buffer "transistors, blocks extracted" short "transistors, blocks extracted"
        model "model against transistors" lvlshift "transistors, schematic"
        resistors "kit resistor models" logic "RTL, gates and model" flow "routed decoder"
        buffer_out "transistors, kat_buffer alone" code_change "transistors, blocks extracted"
    }
}

proc datasheet::readText {path} {
    if {![file isfile $path]} { error "$path: no such file" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of a configuration and of every file it includes, as a list of dicts in file order.
proc datasheet::readRows {path} {
    variable root
    set rows {}
    set row {}
    set section ""
    foreach line [split [readText $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> section] || [regexp {^\[(\w+)\]$} $line -> section]} {
            if {[dict size $row] > 0} { lappend rows $row }
            set row {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            if {$section eq ""} { error "$path: unreadable line '$line'" }
            continue
        }
        if {$section eq "" && $key eq "include"} {
            foreach included [regexp -all -inline {"[^"]+"} $value] {
                lappend rows {*}[readRows [file join $root [string trim $included \"]]]
            }
            continue
        }
        if {$section ne "spec"} { continue }
        if {[regexp {^"(.*)"\s*$} $value -> text]} { set value $text }
        dict set row $key $value
    }
    if {[dict size $row] > 0} { lappend rows $row }
    set specRows {}
    foreach row $rows {
        if {[dict exists $row figure]} { lappend specRows $row }
    }
    return $specRows
}

# values.csv as a dict: row name -> list of {where value}
proc datasheet::readValues {path} {
    set lines [split [string trim [readText $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$path: header '[lindex $lines 0]'" }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![regexp {^([^,"]+),("[^"]*"|[^,]*),([^,]*),([^,]*),([^,]*)$} $line -> name where value unit netlist]} {
            error "$path line $number: unreadable '$line'"
        }
        if {![string is double -strict $value]} { error "$path line $number: '$value' is not a number" }
        dict lappend values $name [list [string trim $where \"] $value]
    }
    return $values
}

proc datasheet::number {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude == 0} { return 0 }
    if {$magnitude >= 100} { return [format %.1f $value] }
    if {$magnitude >= 1} { return [format %.3g $value] }
    return [format %.3g $value]
}

# The figure of one row at one corner: a value, or the least and greatest of several.
proc datasheet::cell {entries corner} {
    set found {}
    foreach entry $entries {
        lassign $entry where value
        if {[lindex [split $where " ,"] 0] eq $corner} { lappend found $value }
    }
    if {[llength $found] == 0} { return "" }
    set low [tcl::mathfunc::min {*}$found]
    set high [tcl::mathfunc::max {*}$found]
    if {$low == $high} { return [number $low] }
    return "[number $low] to [number $high]"
}

proc datasheet::limit {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts "min [dict get $row min]" }
    if {[dict exists $row max]} { lappend parts "max [dict get $row max]" }
    return [join $parts ", "]
}

proc datasheet::table {rows values runName} {
    variable corners
    variable sources
    set lines [list "Figures from the $runName. A blank cell is a corner where the row is not run, and a row with\
        mismatch samples gives the mean less and plus three sigma." "" \
        "| row | limit | unit | tt | slow | fast | source |" "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set name [dict get $row name]
        set bench [lindex [split [dict get $row figure] .] 0]
        if {![dict exists $sources $bench]} { error "row $name: no source known for bench $bench" }
        set entries [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set cells {}
        foreach corner $corners {
            set text [cell $entries $corner]
            if {$text eq "" && [llength $entries] == 0} { set text "no value" }
            lappend cells $text
        }
        set title $name
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} { append title " (stretch)" }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        lappend lines "| $title | [limit $row] | $unit | [join $cells { | }] | [dict get $sources $bench] |"
    }
    return [join $lines \n]
}

proc datasheet::main {arguments} {
    variable root
    variable begin
    variable end
    if {[llength $arguments] != 3} { error "usage: tclsh scripts/datasheet_rows.tcl RUN_SPEC_FOLDER RUN_NAME DATASHEET" }
    lassign $arguments folder runName path
    if {[string trim $runName] eq ""} { error "the run's name is empty" }
    set rows [readRows [file join $root signoff katslope.toml]]
    set values [readValues [file join $folder values.csv]]
    set text [readText $path]
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} { error "$path: no rows table markers" }
    set text "[string range $text 0 [expr {$first + [string length $begin]}]]\n[table $rows $values $runName]\n\n[string range $text $last end]"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote the rows table of $path from $folder"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
