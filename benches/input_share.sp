* input stage tail share across the common-mode span
.include ../build/netlist/input_stage.spice

.param ib=20n
.csparam supply={vdd}
.csparam ib_low={ib}

Vdd vdd 0 {vdd}
Vss vss 0 0

* stand-ins for the reference legs
Itail ib_tail 0 {ib}
Ishift vdd ib_shift {ib}

* 1 mV differential about the swept common mode
Vcm cm 0 0.9
Vp inp cm 0.5m
Vn cm inn 0.5m

* folding nodes held at the summing stage's level, the sources doubling as ammeters
Vfoldp foldp 0 0.12
Vfoldn foldn 0 0.12

Xdut vdd vss inp inn ib_tail ib_shift foldp foldn input_stage

.control
* an extracted netlist has no device M8, so this deck runs on the schematic alone
save i(vfoldp) i(vfoldn) v(xdut.tail) @m.xdut.xm8.msky130_fd_pr__pfet_01v8[id]
let start = 0.1
let stop = supply - 0.1

* high range by alter, because alterparam with reset scrambles the @m vectors
foreach scale 1 20
  * drop the first scale's plot, so that nothing measured at the second can come from it
  destroy all
  let bias = $scale * ib_low
  alter itail dc = $&bias
  alter ishift dc = $&bias
  dc vcm $&start $&stop 5m

  let total = i(vfoldp) + i(vfoldn)
  let share2 = abs(@m.xdut.xm8.msky130_fd_pr__pfet_01v8[id]) / total
  let share1 = 1 - share2
  let vsd = supply - v(xdut.tail)
  meas dc vsd99 find vsd when share2=0.99 rise=1

  let share1_low_end = share1[0]
  let share2_high_end = share2[length(share2) - 1]
  print share1_low_end share2_high_end

  * no figure where pair 2 never takes 99% of the tail
  * $?&name must be quoted, because ngspice misparses it bare
  set found = "$?&vsd99"
  if $found
    let steer_vsd_mv = vsd99 * 1000
    print steer_vsd_mv
  else
    echo "steer_vsd_mv = failed"
  end
end
.endc

.end
