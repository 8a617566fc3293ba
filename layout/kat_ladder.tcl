# TAP TABLE AND UNIT
proc readRows {path} {
    set rows {}
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} { lappend rows $line }
    }
    close $channel
    return $rows
}

set taps {}
foreach row [readRows xschem/kat_ladder.taps] {
    lassign $row code n1 n3
    dict set taps $code [list $n1 $n3]
}
lassign [lindex [readRows xschem/kat_ladder.unit] end] model unitWidth unitLength
if {$model ne "rsil"} { error "kat_ladder.tcl draws rsil units only, not $model" }
set n1Last [lindex [dict get $taps 15] 0]
set n3Last [lindex [dict get $taps 15] 1]

# FLOORPLAN
# Every string runs an odd number of units a row, so it enters a row at the
# bottom and leaves it at the top, and the rows alternate in direction.
set rowCount 4
proc oddAbove {count rows} {
    set perRow [expr {($count + $rows - 1) / $rows}]
    return [expr {$perRow | 1}]
}
set k1 [oddAbove $n1Last $rowCount]
set k3 [oddAbove $n3Last $rowCount]
set pitch 0.72
set headY [expr {0.005 * round($unitLength * 1e6 / 0.01) + 0.2}] ;# contact centre from the unit's middle
set band1 [expr {$headY + 0.585}]
set band2 [expr {$headY + 1.16}]
set rowPitch [expr {2 * $headY + 3.06}]
set lastColumn [expr {2 * $k1 + $k3 + 1}]
set switchPitch 13.0
set gateY 6.3
set switchX {ST -9.4 SA -6.2 SB -3.0}
set middleY [expr {($rowCount - 1) * $rowPitch / 2}]

drc off
snap internal
units microns
cellname create scratch
load scratch
box values 0 0 0 0
magic::gencell sg13g2::rsil unit w [expr {$unitWidth * 1e6}] l [expr {$unitLength * 1e6}] bar 0 guard 0 vias 0
magic::gencell sg13g2::sg13_hv_nmos wide w 10 l 0.45 nf 1 guard 1
magic::gencell sg13g2::sg13_hv_nmos narrow w 2 l 0.45 nf 1 guard 1
foreach name [cellname list allcells] {
    if {[string match rsil_* $name]} { set unitCell $name }
    if {[string match sg13_hv_nmos_* $name]} {
        set width [dict get [cellname list property $name parameters] w]
        set switchCell([expr {$width > 5 ? "wide" : "narrow"}]) $name
    }
}
cellname create kat_ladder
load kat_ladder

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}
proc vias {x y args} {
    foreach layer $args { rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
}
proc vline {layer x y1 y2 {half 0.1}} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }
proc hline {layer y x1 x2 {half 0.15}} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
}
proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}

# UNIT POSITIONS
# String kinds: a and b interleave in the R1 columns, c is R3. Unit u of a
# string sits in row u/k at the column given by its place in that row; the
# side is +1 for the top end of the unit and -1 for the bottom end.
proc column {kind u} {
    global k1 k3
    set perRow [expr {$kind eq "c" ? $k3 : $k1}]
    set row [expr {$u / $perRow}]
    set index [expr {$u % $perRow}]
    if {$row % 2} { set index [expr {$perRow - 1 - $index}] }
    switch $kind {
        a { return [expr {$k3 + 1 + 2 * $index}] }
        b { return [expr {$k3 + 2 + 2 * $index}] }
        c { return [expr {1 + $index}] }
    }
}
proc rowOf {kind u} {
    global k1 k3
    return [expr {$u / ($kind eq "c" ? $k3 : $k1)}]
}
proc x {columnIndex} { global pitch; return [expr {$columnIndex * $pitch}] }
proc y {row side offset} { global rowPitch; return [expr {$row * $rowPitch + $side * $offset}] }

# RESISTOR ARRAY
for {set row 0} {$row < $rowCount} {incr row} {
    for {set c 0} {$c <= $lastColumn} {incr c} { place $unitCell [x $c] [y $row 0 0] }
}

