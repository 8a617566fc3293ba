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

# POWER-UP CACHE

proc cacheFiles {name header cells} {
    set folder [makeDirectory $name]
    set headerPath [file join $folder header.spice]
    set cellsPath [file join $folder cells.spice]
    twopass::writeText $headerPath $header
    twopass::writeText $cellsPath $cells
    list $folder $headerPath $cellsPath
}

test cache-1 {the key leaves out comment lines but follows the corner, the cells and the codes} -body {
    lassign [cacheFiles key_a "* slow\n.temp -40\n" "* The cells of bench sweep\nR1 a 0 1k\n"] - h1 c1
    lassign [cacheFiles key_b "* slow\n.temp -40\n" "* The cells of bench psrr\nR1 a 0 1k\n"] - h2 c2
    lassign [cacheFiles key_c "* slow\n.temp 125\n" "* The cells of bench sweep\nR1 a 0 1k\n"] - h3 c3
    lassign [cacheFiles key_d "* slow\n.temp -40\n" "* The cells of bench sweep\nR1 a 0 2k\n"] - h4 c4
    set same [twopass::cacheKey $h1 $c1 deck {0 1} xdut.va]
    list [expr {$same eq [twopass::cacheKey $h2 $c2 deck {0 1} xdut.va]}] \
         [expr {$same eq [twopass::cacheKey $h3 $c3 deck {0 1} xdut.va]}] \
         [expr {$same eq [twopass::cacheKey $h4 $c4 deck {0 1} xdut.va]}] \
         [expr {$same eq [twopass::cacheKey $h1 $c1 deck {0 2} xdut.va]}] \
         [expr {$same eq [twopass::cacheKey $h1 $c1 other {0 1} xdut.va]}]
} -result {1 0 0 0 0}

test cache-2 {the first run holds the key, and a later run takes the nodesets it left} -setup {
    set ::env(KATSLOPE_POWERUP_CACHE) [makeDirectory cache_two]
    set first [makeDirectory cache_two_first]
    set second [makeDirectory cache_two_second]
    twopass::writeText [file join $first nodeset_code3.spice] ".nodeset v(xdut.va) = 0.7\n"
} -body {
    set claimed [twopass::fromCache $first k2 {3}]
    set holder [string trim [twopass::readText [file join $::env(KATSLOPE_POWERUP_CACHE) k2.lock]]]
    twopass::toCache $first k2 {3}
    set taken [twopass::fromCache $second k2 {3}]
    list $claimed [expr {$holder == [pid]}] [file exists [file join $::env(KATSLOPE_POWERUP_CACHE) k2.lock]] \
         $taken [twopass::readText [file join $second nodeset_code3.spice]]
} -cleanup {
    unset ::env(KATSLOPE_POWERUP_CACHE)
} -result [list 0 1 0 1 ".nodeset v(xdut.va) = 0.7\n"]

test cache-3 {a key held by a process that is gone is taken over} -setup {
    set ::env(KATSLOPE_POWERUP_CACHE) [makeDirectory cache_stale]
    set gone [exec sh -c {echo $$}]
    twopass::writeText [file join $::env(KATSLOPE_POWERUP_CACHE) k3.lock] "$gone\n"
} -body {
    list [twopass::fromCache [makeDirectory cache_stale_run] k3 {0}] \
         [string trim [twopass::readText [file join $::env(KATSLOPE_POWERUP_CACHE) k3.lock]]]
} -cleanup {
    unset ::env(KATSLOPE_POWERUP_CACHE)
} -result [list 0 [pid]]

test cache-4 {a run waits while a live process holds the key, then takes what it left} -setup {
    set cache [makeDirectory cache_wait]
    set ::env(KATSLOPE_POWERUP_CACHE) $cache
    set twopass::pollMs 50
    set holder [exec sh -c "sleep 0.5; mkdir -p '$cache/k4'; echo '.nodeset v(x) = 1' > '$cache/k4/nodeset_code0.spice'; echo 'run in elsewhere' > '$cache/k4/done'; rm -f '$cache/k4.lock'" &]
    twopass::writeText [file join $cache k4.lock] "$holder\n"
} -body {
    set folder [makeDirectory cache_wait_run]
    list [twopass::fromCache $folder k4 {0}] [string trim [twopass::readText [file join $folder nodeset_code0.spice]]]
} -cleanup {
    set twopass::pollMs 2000
    unset ::env(KATSLOPE_POWERUP_CACHE)
} -result {1 {.nodeset v(x) = 1}}

test cache-5 {a power-up that fails frees its key and leaves no nodesets} -setup {
    set ::env(KATSLOPE_POWERUP_CACHE) [makeDirectory cache_fail]
    lassign [cacheFiles cache_fail_run "* tt\n.temp 27\n" "* cells\nXnone a b no_such_cell\n"] folder header cells
} -body {
    set status [catch {twopass::powerUp $folder $header $cells {0} {xdut.va}} message]
    list $status [glob -nocomplain -tails -directory $::env(KATSLOPE_POWERUP_CACHE) *]
} -cleanup {
    unset ::env(KATSLOPE_POWERUP_CACHE)
} -result {1 {}}

cleanupTests
