* shutdown: supply current with EN low, both ranges, INP at 0.1 V, mid-supply and VDD-0.1 V, and the current into OUT held by another driver
.include ../cells/buffer.spice

* the buffer runs until EN falls at 1 ms, so shutdown starts from a live bias in the range under test;
* at = 0, 1, 2 puts INP at 0.1 V, mid-supply, VDD-0.1 V; held = 1 drives OUT from a source at INP's level
.param high=0 at=1 held=0
.param level={at < 0.5 ? 0.1 : at < 1.5 ? vdd/2 : vdd - 0.1}
.param rl={held > 0.5 ? 1e15 : high > 0.5 ? 5k : 1meg}

vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
vsignal signal 0 pwl(0 0 10u {level})
rsource signal inp 10k
vrange rangesrc 0 pwl(0 0 10u {high*vdd})
rrange rangesrc range 1k
* EN falls at 1 ms with a 1 ns edge, through 1 kOhm
ven ensrc 0 pwl(0 0 10u {vdd} 1m {vdd} 1.000001m 0)
ren ensrc en 1k

xdut vdd 0 inp out out range en buffer

rload out mid {rl}
cload out mid 10p
* the other driver: a source at INP's level that takes OUT over through 1 Ohm 0.1 ms after EN fell, when held = 1
vheld held 0 pwl(0 0 10u {level})
vtake take 0 pwl(0 0 1.1m 0 1.101m {held})
shold held held_a take 0 takeover
.model takeover sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
vammeter held_a out 0

* Gear integration, in the netlist so that each reset keeps it: the trapezoidal rule rings from one time step
* to the next in a supply current of some nA
.option method=gear

.control
save v(inp) v(out) vsupply#branch vammeter#branch
foreach held 0 1
  * with EN low both stages are in their low-range state whatever RANGE is, so OUT is held in one range
  if $held = 1
    set ranges = ( 0 )
    set places = ( 0 2 )
  else
    set ranges = ( 0 1 )
    set places = ( 0 1 2 )
  end
  foreach high $ranges
    foreach at $places
      destroy all
      alterparam held=$held
      alterparam high=$high
      alterparam at=$at
      reset
      tran 1u 3m 0 2u
      let err = abs(v(out) - v(inp))
      * the buffer must have been running before EN fell: OUT follows INP and supply current flows
      meas tran err_on find err at=0.99m
      meas tran idd_on avg i(vsupply) from=0.9m to=0.99m
      * leakage two milliseconds after EN fell, when the bias nodes have discharged
      meas tran idd_off avg i(vsupply) from=2.9m to=3m
      meas tran iout_off avg i(vammeter) from=2.9m to=3m
      set found = "$?&err_on$?&idd_on$?&idd_off$?&iout_off"
      if $found = 1111
        if err_on < 0.02 & -idd_on > 0.2u
          let idd_off_na = -1e9 * idd_off
          print idd_off_na
          if $held = 1
            let out_leak_na = 1e9 * abs(iout_off)
            print out_leak_na
          end
        else
          echo "idd_off_na = failed"
        end
      else
        echo "idd_off_na = failed"
      end
    end
  end
end
.endc
