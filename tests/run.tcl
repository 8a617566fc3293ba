package require Tcl 8.6

set testDirectory [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $testDirectory -types f *.test]]
if {[llength $files] == 0} {
    puts "no test files in $testDirectory"
    puts "0 passed, 1 failed"
    exit 1
}

# EACH FILE IN ITS OWN INTERPRETER

# A file that crashes or prints no summary counts as one failure, and a
# skipped test counts as failed because it did not run.
set passed 0
set failed 0
foreach file $files {
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    set output [read $channel]
    set status [catch {close $channel} message]
    puts -nonewline $output

    set name [file tail $file]
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)\\s*$" $output \
            -> total filePassed fileSkipped fileFailed]} {
        puts "$name: no summary, exit status $status: $message"
        incr failed
        continue
    }
    if {$fileSkipped > 0} {
        puts "$name: $fileSkipped skipped, counted as failed"
    }
    incr passed $filePassed
    incr failed [expr {$fileFailed + $fileSkipped}]
    if {$status != 0 && $fileFailed + $fileSkipped == 0} {
        puts "$name: exit status $status: $message"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
