package require Tcl 8.6

namespace eval measure {
    namespace export readTable readSweeps readVectors readVectorSweeps joinSweeps \
        lineFit valueAt largestKink targetSlope sweepFigures settleTime followerError loopGain \
        stackRuns readLoopGain readRejection unityCrossing phaseMargin noiseShares idealDvbe coreRunning cardNf figure

    variable boltzmannOverCharge 8.617333e-5   ;# V/K
    variable codes 16
    variable numberPattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable infinitePattern {^[-+]?(nan|inf|infinity)$}
}

# NUMBERS

proc measure::parseNumber {text where} {
    variable numberPattern
    variable infinitePattern
    if {[regexp -nocase $infinitePattern $text]} {
        error "$where: $text is not a finite number"
    }
    if {![regexp $numberPattern $text]} {
        error "$where: '$text' is not a number"
    }

    # scan reads leading zeros as decimal, where expr would take octal
    scan $text %g value
    return $value
}

proc measure::isName {text} {
    variable numberPattern
    variable infinitePattern
    expr {![regexp $numberPattern $text] && ![regexp -nocase $infinitePattern $text]}
}

proc measure::checkNumber {value name} {
    variable infinitePattern
    if {![string is double -strict $value] || [regexp -nocase $infinitePattern $value]} {
        error "$name: '$value' is not a finite number"
    }
    return $value
}

proc measure::checkList {values name minimum} {
    if {[llength $values] < $minimum} {
        error "$name: [llength $values] points, at least $minimum needed"
    }
    set index 0
    foreach value $values {
        checkNumber $value "$name point $index"
        incr index
    }
    return $values
}

proc measure::checkIncreasing {values name} {
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] <= [lindex $values $i-1]} {
            error "$name must rise, but point $i is [lindex $values $i] after [lindex $values $i-1]"
        }
    }
}

# COMPLEX ARITHMETIC

proc measure::checkComplex {values name minimum} {
    if {[llength $values] < $minimum} {
        error "$name: [llength $values] points, at least $minimum needed"
    }
    set index 0
    foreach value $values {
        if {[llength $value] != 2} {
            error "$name point $index: '$value' is not a pair {real imaginary}"
        }
        checkNumber [lindex $value 0] "$name point $index real part"
        checkNumber [lindex $value 1] "$name point $index imaginary part"
        incr index
    }
    return $values
}

proc measure::complexMultiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::complexDivide {a b name} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "$name: division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc measure::complexMagnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc measure::complexPhase {a} {
    expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1.0)}
}

# WRDATA FILES

# ngspice writes, for each vector, its own copy of the scale followed by the
# value (real) or the real and imaginary parts (complex). With wr_vecnames set
# every write starts with a line of names, which is repeated for each write
# appended to the file (set appendwrite). Lines of names therefore split a
# file into runs, and must be identical to the first one.
proc measure::readBlocks {file columns} {
    if {![string is integer -strict $columns] || $columns < 1} {
        error "column count '$columns' is not a positive integer"
    }
    if {![file isfile $file]} {
        error "$file: no such file"
    }
    set channel [open $file r]
    set data [read $channel]
    close $channel

    set blocks {}
    set rows {}
    set header {}
    set lineNumber 0
    foreach line [split $data \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set where "$file line $lineNumber"
        if {[llength $fields] != $columns} {
            error "$where: [llength $fields] fields, expected $columns"
        }

        set names 0
        foreach field $fields {
            if {[isName $field]} {
                incr names
            }
        }
        if {$names == $columns} {
            if {$header eq {}} {
                if {[llength $blocks] > 0 || [llength $rows] > 0} {
                    error "$where: line of names after data without names"
                }
                set header $fields
            } elseif {$fields ne $header} {
                error "$where: names '$fields' differ from the first line '$header'"
            }
            if {[llength $rows] > 0} {
                lappend blocks $rows
                set rows {}
            }
            continue
        }

        set row {}
        set column 0
        foreach field $fields {
            lappend row [parseNumber $field "$where column [incr column]"]
        }
        lappend rows $row
    }
    if {[llength $rows] > 0} {
        lappend blocks $rows
    }
    if {[llength $blocks] == 0} {
        error "$file: no data"
    }
    return $blocks
}

proc measure::transpose {rows} {
    set columns {}
    set count [llength [lindex $rows 0]]
    for {set i 0} {$i < $count} {incr i} {
        set column {}
        foreach row $rows {
            lappend column [lindex $row $i]
        }
        lappend columns $column
    }
    return $columns
}

proc measure::readTable {file columns} {
    set rows [concat {*}[readBlocks $file $columns]]
    return [transpose $rows]
}

