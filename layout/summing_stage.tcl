# sizes as in the schematic: total width and length in um, fingers
set mirror      {w 32 l 2 nf 8}
set cascode     {w 16 l 0.5 nf 8}
set sink        {w 3 l 8 nf 1}
set fold        {w 8 l 1 nf 2}
set stack_p     {w 20 l 0.25 nf 20}
set stack_n     {w 4 l 0.5 nf 4}
set bias_p      {w 16 l 4 nf 8}
set bias_n      {w 4 l 4 nf 1}
set fold_bias   {w 0.5 l 4 nf 1}
set fold_diode  {w 0.55 l 2 nf 1}
set copy_p      {w 0.55 l 0.5 nf 1}
set copy_n      {w 0.5 l 1 nf 1}
set copies      20
set switch      {w 1 l 0.5 nf 1}
set hold        {w 0.5 l 0.5 nf 1}

# nets and the side of their vertical trunks, inside out; the join delay's
# own nets go outside these, and the rails outermost
set trunks(left)  {X NB PA FOLDP IB_FOLD IB_CASP VCP VBN NM PM}
set trunks(right) {GP GN PB FOLDN VBP PM19 NM19 IB_ABN IB_ABP}

source layout/common.tcl
source layout/join_delay.tcl
foreach side {left right} {
    foreach net $join_trunks($side) {
        if {$net ni [concat $trunks($side) VDD VSS]} {
            lappend trunks($side) $net
        }
    }
    lappend trunks($side) VDD VSS
}
start summing_stage

# fingers on a diffusion of their own, with a band for each of levels
# {net offset ?exits?} whose net they have; exits default to the net's sides
proc segment {model device gates terms levels {under {}}} {
    set bands {}
    foreach level $levels {
        lassign $level net offset exits
        if {[llength $level] < 3} {
            set exits [sides $net]
        }
        if {$net in $terms} {
            lappend bands $net $offset $exits
        }
    }
    return [list $model [finger_width $device] [size $device l] $gates $terms $bands $under]
}

# from the first terminal to the last
proc span {segments} {
    global contact diff_space
    set total [expr {-$contact - $diff_space}]
    foreach segment $segments {
        lassign $segment model w l gates
        set total [expr {$total + [llength $gates] * ($l + $contact) + $contact + $diff_space}]
    }
    return $total
}

# segments side by side, 0.56 um apart, centred on x; a terminal on the net
# of its finger's gate is tied to the gate bar, and with drop every
# terminal's metal1 reaches that far below the diffusion for more bands.
# Pad the bars' ends with metal1: a 0.25 um finger's bar is too narrow to
# enclose the via.
proc line {x y segments band rail x1 x2 {drop 0}} {
    global contact diff_space strip_width bar_low bar_high
    set t [expr {$x - [span $segments] / 2}]
    set edges {}
    foreach segment $segments {
        lassign $segment model w l gates terms bands under
        set pitch [expr {$l + $contact}]
        set count [llength $gates]
        row $model $w $l [expr {$t + $count * $pitch / 2}] $y $gates $terms $bands $band "" 0 $under
        foreach gate [lsort -unique $gates] {
            set sign [expr {$gate in $under ? -1 : 1}]
            foreach i [list [lsearch $gates $gate] [lindex [lsearch -all $gates $gate] end]] {
                set xg [expr {$t + ($i + 0.5) * $pitch}]
                rect metal1 [expr {$xg - 0.2}] [expr {$y + $sign * ($w / 2.0 + $bar_low)}] \
                    [expr {$xg + 0.2}] [expr {$y + $sign * ($w / 2.0 + $bar_high)}]
            }
        }
        for {set j 0} {$j <= $count} {incr j} {
            set xt [expr {$t + $j * $pitch}]
            set x1t [expr {$xt - $strip_width / 2}]
            set x2t [expr {$xt + $strip_width / 2}]
            if {$drop > 0} {
                rect metal1 $x1t [expr {$y - $w / 2.0 - $drop}] $x2t [expr {$y - $w / 2.0}]
            }
            foreach i [list [expr {$j - 1}] $j] {
                set gate [lindex $gates $i]
                if {$i < 0 || $gate ne [lindex $terms $j]} continue
                set sign [expr {$gate in $under ? -1 : 1}]
                set toward [expr {$i < $j ? -1 : 1}]
                set inner [expr {$xt - $toward * 0.025}]
                rect metal1 $inner [expr {$y + $sign * ($w / 2.0 - 0.1)}] [expr {$xt + $toward * $strip_width / 2}] \
                    [expr {$y + $sign * ($w / 2.0 + $bar_high)}]
                rect metal1 $inner [expr {$y + $sign * ($w / 2.0 + $bar_low)}] [expr {$t + ($i + 0.5) * $pitch}] \
                    [expr {$y + $sign * ($w / 2.0 + $bar_high)}]
            }
        }
        lappend edges [list $model $w $l $t [lindex $terms 0]] \
                      [list $model $w $l [expr {$t + $count * $pitch}] [lindex $terms end]]
        set t [expr {$t + $count * $pitch + $contact + $diff_space}]
    }
    if {$rail eq ""} return
    foreach end [list [lindex $edges 0] [lindex $edges end]] sign {-1 1} reach [list $x1 $x2] {
        lassign $end model w l edge net
        dummy $model $w $l $edge $y $sign [expr {$net eq $rail ? 0 : $contact + $diff_space}] $reach
    }
}

