* reference output legs: start-up, range ratio and range edges

.param tramp=1m rhigh=0
.include ../build/netlist/reference.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/summing_stage.spice
.include ../build/netlist/output_stage.spice

* the reference has a supply of its own, so that its core current can be told from the stages'
vref vref 0 pwl(0 0 {tramp} {vdd})
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vmid mid 0 pwl(0 0 {tramp} {vdd/2})
vrange rangesrc 0 pwl(0 0 {tramp} {vdd*rhigh} 1.5m {vdd*rhigh} 1.500001m {vdd} 2.2m {vdd} 2.200001m {vdd*rhigh})
rrange rangesrc range 1k
xref vref 0 range en tail shift fold casp abn abp reference

* each leg loaded by the stage that receives it, as in the buffer: IB_TAIL and IB_SHIFT by the
* input stage, the others by the summing stage, which drives the output stage at unity gain
xinput vdd 0 mid out tail_d shift_d foldp foldn input_stage
xsumming vdd 0 foldp foldn fold_d casp_d abn_d abp_d range en gp gn summing_stage
xoutput vdd 0 gp gn range en out output_stage
ren vdd en 1k
rload out mid 1meg
cload out mid 10p

* ammeters in series with each leg: sunk ports
vmtail tail_d tail 0
vmabp abp_d abp 0

* sourced ports
vmshift shift shift_d 0
vmfold fold fold_d 0
vmcasp casp casp_d 0
vmabn abn abn_d 0

* gear integration, because the trapezoidal rule leaves the ammeters' currents ringing by several
* percent from one time step to the next once the stages' gate capacitance hangs on the legs
.option method=gear

* estimated wire loads of the bias lines
cw_tail tail 0 15f
cw_shift shift 0 15f
cw_fold fold 0 15f
cw_casp casp 0 15f
cw_abn abn 0 15f
cw_abp abp 0 15f

.control
save i(vref) i(vmtail) i(vmshift) i(vmfold) i(vmcasp) i(vmabn) i(vmabp)

* 1 ms ramp with range low, then a range edge each way
tran 0.2u 2.8m

* a measure that fails keeps its old value, so each starts from -1 A, which no leg gives
let errmax = 0 * time
let dead = 0
set missing = 0
foreach port vmtail vmshift vmfold vmcasp vmabn vmabp
  let lo_$port = -1
  let hi_$port = -1
  meas tran lo_$port avg i($port) from=1.3m to=1.45m
  meas tran hi_$port avg i($port) from=2.0m to=2.15m
  if (lo_$port gt 0) & (hi_$port gt 0)
    let low_na = 1e9 * lo_$port
    let high_na = 1e9 * hi_$port
    echo "ib_low_na = $&low_na"
    echo "ib_high_na = $&high_na"
  else
    set missing = 1
  end
  let dead = dead + (lo_$port lt 5n)
  let scale = lo_$port * (lo_$port gt 0) + (lo_$port le 0)
  let err = abs(i($port) / scale - 1) + 10 * dead
  let errmax = (errmax + err + abs(errmax - err)) / 2
end

if $missing
  echo "ratio_min = failed"
  echo "ratio_max = failed"
else
  let ratio_min = 1e6
  let ratio_max = 0
  foreach port vmtail vmshift vmfold vmcasp vmabn vmabp
    let ratio = hi_$port / lo_$port
    let ratio_min = (ratio_min + ratio - abs(ratio_min - ratio)) / 2
    let ratio_max = (ratio_max + ratio + abs(ratio_max - ratio)) / 2
  end
  print ratio_min ratio_max
end

* the window keeps the range edges out of the start-up search, and a leg that never reaches 5 nA (100 nA in
* the high range) never counts as settled; legs that stay within 2% from 90% of the ramp on started at 90%
let errwin = errmax * (time lt 1.45m) + 10 * dead * (time ge 1.45m)
meas tran tstart trig at=0.9m targ errwin val=0.02 cross=last
let errwin_most = 1
meas tran errwin_most max errwin from=0.9m to=1.45m
set found = "$?&tstart"
if $missing
  echo "start_us = failed"
else
  if $found
    let start_slow = tstart * 1e6
    echo "start_us = $&start_slow"
  else
    if errwin_most lt 0.02
      echo "start_us = 0"
    else
      echo "start_us = failed"
    end
  end
end

* a dead leg or one that does not move with RANGE has no edge to time
let timed = 0
if $missing = 0
  let timed = (dead eq 0) & (hi_vmfold gt lo_vmfold)
end
if timed eq 0
  echo "edge_rise_us = failed"
  echo "edge_fall_us = failed"
else
  let rise10 = lo_vmfold + 0.1 * (hi_vmfold - lo_vmfold)
  let rise90 = lo_vmfold + 0.9 * (hi_vmfold - lo_vmfold)
  meas tran tr10 when i(vmfold)=$&rise10 rise=1 td=1.5m
  meas tran tr90 when i(vmfold)=$&rise90 rise=1 td=1.5m
  meas tran tf90 when i(vmfold)=$&rise90 fall=1 td=2.2m
  meas tran tf10 when i(vmfold)=$&rise10 fall=1 td=2.2m
  * $?&name must be quoted, because ngspice misparses it bare
  set found = "$?&tr10$?&tr90"
  if $found = 11
    let edge_rise = (tr90 - tr10) * 1e6
    echo "edge_rise_us = $&edge_rise"
  else
    echo "edge_rise_us = failed"
  end
  set found = "$?&tf90$?&tf10"
  if $found = 11
    let edge_fall = (tf10 - tf90) * 1e6
    echo "edge_fall_us = $&edge_fall"
  else
    echo "edge_fall_us = failed"
  end
end

* the sunk legs are fed from the stages' supply, so only the sourced legs leave through vref
let supply = -i(vref) - i(vmshift) - i(vmfold) - i(vmcasp) - i(vmabn)
meas tran coreavg avg supply from=1.3m to=1.45m
set found = "$?&coreavg"
if $found
  let core_na = coreavg * 1e9
  print core_na
else
  echo "core_na = failed"
end

* 10 us ramp with range high from the start, after dropping the first plot so that nothing below can read it
destroy all
alterparam tramp=10u
alterparam rhigh=1
reset
save i(vmtail) i(vmshift) i(vmfold) i(vmcasp) i(vmabn) i(vmabp)
tran 0.05u 0.4m
let errmax = 0 * time
set missing = 0
foreach port vmtail vmshift vmfold vmcasp vmabn vmabp
  let fast_$port = -1
  meas tran fast_$port avg i($port) from=0.3m to=0.39m
  if fast_$port le 0
    set missing = 1
  end
  let scale = fast_$port * (fast_$port gt 0) + (fast_$port le 0)
  let err = abs(i($port) / scale - 1) + 10 * (fast_$port lt 100n)
  let errmax = (errmax + err + abs(errmax - err)) / 2
end
meas tran tfast trig at=9u targ errmax val=0.02 cross=last
let errmax_most = 1
meas tran errmax_most max errmax from=9u to=0.39m
set found = "$?&tfast"
if $missing
  echo "start_us = failed"
else
  if $found
    let start_fast = tfast * 1e6
    echo "start_us = $&start_fast"
  else
    if errmax_most lt 0.02
      echo "start_us = 0"
    else
      echo "start_us = failed"
    end
  end
end
.endc

.end
