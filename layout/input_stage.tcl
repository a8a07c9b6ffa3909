# sizes as in the schematic: total width and length in um, fingers
set pair        {w 160 l 2 nf 16}
set follower    {w 8 l 8 nf 2}
set shift       {w 8 l 8 nf 2}
set tail_diode  {w 16 l 4 nf 4}
set tail_source {w 64 l 4 nf 16}
set steer_diode {w 1 l 2 nf 1}
set steer       {w 250 l 2 nf 250}
set steer_rows  10
set mirror_rows 2

# nets and the side of their vertical trunks, inside out
set trunks(left)  {VSTEER IB_SHIFT SHP INP FOLDP TAIL VDD VSS}
set trunks(right) {IB_TAIL SHN INN FOLDN S2 VDD VSS}

source layout/common.tcl
start input_stage

# a follower in its own p-well: tap ring on its source inside the hole of an
# n-well ring, deep n-well under both; the deep n-well reaches dnwell_over
# beyond the hole and the ring nwell_over beyond the deep n-well
set dnwell_over 1.03
set nwell_over 0.4

proc hole {device} {
    global tap_width margin bar_high
    set terms [lrepeat [expr {[size $device nf] + 1}] x]
    set ex [expr {[row_half [size $device l] [size $device nf] $terms ""] + $margin + $tap_width / 2}]
    set ey [expr {[finger_width $device] / 2.0 + $bar_high + $margin + $tap_width / 2}]
    return [list $ex $ey [expr {$ex + $tap_width / 2 + 0.5}] [expr {$ey + $tap_width / 2 + 0.5}]]
}

proc isolated {x y device gate source drain side} {
    global dnwell_over nwell_over
    set w [finger_width $device]
    set count [size $device nf]
    set ring [expr {$dnwell_over + $nwell_over}]
    lassign [hole $device] ex ey hx hy
    set terms {}
    for {set j 0} {$j <= $count} {incr j} {
        lappend terms [expr {$j % 2 ? $drain : $source}]
    }
    set yc [expr {$y + $hy + $ring}]
    row nfet_01v8 $w [size $device l] $x $yc [lrepeat $count $gate] $terms \
        [list $source [expr {$w / 4.0}] $side $drain [expr {-$w / 4.0}] $side] 0.6 "" 0
    ring psd $source [expr {$x - $ex}] [expr {$yc - $ey}] [expr {$x + $ex}] [expr {$yc + $ey}]
    set xs [list [expr {$x - $hx - $ring}] [expr {$x - $hx}] [expr {$x + $hx}] [expr {$x + $hx + $ring}]]
    set ys [list [expr {$yc - $hy - $ring}] [expr {$yc - $hy}] [expr {$yc + $hy}] [expr {$yc + $hy + $ring}]]
    foreach {i1 j1 i2 j2} {0 0 3 1  0 2 3 3  0 1 1 2  2 1 3 2} {
        rect nwell [lindex $xs $i1] [lindex $ys $j1] [lindex $xs $i2] [lindex $ys $j2]
    }
    set rx [expr {$hx + $ring / 2}]
    set ry [expr {$hy + $ring / 2}]
    ring nsd $drain [expr {$x - $rx}] [expr {$yc - $ry}] [expr {$x + $rx}] [expr {$yc + $ry}]
    set dx [expr {$hx + $dnwell_over}]
    set dy [expr {$hy + $dnwell_over}]
    rect dnwell [expr {$x - $dx}] [expr {$yc - $dy}] [expr {$x + $dx}] [expr {$yc + $dy}]
}

# shift mirror: the diode with the threshold diode's sink in one row, the
# followers' sinks in the other
set w [finger_width $shift]
set l [size $shift l]
set count [size $shift nf]
set rows {}
foreach {a b} {{IB_SHIFT IB_SHIFT} {IB_SHIFT VSTEER} {IB_SHIFT SHP} {IB_SHIFT SHN}} {
    lassign [interdigitate $a $b VSS $count drain] gates terms
    set bands [list [lindex $a 1] [expr {$w / 3.0}] [sides [lindex $a 1]] \
                    [lindex $b 1] 0 [sides [lindex $b 1]] VSS [expr {-$w / 3.0}] {left right}]
    lappend rows [list nfet_01v8 $w $l $gates $terms $bands 0.6 VSS]
}
lassign [block psd VSS 0 $rows] edge top
set extent $edge