# lines {segments band rail ?drop?} stacked upwards from y inside a ring of
# taps centred on x, a line "strip" being a strip of taps across; returns the
# ring's centre line half width and top
proc group {tap net x y lines} {
    global contact diff_space tap_width margin row_space bar_high
    set half 0
    foreach line [lsearch -all -inline -not $lines strip] {
        lassign $line segments band rail
        set extra 0
        foreach segment [list [lindex $segments 0] [lindex $segments end]] end {0 end} {
            lassign $segment model w l gates terms
            if {$rail ne ""} {
                set gap [expr {[lindex $terms $end] eq $rail ? 0 : $contact + $diff_space}]
                set extra [expr {max($extra, $l + $contact + $gap)}]
            }
        }
        set half [expr {max($half, [span $segments] / 2 + $contact / 2 + $extra)}]
    }
    set edge [expr {$half + $margin + $tap_width / 2}]
    set bottom [expr {$y + $tap_width / 2 + $margin}]
    foreach line $lines {
        if {$line eq "strip"} {
            set yt [expr {$bottom - $row_space + $margin + $tap_width / 2}]
            strip $tap [expr {$x - $edge}] $yt [expr {$x + $edge}]
            set bottom [expr {$yt + $tap_width / 2 + $margin}]
            continue
        }
        lassign $line segments band rail drop
        set drop [expr {$drop eq "" ? 0 : $drop}]
        set w 0
        foreach segment $segments {
            set w [expr {max($w, [lindex $segment 1])}]
        }
        set yr [expr {$bottom + $w / 2.0 + max($bar_high, $drop)}]
        line $x $yr $segments $band $rail [expr {$x - $edge}] [expr {$x + $edge}] $drop
        set bottom [expr {$yr + $w / 2.0 + $bar_high + $row_space}]
    }
    set top [expr {$bottom - $row_space + $margin + $tap_width / 2}]
    ring $tap $net [expr {$x - $edge}] $y [expr {$x + $edge}] $top
    return [list $edge $top]
}

# trunks as draw_trunks lays them, except that each clears only the parts of
# the drawing beside it, spans {bottom top half width}, and takes the
# innermost place free of trunks over its length
proc pack_trunks {spans} {
    global trunks stubs trunk_pitch
    foreach side {left right} sign {-1 1} {
        set placed {}
        foreach net $trunks($side) {
            set ys {}
            foreach s $stubs($net) {
                lassign $s y half from exit
                if {$exit eq $side} {
                    lappend ys $y
                }
            }
            if {$ys eq ""} continue
            set low [expr {[tcl::mathfunc::min {*}$ys] - 1.5}]
            set high [expr {[tcl::mathfunc::max {*}$ys] + 1.5}]
            set x 0
            foreach span $spans {
                lassign $span y1 y2 half
                if {$low < $y2 && $high > $y1} {
                    set x [expr {max($x, $half + 1.5)}]
                }
            }
            foreach trunk [lsort -real -index 0 $placed] {
                lassign $trunk xt a b
                if {$low < $b && $high > $a && $x > $xt - $trunk_pitch} {
                    set x [expr {max($x, $xt + $trunk_pitch)}]
                }
            }
            lappend placed [list $x $low $high]
            trunk $net $side [expr {$sign * [grid $x]}]
        }
    }
}

