* wake: EN rising through 1 kOhm with a 1 ns edge after a shutdown, INP 0.4 V above mid-supply, each range with its load
.include ../cells/buffer.spice

* the buffer runs from power-up to 1 ms, is shut down from 1 ms to 2 ms (the start-up node discharges), and EN rises at 2 ms;
* OUT's settled value is its own mean 0.9 to 1 ms after EN rises, since the untrimmed offset is not zero
.param high=0
.param rl={high > 0.5 ? 5k : 1meg}

vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
vsignal signal 0 pwl(0 0 10u {vdd/2 + 0.4})
rsource signal inp 10k
vrange rangesrc 0 pwl(0 0 10u {high*vdd})
rrange rangesrc range 1k
ven ensrc 0 pwl(0 0 10u {vdd} 1m {vdd} 1.000001m 0 2m 0 2.000001m {vdd})
ren ensrc en 1k

xdut vdd 0 inp out out range en buffer

rload out mid {rl}
cload out mid 10p

* Gear integration, in the netlist so that each reset keeps it: the trapezoidal rule rings in OUT by some mV
* from one time step to the next after a join
.option method=gear

.control
save v(inp) v(out) v(en) vsupply#branch
foreach high 0 1
  destroy all
  alterparam high=$high
  reset
  tran 0.5u 3m 0 1u
  let supply = v(vdd)[length(v(vdd)) - 1]
  meas tran en_up when v(en)=0.5*supply rise=1 from=1.5m
  meas tran settled avg v(out) from=2.9m to=3m
  meas tran inp_end avg v(inp) from=2.9m to=3m
  meas tran out_off find v(out) at=1.999m
  set found = "$?&en_up$?&settled$?&inp_end$?&out_off"
  if $found = 1111
    * a wake that never happens gives no value: OUT must have been off before EN rose (left its settled value),
    * and must settle near INP after it
    if abs(out_off - settled) > 0.1 & abs(settled - inp_end) < 0.02
      let dev = abs(v(out) - settled)
      * searched from time zero, because ngspice misses a crossing in the first time step after from=
      meas tran last_out when dev=1m cross=last to=3m
      set found = "$?&last_out"
      if $found
        if last_out > en_up
          let wake_us = 1e6 * (last_out - en_up)
          let idd = -i(vsupply)
          meas tran charge integ idd from=en_up to=last_out
          * energy of one reading: VDD times the charge drawn from EN rising until OUT is within 1 mV
          let energy_nj = 1e9 * supply * charge
          if $high = 1
            let wake_high_us = wake_us
            let energy_high_nj = energy_nj
            print wake_high_us energy_high_nj
          else
            let wake_low_us = wake_us
            let energy_low_nj = energy_nj
            print wake_low_us energy_low_nj
          end
        end
      end
    end
  end
  set found = "$?&wake_us"
  if $found = 0
    if $high = 1
      echo "wake_high_us = failed"
    else
      echo "wake_low_us = failed"
    end
  end
end
.endc
