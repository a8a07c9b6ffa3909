# Top-level wires run on metal4 over the leaves, which keep metal4 for their
# capacitors only, and on metal3 only inside a leaf's own trunk column, where
# no other metal3 lies; metal5 carries the rails, their straps and GP over OUT.

source layout/common.tcl

set leaves {reference input_stage summing_stage output_stage}
set rail 4.0
set strap 1.6

drc off
snap internal
gds readonly true
foreach cell $leaves {
    gds read build/layout/$cell.gds
}

# a leaf's bounds and the centres of its labels, in its own um
proc survey {cell} {
    global bounds marks
    load $cell
    set s [scale]
    select top cell
    set bounds($cell) [lmap v [select bbox] {expr {$v * $s}}]
    box -2000um -2000um 2000um 2000um
    select area label
    set names [lsort -unique [lmap found [lindex [what -list] 1] {lindex $found 0}]]
    select clear
    foreach name $names {
        for {set i 0} {1} {incr i} {
            box 0 0 0 0
            findlabel $name $i
            lassign [box values] x1 y1 x2 y2
            if {$x1 == 0 && $x2 == 0} break
            lappend marks($cell,$name) [list [expr {($x1 + $x2) * $s / 2}] [expr {($y1 + $y2) * $s / 2}]]
        }
    }
}

# a leaf with its lower left corner at x y, as drawn or turned by magic's
# rotate (90 is clockwise)
proc place {cell turn x y} {
    global placed
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    if {$turn} {
        rotate $turn
    }
    select clear
    set placed($cell) [list $turn $x $y]
}

# a point of a leaf in the buffer's um
proc at {cell x y} {
    global placed bounds
    lassign $placed($cell) turn x0 y0
    lassign $bounds($cell) x1 y1 x2 y2
    switch $turn {
        0 {return [list [expr {$x0 + $x - $x1}] [expr {$y0 + $y - $y1}]]}
        90 {return [list [expr {$x0 + $y - $y1}] [expr {$y0 + $x2 - $x}]]}
        270 {return [list [expr {$x0 + $y2 - $y}] [expr {$y0 + $x - $x1}]]}
    }
}

# a leaf's trunk in the buffer's um; side picks between the trunks of a
# net drawn on both sides of the leaf, as the leaf is drawn
proc trunk_at {cell net {side left}} {
    global marks
    set found [lsort -real -index 0 $marks($cell,$net)]
    set mark [lindex $found [expr {$side eq "left" ? 0 : "end"}]]
    return [at $cell {*}$mark]
}

# a Manhattan wire through the points, its corners squared
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# metal3 in a leaf's own trunk column from its trunk to a via3 at y
proc column {x from y} {
    set reach [expr {$y > $from ? 0.3 : -0.3}]
    rect metal3 [expr {$x - 0.3}] $from [expr {$x + 0.3}] [expr {$y + $reach}]
    via3 $x $y
}

# via4 with its metal5 at the layer's width
proc via4 {x y} {
    global strap
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect metal5 [expr {$x - $strap / 2}] [expr {$y - $strap / 2}] [expr {$x + $strap / 2}] [expr {$y + $strap / 2}]
}

# metal3 up to metal5, the via4 beside the via3
proc stack {x3 y3 x4 y4} {
    via3 $x3 $y3
    wire metal4 0.4 $x3 $y3 $x4 $y4
    via4 $x4 $y4
}

# a supply bus of a leaf: via3 and via4 taking turns along it under a strap
proc bus_stack {x y1 y2} {
    rect metal4 [expr {$x - 0.6}] $y1 [expr {$x + 0.6}] $y2
    for {set y [expr {$y1 + 0.6}]} {$y + 2.0 < $y2} {set y [expr {$y + 2.8}]} {
        rect via3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        via4 $x [expr {$y + 1.4}]
    }
}

proc pin {net class use layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make $index
    port class $class
    port use $use
}

foreach cell $leaves {
    survey $cell
}
load buffer