# A new run starts at a line of names, or where the scale (first column)
# stops moving in the direction that the run set with its first two points.
proc measure::readSweeps {file columns {count {}}} {
    set sweeps {}
    foreach block [readBlocks $file $columns] {
        set rows [list [lindex $block 0]]
        set direction 0
        foreach row [lrange $block 1 end] {
            set step [expr {[lindex $row 0] - [lindex $rows end 0]}]
            set sign [expr {$step > 0 ? 1 : ($step < 0 ? -1 : 0)}]
            if {$direction == 0 && [llength $rows] == 1} {
                if {$sign == 0} {
                    error "$file: scale repeats [lindex $row 0] at the start of run [expr {[llength $sweeps] + 1}]"
                }
                set direction $sign
                lappend rows $row
            } elseif {$sign == $direction} {
                lappend rows $row
            } else {
                lappend sweeps $rows
                set rows [list $row]
                set direction 0
            }
        }
        lappend sweeps $rows
    }

    set index 0
    foreach rows $sweeps {
        incr index
        if {[llength $rows] < 2} {
            error "$file: run $index has [llength $rows] point, at least 2 needed"
        }
    }
    if {$count ne {} && [llength $sweeps] != $count} {
        error "$file: [llength $sweeps] runs, expected $count"
    }

    set result {}
    foreach rows $sweeps {
        lappend result [transpose $rows]
    }
    return $result
}

proc measure::columnCount {types} {
    if {[llength $types] == 0} {
        error "no vector types given"
    }
    set columns 0
    foreach type $types {
        switch -- $type {
            real    { incr columns 2 }
            complex { incr columns 3 }
            default { error "vector type '$type' is neither real nor complex" }
        }
    }
    return $columns
}

proc measure::splitVectors {table types where} {
    set scale [lindex $table 0]
    set result [list $scale]
    set column 0
    set vector 0
    foreach type $types {
        incr vector
        set ownScale [lindex $table $column]
        for {set i 0} {$i < [llength $scale]} {incr i} {
            if {[lindex $ownScale $i] != [lindex $scale $i]} {
                error "$where: scale of vector $vector differs from the first at point $i"
            }
        }
        if {$type eq "real"} {
            lappend result [lindex $table $column+1]
            incr column 2
        } else {
            set values {}
            foreach real [lindex $table $column+1] imaginary [lindex $table $column+2] {
                lappend values [list $real $imaginary]
            }
            lappend result $values
            incr column 3
        }
    }
    return $result
}

proc measure::readVectors {file types} {
    set table [readTable $file [columnCount $types]]
    return [splitVectors $table $types $file]
}

proc measure::readVectorSweeps {file types {count {}}} {
    set result {}
    set index 0
    foreach table [readSweeps $file [columnCount $types] $count] {
        incr index
        lappend result [splitVectors $table $types "$file run $index"]
    }
    return $result
}

# Runs of one vector, as readVectorSweeps returns them, on one shared scale.
# Returns the scale and the list of each run's values.
proc measure::stackRuns {runs} {
    if {[llength $runs] == 0} {
        error "no runs"
    }
    set scale [lindex $runs 0 0]
    set values {}
    set index 0
    foreach run $runs {
        if {[llength $run] != 2} {
            error "run $index holds [expr {[llength $run] - 1}] vectors, expected 1"
        }
        lassign $run ownScale vector
        if {[llength $ownScale] != [llength $scale]} {
            error "run $index has [llength $ownScale] points, run 0 has [llength $scale]"
        }
        foreach own $ownScale first $scale {
            if {abs($own - $first) > 1e-9 * max(1.0, abs($first))} {
                error "run $index has scale point $own where run 0 has $first"
            }
        }
        lappend values $vector
        incr index
    }
    list $scale $values
}

# FITS