# STRING WIRING
# a joins on Metal1 in the inner band, b on Metal2 in the outer band and R3
# by Metal1 across neighbouring heads. Node j of a string lies between units
# j-1 and j, and its places are where a tap via may go.
proc stub {kind c row side} {
    global band1 band2 headY
    if {$kind eq "a"} { vline metal1 [x $c] [y $row $side $headY] [y $row $side [expr {$band1 + 0.13}]] }
    if {$kind eq "b"} {
        vias [x $c] [y $row $side $headY] via1
        vline metal2 [x $c] [y $row $side $headY] [y $row $side [expr {$band2 + 0.13}]]
    }
}
proc bandY {kind row side} {
    global band1 band2 headY
    return [y $row $side [dict get [list a $band1 b $band2 c $headY] $kind]]
}
proc wireString {kind count} {
    global k1 k3 rowPitch headY
    set perRow [expr {$kind eq "c" ? $k3 : $k1}]
    set places [dict create]
    for {set u 0} {$u < $count} {incr u} {
        set row [rowOf $kind $u]
        set c [column $kind $u]
        set side [expr {($u % $perRow) % 2 ? -1 : 1}]
        set node [expr {$u + 1}]
        if {$node == $count} {
            stub $kind $c $row $side
            dict set places $node [list [list $c [bandY $kind $row $side]]]
        } elseif {$u % $perRow == $perRow - 1} {
            set layer [expr {$kind eq "b" ? "metal2" : "metal1"}]
            if {$kind eq "b"} {
                vias [x $c] [y $row 1 $headY] via1
                vias [x $c] [y [expr {$row + 1}] -1 $headY] via1
            }
            vline $layer [x $c] [y $row 1 $headY] [y [expr {$row + 1}] -1 $headY]
            dict set places $node [list [list $c [bandY $kind $row 1]] [list $c [bandY $kind [expr {$row + 1}] -1]]]
        } else {
            set next [column $kind $node]
            set yBand [bandY $kind $row $side]
            if {$kind eq "c"} {
                rect metal1 [expr {[x [expr {min($c, $next)}]] - 0.23}] [expr {$yBand - 0.105}] \
                    [expr {[x [expr {max($c, $next)}]] + 0.23}] [expr {$yBand + 0.105}]
            } else {
                stub $kind $c $row $side
                stub $kind $next $row $side
                set layer [expr {$kind eq "a" ? "metal1" : "metal2"}]
                rect $layer [expr {[x [expr {min($c, $next)}]] - 0.1}] [expr {$yBand - 0.13}] \
                    [expr {[x [expr {max($c, $next)}]] + 0.1}] [expr {$yBand + 0.13}]
            }
            dict set places $node [list [list $c $yBand] [list $next $yBand]]
        }
    }
    return $places
}
set placesA [wireString a $n1Last]
set placesB [wireString b $n1Last]
set placesC [wireString c $n3Last]

# Metal3 runs over the array, so each vertical is booked on its column and a
# tap takes the first of its places whose run is free.
set booked [dict create]
proc free {c y1 y2} {
    global booked
    if {![dict exists $booked $c]} { return 1 }
    foreach span [dict get $booked $c] {
        lassign $span low high
        if {min($y1, $y2) - 0.7 < $high && max($y1, $y2) + 0.7 > $low} { return 0 }
    }
    return 1
}
proc book {c y1 y2} {
    global booked
    dict lappend booked $c [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    vline metal3 [x $c] [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}] 0.15
}

# SWITCHES
# Each switch has its tap on the right diffusion and its source on the left,
# and stands at the height of its code.
proc switchY {code} {
    global middleY switchPitch
    return [expr {$middleY + ($code - 7.5) * $switchPitch}]
}
set bottomBus [expr {min([switchY 0] - 7.0, [y 0 -1 23.5])}]
set topBus [expr {max([switchY 15] + 7.0, [y [expr {$rowCount - 1}] 1 23.5])}]
foreach {bank xSwitch} $switchX {
    for {set code 0} {$code < 16} {incr code} {
        set ySwitch [switchY $code]
        place $switchCell([expr {$bank eq "ST" ? "narrow" : "wide"}]) $xSwitch $ySwitch
        set high [expr {$bank eq "ST" ? 0.97 : 4.97}]
        vline metal2 $xSwitch [expr {$ySwitch + $high + 0.105}] [expr {$ySwitch + $gateY + 0.15}] 0.115
        vias $xSwitch [expr {$ySwitch + $gateY}] via2
        # the unused lower gate contact is below the Metal2 minimum area alone
        vline metal2 $xSwitch [expr {$ySwitch - $high - 0.105}] [expr {$ySwitch - $high - 0.905}] 0.115
        if {$bank ne "ST"} {
            rect metal1 [expr {$xSwitch - 1.005}] [expr {$ySwitch - 4.8}] [expr {$xSwitch - 0.265}] [expr {$ySwitch + 4.8}]
        } else {
            vias [expr {$xSwitch - 0.415}] $ySwitch via2 via3
        }
    }
}

# gate lines, one a code, on Metal3 between the switch rows
for {set code 0} {$code < 16} {incr code} {
    set ySwitch [switchY $code]
    hline metal3 [expr {$ySwitch + $gateY}] [expr {[dict get $switchX ST] - 0.15}] [expr {[dict get $switchX SB] + 0.15}]
    pin "SW\[$code\]" metal3 [dict get $switchX ST] [expr {$ySwitch + $gateY}]
}