proc nwell {x edge y top} {
    rect nwell [expr {$x - $edge - 0.4}] [expr {$y - 0.4}] [expr {$x + $edge + 0.4}] [expr {$top + 0.4}]
}

# folding sinks, three rows about the diode for a common centroid in both axes
set levels {{VSS 0} {FOLDP 1.0} {FOLDN -1.0} {IB_FOLD 1.0}}
set lines {}
foreach pieces {{{VSS FOLDP VSS FOLDN}} {{FOLDN VSS IB_FOLD} {VSS FOLDN}} {{FOLDN VSS FOLDP VSS}}} {
    set segments {}
    foreach terms $pieces {
        lappend segments [segment nfet_01v8 $sink [lrepeat [expr {[llength $terms] - 1}] IB_FOLD] $terms $levels]
    }
    lappend lines [list $segments 0.6 VSS]
}
lappend lines strip

# cascode bias mirror beside the class AB bias sink, folding cascodes
set levels {{VCP 0.06} {VSS 0.06 right} {VBP -1.0}}
lappend lines [list [list [segment nfet_01v8 $fold_bias {IB_CASP IB_CASP} {VCP VSS IB_CASP} $levels] \
                          [segment nfet_01v8 $bias_n {IB_ABN IB_ABN} {IB_ABN VSS VBP} $levels]] 0.26 ""]
set levels {{FOLDP 1.5} {NB 0.5} {GN -0.5} {FOLDN -1.5}}
set segments {}
foreach terms {{FOLDP GN} {FOLDN NB FOLDN} {GN FOLDP}} {
    lappend segments [segment nfet_01v8 $fold [lrepeat [expr {[llength $terms] - 1}] IB_CASP] $terms $levels]
}
lappend lines [list $segments 0.6 VSS]

# class AB stack NMOS with its bias copy, common centroid; each piece's nets
# cross the others on a level of their own
set levels {{X 0.31} {NB -0.24} {GP -0.79} {GN -1.34} {NM -1.89}}
set segments {}
foreach terms {{NM VBN NM} {X NB X} {GN GP GN GP GN} {X NB X} {NM VBN NM}} {
    lappend segments [segment nfet_01v8 $stack_n [lrepeat [expr {[llength $terms] - 1}] VBN] $terms $levels]
}
lappend lines [list $segments 0.26 VSS 1.5]
lassign [group psd VSS 0 0 $lines] edge top
set spans [list [list 0 $top $edge]]

# class AB stack PMOS, each in the n-well of its source: the bias copy in the
# middle, its band under the diffusion to cross the neighbour's
set count [size $stack_p nf]
set y [expr {$top + 2.0}]
set wells {}
foreach {net drain levels drop} {PM VBP {{PM -0.8}} 0.45  X NB {{X 0.31} {NB -0.24}} 0  GP GN {{GP 0.31} {GN -0.24}} 0} {
    set terms $net
    for {set j 1} {$j <= $count} {incr j} {
        lappend terms [expr {$j % 2 ? $drain : $net}]
    }
    set segment [segment pfet_01v8 $stack_p [lrepeat $count VBP] $terms $levels]
    lappend wells $net [list [list [list $segment] 0.26 $net $drop]]
}
# the bias copy at x = 0, MFPD left and MFPO right, n-wells 1.3 um apart
set x 0
foreach {net lines} $wells {
    lassign [group nsd $net $x $y $lines] edge well_top
    nwell $x $edge $y $well_top
    set x [expr {$x == 0 ? -(2 * $edge + 2.1) : -$x}]
}
lappend spans [list $y $well_top [expr {abs($x) + $edge + 0.4}]]

