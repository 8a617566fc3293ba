# Shared by the post scripts: the project's measurement library and the run folder.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts measure.tcl]

proc runFile {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set, so the run folder is unknown"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

proc cornerTemperature {} {
    if {![info exists ::env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP is not set"
    }
    return [measure::checkNumber $::env(SIGNOFF_TEMP) SIGNOFF_TEMP]
}

# Lines of numbers under one line of names, as the decks echo them.
proc readRecords {path names} {
    if {![file isfile $path]} { error "$path: no such file" }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [string map {\" {}} [lindex $lines 0]]]
    if {$header ne $names} { error "$path: header '$header', expected '$names'" }
    set records {}
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} [string map {\" {}} $line]]
        if {[llength $fields] != [llength $names]} {
            error "$path line $lineNumber: [llength $fields] fields, expected [llength $names]"
        }
        set record {}
        foreach name $names field $fields {
            dict set record $name [measure::parseNumber $field "$path line $lineNumber $name"]
        }
        lappend records $record
    }
    if {[llength $records] == 0} { error "$path: no data" }
    return $records
}

# Fails the run unless the core is running at this point.
proc checkCore {dvbe tempC loopError} {
    measure::coreRunning $dvbe $tempC [measure::cardNf $tempC] $loopError
}
