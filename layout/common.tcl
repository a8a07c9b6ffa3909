# Procedures that the leaves' layout scripts share: rules, fingers from the
# kit's generators, rows of fingers with their metal2 bands, tap rings, metal3
# trunks and MIM capacitors. A script sets its trunks, calls start with its
# cell's name, draws, and calls finish, which writes build/layout/CELL.gds.

# rules and pitches in um; a gate bar spans bar_low to bar_high beyond the diffusion
set contact 0.29
set diff_space 0.27
set strip_width 0.23
set bar_low 0.16
set bar_high 0.605
set tap_width 0.41
set margin 0.8
set row_space 1.0
set trunk_width 0.6
set trunk_pitch 1.4

# um in one of magic's internal units
proc scale {} {
    return [expr {1.0 / [lindex [box 0 0 1um 1um; box values] 2]}]
}

proc um {value} {
    return [format %.3fum $value]
}

# centres of vias on a 10 nm grid, so that their edges stay on the 5 nm grid
proc grid {value} {
    return [expr {round($value * 100) / 100.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc size {device key} {
    return [dict get $device $key]
}

proc finger_width {device} {
    return [expr {[size $device w] / double([size $device nf])}]
}

# one finger from the kit's generator, as a cell placed by its channel centre
proc finger {model w l top x y} {
    global fingers parts
    set name [string map {. p} "${model}_${w}_${l}_$top"]
    if {![info exists fingers($name)]} {
        load $name
        set params [sky130::sky130_fd_pr__${model}_defaults]
        dict set params w $w
        dict set params l $l
        dict set params nf 1
        dict set params guard 0
        dict set params topc $top
        dict set params botc [expr {!$top}]
        sky130::sky130_fd_pr__${model}_draw $params
        set channel [dict get {nfet_01v8 nmos pfet_01v8 pmos pfet_01v8_lvt pmoslvt} $model]
        box -1000um -1000um 1000um 1000um
        select clear
        select area $channel
        set scale [scale]
        set bounds [select bbox]
        set fingers($name) [list [expr {([lindex $bounds 0] + [lindex $bounds 2]) * $scale / 2}] \
                                 [expr {([lindex $bounds 1] + [lindex $bounds 3]) * $scale / 2}]]
        select clear
        load $parts
    }
    lassign $fingers($name) cx cy
    box [um [expr {$x - $cx}]] [um [expr {$y - $cy}]] [um [expr {$x - $cx}]] [um [expr {$y - $cy}]]
    getcell $name child 0 0
}

proc stub {net y half x side} {
    global stubs
    lappend stubs($net) [list $y $half $x $side]
}

# end dummy beside the terminal at edge, tied to the rail by a strap out to reach
proc dummy {model w l edge y sign gap reach} {
    global contact strip_width bar_low bar_high
    set pitch [expr {$l + $contact}]
    set xc [expr {$edge + $sign * ($gap + $pitch / 2.0)}]
    finger $model $w $l 1 $xc $y
    set inner [expr {$xc - $sign * ($gap > 0 ? ($pitch + $strip_width) / 2 : $l / 2.0 - 0.04)}]
    set outer [expr {$xc + $sign * ($pitch + $strip_width) / 2}]
    set top [expr {$y + $w / 2.0 + $bar_high}]
    rect metal1 $outer [expr {$y + $w / 2.0}] [expr {$outer - $sign * $strip_width}] $top
    if {$gap > 0} {
        rect metal1 $inner [expr {$y + $w / 2.0}] [expr {$inner + $sign * $strip_width}] $top
    }
    rect metal1 $inner [expr {$y + $w / 2.0 + $bar_low}] $outer $top
    rect metal1 $outer [expr {$y - $w / 2.0}] $reach [expr {$y + $w / 2.0}]
}

# a row of fingers sharing diffusion: gate net of each finger, net of each
# source or drain between them, metal2 bands {net offset sides} over the
# diffusion, and the rail that the dummies at both ends are tied to, out to
# the ring at x = reach; gates in under are contacted below the row
proc row {model w l x y gates terms bands band rail reach {under {}}} {
    global contact diff_space strip_width bar_low bar_high
    set count [llength $gates]
    set pitch [expr {$l + $contact}]
    set terminal {}
    for {set j 0} {$j <= $count} {incr j} {
        lappend terminal [expr {$x + ($j - $count / 2.0) * $pitch}]
    }

    # active fingers
    set bars {}
    for {set i 0} {$i < $count} {incr i} {
        set gate [lindex $gates $i]
        set top [expr {[lsearch $under $gate] < 0}]
        set xc [expr {$x + ($i - ($count - 1) / 2.0) * $pitch}]
        finger $model $w $l $top $xc $y
        dict lappend bars [list $gate $top] $xc
    }

    # dummies, on their own diffusion unless the row ends on their rail
    if {$rail ne ""} {
        foreach end {0 1} sign {-1 1} {
            set gap [expr {[lindex $terms [expr {$end * $count}]] eq $rail ? 0 : $contact + $diff_space}]
            dummy $model $w $l [lindex $terminal [expr {$end * $count}]] $y $sign $gap [expr {$sign * $reach}]
        }
    }

    # gate bars, left on metal2 at the end facing the net's trunk
    foreach {key centres} $bars {
        lassign $key gate top
        set sign [expr {$top ? 1 : -1}]
        set y1 [expr {$y + $sign * ($w / 2.0 + $bar_low)}]
        set y2 [expr {$y + $sign * ($w / 2.0 + $bar_high)}]
        set ym [grid [expr {($y1 + $y2) / 2}]]
        set first [tcl::mathfunc::min {*}$centres]
        set last [tcl::mathfunc::max {*}$centres]
        rect metal1 [expr {$first - $l / 2.0 + 0.04}] $y1 [expr {$last + $l / 2.0 - 0.04}] $y2
        foreach side [sides $gate] {
            set xv [expr {$side eq "left" ? $first : $last}]
            rect via1 [expr {$xv - 0.13}] [expr {$ym - 0.13}] [expr {$xv + 0.13}] [expr {$ym + 0.13}]
            rect metal2 [expr {$xv - 0.2}] [expr {$ym - 0.2}] [expr {$xv + 0.2}] [expr {$ym + 0.2}]
            stub $gate $ym 0.2 $xv $side
        }
    }

    # source and drain bands
    set half [expr {$band / 2.0}]
    set cut [expr {max(0.13, $half - 0.05)}]
    foreach {net offset exits} $bands {
        set yb [grid [expr {$y + $offset}]]
        set xs {}
        foreach t $terminal n $terms {
            if {$n ne $net} continue
            lappend xs $t
            rect metal1 [expr {$t - 0.13}] [expr {$yb - $cut - 0.06}] [expr {$t + 0.13}] [expr {$yb + $cut + 0.06}]
            rect via1 [expr {$t - 0.13}] [expr {$yb - $cut}] [expr {$t + 0.13}] [expr {$yb + $cut}]
        }
        set first [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set last [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect metal2 $first [expr {$yb - $half}] $last [expr {$yb + $half}]
        foreach side $exits {
            stub $net $yb $half [expr {$side eq "left" ? $first : $last}] $side
        }
    }
}

proc sides {net} {
    global trunks
    set found {}
    foreach side {left right} {
        if {[lsearch $trunks($side) $net] >= 0} {
            lappend found $side
        }
    }
    return $found
}

# line of taps, contacted up to metal1, centred on x1 y1 to x2 y2
proc strip {tap x1 y1 x2 {y2 ""}} {
    global tap_width
    if {$y2 eq ""} {
        set y2 $y1
    }
    set cut [dict get {nsd nsc psd psc} $tap]
    foreach {layer half} [list $tap [expr {$tap_width / 2}] $cut 0.085 locali [expr {$tap_width / 2}] \
                              viali 0.085 metal1 [expr {$tap_width / 2}]] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

proc ring {tap net x1 y1 x2 y2} {
    global rings
    strip $tap $x1 $y1 $x2 $y1
    strip $tap $x1 $y2 $x2 $y2
    strip $tap $x1 $y1 $x1 $y2
    strip $tap $x2 $y1 $x2 $y2
    lappend rings [list $net $x1 $y1 $x2 $y2]
}

# vertical metal3 trunk, fed by every stub of its net on its side
proc trunk {net side x} {
    global stubs rings trunk_width
    set lows {}
    foreach s $stubs($net) {
        lassign $s y half from exit
        if {$exit ne $side} continue
        set half [expr {max($half, 0.2)}]
        rect metal2 $from [expr {$y - $half}] [expr {$x + ($x < 0 ? -1 : 1) * $trunk_width / 2}] [expr {$y + $half}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        foreach r $rings {
            lassign $r rnet x1 y1 x2 y2
            if {$rnet ne $net || $y < $y1 || $y > $y2} continue
            foreach xr [list $x1 $x2] {
                if {($xr - $from) * ($xr - $x) < 0} {
                    rect via1 [expr {$xr - 0.13}] [expr {$y - 0.13}] [expr {$xr + 0.13}] [expr {$y + 0.13}]
                }
            }
        }
        lappend lows $y
    }
    if {$lows eq ""} return
    set low [expr {[tcl::mathfunc::min {*}$lows] - 0.5}]
    set high [expr {[tcl::mathfunc::max {*}$lows] + 0.5}]
    rect metal3 [expr {$x - $trunk_width / 2}] $low [expr {$x + $trunk_width / 2}] $high
    box [um [expr {$x - $trunk_width / 2}]] [um [expr {($low + $high) / 2 - 0.3}]] [um [expr {$x + $trunk_width / 2}]] [um [expr {($low + $high) / 2 + 0.3}]]
    label $net c metal3
}

# every side's trunks, inside out from 1.5 um beyond the drawing's half width
# extent, each labelled with its net
proc draw_trunks {extent} {
    global trunks trunk_pitch
    foreach side {left right} sign {-1 1} {
        set x [expr {$sign * ($extent + 1.5)}]
        foreach net $trunks($side) {
            trunk $net $side $x
            set x [expr {$x + $sign * $trunk_pitch}]
        }
    }
}

# half width of a row, dummies included
proc row_half {l count terms rail} {
    global contact diff_space
    set pitch [expr {$l + $contact}]
    set half [expr {$count * $pitch / 2.0 + $contact / 2}]
    if {$rail ne ""} {
        set half [expr {$half + $pitch + ([lindex $terms 0] eq $rail ? 0 : $contact + $diff_space)}]
    }
    return $half
}

# two devices of count fingers each on a shared source, common centroid;
# the row ends on the source or on drains
proc interdigitate {a b source count ends} {
    set gates {}
    set terms {}
    for {set k 0} {$k < 2 * $count} {incr k} {
        set which [expr {$ends eq "source" ? ($k / 2 + 1) / 2 % 2 : ($k + 1) / 2 % 2}]
        lappend gates [lindex [expr {$which ? $b : $a}] 0]
    }
    for {set j 0} {$j <= 2 * $count} {incr j} {
        if {($j % 2 == 0) == ($ends eq "source")} {
            lappend terms $source
        } else {
            set which [expr {$ends eq "source" ? (($j - 1) / 2 + 1) / 2 % 2 : $j / 2 % 2}]
            lappend terms [lindex [expr {$which ? $b : $a}] 1]
        }
    }
    return [list $gates $terms]
}

# centres of the rows that block stacks upwards from y
proc row_centres {y rows} {
    global tap_width margin row_space bar_high
    set bottom [expr {$y + $tap_width / 2 + $margin}]
    set centres {}
    foreach r $rows {
        set w [lindex $r 1]
        set yr [expr {$bottom + $w / 2.0 + $bar_high}]
        lappend centres $yr
        set bottom [expr {$yr + $w / 2.0 + $bar_high + $row_space}]
    }
    return $centres
}

# rows stacked upwards from y inside a ring of taps; returns the ring's
# centre line half width and top
proc block {tap net y rows {split 0}} {
    global tap_width margin row_space bar_high
    set half 0
    foreach r $rows {
        lassign $r model w l gates terms bands band rail
        set half [expr {max($half, [row_half $l [llength $gates] $terms $rail])}]
    }
    set edge [expr {$half + $margin + $tap_width / 2}]
    set bottom [expr {$y + $tap_width / 2 + $margin}]
    set done 0
    foreach r $rows {
        lassign $r model w l gates terms bands band rail under
        if {$split && $done && $done % $split == 0} {
            set yt [expr {$bottom - $row_space + $margin + $tap_width / 2}]
            strip $tap [expr {-$edge}] $yt $edge
            set bottom [expr {$yt + $tap_width / 2 + $margin}]
        }
        set yr [expr {$bottom + $w / 2.0 + $bar_high}]
        row $model $w $l 0 $yr $gates $terms $bands $band $rail $edge $under
        set bottom [expr {$yr + $w / 2.0 + $bar_high + $row_space}]
        incr done
    }
    set top [expr {$bottom - $row_space + $margin + $tap_width / 2}]
    ring $tap $net [expr {-$edge}] $y $edge $top
    return [list $edge $top]
}

# MIM capacitor of w by l um centred on x y, drawn by the generator's draw
# procedure (its checked path clamps a side to 30 um) into a cell of its own;
# returns the bottom plate's metal3, the top plate's capm and the bottom
# plate's via3 column on the right, each as x1 y1 x2 y2 in um
proc mim {w l x y} {
    global mims parts
    set name [string map {. p} "mim_${w}_$l"]
    if {![info exists mims($name)]} {
        load $name
        set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set params w $w
        dict set params l $l
        box 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
        set scale [scale]
        set boxes {}
        foreach layer {metal3 mimcap via3} {
            box -1000um -1000um 1000um 1000um
            select clear
            select area $layer
            set bounds {}
            foreach v [select bbox] {
                lappend bounds [expr {$v * $scale}]
            }
            lappend boxes $bounds
        }
        select clear
        set mims($name) $boxes
        load $parts
    }
    box [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
    set placed {}
    foreach bounds $mims($name) {
        lassign $bounds x1 y1 x2 y2
        lappend placed [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    return $placed
}

# the edit cell is CELL_parts, flattened into CELL at the end
proc start {cell} {
    global parts
    drc off
    snap internal
    set parts ${cell}_parts
    load $parts
}

proc finish {cell} {
    flatten $cell
    load $cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
    quit -noprompt
}
