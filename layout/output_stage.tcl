# sizes as in the schematic: total width and length in um, fingers; each
# output device is drawn in rows of 20 fingers, one of them on GP or GN
set output_p {w 77 l 0.5 nf 140}
set output_n {w 70 l 1 nf 140}
set per_row 20
set miller 35
set delay 20

# nets and the side of their vertical trunks, inside out: the rails first,
# for the buses, then the join delay's nets
set trunks(left)  {VDD VSS GP GP19}
set trunks(right) {VDD VSS GN GN19}

source layout/common.tcl
source layout/join_delay.tcl
foreach side {left right} {
    foreach net $join_trunks($side) {
        if {$net ni $trunks($side)} {
            lappend trunks($side) $net
        }
    }
}
start output_stage

# rows of an output device: rail and OUT alternate, the low-range finger in
# the middle with its gate bar below, dummies on the rail
proc output_rows {model device rail gate} {
    global per_row
    set terms {}
    for {set j 0} {$j <= $per_row} {incr j} {
        lappend terms [expr {$j % 2 ? "OUT" : $rail}]
    }
    set rows {}
    for {set r 0} {$r < [size $device nf] / $per_row} {incr r} {
        set gates [lrepeat $per_row ${gate}19]
        lset gates [expr {$per_row / 2 - 1 + $r % 2}] $gate
        lappend rows [list $model [finger_width $device] [size $device l] $gates $terms {} 0.26 $rail $gate]
    }
    return $rows
}

# via1 and via2 on a terminal or a ring's strip
proc stack {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# a metal3 strap on every terminal column of the rows, OUT out to y = out and
# the rail out to y = rail through the ring's strip at y = ring
proc straps {y rows width out ring rail} {
    global contact
    set centres [row_centres $y $rows]
    lassign [lindex $rows 0] model w l gates terms
    set count [llength $gates]
    for {set j 0} {$j <= $count} {incr j} {
        set x [expr {($j - $count / 2.0) * ($l + $contact)}]
        foreach yc $centres {
            stack $x $yc
        }
        if {[lindex $terms $j] eq "OUT"} {
            set ends [concat $centres $out]
        } else {
            stack $x $ring
            set ends [concat $centres $rail]
        }
        set low [expr {[tcl::mathfunc::min {*}$ends] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$ends] + 0.2}]
        rect metal3 [expr {$x - $width / 2}] $low [expr {$x + $width / 2}] $high
    }
}

# a ring with no band of its net, to its trunk from the strip at y
proc ring_tap {net side edge y} {
    stub $net $y 0.2 [expr {($side eq "left" ? -1 : 1) * ($edge - 0.3)}] $side
}

# half width of the drawing from y1 to y2
proc occupy {y1 y2 half} {
    global obstacles
    lappend obstacles [list $y1 $y2 $half]
}

# draw_trunks for a drawing of uneven width: a trunk stands 1.5 um beyond
# the drawing beside its own span, in the first place clear of the trunks
# already drawn there; the nets in fixed keep their offsets
proc pack_trunks {fixed} {
    global trunks stubs obstacles trunk_pitch
    foreach side {left right} sign {-1 1} {
        set placed {}
        foreach net $trunks($side) {
            set ys {}
            foreach s $stubs($net) {
                if {[lindex $s 3] eq $side} {
                    lappend ys [lindex $s 0]
                }
            }
            if {$ys eq ""} continue
            set low [expr {[tcl::mathfunc::min {*}$ys] - 1.0}]
            set high [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]
            if {[dict exists $fixed $net]} {
                set x [dict get $fixed $net]
            } else {
                set x 0
                foreach o $obstacles {
                    lassign $o y1 y2 half
                    if {$y2 > $low && $y1 < $high} {
                        set x [expr {max($x, $half + 1.5)}]
                    }
                }
                set clear 0
                while {!$clear} {
                    set clear 1
                    foreach p $placed {
                        lassign $p xp lp hp
                        if {abs($x - $xp) < $trunk_pitch - 0.01 && $hp > $low && $lp < $high} {
                            set x [expr {$xp + $trunk_pitch}]
                            set clear 0
                        }
                    }
                }
            }
            lappend placed [list $x $low $high]
            trunk $net $side [expr {$sign * $x}]
        }
    }
}

# block, in an n-well for nsd taps, kept clear of the trunks
proc place {tap net y rows} {
    lassign [block $tap $net $y $rows] edge top
    if {$tap eq "nsd"} {
        rect nwell [expr {-$edge - 0.4}] [expr {$y - 0.4}] [expr {$edge + 0.4}] [expr {$top + 0.4}]
        set edge [expr {$edge + 0.4}]
    }
    occupy $y $top $edge
    return [list $edge $top]
}