# followers, deep n-wells 6.3 um apart
lassign [hole $follower] ex ey hx hy
set xf [expr {$hx + $dnwell_over + 6.3 / 2}]
set y [expr {$top + 3.0}]
isolated [expr {-$xf}] $y $follower INP SHP VDD left
isolated $xf $y $follower INN SHN VDD right
set extent [expr {max($extent, $xf + $hx + $dnwell_over + $nwell_over)}]
set top [expr {$y + 2 * ($hy + $dnwell_over + $nwell_over)}]

# input pairs, pair 2 nearest its followers
set rows {}
set w [finger_width $pair]
set l [size $pair l]
set count [size $pair nf]
foreach {a b source} {{SHP FOLDP} {SHN FOLDN} S2 {INP FOLDP} {INN FOLDN} TAIL} {
    lassign [interdigitate $a $b $source $count source] gates terms
    set bands [list $source 0 [sides $source] FOLDP [expr {$w / 4.0}] left FOLDN [expr {-$w / 4.0}] right]
    lappend rows [list pfet_01v8_lvt $w $l $gates $terms $bands 0.8 VDD [lindex $b 0]]
}

# tail mirror, the diode's units in the middle of each row
set w [finger_width $tail_source]
set l [size $tail_source l]
set diode_units [expr {[size $tail_diode nf] / 2 / $mirror_rows}]
set source_units [expr {[size $tail_source nf] / 2 / $mirror_rows}]
set units [concat [lrepeat [expr {$source_units / 2}] TAIL] [lrepeat $diode_units IB_TAIL] \
                  [lrepeat [expr {$source_units - $source_units / 2}] TAIL]]
set terms VDD
foreach unit $units {
    lappend terms $unit VDD
}
set gates [lrepeat [expr {2 * [llength $units]}] IB_TAIL]
for {set r 0} {$r < $mirror_rows} {incr r} {
    lappend rows [list pfet_01v8 $w $l $gates $terms \
        [list VDD [expr {$w / 3.0}] {left right} IB_TAIL 0 right TAIL [expr {-$w / 3.0}] left] 0.6 VDD]
}

# threshold diode, next to the steering device's well
set w [finger_width $steer_diode]
lappend rows [list pfet_01v8 $w [size $steer_diode l] VSTEER {VDD VSTEER} \
    [list VDD [expr {$w / 2.0 - 0.2}] {left right} VSTEER [expr {0.2 - $w / 2.0}] left] 0.26 ""]

# the deep n-wells keep 4.5 um from other n-wells
set bottom [expr {$top + 5.0}]
lassign [block nsd VDD $bottom $rows 2] edge top
rect nwell [expr {-$edge - 0.4}] [expr {$bottom - 0.4}] [expr {$edge + 0.4}] [expr {$top + 0.4}]
set extent [expr {max($extent, $edge + 0.4)}]

# steering device in its own n-well on TAIL
set w [finger_width $steer]
set count [size $steer nf]
set rows {}
for {set r 0} {$r < $steer_rows} {incr r} {
    set per_row [expr {$count / $steer_rows + ($r < $count % $steer_rows)}]
    set terms {}
    for {set j 0} {$j <= $per_row} {incr j} {
        lappend terms [expr {$j % 2 ? "S2" : "TAIL"}]
    }
    lappend rows [list pfet_01v8 $w [size $steer l] [lrepeat $per_row VSTEER] $terms \
        [list TAIL [expr {$w / 2.0 - 0.2}] left S2 [expr {0.2 - $w / 2.0}] right] 0.26 ""]
}
set bottom [expr {$top + 2.4}]
lassign [block nsd TAIL $bottom $rows [expr {($steer_rows + 1) / 2}]] edge top
rect nwell [expr {-$edge - 0.4}] [expr {$bottom - 0.4}] [expr {$edge + 0.4}] [expr {$top + 0.4}]
set extent [expr {max($extent, $edge + 0.4)}]

draw_trunks $extent
finish input_stage
