* settling: 1 V step in the high range into 5 kOhm and 10 pF, then a 100 mV step in the low range into 1 MOhm and 10 pF
.include ../cells/buffer.spice

* high = 1: 1 V step, 5 kOhm; high = 0: 100 mV step, 1 MOhm
.param high=1
.param step={high > 0.5 ? 1 : 0.1}
.param rl={high > 0.5 ? 5k : 1meg}
.param t1=1m t2={high > 0.5 ? 1.1m : 1.5m} tend={high > 0.5 ? 1.2m : 2m}

vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
vsignal signal mid pwl(0 {-step/2} {t1} {-step/2} {t1+20n} {step/2} {t2} {step/2} {t2+20n} {-step/2})
rsource signal inp 10k
vrange rangesrc 0 pwl(0 0 10u {high*vdd})
rrange rangesrc range 1k

xdut vdd 0 inp out out range en buffer
ren vdd en 1k

rload out mid {rl}
cload out mid 10p

.control
save v(out) v(inp)
* the curves for the plots: one column of time, then one of each vector, with a header line
set wr_singlescale
set wr_vecnames
foreach high 1 0
  * drop the high range's plot, so that nothing measured in the low range can come from it
  destroy all
  alterparam high=$high
  reset
  if $high = 1
    tran 10n 1.2m 0 0.2u
    let t1 = 1m
    let t2 = 1.1m
    let tend = 1.2m
    set figure = settle_high_us
  else
    tran 50n 2m 0 0.5u
    let t1 = 1m
    let t2 = 1.5m
    let tend = 2m
    set figure = settle_low_us
  end

  * final values just before the next edge; 1% of the step is the band
  meas tran top find v(out) at=t2
  meas tran bottom find v(out) at=tend
  let band = 0.01 * abs(top - bottom)
  let rise_err = abs(v(out) - top)
  let fall_err = abs(v(out) - bottom)
  meas tran rise_done when rise_err=band cross=last from=t1 to=t2
  meas tran fall_done when fall_err=band cross=last from=t2 to=tend

  * the band is centred on the value at the next edge, which a drifting or ringing output leaves just before
  * that edge, so an edge that is still outside its band in the last tenth of its window has not settled
  * $?&name must be quoted, because ngspice misparses it bare
  set found = "$?&rise_done$?&fall_done"
  let settled = 0
  if $found = 11
    let settled = (rise_done lt t2 - 0.1 * (t2 - t1)) & (fall_done lt tend - 0.1 * (tend - t2))
  end
  if settled
    let rise_time = rise_done - t1
    let fall_time = fall_done - t2
    compose edges values $&rise_time $&fall_time
    let $figure = 1e6 * maximum(edges)
    print $figure
  else
    echo "$figure = failed"
  end

  * the 1 V edges of the high range, whole, for the plots
  if $high = 1
    wrdata settling_high.dat v(out) v(inp)
  end
end
.endc
