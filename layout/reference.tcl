# sizes in um: mirror units, triode, capacitors
set pmos_unit {2 4}
set nmos_unit {1 4}
set triode {0.5 20}
set cn 35
set ck 10

# nets and the side of their vertical trunks, inside out
set trunks(left)  {Z ZA DA FA BA GH RANGE EN VDD VSS}
set trunks(right) {NGH K NG G X IB_SHIFT IB_FOLD IB_CASP IB_ABN IB_TAIL IB_ABP VDD VSS}

# small devices' tracks, inside out; nets on one track do not overlap
set below {ENB ENI {FA RANGEB} VDD VSS ZA Z DA BA NG {GH K} {G NGH}}
set above {K NGH NG G Z RANGE EN {ENI RANGEB} ENB}

source layout/common.tcl
start reference

# row gates and terminals from drain slots
# A slot is a drain with the gates on either side of it; a slot with one
# gate is a single finger at the end of the row.
proc legs {source slots} {
    set gates {}
    set terms {}
    foreach slot $slots {
        lassign $slot drain first second
        if {$second ne ""} {
            if {$terms eq ""} {
                set terms [list $source]
            }
            lappend gates $first $second
            lappend terms $drain $source
        } elseif {$terms eq ""} {
            set terms [list $drain $source]
            lappend gates $first
        } else {
            lappend gates $first
            lappend terms $drain
        }
    }
    return [list $gates $terms]
}

# ten slots of a leg off NGH, one of whose fingers is its low-range part off NG
proc low_range_slots {drain low} {
    set slots {}
    for {set k 0} {$k < 10} {incr k} {
        lappend slots [list $drain [expr {$k == $low ? "NG" : "NGH"}] NGH]
    }
    return $slots
}

# diode drains onto their gate bar
proc tie {x y w l terms net up} {
    global contact bar_high
    set count [expr {[llength $terms] - 1}]
    set sign [expr {$up ? 1 : -1}]
    for {set j 0} {$j <= $count} {incr j} {
        if {[lindex $terms $j] ne $net} continue
        set xt [expr {$x + ($j - $count / 2.0) * ($l + $contact)}]
        rect metal1 [expr {$xt - ($j == $count ? 0.3 : 0.13)}] [expr {$y + $sign * ($w / 2.0 - 0.1)}] \
                    [expr {$xt + ($j == 0 ? 0.3 : 0.13)}] [expr {$y + $sign * ($w / 2.0 + $bar_high)}]
    }
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal1 strap onto a track
proc drop {x y0 y1} {
    set sign [expr {$y1 > $y0 ? 1 : -1}]
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y1 + $sign * 0.19}]
    via1 $x $y1
}

proc track {side net} {
    global line_y below above
    set k 0
    foreach entry [set $side] {
        if {[lsearch $entry $net] >= 0} break
        incr k
    }
    return [expr {$side eq "below" ? $line_y - 1.0 - 0.55 * $k : $line_y + 1.5 + 0.55 * $k}]
}

# small devices in one line
# Each is one finger with its gate strapped up and its source and drain
# down; a neighbour of equal width on the same net shares the diffusion, and
# a riser joins a net's tracks above and below. Returns the end terminals.
proc line {x items} {
    global line_y contact below points
    set right ""
    set last ""
    foreach item $items {
        lassign $item model w l gate a b
        if {$model eq "riser"} {
            set net [lindex $item 1]
            set xr [expr {$right + 1.0}]
            drop $xr [expr {[track below $net] - 0.19}] [track above $net]
            via1 $xr [track below $net]
            lappend points(below,$net) $xr
            lappend points(above,$net) $xr
            set right [expr {$xr - 0.2}]
            set last ""
            continue
        }
        if {[list $model $w $a] eq $last} {
            set xa $right
        } else {
            set xa [expr {$right eq "" ? $x : $right + 1.2}]
            if {$right eq ""} {
                set first $xa
            }
            if {[lsearch [join $below] $a] >= 0} {
                drop $xa $line_y [track below $a]
                lappend points(below,$a) $xa
            }
        }
        set xc [expr {$xa + ($l + $contact) / 2}]
        set right [expr {$xa + $l + $contact}]
        finger $model $w $l 1 $xc $line_y
        drop $xc [expr {$line_y + $w / 2.0 + 0.3}] [track above $gate]
        lappend points(above,$gate) $xc
        if {[lsearch [join $below] $b] >= 0} {
            drop $right $line_y [track below $b]
            lappend points(below,$b) $right
        }
        set last [list $model $w $b]
    }
    return [list $first $right]
}

