# nets that the join delay's rows stub out, by the side of their trunks
set join_trunks(left)  {RANGEB RANGEI RN PARK PARKB JOIN PARK_HIGH EN RANGE VDD VSS}
set join_trunks(right) {SLOW SHARPB SHARP JOINB ENI ENB PARK_LOW VDD VSS}

# a terminal on the ring's net with no band runs down on metal1 to a strip
# under its row that spans the ring; such rows have every gate bar on top
proc ties {net y rows edge} {
    global contact strip_width
    foreach r $rows yc [row_centres $y $rows] {
        lassign $r model w l gates terms bands
        set banded {}
        foreach {band offset exits} $bands {
            lappend banded $band
        }
        if {$net ni $terms || $net in $banded} continue
        set pitch [expr {$l + $contact}]
        set count [llength $gates]
        set low [expr {$yc - $w / 2.0 - 0.46}]
        foreach j [lsearch -all $terms $net] {
            set xt [expr {($j - $count / 2.0) * $pitch}]
            rect metal1 [expr {$xt - $strip_width / 2}] $low [expr {$xt + $strip_width / 2}] [expr {$yc - $w / 2.0}]
        }
        rect metal1 [expr {-$edge}] $low $edge [expr {$yc - $w / 2.0 - 0.16}]
    }
}

# via2 from metal3 down to a metal2 stub
proc metal3_stub {net side x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    stub $net $y 0.2 $x $side
}

# capacitor top plate to a metal2 stub at x y, on metal4 from y = reach;
# the metal3 island under the via3 must stand 1.34 um off the MIM (capm.11)
proc plate_stub {net side x y reach} {
    rect metal4 [expr {$x - 0.3}] [expr {min($y + 0.2, $reach)}] [expr {$x + 0.3}] [expr {max($y + 0.8, $reach)}]
    rect via3 [expr {$x - 0.16}] [expr {$y + 0.34}] [expr {$x + 0.16}] [expr {$y + 0.66}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.8}]
    metal3_stub $net $side $x $y
}

# RANGE and EN logic, the delay chain into CDL of cap um a side, the
# inverters to JOIN and PARK and the park switches, stacked upwards from y
# on x = 0; returns the half width that the trunks clear and the top
proc join_delay {cap y} {
    global contact
    set length 20
    set links 16

    # NMOS, SLOW next to CDL
    set rows {
        {nfet_01v8 0.5 8 EN {VSS ENB} {VSS 0 left ENB 0 right} 0.26 ""}
        {nfet_01v8 0.5 8 {RANGE EN} {RN RNS VSS} {RN 0 left VSS 0 right} 0.26 "" EN}
        {nfet_01v8 0.5 0.5 {RN ENB} {RANGEI VSS ENI} {RANGEI 0 left ENI 0 right} 0.26 ""}
        {nfet_01v8 0.5 0.5 {RANGEI SHARP} {RANGEB VSS JOINB} {RANGEB 0 left JOINB 0 right} 0.26 ""}
        {nfet_01v8 0.5 0.5 JOINB {JOIN VSS} {JOIN 0 left VSS 0 right} 0.26 ""}
        {nfet_01v8 0.5 0.5 {JOIN SHARPB} {PARK VSS SHARP} {PARK 0 left SHARP 0 right} 0.26 ""}
        {nfet_01v8 0.5 0.5 {PARK SLOW} {PARKB VSS SHARPB} {PARKB 0 left SHARPB 0 right} 0.26 ""}
        {nfet_01v8 1 0.5 {RANGEB PARK} {SLOW VSS PARK_LOW}
            {SLOW -0.27 right VSS 0.27 left PARK_LOW 0.27 right} 0.26 "" PARK}
    }
    lassign [block psd VSS $y $rows] edge top
    ties VSS $y $rows $edge
    set half $edge

    # CDL
    set yc [expr {$top + 1.4 + $cap / 2.0}]
    lassign [mim $cap $cap 0 $yc] metal3 capm column
    set half [expr {max($half, [lindex $metal3 2])}]
    metal3_stub VSS right [expr {([lindex $capm 2] + [lindex $column 0]) / 2}] $yc
    plate_stub SLOW right [expr {[lindex $capm 2] - 2.0}] [expr {[lindex $capm 3] + 1.7}] [expr {[lindex $capm 3] - 1.0}]

    # PMOS, the chain from SLOW up to VDD
    set rows {
        {pfet_01v8 1 0.5 {SLOW SHARPB} {SHARPB VDD SHARP}
            {SHARPB -0.27 right VDD 0.27 left SHARP 0.27 right} 0.26 "" SHARPB}
        {pfet_01v8 1 0.5 {SHARP ENB} {JOINB VDD ENI}
            {JOINB -0.27 right VDD 0.27 left ENI 0.27 right} 0.26 "" ENB}
        {pfet_01v8 1 0.5 {JOINB JOIN} {JOIN VDD PARK}
            {JOIN 0.27 left VDD 0.27 right PARK -0.27 left} 0.26 "" JOIN}
        {pfet_01v8 1 0.5 {PARK PARKB} {PARKB VDD PARK_HIGH}
            {PARKB 0.27 left VDD 0.27 right PARK_HIGH -0.27 left} 0.26 "" PARKB}
        {pfet_01v8 1 0.5 {RN RANGEI} {RANGEI VDD RANGEB}
            {RANGEI 0.27 left VDD 0.27 right RANGEB -0.27 left} 0.26 "" RANGEI}
    }
    set first [llength $rows]
    set nodes SLOW
    for {set k [expr {$links - 1}]} {$k >= 1} {incr k -1} {
        lappend nodes DC$k
    }
    lappend nodes VDD
    for {set r 1} {$r <= $links} {incr r} {
        set terms [lrange $nodes [expr {$r - 1}] $r]
        if {$r % 2} {
            set terms [lreverse $terms]
        }
        set bands {}
        foreach net $terms {
            lappend bands $net 0 [expr {$net in {SLOW VDD} ? "right" : ""}]
        }
        lappend rows [list pfet_01v8 0.5 $length RANGEB $terms $bands 0.4 ""]
    }
    lappend rows {pfet_01v8 0.5 8 RANGE {RN VDD} {RN 0 left VDD 0 right} 0.26 ""}
    lappend rows {pfet_01v8 0.5 8 {EN EN} {RN VDD ENB} {RN 0 left ENB 0 right} 0.26 ""}
    set bottom [expr {[lindex $capm 3] + 3.1}]
    lassign [block nsd VDD $bottom $rows] edge top
    ties VDD $bottom $rows $edge
    rect nwell [expr {-$edge - 0.4}] [expr {$bottom - 0.4}] [expr {$edge + 0.4}] [expr {$top + 0.4}]
    set half [expr {max($half, $edge + 0.4)}]

    # chain links, metal3 at alternate ends
    set centres [lrange [row_centres $bottom $rows] $first end]
    for {set r 1} {$r < $links} {incr r} {
        set x [expr {($r % 2 ? -1 : 1) * ($length + $contact) / 2}]
        set y1 [lindex $centres [expr {$r - 1}]]
        set y2 [lindex $centres $r]
        foreach yr [list $y1 $y2] {
            rect via2 [expr {$x - 0.14}] [expr {$yr - 0.14}] [expr {$x + 0.14}] [expr {$yr + 0.14}]
        }
        rect metal3 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
    }
    return [list $half [expr {$top + 0.4}]]
}
