* mode: the two logic pins in the orders a user may drive them, INP 0.4 V above mid-supply;
* EN and RANGE each through 1 kOhm with 1 ns edges
.include ../cells/buffer.spice

* the supply ramps in tramp; EN starts at en0 (1 = high), falls at tdown and rises at tup;
* RANGE starts at r0, steps to r1 at tr1 and to r2 at tr2; OUT is loaded by rl and 10 pF
.param tramp=10u en0=1 tdown=1m tup=1.2m r0=0 tr1=9 r1=0 tr2=10 r2=0 rl=1meg
.param edge=1n

vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vmid mid 0 pwl(0 0 {tramp} {vdd/2})
vsignal signal 0 pwl(0 0 {tramp} {vdd/2 + 0.4})
rsource signal inp 10k
ven ensrc enref pwl(0 {en0} {tdown} {en0} {tdown + edge} 0 {tup} 0 {tup + edge} 1)
* EN and RANGE swing with the supply, as a CMOS driver from the VDD domain would
ben enref 0 v = 0
een ensrc_v 0 vol = 'v(ensrc) * v(vdd)'
ren ensrc_v en 1k
vrange rangesrc 0 pwl(0 {r0} {tr1} {r0} {tr1 + edge} {r1} {tr2} {r1} {tr2 + edge} {r2})
erange rangesrc_v 0 vol = 'v(rangesrc) * v(vdd)'
rrange rangesrc_v range 1k

xdut vdd 0 inp out out range en buffer

rload out mid {rl}
cload out mid 10p

* Gear integration, in the netlist so that each reset keeps it: the trapezoidal rule rings from one time step
* to the next in a supply current of some nA, and in OUT by some mV after a join
.option method=gear

.control
save v(vdd) v(inp) v(out) v(en) v(range) vsupply#branch
* the cases by number, since ngspice's if compares numbers: 1 toggle_low, 2 toggle_high, 3 range_off, 4 together,
* 5 pulse, 6 ramp_fast, 7 ramp_slow
foreach case 1 2 3 4 5 6 7
  destroy all
  * every case starts from the defaults, then sets its own timing
  alterparam tramp=10u
  alterparam en0=1
  alterparam tdown=1m
  alterparam tup=1.2m
  alterparam r0=0
  alterparam tr1=9
  alterparam r1=0
  alterparam tr2=10
  alterparam r2=0
  alterparam rl=1meg
  set tstop = 2.2m
  set name = toggle_low
  set wakes = 1
  if $case = 2
    set name = toggle_high
    * the high range throughout, with its load
    alterparam r0=1
    alterparam r1=1
    alterparam r2=1
    alterparam rl=5k
  end
  if $case = 3
    set name = range_off
    * EN low from 1 ms and never raised; RANGE rises at 2 ms and falls at 3 ms
    alterparam tup=9
    alterparam tr1=2m
    alterparam r1=1
    alterparam tr2=3m
    set tstop = 4m
    set wakes = 0
  end
  if $case = 4
    set name = together
    * EN and RANGE rise at the same instant after 1 ms low, with the high range's load
    alterparam tup=2m
    alterparam tr1=2m
    alterparam r1=1
    alterparam tr2=9
    alterparam r2=1
    alterparam rl=5k
    set tstop = 3m
  end
  if $case = 5
    set name = pulse
    * a 2 us EN low pulse in the high range
    alterparam tup=1.002m
    alterparam r0=1
    alterparam r1=1
    alterparam r2=1
    alterparam rl=5k
    set tstop = 2.002m
  end
  if $case = 6
    set name = ramp_fast
    * the supply ramps in 10 us with EN low; EN rises at 2 ms
    alterparam en0=0
    alterparam tdown=0.5m
    alterparam tup=2m
    set tstop = 3m
  end
  if $case = 7
    set name = ramp_slow
    alterparam tramp=1m
    alterparam en0=0
    alterparam tdown=0.5m
    alterparam tup=2m
    set tstop = 3m
  end
  reset
  tran 1u $tstop 0 2u
  let supply = v(vdd)[length(v(vdd)) - 1]
  let idd = -i(vsupply)
  let tend = $tstop

  if $case = 3
    * the buffer ran before EN fell; with EN low, the current after each RANGE change, and OUT left off
    let err = abs(v(out) - v(inp))
    meas tran err_on find err at=0.99m
    meas tran idd_on avg idd from=0.9m to=0.99m
    meas tran idd_up avg idd from=2.9m to=3m
    meas tran idd_down avg idd from=3.9m to=4m
    meas tran out_max max v(out) from=1.5m to=4m
    set found = "$?&err_on$?&idd_on$?&idd_up$?&idd_down$?&out_max"
    if $found = 11111
      * OUT rising towards INP would mean the buffer started
      if err_on < 0.02 & idd_on > 0.2u & out_max < supply / 2 + 0.05
        let range_off_na = 1e9 * max(idd_up, idd_down)
        print range_off_na
      end
    end
    set found = "$?&range_off_na"
    if $found = 0
      echo "range_off_na = failed"
    end
  end

  if $case > 5
    set got = 0
    * with EN low since the supply came up, the current just before EN rises, and OUT left off
    meas tran idd_ramp avg idd from=1.9m to=2m
    meas tran out_ramp find v(out) at=1.99m
    set found = "$?&idd_ramp$?&out_ramp"
    if $found = 11
      if abs(out_ramp - supply / 2) < 0.05
        let {$name}_off_na = 1e9 * idd_ramp
        print {$name}_off_na
        set got = 1
      end
    end
    if $got = 0
      echo "{$name}_off_na = failed"
    end
  end

  if $wakes = 1
    set got = 0
    * the wake is timed as in the wake bench: from EN crossing mid-supply on its rise until OUT stays within 1 mV
    * of its own mean 0.9 to 1 ms after that; OUT must settle near INP
    meas tran en_up when v(en)=0.5*supply rise=1 from=0.1m
    meas tran settled avg v(out) from={tend - 0.1m} to=$tstop
    meas tran inp_end avg v(inp) from={tend - 0.1m} to=$tstop
    set found = "$?&en_up$?&settled$?&inp_end"
    if $found = 111
      if abs(settled - inp_end) < 0.02
        let dev = abs(v(out) - settled)
        * searched from time zero, because ngspice misses a crossing in the first time step after from=
        meas tran last_out when dev=1m cross=last to=$tstop
        set found = "$?&last_out"
        if $found
          if last_out > en_up
            let {$name}_us = 1e6 * (last_out - en_up)
            print {$name}_us
            set got = 1
          end
        end
      end
    end
    if $got = 0
      echo "{$name}_us = failed"
    end
  end
end
.endc