# x of a net's trunk
proc lane {net side extent} {
    global trunks trunk_pitch
    set sign [expr {$side eq "left" ? -1 : 1}]
    return [expr {$sign * ($extent + 1.5 + [lsearch $trunks($side) $net] * $trunk_pitch)}]
}

# top plate to its trunk on metal4
# The strap leaves over the top edge, since the bottom plate's contacts line
# the right edge; the trunk's metal3 is carried down to meet it.
proc plate {net capm extent} {
    global stubs
    lassign $capm x1 y1 x2 y2
    set x [lane $net right $extent]
    set xc [expr {($x1 + $x2) / 2}]
    set y [expr {$y2 + 1.0}]
    set lows {}
    foreach s $stubs($net) {
        if {[lindex $s 3] eq "right"} {
            lappend lows [lindex $s 0]
        }
    }
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$x + 0.3}] [tcl::mathfunc::min {*}$lows]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$xc - 0.5}] [expr {$y2 - 1.0}] [expr {$xc + 0.5}] [expr {$y + 0.5}]
    rect metal4 [expr {$xc - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.5}]
}

# bottom plate down to a tap ring
# Via2 may not sit under the cap, so the plate is carried down to the ring.
proc ground {bottom y} {
    lassign $bottom x1 y1 x2 y2
    set xm [expr {($x1 + $x2) / 2}]
    rect metal3 $x1 [expr {$y - 0.5}] $x2 $y1
    rect metal2 [expr {$x1 + 0.5}] [expr {$y - 0.205}] [expr {$x2 - 0.5}] [expr {$y + 0.205}]
    rect via2 [expr {$x1 + 0.6}] [expr {$y - 0.14}] [expr {$xm - 0.2}] [expr {$y + 0.14}]
    rect via1 [expr {$xm + 0.2}] [expr {$y - 0.13}] [expr {$x2 - 0.6}] [expr {$y + 0.13}]
}

# nmos mirror
# A 1 um finger has room for two metal2 tracks, so each row carries two legs
# side by side and single fingers at its ends; MN1 and MN2 end the rows one
# over the other.
lassign $nmos_unit w l
set rows {}
set slots [concat {{GH NGH}} [lrepeat 9 {GH NGH NGH}] [low_range_slots IB_TAIL 5] {{G NG}}]
lassign [legs VSS $slots] gates terms
lappend rows [list nfet_01v8 $w $l $gates $terms {VSS -0.28 left G -0.28 right GH 0.28 left IB_TAIL 0.28 right} \
    0.26 VSS NGH]

set slots [concat {{DA NG}} [lrepeat 8 {Z NGH NGH}] {{NGH NGH NGH}} [low_range_slots IB_ABP 4] {{NG NG}}]
lassign [legs VSS $slots] gates terms
lappend rows [list nfet_01v8 $w $l $gates $terms {DA -0.28 left VSS -0.28 right Z 0.28 left IB_ABP 0.28 right} \
    0.26 VSS NGH]

lassign [block psd VSS 0 $rows] edge top
set nmos_edge $edge
set yr [lindex [row_centres 0 $rows] 1]
tie 0 $yr $w $l [lindex $rows 1 4] NGH 0
tie 0 $yr $w $l [lindex $rows 1 4] NG 1

# triode chain and pmos mirror
set rows {}
lassign $triode w l
lappend rows [list pfet_01v8 $w $l [lrepeat 10 VSS] {VDD R1 R2 R3 R4 R5 R6 R7 R8 R9 X} {VDD 0 left X 0 right} 0.26 ""]