proc measure::lineFit {x y} {
    checkList $x x 3
    checkList $y y 3
    if {[llength $x] != [llength $y]} {
        error "x has [llength $x] points and y [llength $y]"
    }
    set count [llength $x]
    set sumX 0.0
    set sumY 0.0
    foreach u $x v $y {
        set sumX [expr {$sumX + $u}]
        set sumY [expr {$sumY + $v}]
    }
    set meanX [expr {$sumX / $count}]
    set meanY [expr {$sumY / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach u $x v $y {
        set sxx [expr {$sxx + ($u - $meanX) ** 2}]
        set sxy [expr {$sxy + ($u - $meanX) * ($v - $meanY)}]
    }
    if {$sxx == 0.0} {
        error "x does not vary, so no slope can be fitted"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$meanY - $slope * $meanX}]
    set deviation 0.0
    foreach u $x v $y {
        set distance [expr {abs($v - $intercept - $slope * $u)}]
        if {$distance > $deviation} {
            set deviation $distance
        }
    }
    return [dict create slope $slope intercept $intercept deviation $deviation]
}

proc measure::valueAt {x y position} {
    checkList $x x 2
    checkList $y y 2
    checkNumber $position position
    if {[llength $x] != [llength $y]} {
        error "x has [llength $x] points and y [llength $y]"
    }
    if {[lindex $x 0] > [lindex $x end]} {
        set x [lreverse $x]
        set y [lreverse $y]
    }
    checkIncreasing $x x
    if {$position < [lindex $x 0] || $position > [lindex $x end]} {
        error "$position lies outside [lindex $x 0] to [lindex $x end]"
    }
    for {set i 1} {$i < [llength $x]} {incr i} {
        set x1 [lindex $x $i]
        if {$position <= $x1} {
            set x0 [lindex $x $i-1]
            set y0 [lindex $y $i-1]
            set y1 [lindex $y $i]
            return [expr {$y0 + ($y1 - $y0) * ($position - $x0) / ($x1 - $x0)}]
        }
    }
}

# Largest |y[i+1] - 2 y[i] + y[i-1]| on a uniform grid, in the unit of y. A
# smooth sweep keeps it far below its line deviation, so a point that jumped
# to another solution shows up here.
proc measure::largestKink {x y} {
    checkList $x x 3
    checkList $y y 3
    if {[llength $x] != [llength $y]} {
        error "x has [llength $x] points and y [llength $y]"
    }
    set step [expr {[lindex $x 1] - [lindex $x 0]}]
    if {$step == 0.0} {
        error "x does not move from point 0 to point 1"
    }
    for {set i 2} {$i < [llength $x]} {incr i} {
        set here [expr {[lindex $x $i] - [lindex $x $i-1]}]
        if {abs($here - $step) > 1e-6 * abs($step)} {
            error "x is not evenly spaced at point $i ($here against $step)"
        }
    }
    set largest 0.0
    for {set i 1} {$i < [llength $y] - 1} {incr i} {
        set kink [expr {abs([lindex $y $i+1] - 2.0 * [lindex $y $i] + [lindex $y $i-1])}]
        if {$kink > $largest} {
            set largest $kink
        }
    }
    return $largest
}

# One leg that covers the whole range on its own, returned with its scale
# rising whichever way it was swept.
proc measure::risingSweep {sweep} {
    if {[llength $sweep] < 2} { error "the sweep holds [llength $sweep] vectors" }
    set length [llength [lindex $sweep 0]]
    foreach vector $sweep {
        if {[llength $vector] != $length} { error "sweep vectors of unequal length" }
    }
    checkList [lindex $sweep 0] "sweep scale" 2
    if {[lindex $sweep 0 1] < [lindex $sweep 0 0]} {
        set sweep [lmap vector $sweep {lreverse $vector}]
    }
    checkIncreasing [lindex $sweep 0] "sweep scale"
    return $sweep
}

# Two sweeps of {scale vector ...} that leave one start point in opposite directions, as
# one sweep with a rising scale. Both solved the start point on their own, so their first
# vectors must agree there within tolerance, or the circuit sat in two states.
proc measure::joinSweeps {first second tolerance} {
    if {[llength $first] != [llength $second] || [llength $first] < 2} {
        error "the sweeps hold [llength $first] and [llength $second] vectors"
    }
    foreach sweep [list $first $second] name {first second} {
        set length [llength [lindex $sweep 0]]
        foreach vector $sweep {
            if {[llength $vector] != $length} { error "$name sweep: vectors of unequal length" }
        }
        checkList [lindex $sweep 0] "$name sweep scale" 1
    }
    if {[lindex $first 0 0] != [lindex $second 0 0]} {
        error "the sweeps start at [lindex $first 0 0] and [lindex $second 0 0]"
    }
    set difference [expr {abs([lindex $first 1 0] - [lindex $second 1 0])}]
    if {$difference > $tolerance} {
        error "the sweeps disagree by $difference at their start point [lindex $first 0 0]"
    }
    set directions {}
    foreach sweep [list $first $second] {
        set scale [lindex $sweep 0]
        lappend directions [expr {[llength $scale] < 2 ? 0 : ([lindex $scale 1] > [lindex $scale 0] ? 1 : -1)}]
    }
    lassign $directions firstDirection secondDirection
    if {$firstDirection != 0 && $firstDirection == $secondDirection} {
        error "both sweeps leave their start point in the same direction"
    }
    if {$firstDirection > 0 || $secondDirection < 0} {
        lassign [list $second $first] falling rising
    } else {
        lassign [list $first $second] falling rising
    }
    set joined {}
    foreach down $falling up $rising {
        lappend joined [concat [lreverse [lrange $down 1 end]] $up]
    }
    checkIncreasing [lindex $joined 0] "joined scale"
    return $joined
}

# A sweep run in legs from the 5 C grid point nearest the corner temperature,
# STEM_to125_codeN.txt up and STEM_to-40_codeN.txt down, or one of them alone where
# that point is an end of the range. Returned as one rising sweep on the 5 C grid.
proc measure::legSweep {folder stem code start types} {
    set up [file join $folder ${stem}_to125_code$code.txt]
    set down [file join $folder ${stem}_to-40_code$code.txt]
    if {$start == 125} {
        set sweep [risingSweep [readVectors $down $types]]
    } elseif {$start == -40} {
        set sweep [risingSweep [readVectors $up $types]]
    } else {
        set sweep [joinSweeps [readVectors $up $types] [readVectors $down $types] 1e-4]
    }
    set points {}
    foreach point [transpose $sweep] {
        set steps [expr {([lindex $point 0] + 40.0) / 5.0}]
        if {abs($steps - round($steps)) < 1e-6} { lappend points $point }
    }
    return [transpose $points]
}

# SWEEP FIGURES

proc measure::targetSlope {code} {
    variable codes
    if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
        error "code '$code' is outside 0 to [expr {$codes - 1}]"
    }
    expr {0.5 + 0.1 * $code}
}

