* startup: supply ramps of 10 us and 1 ms in both ranges, INP held 0.4 V above mid-supply
.include ../cells/buffer.spice

* the input sits away from mid-supply, so a buffer that never starts leaves OUT at the load's level and fails
.param high=0 ramp=1m
.param rl={high > 0.5 ? 5k : 1meg}

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vmid mid 0 pwl(0 0 {ramp} {vdd/2})
vsignal signal 0 pwl(0 0 {ramp} {vdd/2 + 0.4})
rsource signal inp 10k
vrange rangesrc 0 pwl(0 0 {ramp} {high*vdd})
rrange rangesrc range 1k

xdut vdd 0 inp out out range en buffer
ren vdd en 1k

rload out mid {rl}
cload out mid 10p

.control
save v(vdd) v(inp) v(out) v(xdut.ib_fold) vsupply#branch
foreach high 0 1
  foreach ramp 10u 1m
    * drop the earlier passes' plots, so that nothing measured below can come from them
    destroy all
    alterparam high=$high
    alterparam ramp=$ramp
    reset
    tran 100n 3m 0 2u
    let supply = v(vdd)[length(v(vdd)) - 1]
    let err = abs(v(out) - v(inp))
    meas tran supply_up when v(vdd)=0.9*supply rise=1
    meas tran err_end find err at=3m
    meas tran idd_end avg i(vsupply) from=2.9m to=3m
    meas tran bias_end find v(xdut.ib_fold) at=3m

    * a start-up that never happens gives no value: OUT must end within 10 mV of INP, supply current must flow,
    * and the reference must feed the folding diode (about 0.45 V live, near 0 V with the reference off)
    meas tran err_max max err from=supply_up to=3m
    * $?&name must be quoted, because ngspice misparses it bare
    set found = "$?&supply_up$?&err_end$?&idd_end$?&bias_end$?&err_max"
    if $found = 11111
      if err_end < 0.01 & -idd_end > 0.2u & bias_end > 0.25
        if err_max < 0.01
          let start_us = 0
        else
          * searched from time zero, because ngspice misses a crossing in the first time step after from=
          meas tran last_out when err=0.01 cross=last to=3m
          set found = "$?&last_out"
          if $found
            let start_us = 1e6 * (last_out - supply_up)
          end
        end
      end
    end
    set found = "$?&start_us"
    if $found
      print start_us
    else
      echo "start_us = failed"
    end
  end
end
.endc