# PMOS cascodes ABBA with a gap between pieces, mirror common centroid
set levels {{PA 0.81} {X 0.26} {PB -0.29} {GP -0.84}}
set segments {}
foreach terms {{PA X PA X PA} {PB GP PB GP PB GP PB GP PB} {PA X PA X PA}} {
    lappend segments [segment pfet_01v8 $cascode [lrepeat [expr {[llength $terms] - 1}] VCP] $terms $levels]
}
set lines [list [list $segments 0.26 VDD]]
lassign [interdigitate {X PA} {X PB} VDD [size $mirror nf] source] gates terms
lappend lines [list [list [segment pfet_01v8 $mirror $gates $terms {{VDD 0} {PA 1.33} {PB -1.33}}]] 0.6 VDD] strip

# class AB bias mirror in two rows
lassign [interdigitate {IB_ABP IB_ABP} {IB_ABP VBN} VDD [expr {[size $bias_p nf] / 2}] source] gates terms
for {set r 0} {$r < 2} {incr r} {
    lappend lines [list [list [segment pfet_01v8 $bias_p $gates $terms {{VDD 0.5} {VBN -0.5}}]] 0.6 VDD]
}

# stack copy of the output PMOS as in the output rows: PM19 on the gate bar
# above, the middle finger on PM with its bar below, which takes PM to its
# trunk for the drains' band too
set terms VDD
for {set j 1} {$j <= $copies} {incr j} {
    lappend terms [expr {$j % 2 ? "PM" : "VDD"}]
}
set gates [lreplace [lrepeat $copies PM19] [expr {$copies / 2 - 1}] [expr {$copies / 2 - 1}] PM]
lappend lines [list [list [segment pfet_01v8 $copy_p $gates $terms {{VDD 0.09 right} {PM -0.33 {}}} PM]] 0.26 VDD]

# join switch and park device; cascode bias diode beside the hold, whose
# gate ENI leaves on the right
lappend lines [list [list [segment pfet_01v8 $switch {JOINB RANGEI} {PM PM19 PARK_HIGH} \
    {{PM 0.3} {PM19 0.3} {PARK_HIGH -0.3}} RANGEI]] 0.26 ""]
set levels {{VDD 0.06 left} {VBP 0.06}}
lappend lines [list [list [segment pfet_01v8 $fold_diode VCP {VCP VDD} $levels] \
                          [segment pfet_01v8 $hold ENI {VDD VBP} $levels]] 0.26 ""]
set y [expr {$well_top + 2.4}]
lassign [group nsd VDD 0 $y $lines] edge top
nwell 0 $edge $y $top
lappend spans [list $y $top [expr {$edge + 0.4}]]

# stack copy of the output NMOS, its switch and park device, hold
set terms VSS
for {set j 1} {$j <= $copies} {incr j} {
    lappend terms [expr {$j % 2 ? "NM" : "VSS"}]
}
set gates [lreplace [lrepeat $copies NM19] [expr {$copies / 2 - 1}] [expr {$copies / 2 - 1}] NM]
set lines [list [list [list [segment nfet_01v8 $copy_n $gates $terms {{VSS 0.06 right} {NM -0.36 {}}} NM]] 0.26 VSS]]
lappend lines [list [list [segment nfet_01v8 $switch {JOIN RANGEB} {NM NM19 PARK_LOW} \
    {{NM 0.3} {NM19 0.3} {PARK_LOW -0.3}} RANGEB]] 0.26 ""]
lappend lines [list [list [segment nfet_01v8 $hold ENB {VBN VSS} {{VBN 0.06} {VSS 0.06 right}}]] 0.26 ""]
set y [expr {$top + 2.0}]
lassign [group psd VSS 0 $y $lines] edge top
lappend spans [list $y $top $edge]

# RANGE logic, join delay and park switches
set y [expr {$top + 2.4}]
lassign [join_delay 22 $y] edge top
lappend spans [list $y $top $edge]

pack_trunks $spans
finish summing_stage