# Temperatures in C and outputs in V. Slopes come back in mV/C and line
# deviations in mV.
proc measure::sweepFigures {temperatures voutByCode} {
    variable codes
    if {[llength $voutByCode] != $codes} {
        error "[llength $voutByCode] codes, expected $codes"
    }

    set slopes {}
    set deviations {}
    set slopeError 0.0
    for {set code 0} {$code < $codes} {incr code} {
        set vout [lindex $voutByCode $code]
        if {[llength $vout] != [llength $temperatures]} {
            error "code $code: [llength $vout] points against [llength $temperatures] temperatures"
        }
        if {[catch {lineFit $temperatures $vout} fit]} {
            error "code $code: $fit"
        }
        set slope [expr {1000.0 * [dict get $fit slope]}]
        lappend slopes $slope
        lappend deviations [expr {1000.0 * [dict get $fit deviation]}]
        set distance [expr {abs($slope - [targetSlope $code])}]
        if {$distance > $slopeError} {
            set slopeError $distance
        }
    }

    set meanStep [expr {([lindex $slopes end] - [lindex $slopes 0]) / ($codes - 1)}]
    if {$meanStep <= 0.0} {
        error "slope does not rise from code 0 ([lindex $slopes 0] mV/C) to code [expr {$codes - 1}] ([lindex $slopes end] mV/C), so the step ratios are undefined"
    }
    set monotonic 0
    set ratios {}
    for {set code 1} {$code < $codes} {incr code} {
        set step [expr {[lindex $slopes $code] - [lindex $slopes $code-1]}]
        if {$step > 0.0} {
            incr monotonic
        }
        lappend ratios [expr {$step / $meanStep}]
    }
    set ratios [lsort -real $ratios]

    return [dict create \
        slope_err_mv_per_c $slopeError \
        monotonic_steps $monotonic \
        step_ratio_min [lindex $ratios 0] \
        step_ratio_max [lindex $ratios end] \
        line_dev_mv [expr {max([lindex $deviations 7], [lindex $deviations 8])}] \
        slopes $slopes \
        deviations $deviations]
}

# SETTLING

# The result has the unit of t (seconds in, seconds out). The final value is
# the last point, so the signal must stay inside the band for hold before the
# record ends. hold defaults to a fifth of the record after rampEnd.
proc measure::settleTime {t v rampEnd tolerance {hold {}}} {
    checkList $t t 3
    checkList $v v 3
    checkNumber $rampEnd rampEnd
    checkNumber $tolerance tolerance
    if {[llength $t] != [llength $v]} {
        error "t has [llength $t] points and v [llength $v]"
    }
    checkIncreasing $t t
    if {$tolerance <= 0.0 || $tolerance >= 1.0} {
        error "relative tolerance $tolerance is outside 0 to 1"
    }
    set end [lindex $t end]
    if {$end <= $rampEnd} {
        error "record ends at $end, not after the ramp end $rampEnd"
    }
    if {$hold eq {}} {
        set hold [expr {0.2 * ($end - $rampEnd)}]
    }
    checkNumber $hold hold

    set final [lindex $v end]
    if {$final == 0.0} {
        error "final value is 0, so a relative band is undefined"
    }
    set band [expr {$tolerance * abs($final)}]

    set last -1
    for {set i [expr {[llength $v] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $v $i] - $final) > $band} {
            set last $i
            break
        }
    }

    if {$last < 0} {
        set entry [lindex $t 0]
    } else {
        set t0 [lindex $t $last]
        set t1 [lindex $t $last+1]
        set v0 [lindex $v $last]
        set v1 [lindex $v $last+1]
        set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
        set entry [expr {$t0 + ($t1 - $t0) * ($v0 - $edge) / ($v0 - $v1)}]
    }
    if {$end - $entry < $hold} {
        error "signal enters the band at $entry and the record ends at $end, so it is not shown to settle"
    }
    return [expr {max(0.0, $entry - $rampEnd)}]
}

