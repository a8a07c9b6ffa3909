* stability: unity-gain loop gain by double injection where OUT meets INN, outside the IP
.include ../cells/buffer.spice

* high = 0: low range, 1 MOhm; high = 1: high range, 5 kOhm
* level 0, 1, 2: INP at 150 mV, mid-supply, VDD-150 mV
.param high=0 level=1
.param rl={high > 0.5 ? 5k : 1meg}
.param vin={level < 0.5 ? 0.15 : level < 1.5 ? vdd/2 : vdd-0.15}

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsignal signal 0 {vin}
rsource signal inp 10k
vrange rangesrc 0 {high*vdd}
rrange rangesrc range 1k

xdut vdd 0 inp inn out range en buffer
ren vdd en 1k

* the break: v(inn) = v(out) + vinject, and iinject enters INN
vinject inn out dc 0 ac 1
iinject 0 inn dc 0 ac 0

rload out mid {rl}
cload out mid 10p

.control
* the curves for the plots: one column of frequency, then one of each vector, with a header line
set wr_singlescale
set wr_vecnames
foreach high 0 1
  foreach level 0 1 2
    * drop the earlier cases' plots, so that nothing measured below can come from them
    destroy all
    alterparam high=$high
    alterparam level=$level
    reset
    op
    let idd_op_ua = -1e6 * i(vsupply)
    print idd_op_ua

    alter @vinject[acmag]=1
    alter @iinject[acmag]=0
    ac dec 20 0.1 100meg
    set voltage_run = $curplot
    alter @vinject[acmag]=0
    alter @iinject[acmag]=1
    ac dec 20 0.1 100meg

    * Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2), written without dividing by the tiny gate current
    let tv = -{$voltage_run}.out / {$voltage_run}.inn
    let ireturn = i(vinject)
    let iforward = 1 - i(vinject)
    let loop = (tv*ireturn - iforward) / (tv*iforward + ireturn + 2*iforward)
    let loop_mag = mag(loop)
    let loop_phase = 180/pi * cph(loop)
    let loop_db = db(loop)
    meas ac gain_db find loop_db at=1
    meas ac fu when loop_mag=1 fall=1
    if $high = 0
      set margin = pm_low_deg
      set range_name = low
    else
      set margin = pm_high_deg
      set range_name = high
    end
    * level 0, 1, 2 as above; written whether or not the loop gain crosses 1
    wrdata loop_gain_{$range_name}_{$level}.dat loop_db loop_phase

    * a loop gain that never crosses 1 gives no margin
    * $?&name must be quoted, because ngspice misparses it bare
    set found = "$?&fu"
    if $found
      meas ac phase_fu find loop_phase at=fu
      let fu_khz = fu / 1000
      let $margin = 180 + phase_fu
      print fu_khz
      print $margin
    else
      echo "fu_khz = failed"
      echo "$margin = failed"
    end
  end
end
.endc
