* out_edge: EN low, another driver moves OUT by 1.6 V each way; how far GP and GN leave their rails
.include ../cells/buffer.spice

* the buffer runs until EN falls at 0.6 ms; a source at mid-supply takes OUT over through 1 Ohm at 0.7 ms,
* walks it down by 0.8 V in 50 us, then moves it up by 1.6 V at 1 ms and back at 1.2 ms, each edge in tedge
.param high=0 tedge=100n
.param low={vdd/2 - 0.8}
.param top={vdd/2 + 0.8}

vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
vsignal signal 0 pwl(0 0 10u {vdd/2})
rsource signal inp 10k
vrange rangesrc 0 pwl(0 0 10u {high*vdd})
rrange rangesrc range 1k
* EN falls at 0.6 ms with a 1 ns edge, through 1 kOhm
ven ensrc 0 pwl(0 0 10u {vdd} 0.6m {vdd} 0.600001m 0)
ren ensrc en 1k

xdut vdd 0 inp out out range en buffer

cload out mid 10p
vdrive drive 0 pwl(0 0 10u {vdd/2} 0.75m {vdd/2} 0.8m {low} 1m {low} {1m + tedge} {top} 1.2m {top} {1.2m + tedge} {low})
vtake take 0 pwl(0 0 0.7m 0 0.701m 1)
sdrive drive out take 0 takeover
.model takeover sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

* Gear integration, in the netlist so that each reset keeps it: the trapezoidal rule rings in OUT by some mV
* from one time step to the next after a join
.option method=gear

.control
save v(inp) v(out) v(vdd) v(xdut.gp) v(xdut.gn)
* GP's excursion is measured from VDD and GN's from VSS, either way, over both edges and 0.2 ms after the last:
* OUT rising lifts GP above VDD and GN above VSS, OUT falling pulls both down
foreach high 0 1
  foreach tedge 100n 30n 10n
    destroy all
    alterparam high=$high
    alterparam tedge=$tedge
    reset
    tran 1u 1.4m 0 2u
    let err = abs(v(out) - v(inp))
    meas tran err_on find err at=0.59m
    meas tran out_low find v(out) at=0.99m
    meas tran out_top find v(out) at=1.19m
    let gp_off = abs(v(vdd) - v(xdut.gp))
    let gn_off = abs(v(xdut.gn))
    meas tran gp_worst max gp_off from=0.95m to=1.4m
    meas tran gn_worst max gn_off from=0.95m to=1.4m
    set found = "$?&err_on$?&out_low$?&out_top$?&gp_worst$?&gn_worst"
    set name = "excursion"
    if $tedge = 10n
      set name = "excursion_10ns"
    end
    if $tedge = 30n
      set name = "excursion_30ns"
    end
    set ok = 0
    if $found = 11111
      * the buffer must have run before EN fell, and the driver must have moved OUT the whole way
      if err_on < 0.02 & abs(out_top - out_low - 1.6) < 0.01
        set ok = 1
      end
    end
    if $ok = 1
      let gp_{$name}_mv = 1e3 * gp_worst
      let gn_{$name}_mv = 1e3 * gn_worst
      print gp_{$name}_mv gn_{$name}_mv
      if $tedge = 100n
        * the worse of the two, which the row judges
        let rail_excursion_mv = 1e3 * max(gp_worst, gn_worst)
        print rail_excursion_mv
      end
    else
      if $tedge = 100n
        echo "rail_excursion_mv = failed"
      end
      echo "gp_{$name}_mv = failed"
      echo "gn_{$name}_mv = failed"
    end
  end
end
.endc
