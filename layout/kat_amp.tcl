# HELPERS
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Each generated cell is placed with its origin at x y.
proc device {generator args} {
    set cell [magic::gencell_makecell sg13g2::$generator {*}$args doports 0]
    load $cell
    select top cell
    set ::origin($cell) [lrange [box values] 0 1]
    load kat_amp_build
    return $cell
}

# getcell lands the rppd cell 0.46 um off the box, so every instance is moved
# onto its bounding box afterwards.
proc place {cell x y} {
    lassign $::origin($cell) dx dy
    set xll [expr {$x + $dx}]
    set yll [expr {$y + $dy}]
    box values [um $xll] [um $yll] [um $xll] [um $yll]
    select cell [getcell $cell]
    move to [um $xll] [um $yll]
    select clear
}

cellname create kat_amp_build
load kat_amp_build

# TRUNKS
# Every net has one vertical Metal4 trunk in the channel at the left edge.
set nets {VSS IB PB OUT X D TAIL INN INP VDD}
set index 0
foreach net $nets {
    set trunk($net) [expr {0.5 + $index}]
    set reach($net) {}
    incr index
}
set x0 11.5

proc tap_trunk {net y} {
    lappend ::reach($net) $y
    square via3 $::trunk($net) $y 0.2
}

# A Metal3 bus from the trunk to the last via of the net.
proc bus {net y xend} {
    rect m3 $::trunk($net) [expr {$y - 0.2}] $xend [expr {$y + 0.2}]
    tap_trunk $net $y
}

# Tie strip (hvpsc or hvnsc) from the trunk of its net to xend.
array set diffusion {hvpsc hvpsd hvnsc hvnsd}

proc tie {type net y xend} {
    global diffusion
    set x [expr {$::trunk($net) - 0.5}]
    rect $diffusion($type) $x [expr {$y - 0.5}] $xend [expr {$y + 0.5}]
    rect $type [expr {$x + 0.12}] [expr {$y - 0.38}] [expr {$xend - 0.12}] [expr {$y + 0.38}]
    square via1 $::trunk($net) $y 0.2
    square via2 $::trunk($net) $y 0.2
    tap_trunk $net $y
}

# ROW OF MOS UNITS
# Units are drawn with the drain strip on the left, source on the right and
# gate bars above and below. specs holds {drain source gate} for each unit, or
# DUM for a dummy tied to the rail. levels gives each drain and source net its
# bus height, gatelevels says which gate bar (top or bottom) each gate net uses.
proc row {generator w l yc xstart specs levels gatelevels} {
    set cell [device $generator w $w l $l nf 1 guard 0]
    set pitch [expr {$l + 0.68 + 1.2}]
    set strip [expr {$l / 2.0 + 0.19}]
    set bar [expr {$w / 2.0 + 0.22}]
    set top [expr {$w / 2.0}]
    set x [expr {$xstart + $pitch / 2.0}]
    array set level $levels
    array set gatelevel $gatelevels
    array set last {}
    foreach spec $specs {
        place $cell $x $yc
        if {$spec eq "DUM"} {
            rect m2 [expr {$x - $strip - 0.1}] [expr {$yc + $top - 0.1}] [expr {$x + $strip + 0.1}] [expr {$yc + $top + 0.365}]
            set spec [list $::rail $::rail {}]
        }
        lassign $spec drain source gate
        if {$drain eq $gate} {
            rect m2 [expr {$x - $strip - 0.1}] [expr {$yc + $top - 0.1}] [expr {$x - $l / 2.0 + 0.3}] [expr {$yc + $top + 0.365}]
        }
        foreach net [list $drain $source] side {-1 1} {
            if {[info exists level($net)]} {
                square via2 [expr {$x + $side * $strip}] [expr {$yc + $level($net)}] 0.2
                set last($net) [expr {$x + $side * $strip + 0.2}]
            }
        }
        if {$gate ne ""} {
            set y [expr {$gatelevel($gate) eq "top" ? $yc + $bar : $yc - $bar}]
            square via2 $x $y 0.2
            set last(gate:$gate) [expr {$x + 0.2}]
            set gatey($gate) $y
        }
        set x [expr {$x + $pitch}]
    }
    foreach key [array names last] {
        if {[string match gate:* $key]} {
            set net [string range $key 5 end]
            bus $net $gatey($net) $last($key)
        } else {
            bus $key [expr {$yc + $level($key)}] $last($key)
        }
    }
    return [expr {$xstart + [llength $specs] * $pitch}]
}

# NMOS BIAS AND SECOND STAGE
set xend 88.0
tie hvpsc VSS 0.0 $xend
set rail VSS
set yA 9.5
set bias {DUM {IB VSS IB} {IB VSS IB} {IB VSS IB} {IB VSS IB} {PB VSS IB} DUM}
set xb [row sg13_hv_nmos 2 4 $yA $x0 $bias {VSS 0.45 PB -0.45} {IB top}]
row sg13_hv_nmos 12 2 $yA [expr {$xb + 3.0}] {{OUT VSS X}} {VSS 0.45 OUT -3.0} {X top}
tie hvpsc VSS 18.5 $xend

