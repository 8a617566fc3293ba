# Reading and writing of the netlist copies that make derives from signoff's
# extraction (scripts/ground_coupling.tcl, scripts/no_selfheat.tcl).

proc readNetlist {path} {
    if {![file isfile $path]} { error "$path: no such file" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Writes the text with the note added to its first comment line, which names
# the source of the netlist, so that the copy says what changed it.
proc writeRewritten {path text note} {
    set text [regsub {^\* ([^\n]*)} $text "* \\1, $note"]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