# guard rings joined along each bank and to the substrate bus below
foreach {bank xSwitch} $switchX {
    set ring [expr {$bank eq "ST" ? 1.67 : 5.67}]
    for {set code 0} {$code < 15} {incr code} {
        foreach side {-1 1} {
            set xRing [expr {$xSwitch + $side * 0.925}]
            vline metal1 $xRing [expr {[switchY $code] + $ring - 0.1}] [expr {[switchY [expr {$code + 1}]] - $ring + 0.1}] 0.08
        }
    }
    vline metal1 $xSwitch [expr {[switchY 0] - $ring + 0.1}] $bottomBus 0.15
    vias $xSwitch $bottomBus via1 via2 via3
}
set vtapX [expr {[dict get $switchX ST] - 0.415}]
vline metal4 $vtapX [expr {[switchY 0] - 0.15}] [expr {[switchY 15] + 0.15}] 0.15
pin VTAP metal4 $vtapX [switchY 0]

# DUMMIES AND SUBSTRATE BUSES
# Edge columns and any unit left over in the last row have both heads on VSS.
foreach c [list 0 $lastColumn] {
    for {set row 0} {$row < $rowCount} {incr row} {
        vias [x $c] [y $row 1 $headY] via1 via2
        vias [x $c] [y $row -1 $headY] via1 via2
    }
    book $c $bottomBus $topBus
    vias [x $c] $bottomBus via3
    vias [x $c] $topBus via3
}
set lastRow [expr {$rowCount - 1}]
foreach {kind count perRow} [list a $n1Last $k1 b $n1Last $k1 c $n3Last $k3] {
    for {set u $count} {$u < $rowCount * $perRow} {incr u} {
        set c [column $kind $u]
        vias [x $c] [y $lastRow -1 $headY] via1 via2
        vias [x $c] [y $lastRow 1 $headY] via1 via2
        book $c [y $lastRow -1 $headY] $topBus
        vias [x $c] $topBus via3
    }
}
hline metal4 $bottomBus [expr {[dict get $switchX ST] - 0.5}] [expr {[x $lastColumn] + 0.3}]
hline metal4 $topBus -0.3 [expr {[x $lastColumn] + 0.3}]
pin VSS metal4 [x 0] $bottomBus

# R3 reaches VSS at its first unit
set first [column c 0]
vias [x $first] [y 0 -1 $headY] via1 via2
book $first [y 0 -1 $headY] $bottomBus
vias [x $first] $bottomBus via3

# TAPS
# Each tap climbs on Metal3 to its track and runs left on Metal4 to the
# right diffusion of its switch. The tracks are offset within the switch
# height so that the three banks never share one.
foreach {bank places nodeIndex offset} {SA placesA 0 1.0 SB placesB 0 -1.0 ST placesC 1 -0.4} {
    for {set code 0} {$code < 16} {incr code} {
        set node [lindex [dict get $taps $code] $nodeIndex]
        set track [expr {[switchY $code] + $offset}]
        set chosen {}
        foreach candidate [dict get [set $places] $node] {
            lassign $candidate c yNode
            if {[free $c $yNode $track]} { set chosen $candidate; break }
        }
        if {$chosen eq ""} { error "no free Metal3 run for $bank\[$code\] at node $node" }
        lassign $chosen c yNode
        switch $bank {
            SB { vias [x $c] $yNode via2 }
            default { vias [x $c] $yNode via1 via2 }
        }
        book $c $yNode $track
        vias [x $c] $track via3
        set xDrain [expr {[dict get $switchX $bank] + 0.415}]
        hline metal4 $track [expr {$xDrain - 0.15}] [expr {[x $c] + 0.15}]
        vias $xDrain $track via2 via3
    }
}

# PORTS
foreach {name kind} {VA a VB b} {
    set c [column $kind 0]
    stub $kind $c 0 -1
    pin $name [expr {$kind eq "a" ? "metal1" : "metal2"}] [x $c] [y 0 -1 $band1]
}
set top [column c [expr {$n3Last - 1}]]
set topRow [rowOf c [expr {$n3Last - 1}]]
set topSide [expr {(($n3Last - 1) % $k3) % 2 ? -1 : 1}]
rect metal1 [expr {[x $top] - 0.23}] [expr {[y $topRow $topSide $headY] - 0.105}] [expr {[x $top] + 0.23}] [expr {[y $topRow $topSide $headY] + 0.105}]
pin IR3 metal1 [x $top] [y $topRow $topSide $headY]

# OUTPUT
select top cell
puts "kat_ladder: [box values]"
file mkdir build/layout
gds write build/layout/kat_ladder.gds
quit -noprompt