# MIRROR LOAD
set yB 26.5
row sg13_hv_nmos 10 10 $yB $x0 {DUM {D VSS D} {X VSS D} DUM} {VSS 3.0 X -3.0} {D top}
tie hvpsc VSS 34.5 $xend

# INPUT PAIR
# M1A M2A M2B M1B share one centroid, with dummies at both ends.
set rail VDD
set yC 62.5
set xpair [expr {$x0 + 2.0}]
set pair {DUM {X TAIL INP} {D TAIL INN} {D TAIL INN} {X TAIL INP} DUM}
set xpairend [row sg13_hv_pmos 40 3 $yC $xpair $pair {VDD 15.0 TAIL 10.0 X 0.0 D -10.0} {INP top INN bottom}]

# TAIL, REFERENCE AND SECOND-STAGE SOURCES
# The tail units sit above the pair, around MP0.
set yD 93.5
set mirror {DUM {OUT VDD PB} {OUT VDD PB} {OUT VDD PB} {TAIL VDD PB} {TAIL VDD PB} {PB VDD PB}
    {TAIL VDD PB} {TAIL VDD PB} {OUT VDD PB} {OUT VDD PB} DUM}
set xmirror [row sg13_hv_pmos 12 4 $yD $x0 $mirror {VDD 3.0 TAIL 0.0 OUT -3.0} {PB top}]

# WELL AND ITS TIES
rect nwell [expr {$trunk(VDD) - 1.5}] 38.0 [expr {$xmirror + 1.5}] 103.5
tie hvnsc VDD 40.0 $xmirror
tie hvnsc VDD 85.0 $xmirror
tie hvnsc VDD 102.0 $xmirror
foreach x [list [expr {$xpair - 1.0}] [expr {$xpairend + 1.0}]] {
    rect hvnsd [expr {$x - 0.5}] 40.0 [expr {$x + 0.5}] 85.0
    rect hvnsc [expr {$x - 0.38}] 40.38 [expr {$x + 0.38}] 84.62
}

# NULLING RESISTOR
# X and OUT cross the MOS rows on Metal5, which nothing below uses.
set rz [device rppd w 1 l 61.6 bar 0 guard 1]
set rzx [expr {$xend + 3.0}]
set rzy 52.0
place $rz $rzx $rzy
set zy [expr {$rzy + 31.04}]
set xy [expr {$rzy - 31.04}]
rect m1 [expr {$xend - 0.5}] 34.3 [expr {$rzx - 1.0}] 34.7
square via2 $rzx $xy 0.2
square via3 $rzx $xy 0.2
square via4 $rzx $xy 0.2
rect m5 [expr {$trunk(X) - 0.3}] [expr {$xy - 0.3}] [expr {$rzx + 0.3}] [expr {$xy + 0.3}]
square via4 $trunk(X) $xy 0.2
lappend reach(X) $xy

# MILLER CAPACITORS
# CC1 and CC2 are stacked, with their lower plates joined across the gap.
set cap [device cap_cmim w 52 l 52]
set capx [expr {$rzx + 4.0 + 26.6}]
set capy1 25.1
set capy2 [expr {$capy1 + 53.2 + 1.2}]
place $cap $capx $capy1
place $cap $capx $capy2
rect m5 [expr {$capx - 26.6}] [expr {$capy1 + 26.6}] [expr {$capx + 26.6}] [expr {$capy2 - 26.6}]

set outy 60.0
rect m5 [expr {$trunk(OUT) - 0.3}] [expr {$outy - 0.9}] [expr {$capx - 26.3}] [expr {$outy + 0.9}]
square via4 $trunk(OUT) $outy 0.2
lappend reach(OUT) $outy

# TopMetal1 on the upper plates' left edges, down to the resistor's Z end
set edge [expr {$capx - 25.65}]
rect m6 [expr {$edge - 2.0}] [expr {$capy1 - 25.0}] $edge [expr {$capy2 + 25.0}]
rect m6 [expr {$rzx - 0.7}] [expr {$zy - 1.0}] $edge [expr {$zy + 1.0}]
square via2 $rzx $zy 0.2
square via3 $rzx $zy 0.25
square via4 $rzx $zy 0.3
square via5 $rzx $zy 0.7

# TRUNK WIRES
foreach net $nets {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    rect m4 [expr {$trunk($net) - 0.2}] [expr {$low - 0.2}] [expr {$trunk($net) + 0.2}] [expr {$high + 0.2}]
    set bottom($net) $low
}

# FLAT OUTPUT
select clear
flatten -nolabels kat_amp
load kat_amp

# PORTS
foreach net {VDD VSS INP INN OUT IB} {
    set x $trunk($net)
    set y $bottom($net)
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c metal4
    port make
}

# Magic gives rppd no EXTBlock, so draw it over the resistor poly grown by
# 0.18 um as the kit's PCell does. One thick-oxide shape covers every MOS row
# so that no gap opens between units. Hint coordinates are in microns, the
# session's units.
property MASKHINTS_EXTBLOCK "[expr {$rzx - 0.68}] [expr {$rzy - 31.41}] [expr {$rzx + 0.68}] [expr {$rzy + 31.41}]"
property MASKHINTS_THKOX "-1.5 -1.5 [expr {$xend + 1.0}] 104.5"

file mkdir build/layout
gds write build/layout/kat_amp.gds
quit -noprompt