lassign $pmos_unit w l
set slots [list {GH GH}]
foreach net {BA GH BA GH BA BA FA BA BA GH BA GH BA GH} {
    set gate [expr {$net eq "GH" ? "GH" : "G"}]
    lappend slots [list $net $gate $gate]
}
lassign [legs VDD $slots] gates terms
lappend rows [list pfet_01v8 $w $l $gates $terms {VDD -0.55 {left right} BA 0 left FA 0.55 left} 0.26 VDD GH]

foreach pair {{IB_CASP IB_ABN} {IB_SHIFT IB_FOLD}} end {K ZA} {
    set slots {}
    for {set k 0} {$k < 20} {incr k} {
        if {$k == 7 || $k == 13} {
            lappend slots {GH GH GH}
        }
        lappend slots [list [lindex $pair [expr {$k % 2}]] [expr {$k == 9 || $k == 10 ? "G" : "GH"}] GH]
    }
    if {$end eq "K"} {
        lappend slots {K G}
        set bands {VDD -0.55 left K -0.55 right}
    } else {
        set slots [linsert $slots 0 {ZA G}]
        set bands {VDD -0.55 {left right} ZA 0 left}
    }
    lassign [legs VDD $slots] gates terms
    lappend rows [list pfet_01v8 $w $l $gates $terms \
        [concat $bands [list [lindex $pair 0] 0 right [lindex $pair 1] 0.55 right]] 0.26 VDD GH]
}

set bottom [expr {$top + $tap_width / 2 + 1.5 + 0.4}]
lassign [block nsd VDD $bottom $rows] edge top
rect nwell [expr {-$edge - 0.4}] [expr {$bottom - 0.4}] [expr {$edge + 0.4}] [expr {$top + 0.4}]
foreach r [lrange $rows 1 end] yr [lrange [row_centres $bottom $rows] 1 end] {
    tie 0 $yr $w $l [lindex $r 4] GH 0
}
set extent [expr {$edge + 0.4}]

# logic, switches and holds
# Tracks below leave to the left only and the rest rise to tracks above, so
# that MP1 and MP2 fit in beside them.
set level [expr {$top + 0.4 + 1.4 + 0.4}]
set line_y [expr {$level + 2.0 + 0.55 * ([llength $below] - 1)}]
set pmos {
    {pfet_01v8 0.5 1 ENI G VDD} {riser G} {pfet_01v8 0.5 8 G VDD UA} {pfet_01v8 0.5 0.5 RANGE UA GH}
    {pfet_01v8 0.5 1 ENI GH VDD} {pfet_01v8 0.5 0.5 ENB VDD KS} {pfet_01v8 0.5 20 K KS NG} {riser NG}
    {pfet_01v8 1 0.5 ENB VDD ENI} {riser ENI} {riser ENB}
    {pfet_01v8 0.5 0.5 RANGEB FA NGH} {pfet_01v8 0.5 0.5 RANGEB ZA Z}
    {pfet_01v8 0.5 8 RANGE RANGEB VDD} {pfet_01v8 0.5 8 EN VDD ENB} {riser RANGEB}
}
set nmos {
    {nfet_01v8 0.5 8 RANGE RANGEB VSS} {nfet_01v8 0.5 8 EN VSS ENB}
    {nfet_01v8 0.5 0.5 RANGEB DA NGH} {nfet_01v8 0.5 0.5 Z NGH BA} {riser NGH}
    {nfet_01v8 0.5 0.5 RANGEB Z VSS} {nfet_01v8 0.5 20 NG VSS K} {nfet_01v8 0.5 0.5 ENB K VSS} {riser K}
    {nfet_01v8 0.5 0.5 ENB ENI VSS} {nfet_01v8 0.5 1 ENB VSS NG}
    {nfet_01v8 1 0.5 ENB VSS NGH}
}
set ceiling [expr {[track above [lindex $above end 0]] + 1.0}]
lassign [line [expr {-$extent + 1.4}] $pmos] x1 x2
ring nsd VDD [expr {$x1 - 1.0}] $level [expr {$x2 + 1.0}] $ceiling
rect nwell [expr {$x1 - 1.4}] [expr {$level - 0.4}] [expr {$x2 + 1.4}] [expr {$ceiling + 0.4}]
lassign [line [expr {$x2 + 5.0}] $nmos] x1 x2
ring psd VSS [expr {$x1 - 1.0}] $level [expr {$x2 + 1.0}] $ceiling
set logic_edge [expr {$x2 + 1.2}]

