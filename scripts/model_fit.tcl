# Parameters of model/kat_ref.va from block runs, with the same equations as the model.

package require Tcl 8.6

namespace eval modelfit {
    variable boltzmannOverCharge 8.617333262e-5   ;# V/K
    variable zeroCelsius 273.15                    ;# K
}

proc modelfit::checkVector {values name minimum} {
    if {[llength $values] < $minimum} { error "$name holds [llength $values] values, fewer than $minimum" }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$name: '$value' is not a number"
        }
    }
}

# LINEAR ALGEBRA

# Solves matrix x = vector by Gaussian elimination with partial pivoting.
proc modelfit::solve {matrix vector} {
    set size [llength $vector]
    if {[llength $matrix] != $size} { error "a [llength $matrix]-row matrix against $size values" }
    set rows {}
    foreach row $matrix value $vector {
        if {[llength $row] != $size} { error "a matrix row of [llength $row] values, not $size" }
        lappend rows [lmap entry [concat $row [list $value]] { expr {double($entry)} }]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} { set pivot $row }
        }
        set largest 0.0
        foreach row $rows {
            foreach value [lrange $row 0 end-1] { set largest [expr {max($largest, abs($value))}] }
        }
        if {abs([lindex $rows $pivot $column]) <= 1e-12 * $largest} { error "singular matrix at column $column" }
        set swap [lindex $rows $column]
        lset rows $column [lindex $rows $pivot]
        lset rows $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            set updated {}
            foreach a [lindex $rows $row] b [lindex $rows $column] {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset rows $row $updated
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $rows $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $solution
}

# Least-squares coefficients of y over the basis vectors, and the largest residual.
proc modelfit::leastSquares {basis y} {
    checkVector $y "fitted values" [llength $basis]
    foreach vector $basis {
        checkVector $vector "basis vector" [llength $y]
        if {[llength $vector] != [llength $y]} { error "a basis vector of [llength $vector] values against [llength $y]" }
    }
    set matrix {}
    set vector {}
    foreach a $basis {
        set row {}
        foreach b $basis {
            set sum 0.0
            foreach u $a v $b { set sum [expr {$sum + $u * $v}] }
            lappend row $sum
        }
        lappend matrix $row
        set sum 0.0
        foreach u $a v $y { set sum [expr {$sum + $u * $v}] }
        lappend vector $sum
    }
    set coefficients [solve $matrix $vector]
    set residual 0.0
    for {set index 0} {$index < [llength $y]} {incr index} {
        set value 0.0
        foreach coefficient $coefficients vector $basis {
            set value [expr {$value + $coefficient * [lindex $vector $index]}]
        }
        set residual [expr {max($residual, abs([lindex $y $index] - $value))}]
    }
    return [list $coefficients $residual]
}

# CORE

# VBE(T) = vg0 (1 - x) + vbe0 x - eta (kT/q) ln x, with x = T / Tref in kelvin.
proc modelfit::vbe {tempC vg0 vbe0 eta {tref 27.0}} {
    variable boltzmannOverCharge
    variable zeroCelsius
    set kelvin [expr {$tempC + $zeroCelsius}]
    set x [expr {$kelvin / ($tref + $zeroCelsius)}]
    return [expr {$vg0 * (1.0 - $x) + $vbe0 * $x - $eta * $boltzmannOverCharge * $kelvin * log($x)}]
}

proc modelfit::vbeFit {temperatures values {tref 27.0}} {
    variable boltzmannOverCharge
    variable zeroCelsius
    checkVector $temperatures temperatures 3
    set falling {}
    set rising {}
    set curvature {}
    foreach tempC $temperatures {
        set kelvin [expr {$tempC + $zeroCelsius}]
        set x [expr {$kelvin / ($tref + $zeroCelsius)}]
        lappend falling [expr {1.0 - $x}]
        lappend rising $x
        lappend curvature [expr {-$boltzmannOverCharge * $kelvin * log($x)}]
    }
    lassign [leastSquares [list $falling $rising $curvature] $values] coefficients residual
    lassign $coefficients vg0 vbe0 eta
    return [dict create vg0 $vg0 vbe0 $vbe0 eta $eta residual $residual]
}

# dVBE(T) = dvbe0 x (1 + tc1 dt + tc2 dt^2), PTAT with a correction in dt = T - Tref.
proc modelfit::dvbe {tempC dvbe0 tc1 tc2 {tref 27.0}} {
    variable zeroCelsius
    set x [expr {($tempC + $zeroCelsius) / ($tref + $zeroCelsius)}]
    set dt [expr {$tempC - $tref}]
    return [expr {$dvbe0 * $x * (1.0 + $tc1 * $dt + $tc2 * $dt * $dt)}]
}

proc modelfit::dvbeFit {temperatures values {tref 27.0}} {
    variable zeroCelsius
    checkVector $temperatures temperatures 3
    set ptat {}
    set linear {}
    set square {}
    foreach tempC $temperatures {
        set x [expr {($tempC + $zeroCelsius) / ($tref + $zeroCelsius)}]
        set dt [expr {$tempC - $tref}]
        lappend ptat $x
        lappend linear [expr {$x * $dt}]
        lappend square [expr {$x * $dt * $dt}]
    }
    lassign [leastSquares [list $ptat $linear $square] $values] coefficients residual
    lassign $coefficients dvbe0 first second
    if {$dvbe0 <= 0} { error "dVBE fits to $dvbe0 V at the reference temperature" }
    return [dict create dvbe0 $dvbe0 tc1 [expr {$first / $dvbe0}] tc2 [expr {$second / $dvbe0}] residual $residual]
}

# RATIOS, OFFSET AND BIAS

# A polynomial in dt = T - Tref, c0 + c1 dt + c2 dt^2, which may cross zero.
proc modelfit::polynomialFit {temperatures values {tref 27.0}} {
    checkVector $temperatures temperatures 3
    set constant {}
    set linear {}
    set square {}
    foreach tempC $temperatures {
        set dt [expr {$tempC - $tref}]
        lappend constant 1.0
        lappend linear $dt
        lappend square [expr {$dt * $dt}]
    }
    lassign [leastSquares [list $constant $linear $square] $values] coefficients residual
    lassign $coefficients c0 c1 c2
    return [dict create c0 $c0 c1 $c1 c2 $c2 residual $residual]
}

# The same as y0 (1 + tc1 dt + tc2 dt^2), for a ratio, a current or a resistance.
proc modelfit::quadraticFit {temperatures values {tref 27.0}} {
    set fit [polynomialFit $temperatures $values $tref]
    set y0 [dict get $fit c0]
    if {$y0 == 0} { error "the fit is zero at the reference temperature" }
    return [dict create value $y0 tc1 [expr {[dict get $fit c1] / $y0}] tc2 [expr {[dict get $fit c2] / $y0}] \
        residual [dict get $fit residual]]
}

# AGREEMENT

# Largest |model - reference| over one code's sweep; both on the same temperatures.
proc modelfit::largestError {temperatures model reference} {
    checkVector $temperatures temperatures 2
    checkVector $model "model values" [llength $temperatures]
    checkVector $reference "reference values" [llength $temperatures]
    if {[llength $model] != [llength $temperatures] || [llength $reference] != [llength $temperatures]} {
        error "[llength $temperatures] temperatures against [llength $model] model and [llength $reference] reference values"
    }
    set largest 0.0
    foreach value $model expected $reference {
        set largest [expr {max($largest, abs($value - $expected))}]
    }
    return $largest
}

package provide modelfit 1.0
