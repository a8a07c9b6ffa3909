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

xdut vdd 0 inp out out range buffer

rload out mid {rl}
cload out mid 10p

.control
save v(out)
foreach high 1 0
  alterparam high=$high
  reset
  if $high = 1
    tran 10n 1.2m 0 0.2u
    let t1 = 1m
    let t2 = 1.1m
    let tend = 1.2m
  else
    tran 50n 2m 0 0.5u
    let t1 = 1m
    let t2 = 1.5m
    let tend = 2m
  end

  * final values just before the next edge; 1% of the step is the band
  meas tran top find v(out) at=t2
  meas tran bottom find v(out) at=tend
  let band = 0.01 * abs(top - bottom)
  let rise_err = abs(v(out) - top)
  let fall_err = abs(v(out) - bottom)
  meas tran rise_done when rise_err=band cross=last from=t1 to=t2
  meas tran fall_done when fall_err=band cross=last from=t2 to=tend
  let rise_time = rise_done - t1
  let fall_time = fall_done - t2
  compose edges values $&rise_time $&fall_time
  let settle = 1e6 * maximum(edges)
  if $high = 1
    let settle_high_us = settle
    print settle_high_us
  else
    let settle_low_us = settle
    print settle_low_us
  end
end
.endc