# FOLLOWER

# Largest distance of a unity-gain follower's output from its input, in
# percent of the input, over a DC sweep. Offset counts as well as gain.
proc measure::followerError {input output} {
    checkList $input input 2
    checkList $output output 2
    if {[llength $input] != [llength $output]} {
        error "input has [llength $input] points and output [llength $output]"
    }
    set worst 0.0
    set index 0
    foreach in $input out $output {
        if {$in <= 0.0} {
            error "input point $index is $in V, not positive"
        }
        set error [expr {100.0 * abs($out - $in) / $in}]
        if {$error > $worst} {
            set worst $error
        }
        incr index
    }
    return $worst
}

# LOOP GAIN

# Middlebrook's double injection ("Measurement of loop gain in feedback
# systems", Int. J. Electronics, 1975), in the form of Tian et al. ("Striving
# for small-signal stability", IEEE Circuits and Devices Magazine, 2001).
# Signal travels around the loop from y across the break to x, so x is the
# input side that the injection drives and y the returning side.
#   voltage injection: source between x (+) and y (-), Tv = -v(y)/v(x)
#   current injection: current into the break node, i(x) flowing from the node
#     into x and i(y) flowing from y into the node, Ti = -i(y)/i(x)
#   T = (Tv Ti - 1) / (Tv + Ti + 2)
# With 0 V sense sources this is i(Vx) of "Vx node x 0" and i(Vy) of
# "Vy y node 0". A negative feedback loop then has T real and positive at
# low frequency.
proc measure::loopGain {vx vy ix iy} {
    set count [llength $vx]
    foreach name {vx vy ix iy} {
        checkComplex [set $name] $name 1
        if {[llength [set $name]] != $count} {
            error "$name has [llength [set $name]] points and vx $count"
        }
    }
    set gains {}
    set index 0
    foreach x $vx y $vy currentX $ix currentY $iy {
        set tv [complexDivide [list [expr {-[lindex $y 0]}] [expr {-[lindex $y 1]}]] $x "v(x) at point $index"]
        set ti [complexDivide [list [expr {-[lindex $currentY 0]}] [expr {-[lindex $currentY 1]}]] $currentX "i(x) at point $index"]
        set product [complexMultiply $tv $ti]
        set numerator [list [expr {[lindex $product 0] - 1.0}] [lindex $product 1]]
        set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2.0}] [expr {[lindex $tv 1] + [lindex $ti 1]}]]
        lappend gains [complexDivide $numerator $denominator "Tv + Ti + 2 at point $index"]
        incr index
    }
    return $gains
}

# A load of the buffer's grid as a figure name: 1e12 Ohm or more is open,
# other resistors in kOhm and capacitors in pF, both whole numbers.
proc measure::loadName {resistance capacitance} {
    checkNumber $resistance resistance
    checkNumber $capacitance capacitance
    if {$resistance <= 0.0 || $capacitance < 0.0} {
        error "load $resistance Ohm, $capacitance F is not a passive load"
    }
    set picofarads [expr {$capacitance * 1e12}]
    if {abs($picofarads - round($picofarads)) > 1e-6} {
        error "capacitance $capacitance F is not a whole number of pF"
    }
    if {$resistance >= 1e12} {
        set resistor open
    } else {
        set kilohms [expr {$resistance / 1e3}]
        if {abs($kilohms - round($kilohms)) > 1e-6} {
            error "resistance $resistance Ohm is not a whole number of kOhm"
        }
        set resistor [expr {round($kilohms)}]k
    }
    return ${resistor}_[expr {round($picofarads)}]p
}

# The voltage run writes v(x) v(y) and the current run i(x) i(y), both
# complex, at the same frequencies.
proc measure::readLoopGain {voltageFile currentFile} {
    lassign [readVectors $voltageFile {complex complex}] frequencies vx vy
    lassign [readVectors $currentFile {complex complex}] currentFrequencies ix iy
    if {[llength $frequencies] != [llength $currentFrequencies]} {
        error "$voltageFile has [llength $frequencies] frequencies and $currentFile [llength $currentFrequencies]"
    }
    foreach f $frequencies g $currentFrequencies {
        if {abs($f - $g) > 1e-9 * abs($f)} {
            error "frequencies differ: $f in $voltageFile, $g in $currentFile"
        }
    }
    return [dict create frequency $frequencies gain [loopGain $vx $vy $ix $iy]]
}