# power bus from y = low to high, out to the rail's trunks at x = reach
proc bus {net low high reach} {
    global trunk_width
    set reach [expr {$reach + $trunk_width / 2}]
    rect metal3 [expr {-$reach}] $low $reach $high
    occupy $low $high $reach
    foreach side {left right} sign {-1 1} {
        stub $net [expr {($low + $high) / 2}] 0.2 [expr {$sign * ($reach - 1.0)}] $side
    }
    box [um -1] [um $low] [um 1] [um $high]
    label $net c metal3
}

set obstacles {}

# output NMOS over the VSS bus
set rows [output_rows nfet_01v8 $output_n VSS GN]
lassign [place psd VSS 0 $rows] edge top

# CCN on the output NMOS's OUT straps, its top plate up to GN
set yc [expr {$top + 0.4 + $miller / 2.0 + 0.2}]
lassign [mim $miller $miller 0 $yc] metal3 capm ccn_column
lassign $metal3 x1 y1 x2 y2
occupy [expr {$y1 - 3}] [expr {$y2 + 3}] $x2
straps 0 $rows 0.6 [expr {$y1 + 0.5}] 0 -1.0
plate_stub GN right [expr {[lindex $capm 2] - 2.0}] [expr {[lindex $capm 3] + 1.7}] [expr {[lindex $capm 3] - 1.0}]
set out_x [expr {[lindex $capm 2] + 0.25}]

# GN switches: park, join switch and power-down pull
set rows {
    {nfet_01v8 1 0.5 RANGEB {PARK_LOW GN19} {PARK_LOW 0.27 right GN19 -0.27 right} 0.26 ""}
    {nfet_01v8 2 0.5 {JOIN ENB} {GN19 GN VSS} {GN19 0.55 right GN 0 right VSS -0.55 {left right}} 0.26 ""}
}
lassign [place psd VSS [expr {[lindex $capm 3] + 3.5}] $rows] edge top
lassign [place nsd VDD [expr {$top + 2.0}] {{pfet_01v8 2 0.5 JOINB {GN19 GN} {GN19 0.55 right GN 0 right} 0.26 ""}}] edge top
ring_tap VDD left [expr {$edge - 0.4}] $top

# RANGE logic and join delay
set y [expr {$top + 2.4}]
lassign [join_delay $delay $y] edge top
occupy $y $top $edge

# rail trunks beside the capacitors, in step with those beside the join delay
set base [expr {$edge + 1.5}]
set rail_x [expr {$base + ceil(($x2 + 1.5 - $base) / $trunk_pitch) * $trunk_pitch}]
set fixed [list VDD $rail_x VSS [expr {$rail_x + $trunk_pitch}]]
bus VSS -2.0 0 [lindex $fixed 3]

# GP switches: park, join switch and power-down pull
set rows {
    {pfet_01v8 1 0.5 RANGEI {PARK_HIGH GP19} {PARK_HIGH 0.27 left GP19 -0.27 left} 0.26 ""}
    {pfet_01v8 2 0.5 {JOINB ENI ENI} {GP19 GP VDD GP}
        {GP19 0.55 left GP 0 left VDD -0.55 {left right}} 0.26 "" JOINB}
}
lassign [place nsd VDD [expr {$top + 2.0}] $rows] edge top
set y [expr {$top + 2.0}]
lassign [place psd VSS $y {{nfet_01v8 2 0.5 JOIN {GP GP19} {GP 0.55 left GP19 0 left} 0.26 ""}}] edge top
ring_tap VSS left $edge $y

# CCP, its top plate down to GP
set yc [expr {$top + 3.6 + $miller / 2.0}]
lassign [mim $miller $miller 0 $yc] metal3 capm ccp_column
lassign $metal3 x1 y1 x2 y2
occupy [expr {$y1 - 3}] [expr {$y2 + 3}] $x2
plate_stub GP left [expr {[lindex $capm 0] + 2.0}] [expr {[lindex $capm 1] - 2.2}] [expr {[lindex $capm 1] + 1.0}]
box [um [expr {[lindex $capm 2] + 0.3}]] [um $yc] [um [expr {[lindex $capm 2] + 1.0}]] [um [expr {$yc + 1}]]
label OUT c metal3

# output PMOS on CCP, under the VDD bus
set rows [output_rows pfet_01v8 $output_p VDD GP]
set y [expr {$y2 + 0.6}]
lassign [place nsd VDD $y $rows] edge top
straps $y $rows 0.4 [expr {$y2 - 0.5}] $top [expr {$top + 1.0}]
bus VDD $top [expr {$top + 2.0}] [lindex $fixed 1]

# OUT between the plates on metal4, clear of the top plates by the wide
# metal spacing, over the bottom plates' via3 columns
rect metal4 $out_x [expr {[lindex $ccn_column 1] - 0.08}] [expr {[lindex $ccn_column 2] + 0.08}] \
    [expr {[lindex $ccp_column 3] + 0.08}]

pack_trunks $fixed
finish output_stage
