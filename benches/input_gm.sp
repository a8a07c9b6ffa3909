* input stage gm across the common-mode span, from node currents alone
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
save i(vfoldp) i(vfoldn)
let start = 0.1
let stop = supply - 0.1
let mid = supply / 2

foreach scale 1 20
  * drop the first scale's plot, so that nothing measured at the second can come from it
  destroy all
  let bias = $scale * ib_low
  alter itail dc = $&bias
  alter ishift dc = $&bias
  dc vcm $&start $&stop 5m

  let gm = (i(vfoldn) - i(vfoldp)) / 1m
  meas dc gm_mid find gm at=$&mid

  * $?&name must be quoted, because ngspice misparses it bare
  set found = "$?&gm_mid"
  if $found
    let gm_rel = gm / gm_mid
    let gm_min_rel = vecmin(gm_rel)
    let gm_max_rel = vecmax(gm_rel)
    print gm_min_rel gm_max_rel
  else
    echo "gm_min_rel = failed"
    echo "gm_max_rel = failed"
  end
end
.endc

.end