# Rejection in dB against frequency, from wrdata of a real AC vector, which
# must span low to high in rising frequency.
proc measure::readRejection {file low high} {
    lassign [readVectors $file {real}] frequencies rejection
    checkList $frequencies "$file frequency" 2
    checkIncreasing $frequencies "$file frequency"
    if {[lindex $frequencies 0] > $low * (1 + 1e-9) || [lindex $frequencies end] < $high * (1 - 1e-9)} {
        error "$file: spectrum covers [lindex $frequencies 0] to [lindex $frequencies end] Hz, not $low to $high Hz"
    }
    list $frequencies $rejection
}

proc measure::checkSpectrum {frequencies gains} {
    checkList $frequencies frequencies 2
    checkComplex $gains gains 2
    if {[llength $frequencies] != [llength $gains]} {
        error "[llength $frequencies] frequencies and [llength $gains] gains"
    }
    if {[lindex $frequencies 0] <= 0.0} {
        error "frequency [lindex $frequencies 0] is not positive"
    }
    checkIncreasing $frequencies frequencies
}

# Returns a dict: frequency (first fall of |T| through 1, interpolated in
# log frequency against log |T|), index of the first point below 1 and the
# fraction of the way from the point before it.
proc measure::unityCrossing {frequencies gains} {
    checkSpectrum $frequencies $gains
    set magnitudes [lmap gain $gains {complexMagnitude $gain}]
    if {[lindex $magnitudes 0] <= 1.0} {
        error "|T| starts at [lindex $magnitudes 0], not above 1"
    }
    for {set i 1} {$i < [llength $magnitudes]} {incr i} {
        set m1 [lindex $magnitudes $i]
        if {$m1 > 1.0} {
            continue
        }
        if {$m1 == 0.0} {
            error "|T| is 0 at [lindex $frequencies $i] Hz"
        }
        set m0 [lindex $magnitudes $i-1]
        set fraction [expr {log($m0) / (log($m0) - log($m1))}]
        set f0 [lindex $frequencies $i-1]
        set f1 [lindex $frequencies $i]
        set crossing [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
        return [dict create frequency $crossing index $i fraction $fraction]
    }
    error "|T| stays above 1 up to [lindex $frequencies end] Hz"
}

# Degrees. The phase is unwrapped from the first frequency, where it must lie
# between -150 and +60 degrees, so start the sweep below the second pole. A
# start near +90 or 180 degrees means positive feedback or swapped injection
# sides.
proc measure::phaseMargin {frequencies gains} {
    set crossing [unityCrossing $frequencies $gains]
    set phases {}
    foreach gain $gains {
        set phase [complexPhase $gain]
        if {[llength $phases] > 0} {
            set previous [lindex $phases end]
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        lappend phases $phase
    }
    set start [lindex $phases 0]
    if {$start <= -150.0 || $start >= 60.0} {
        error "T has phase [format %.1f $start] deg at [lindex $frequencies 0] Hz, so the loop is not negative feedback there"
    }
    set i [dict get $crossing index]
    set p0 [lindex $phases $i-1]
    set p1 [lindex $phases $i]
    set phase [expr {$p0 + [dict get $crossing fraction] * ($p1 - $p0)}]
    return [expr {180.0 + $phase}]
}

# NOISE

# Shares of the integrated output noise by groups of sources, in percent of
# the noise power. The file is what "print all" writes in ngspice's noise2
# plot, one "name = value" line a vector in V rms: onoise_total for the
# output, onoise_total_<instance>_<source> for each source and
# onoise_total_<instance> for each instance's sum. ngspice 45 keeps the sum of
# an OSDI instance in the column of another source, so only source lines are
# added, and their squares must match onoise_total squared within 1 %.
# groups lists names and glob patterns on <instance>_<source>; a source joins
# the first group that matches, and one that matches none fails. Returns a
# dict: total (V rms) and shares (group to percent, in the order given).
proc measure::noiseShares {file groups} {
    if {[llength $groups] == 0 || [llength $groups] % 2 != 0} {
        error "groups must be pairs of a name and a pattern list"
    }
    if {![file isfile $file]} {
        error "$file: no such file"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    # values of every onoise_total line
    set total {}
    set sources {}
    set names [dict create]
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^(.*\S)\s+=\s+(\S+)$} [string trim $line] -> name text]} {
            error "$file line $lineNumber: '$line' is not a line 'name = value'"
        }
        if {![string match onoise_total* $name]} {
            continue
        }
        set value [parseNumber $text "$file line $lineNumber ($name)"]
        if {$value < 0.0} {
            error "$file line $lineNumber: $name is negative"
        }
        if {$name eq "onoise_total"} {
            if {$total ne {}} {
                error "$file line $lineNumber: onoise_total given twice"
            }
            set total $value
        } elseif {[string match onoise_total_* $name]} {
            set key [string range $name 13 end]
            lappend sources $key $value
            dict set names $key 1
        } else {
            error "$file line $lineNumber: $name is neither onoise_total nor one of its sources"
        }
    }
    if {$total eq {}} {
        error "$file: no onoise_total"
    }
    if {$total <= 0.0} {
        error "$file: onoise_total is $total"
    }

    # instance sums are the names that another name continues after an underscore
    set sums [dict create]
    dict for {key unused} $names {
        set at 0
        while {[set at [string first _ $key $at]] > 0} {
            set prefix [string range $key 0 $at-1]
            if {[dict exists $names $prefix]} {
                dict set sums $prefix 1
            }
            incr at
        }
    }

    set powers [dict create]
    foreach {group patterns} $groups {
        if {[dict exists $powers $group]} {
            error "group $group given twice"
        }
        dict set powers $group 0.0
    }
    set sum 0.0
    set count 0
    foreach {key value} $sources {
        if {[dict exists $sums $key]} {
            continue
        }
        set found {}
        foreach {group patterns} $groups {
            foreach pattern $patterns {
                if {[string match $pattern $key]} {
                    set found $group
                    break
                }
            }
            if {$found ne {}} {
                break
            }
        }
        if {$found eq {}} {
            error "$file: source $key is in no group"
        }
        set power [expr {$value * $value}]
        dict set powers $found [expr {[dict get $powers $found] + $power}]
        set sum [expr {$sum + $power}]
        incr count
    }
    if {$count == 0} {
        error "$file: no noise sources"
    }
    set ratio [expr {$sum / ($total * $total)}]
    if {abs($ratio - 1.0) > 0.01} {
        error [format "%s: the sources add up to %.4g V rms, but onoise_total is %.4g V rms" \
            $file [expr {sqrt($sum)}] $total]
    }

    set shares [dict create]
    dict for {group power} $powers {
        dict set shares $group [expr {100.0 * $power / $sum}]
    }
    return [dict create total $total shares $shares]
}