# tracks and their stubs
foreach side {below above} {
    foreach net [join [set $side]] {
        set y [track $side $net]
        set x1 [expr {[tcl::mathfunc::min {*}$points($side,$net)] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$points($side,$net)] + 0.3}]
        rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        foreach exit [sides $net] {
            if {$side eq "above" || $exit eq "left"} {
                stub $net $y 0.2 [expr {$exit eq "left" ? $x1 : $x2}] $exit
            }
        }
    }
}

# MP1 and MP2, common centroid
# MP2's units stand four a side of MP1 in two wells on X, 1.4 um from MP1's
# well on VDD; every group has dummies at its ends.
lassign $pmos_unit w l
set hy [expr {$w / 2.0 + $bar_high + $margin + $tap_width / 2}]
set y [expr {$level + $hy}]
set pitch [expr {$l + $contact}]
set core [expr {$pitch * 1.5 + $contact + $diff_space + $contact / 2 + $margin + $tap_width / 2}]
set terms {X X NG X NG X X}
set group [expr {[row_half $l 6 $terms ""] + $margin + $tap_width / 2}]
set offset [expr {$core + $group + 2.2}]
set xm [expr {$extent - $offset - $group - 0.4}]
if {$xm - $offset - $group - 0.4 < $logic_edge + 1.0 || $y + $hy > $line_y + 1.0} {
    error "MP1 and MP2 overlap the small devices"
}
row pfet_01v8 $w $l $xm $y G {VDD G} {VDD 0.55 right} 0.26 "" 0
dummy pfet_01v8 $w $l [expr {$xm - $pitch / 2}] $y -1 [expr {$contact + $diff_space}] [expr {$xm - $core}]
dummy pfet_01v8 $w $l [expr {$xm + $pitch / 2}] $y 1 [expr {$contact + $diff_space}] [expr {$xm + $core}]
tie $xm $y $w $l {VDD G} G 1
ring nsd VDD [expr {$xm - $core}] [expr {$y - $hy}] [expr {$xm + $core}] [expr {$y + $hy}]
rect nwell [expr {$xm - $core - 0.4}] [expr {$y - $hy - 0.4}] [expr {$xm + $core + 0.4}] [expr {$y + $hy + 0.4}]
foreach xs [list [expr {$xm - $offset}] [expr {$xm + $offset}]] {
    row pfet_01v8 $w $l $xs $y {X G G G G X} $terms {X -0.55 right NG 0 right} 0.26 "" 0 X
    ring nsd X [expr {$xs - $group}] [expr {$y - $hy}] [expr {$xs + $group}] [expr {$y + $hy}]
    rect nwell [expr {$xs - $group - 0.4}] [expr {$y - $hy - 0.4}] [expr {$xs + $group + 0.4}] [expr {$y + $hy + 0.4}]
}

draw_trunks $extent

# capacitors, clear of the logic
# The generator's bottom plate reaches 0.93 um past half the cap each side.
set x [expr {$nmos_edge - 0.6 - $ck / 2.0 - 0.93}]
lassign [mim $ck $ck $x [expr {0.8 + $ck / 2.0}]] bottom capm
ground $bottom 0
plate K $capm $extent
set x [expr {[lindex $bottom 0] - 2.0 - $cn / 2.0 - 0.93}]
lassign [mim $cn $cn $x [expr {0.8 + $cn / 2.0}]] bottom capm
ground $bottom 0
plate NGH $capm $extent

finish reference