# placement
proc size_of {cell} {
    global bounds
    lassign $bounds($cell) x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
lassign [size_of reference] reference_w reference_h
lassign [size_of input_stage] input_w input_h
lassign [size_of summing_stage] summing_w summing_h
lassign [size_of output_stage] output_w output_h
set input_x [expr {$reference_w + 1.0}]
set summing_y [expr {$reference_h + 0.56}]
set output_y [expr {max($summing_y + $summing_w, $input_h) + 0.75}]
set width [expr {$input_x + $input_w}]
set height [expr {$output_y + $output_w}]
place reference 0 0 0
place input_stage 0 $input_x 0
place summing_stage 270 0 $summing_y
place output_stage 90 0 $output_y

# between the summing stage and the output stage
set channel [expr {$summing_y + $summing_w}]

# bias lines up the reference's own trunk columns on metal3, then along its
# top on metal4 and up into the summing stage; each level lies below those of
# the lines whose taps it passes
set level [expr {$reference_h - 4.9}]
foreach {net offset} {IB_ABP 0 IB_CASP 0 IB_ABN 0 IB_FOLD -4.2} {
    lassign [trunk_at reference $net] xr yr
    lassign [trunk_at summing_stage $net] xs ys
    set x [expr {$xs + $offset}]
    column $xr $yr $level
    wire metal4 0.3 $xr $level $x $level $x $ys
    via3 $x $ys
    set level [expr {$level + 1.0}]
}

# the input stage's bias: IB_SHIFT under the reference's trunks, IB_TAIL up
# both leaves' trunk columns on metal3 and across on metal4
lassign [trunk_at reference IB_SHIFT] xr yr
lassign [trunk_at input_stage IB_SHIFT] xi yi
via3 $xr $yr
wire metal4 0.3 $xr $yr $xr $yi $xi $yi
via3 $xi $yi
set y [expr {$yi + 3.1}]
lassign [trunk_at reference IB_TAIL] xr yr
lassign [trunk_at input_stage IB_TAIL] xi yi
column $xr $yr $y
column $xi $yi $y
wire metal4 0.3 $xr $y $xi $y

# FOLDP and FOLDN as one shape moved by a pitch, so that both have the same
# length and each has the other alone as its neighbour
lassign [trunk_at input_stage FOLDN right] xn yn
lassign [trunk_at input_stage FOLDP] xp yp
lassign [trunk_at summing_stage FOLDN] xsn ysn
lassign [trunk_at summing_stage FOLDP] xsp ysp
set corner_x [expr {[lindex [trunk_at summing_stage IB_FOLD] 0] - 0.2}]
set corner_y [expr {$yn + 3.0}]
foreach net {FOLDN FOLDP} shift {0 1.0} {
    wire metal4 0.3 [expr {$xn + $shift}] [expr {$corner_y + $shift}] [expr {$corner_x + $shift}] \
        [expr {$corner_y + $shift}] [expr {$corner_x + $shift}] [expr {$ysn + $shift}]
}
via3 $xn $corner_y
via3 $xp [expr {$corner_y + 1.0}]
via3 $corner_x $ysn
via3 [expr {$corner_x + 1.0}] $ysp

# GP and GN through the channel: GN on metal4 to its trunk under the output
# stage, GP on metal5 over OUT to CCP's top plate
lassign [trunk_at summing_stage GN] xg yg
lassign [trunk_at output_stage GN] xo yo
set xg [expr {$xg - 6.0}]
set xo [expr {$xo + 21.0}]
via3 $xg $yg
wire metal4 0.3 $xg $yg $xg [expr {$channel + 1.0}] $xo [expr {$channel + 1.0}] $xo $yo
via3 $xo $yo
lassign [trunk_at summing_stage GP] xg yg
set xg [expr {$xg + 6.2}]
# over CCP, clear of the output stage's switches
set xo 225.0
set yo [expr {$output_y + 16.0}]
via3 $xg $yg
wire metal4 0.3 $xg $yg $xg [expr {$channel + 2.0}] $xo [expr {$channel + 2.0}]
via4 $xo [expr {$channel + 2.0}]
wire metal5 $strap $xo [expr {$channel + 2.0}] $xo $yo
via4 $xo $yo

# RANGE and EN from the reference's left end up the cell's left side; EN
# stays right of RANGE, which steps in clear of the output stage's VSS bus
lassign [trunk_at reference RANGE] xr yr
lassign [trunk_at reference EN] xe ye
lassign [trunk_at summing_stage RANGE] xsr ysr
lassign [trunk_at summing_stage EN] xse yse
lassign [trunk_at output_stage RANGE] xor yor
lassign [trunk_at output_stage EN] xoe yoe
set yr [expr {$yr - 0.28}]
set ye [expr {$ye + 0.26}]
via3 $xr $yr
wire metal4 0.3 $xr $yr 1.0 $yr 1.0 [expr {$channel + 1.5}] 3.0 [expr {$channel + 1.5}] 3.0 $yor $xor $yor
wire metal4 0.3 1.0 $ysr 4.5 $ysr
via3 4.5 $ysr
via3 $xor $yor
via3 $xe $ye
wire metal4 0.3 $xe $ye 6.0 $ye 6.0 $yoe $xoe $yoe
wire metal4 0.3 6.0 $ye 6.0 [expr {$ye - 4.2}] 0.15 [expr {$ye - 4.2}]
via3 6.0 $yse
via3 $xoe $yoe
wire metal4 0.3 0.15 90.0 1.0 90.0

# INP down its own column to the bottom edge, INN across to the right edge
lassign [trunk_at input_stage INP] xi yi
rect metal3 [expr {$xi - 0.3}] 0 [expr {$xi + 0.3}] $yi
lassign [trunk_at input_stage INN right] xi yi
set yi [expr {$yi - 5.8}]
via3 $xi $yi
wire metal4 0.3 $xi $yi [expr {$width - 0.15}] $yi

# OUT from the output stage's metal4 strap to the right edge, wider once
# clear of CCP's plate; the strap's and the buses' edges below are in the
# output stage's own um
lassign [at output_stage 18.41 247.45] out_x out_low
lassign [at output_stage 17.02 247.45] out_x out_high
rect metal4 [expr {$out_x - 0.5}] $out_low [expr {$out_x + 1.0}] $out_high
rect metal4 [expr {$out_x + 1.0}] [expr {$out_high - 2.0}] $width $out_high

# rails along the long sides and their straps
rect metal5 0 0 $width $rail
rect metal5 0 [expr {$height - 3.6}] $width $height

# reference and input stage at the bottom rail; the reference's VDD over to
# the input stage's
lassign [trunk_at reference VSS] x y
stack $x [expr {$rail - 0.6}] [expr {$x + 0.8}] [expr {$rail - 0.6}]
lassign [trunk_at reference VSS right] xr yr
lassign [trunk_at input_stage VSS] xi yi
via3 $xr 5.6
via3 $xi 3.0
rect metal4 [expr {$xr - 0.2}] 2.4 [expr {$xi + 0.2}] 5.8
via4 [expr {($xr + $xi) / 2}] 2.4
lassign [trunk_at reference VDD right] xr yr
lassign [trunk_at input_stage VDD] xi yi
via3 $xr 25.0
via3 $xi 25.0
wire metal4 0.3 $xr 25.0 $xi 25.0

# summing stage: VSS down to the bottom rail, VDD up to the top one
lassign [trunk_at summing_stage VSS] x y
stack 120.0 $y 120.0 [expr {$y - 1.4}]
rect metal5 119.2 0 120.8 [expr {$y - 1.4}]
lassign [trunk_at summing_stage VDD right] x y
stack 130.0 $y 130.0 [expr {$y - 1.4}]
rect metal5 129.2 [expr {$y - 1.4}] 130.8 $height

# input stage's VDD up the right edge
lassign [trunk_at input_stage VDD right] x y
stack $x 70.0 $x 71.4
rect metal5 [expr {$x - 0.8}] 71.4 [expr {$x + 0.8}] $height

# output stage's buses, VSS down the left edge and VDD up to the top rail;
# the VDD column stops short of OUT
lassign [at output_stage 0 -2.0] x1 y1
lassign [at output_stage 0 0] x2 y2
lassign [at output_stage 21.895 0] x3 y3
lassign [at output_stage -21.895 0] x4 y4
bus_stack [expr {($x1 + $x2) / 2}] $y3 $y4
rect metal5 0.1 0 1.9 $y4
lassign [at output_stage 0 268.44] x1 y1
lassign [at output_stage 0 270.44] x2 y2
lassign [at output_stage 20.495 0] x3 y3
lassign [at output_stage -20.495 0] x4 y4
bus_stack [expr {($x1 + $x2) / 2}] [expr {$out_high + 1.4}] $y4
rect metal5 [expr {($x1 + $x2) / 2 - 0.9}] [expr {$out_high + 1.4}] [expr {($x1 + $x2) / 2 + 0.9}] $height

# ports, in the subcircuit's order
pin VDD inout power metal5 0 [expr {$height - 3.6}] $width $height 1
pin VSS inout ground metal5 0 0 $width $rail 2
lassign [trunk_at input_stage INP] x y
pin INP input signal metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6 3
lassign [trunk_at input_stage INN right] x y
pin INN input signal metal4 [expr {$width - 0.6}] [expr {$y - 5.95}] $width [expr {$y - 5.65}] 4
pin OUT output signal metal4 [expr {$width - 0.6}] [expr {$out_high - 2.0}] $width $out_high 5
pin RANGE input signal metal4 0 89.85 0.6 90.15 6
pin EN input signal metal4 0 [expr {$ye - 4.35}] 0.6 [expr {$ye - 4.05}] 7

select top cell
file mkdir build/layout
gds write build/layout/buffer.gds
lef write build/layout/buffer.lef -hide
quit -noprompt