# CORE CHECK

# nf kT/q ln 8 in V, the dVBE of a 1:8 pair at equal currents
proc measure::idealDvbe {tempC nf} {
    variable boltzmannOverCharge
    checkNumber $tempC temperature
    checkNumber $nf nf
    set kelvin [expr {$tempC + 273.15}]
    if {$kelvin <= 0.0 || $nf <= 0.0} {
        error "temperature $tempC C or nf $nf out of range"
    }
    expr {$nf * $boltzmannOverCharge * $kelvin * log(8.0)}
}

# The amplifier holds VA on VB, so a loop error of more than 10 mV (a fifth of
# dVBE at -40 C) means that the loop has not settled or has lost its gain.
proc measure::coreRunning {dvbe tempC nf loopError} {
    checkNumber $dvbe dVBE
    checkNumber $loopError "loop error"
    set expected [idealDvbe $tempC $nf]
    set failures {}
    if {abs($dvbe / $expected - 1.0) > 0.10} {
        lappend failures [format "dVBE %.2f mV is more than 10 %% from nf kT/q ln 8 = %.2f mV" \
            [expr {1000.0 * $dvbe}] [expr {1000.0 * $expected}]]
    }
    if {abs($loopError) > 0.010} {
        lappend failures [format "VA - VB is %.2f mV, over 10 mV" [expr {1000.0 * $loopError}]]
    }
    if {[llength $failures] > 0} {
        error "core not running at $tempC C: [join $failures {, and }]"
    }
    return 1
}

# ngspice's VBIC scales the emission coefficient as
# NF(T) = NF (1 + TNF (T - TNOM)), taken from the npn13G2 card itself.
proc measure::cardNf {tempC {library {}}} {
    checkNumber $tempC temperature
    if {$library eq {}} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set, so the npn13G2 card cannot be found"
        }
        set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_hbt_mod.lib]
    }
    if {![file isfile $library]} {
        error "$library: no such file"
    }
    set channel [open $library r]
    set lines [split [read $channel] \n]
    close $channel

    set inside 0
    set statement {}
    set model {}
    set parameters [dict create]
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        set text [string trim $line]
        if {$text eq {} || [string index $text 0] eq "*"} {
            continue
        }
        if {!$inside} {
            if {[regexp -nocase {^\.subckt\s+npn13G2\s} $text]} {
                set inside 1
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $text]} {
            break
        }
        if {[string index $text 0] ne "+"} {
            set statement {}
            if {$model eq {} && [regexp -nocase {^\.model\s+(\S+)} $text -> name]} {
                set model $name
                set statement model
            }
            continue
        }
        if {$statement ne "model"} {
            continue
        }
        foreach {match key value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*('[^']*'|\S+)} [string range $text 1 end]] {
            set key [string tolower $key]
            if {[dict exists $parameters $key]} {
                error "$library line $lineNumber: $key given twice in $model"
            }
            dict set parameters $key [list $value $lineNumber]
        }
    }
    if {!$inside} {
        error "$library: no subcircuit npn13G2"
    }
    if {$model eq {}} {
        error "$library: no model card in subcircuit npn13G2"
    }

    foreach key {nf tnf tnom} {
        if {![dict exists $parameters $key]} {
            error "$library: $key not found in $model"
        }
        lassign [dict get $parameters $key] value lineNumber
        set $key [parseNumber $value "$library line $lineNumber ($key of $model)"]
    }
    return [expr {$nf * (1.0 + $tnf * ($tempC - $tnom))}]
}

