* swing: output swing at unity gain against load in each range
.include ../cells/buffer.spice

* high = 0: low range; high = 1: high range
* term: the load's far end as a fraction of VDD
* INP leaves mid-supply for VSS-over, rests for trest, ramps at rate (V/s) to VDD+over, rests, and ramps back
.param high=0 rl=1meg term=0.5 rate=100 trest=300u
.param over=0.1 t0=300u
.param tramp={(vdd + 2*over)/rate}
.param ta={t0 + 20u + trest} tb={ta + tramp} tc={tb + trest} td={tc + tramp}

vsupply vdd 0 pwl(0 0 10u {vdd})
vterm term 0 pwl(0 0 10u {term*vdd})
vsignal signal 0 pwl(0 0 10u {vdd/2} {t0} {vdd/2} {t0 + 20u} {-over} {ta} {-over} {tb} {vdd+over} {tc} {vdd+over}
+ {td} {-over})
rsource signal inp 10k
vrange rangesrc 0 pwl(0 0 10u 0 10.001u {high*vdd})
rrange rangesrc range 1k

xdut vdd 0 inp out out range en buffer
ren vdd en 1k

rload out term {rl}
cload out term 10p

.control
save v(vdd) v(inp) v(out)
foreach high 0 1
  if $high = 0
    set range_name = low
    * the low range's unity-gain frequency is about 20 kHz, so 100 V/s lags by under 1 mV
    set ramp_rate = 100
    set step_limit = 5u
  else
    set range_name = high
    set ramp_rate = 1000
    set step_limit = 0.5u
  end

  * swing: the highest and lowest OUT at which INP - OUT stays within 10 mV
  foreach load 1 2 3 4
    destroy all
    alterparam high=$high
    alterparam rate=$ramp_rate
    alterparam trest=300u
    alterparam rl=5k
    alterparam term=0.5
    if $load = 1
      set load_name = mid_1meg
      alterparam rl=1meg
    end
    if $load = 2
      set load_name = mid_5k
    end
    if $load = 3
      set load_name = vss_5k
      alterparam term=0
    end
    if $load = 4
      set load_name = vdd_5k
      alterparam term=1
    end
    reset

    * the run ends after the falling ramp, taken for the highest supply of the corners
    let rate = $ramp_rate
    let tstop = 300u + 20u + 300u + 2 * 2.15 / rate + 300u + 20u
    tran 1u $&tstop 0 $step_limit

    * the ramps' times follow from the supply that the corner set, as in the deck's parameters
    let rate = $ramp_rate
    let supply = v(vdd)[length(v(vdd)) - 1]
    let tramp = (supply + 0.2) / rate
    let ta = 300u + 20u + 300u
    let tb = ta + tramp
    let tc = tb + 300u
    let td = tc + tramp
    let err = abs(v(inp) - v(out))

    * on each ramp, the last time that the error leaves the bound and the time it last entered it before that
    meas tran t_top when err=0.01 rise=last from=ta to=tb
    meas tran t_bottom when err=0.01 rise=last from=tc to=td
    meas tran t_top_entry when err=0.01 fall=last from=ta to=t_top
    meas tran t_bottom_entry when err=0.01 fall=last from=tc to=t_bottom
    meas tran err_top_end find err at=tb
    meas tran err_bottom_end find err at=td
    meas tran out_top find v(out) at=t_top
    meas tran out_bottom find v(out) at=t_bottom
    meas tran out_top_entry find v(out) at=t_top_entry
    meas tran out_bottom_entry find v(out) at=t_bottom_entry
    set figure_top = swing_{$range_name}_{$load_name}_top_mv
    set figure_bottom = swing_{$range_name}_{$load_name}_bottom_mv

    * INP ends past the rail, so the error must end outside the bound, or the ramp did not reach the limit;
    * OUT must have followed within the bound over 100 mV at least, because an output that does not follow
    * at all still passes within 10 mV of INP as INP sweeps by
    * $?&name must be quoted, because ngspice misparses it bare
    set found = "$?&out_top$?&out_top_entry$?&err_top_end"
    let valid = 0
    if $found = 111
      let valid = (err_top_end gt 0.01) & (out_top - out_top_entry gt 0.1)
    end
    if valid
      let $figure_top = 1000 * (supply - out_top)
      print $figure_top
    else
      echo "$figure_top = failed"
    end
    set found = "$?&out_bottom$?&out_bottom_entry$?&err_bottom_end"
    let valid = 0
    if $found = 111
      let valid = (err_bottom_end gt 0.01) & (out_bottom_entry - out_bottom gt 0.1)
    end
    if valid
      let $figure_bottom = 1000 * out_bottom
      print $figure_bottom
    else
      echo "$figure_bottom = failed"
    end
  end
end
.endc
