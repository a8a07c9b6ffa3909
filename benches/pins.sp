* pins: the supply current with RANGE or EN held at a mid level, and a 5 kOhm load connected after RANGE rises,
* after the join and at the same instant; each logic pin through 1 kOhm
.include ../cells/buffer.spice

* the buffer starts with RANGE low and EN high; at 0.5 ms RANGE moves to rlev and EN to elev (fractions of VDD),
* so a pin held at a mid level is measured on a buffer seen live before; rstep = 1 then raises RANGE at 1 ms in
* redge; the 5 kOhm load is switched on at tload; INP sits at mid-supply, and 0.5 V above it (up = 1) where OUT
* must be told from the load's level
.param rlev=0 elev=1 rstep=0 tload=9 up=0
.param edge=1n redge=1n

vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
vsignal signal 0 pwl(0 0 10u {vdd/2 + 0.5*up})
rsource signal inp 10k
vrange rangesrc 0 pwl(0 0 0.5m 0 {0.5m + edge} {rlev*vdd} 1m {rlev*vdd} {1m + redge} {(rlev + rstep)*vdd})
rrange rangesrc range 1k
ven ensrc 0 pwl(0 0 10u {vdd} 0.5m {vdd} {0.5m + edge} {elev*vdd})
ren ensrc en 1k

xdut vdd 0 inp out out range en buffer

rload out mid 1meg
cload out mid 10p
* the heavy load: 5 kOhm to mid-supply through a switch closed at tload
vswitch take 0 pwl(0 0 {tload} 0 {tload + edge} 1)
sload out heavy take 0 loadswitch
.model loadswitch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
rheavy heavy mid 5k

* Gear integration, in the netlist so that each reset keeps it: the trapezoidal rule rings in OUT by some mV
* from one time step to the next after a join
.option method=gear

.control
save v(vdd) v(inp) v(out) vsupply#branch
* the cases by number, since ngspice's if compares numbers: 1 to 4 RANGE at 0, 0.35, 0.5 and 1 times VDD,
* 5 and 6 EN at 0.5 and 0.35 times VDD, 7 RANGE rising in 1 ms, 8 the load after the join, 9 the load at the same
* instant as RANGE
foreach case 1 2 3 4 5 6 7 8 9
  destroy all
  alterparam rlev=0
  alterparam elev=1
  alterparam rstep=0
  alterparam tload=9
  alterparam up=0
  alterparam redge=1n
  set tstop = 1m
  if $case = 1
    set name = idd_range_low_ua
  end
  if $case = 2
    set name = idd_range_035_ua
    alterparam rlev=0.35
  end
  if $case = 3
    set name = idd_range_mid_ua
    alterparam rlev=0.5
  end
  if $case = 4
    set name = idd_range_high_ua
    alterparam rlev=1
  end
  if $case = 5
    set name = idd_en_mid_ua
    alterparam elev=0.5
  end
  if $case = 6
    set name = idd_en_035_ua
    alterparam elev=0.35
  end
  if $case = 7
    * a slow RANGE edge: the largest supply current while RANGE passes the gates' thresholds
    set name = idd_range_slow_peak_ua
    alterparam rstep=1
    alterparam redge=1m
    alterparam up=1
    set tstop = 2.2m
  end
  if $case = 8
    * RANGE rises at 1 ms, its join follows some 24 us later; the load comes 50 us after RANGE
    set name = join_error_mv
    alterparam rstep=1
    alterparam tload=1.05m
    alterparam up=1
    set tstop = 1.5m
  end
  if $case = 9
    set name = sag_mv
    alterparam rstep=1
    alterparam tload=1m
    alterparam up=1
    set tstop = 1.5m
  end
  reset
  tran 1u $tstop 0 1u
  let err = abs(v(out) - v(inp))
  set got = 0
  if $case < 7
    * the buffer must draw its live current before the pin moves; then the current 0.4 to 0.5 ms after it moved
    meas tran idd_live avg i(vsupply) from=0.4m to=0.49m
    meas tran idd avg i(vsupply) from=0.9m to=1m
    set found = "$?&idd_live$?&idd"
    if $found = 11
      if -idd_live > 0.2u
        let {$name} = -1e6 * idd
        print {$name}
        set got = 1
      end
    end
  end
  if $case = 7
    * OUT must follow INP before RANGE starts to rise and after it has risen
    meas tran err_before find err at=0.99m
    meas tran err_end find err at=2.2m
    meas tran idd_peak min i(vsupply) from=1m to=2m
    meas tran idd_ramp avg i(vsupply) from=1m to=2m
    set found = "$?&err_before$?&err_end$?&idd_peak$?&idd_ramp"
    if $found = 1111
      if err_before < 0.01 & err_end < 0.01
        * the peak, and the mean over the ramp
        let idd_range_slow_peak_ua = -1e6 * idd_peak
        let idd_range_slow_avg_ua = -1e6 * idd_ramp
        print idd_range_slow_peak_ua idd_range_slow_avg_ua
        set got = 1
      end
    end
  end
  if $case = 8
    * OUT must follow INP in the low range before RANGE rises; then the worst error once the load is on
    meas tran err_before find err at=0.99m
    meas tran err_peak max err from=1.05m to=1.5m
    set found = "$?&err_before$?&err_peak"
    if $found = 11
      if err_before < 0.01
        let join_error_mv = 1e3 * err_peak
        print join_error_mv
        set got = 1
      end
    end
  end
  if $case = 9
    * the sag when the load comes with RANGE, and the time until the error stays within 5 mV
    meas tran err_before find err at=0.99m
    meas tran err_peak max err from=1m to=1.5m
    meas tran err_end find err at=1.5m
    set found = "$?&err_before$?&err_peak$?&err_end"
    if $found = 111
      if err_before < 0.01 & err_end < 0.005
        * searched from time zero, because ngspice misses a crossing in the first time step after from=
        meas tran back when err=5m cross=last to=1.5m
        set found = "$?&back"
        if $found
          if back > 1m
            let sag_mv = 1e3 * err_peak
            let sag_recover_us = 1e6 * (back - 1m)
            print sag_mv sag_recover_us
            set got = 1
          end
        end
      end
    end
    if $got = 0
      echo "sag_recover_us = failed"
    end
  end
  if $got = 0
    echo "{$name} = failed"
    if $case = 7
      echo "idd_range_slow_avg_ua = failed"
    end
  end
end
.endc