# OUTPUT

proc measure::figure {name value} {
    checkNumber $value $name
    puts "$name = [format %.6g $value]"
}

package provide measure 1.0

# SHORT CIRCUIT

# The part of a record between two times, as {times values}, with both ends
# interpolated. Points that fall on an end are replaced by it.
proc measure::window {t v from to} {
    checkList $t t 2
    checkList $v v 2
    if {[llength $t] != [llength $v]} {
        error "t has [llength $t] points and v [llength $v]"
    }
    checkIncreasing $t t
    checkNumber $from from
    checkNumber $to to
    if {$from >= $to} {
        error "window from $from to $to is empty"
    }
    if {$from < [lindex $t 0] || $to > [lindex $t end]} {
        error "window $from to $to lies outside the record, [lindex $t 0] to [lindex $t end]"
    }
    set times [list $from]
    set values [list [valueAt $t $v $from]]
    foreach time $t value $v {
        if {$time > $from && $time < $to} {
            lappend times $time
            lappend values $value
        }
    }
    lappend times $to
    lappend values [valueAt $t $v $to]
    return [list $times $values]
}

proc measure::windowMaximum {t v from to} {
    lassign [window $t $v $from $to] times values
    return [tcl::mathfunc::max {*}$values]
}

proc measure::largestMagnitude {t v from to} {
    lassign [window $t $v $from $to] times values
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# Reversals of direction by more than band from the last extreme. A
# monotonic settling has none, a single overshoot one, and ringing more.
proc measure::turns {values band} {
    checkList $values values 2
    checkNumber $band band
    if {$band <= 0.0} {
        error "band $band is not positive"
    }
    set direction 0
    set high [lindex $values 0]
    set low $high
    set count 0
    foreach value [lrange $values 1 end] {
        switch -- $direction {
            0 {
                set high [expr {max($high, $value)}]
                set low [expr {min($low, $value)}]
                if {$value - $low > $band} {
                    set direction 1
                    set extreme $value
                } elseif {$high - $value > $band} {
                    set direction -1
                    set extreme $value
                }
            }
            1 {
                if {$value > $extreme} {
                    set extreme $value
                } elseif {$extreme - $value > $band} {
                    incr count
                    set direction -1
                    set extreme $value
                }
            }
            -1 {
                if {$value < $extreme} {
                    set extreme $value
                } elseif {$value - $extreme > $band} {
                    incr count
                    set direction 1
                    set extreme $value
                }
            }
        }
    }
    return $count
}

# Fails when the signal turns twice or more between from and to by more than
# fraction of its largest magnitude there. Returns the number of turns.
proc measure::checkNoRinging {t v from to fraction name} {
    checkNumber $fraction fraction
    if {$fraction <= 0.0 || $fraction >= 1.0} {
        error "fraction $fraction is outside 0 to 1"
    }
    lassign [window $t $v $from $to] times values
    set largest [largestMagnitude $t $v $from $to]
    if {$largest == 0.0} {
        return 0
    }
    set band [expr {$fraction * $largest}]
    set count [turns $values $band]
    if {$count >= 2} {
        error [format "%s rings: %d turns of more than %.3g between %.4g and %.4g s" $name $count $band $from $to]
    }
    return $count
}

# Seconds from release until v stays within tolerance of its value at end.
proc measure::recoveryTime {t v release end tolerance} {
    lassign [window $t $v $release $end] times values
    return [settleTime $times $values $release $tolerance]
}

proc measure::largest {values name} {
    checkList $values $name 1
    return [tcl::mathfunc::max {*}$values]
}

# CODE CHANGE

# The part of v between edge and end that lies outside the interval from its
# value at the edge to its value at end, in the unit of v: positive above the
# interval, negative below it, and 0 for a signal that stays inside. Where it
# goes both ways, the larger side wins.
proc measure::excursion {t v edge end} {
    lassign [window $t $v $edge $end] times values
    set start [lindex $values 0]
    set final [lindex $values end]
    set high [expr {max($start, $final)}]
    set low [expr {min($start, $final)}]
    set above [expr {[tcl::mathfunc::max {*}$values] - $high}]
    set below [expr {$low - [tcl::mathfunc::min {*}$values]}]
    if {$above <= 0.0 && $below <= 0.0} {
        return 0.0
    }
    return [expr {$above >= $below ? $above : -$below}]
}

proc measure::largestSize {values name} {
    checkList $values $name 1
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}
