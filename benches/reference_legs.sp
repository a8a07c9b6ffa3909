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
let low = vector(6)
let high = vector(6)
let errmax = 0 * time
let dead = 0
let k = 0
foreach port vmtail vmshift vmfold vmcasp vmabn vmabp
  meas tran lo_$port avg i($port) from=1.3m to=1.45m
  meas tran hi_$port avg i($port) from=2.0m to=2.15m
  let low[k] = lo_$port
  let high[k] = hi_$port
  let dead = dead + (lo_$port lt 5n)
  let err = abs(i($port) / lo_$port - 1) + 10 * dead
  let errmax = (errmax + err + abs(errmax - err)) / 2
  let k = k + 1
end
* the window keeps the range edges out of the start-up search, and a leg
* that never reaches 5 nA (100 nA in the high range) never counts as settled
let errwin = errmax * (time lt 1.45m) + 10 * dead * (time ge 1.45m)
meas tran tstart trig at=0.9m targ errwin val=0.02 cross=last

let lofold = lo_vmfold
let hifold = hi_vmfold
let rise10 = lofold + 0.1 * (hifold - lofold)
let rise90 = lofold + 0.9 * (hifold - lofold)
meas tran tr10 when i(vmfold)=$&rise10 rise=1 td=1.5m
meas tran tr90 when i(vmfold)=$&rise90 rise=1 td=1.5m
meas tran tf90 when i(vmfold)=$&rise90 fall=1 td=2.2m
meas tran tf10 when i(vmfold)=$&rise10 fall=1 td=2.2m

* the sunk legs are fed from the stages' supply, so only the sourced legs leave through vref
let supply = -i(vref) - i(vmshift) - i(vmfold) - i(vmcasp) - i(vmabn)
meas tran coreavg avg supply from=1.3m to=1.45m

let k = 0
while k < 6
  let value = low[k] * 1e9
  echo "ib_low_na = $&value"
  let value = high[k] * 1e9
  echo "ib_high_na = $&value"
  let k = k + 1
end
let ratio = high / low
let value = vecmin(ratio)
echo "ratio_min = $&value"
let value = vecmax(ratio)
echo "ratio_max = $&value"
let core_na = coreavg * 1e9
echo "core_na = $&core_na"

* no figure for a crossing that is not found
* $?&name must be quoted, because ngspice misparses it bare
set found = "$?&tstart"
if $found
  let start_slow = tstart * 1e6
  echo "start_us = $&start_slow"
else
  echo "start_us = failed"
end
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

* 10 us ramp with range high from the start, after dropping the first plot so that nothing below can read it
destroy all
alterparam tramp=10u
alterparam rhigh=1
reset
save i(vmtail) i(vmshift) i(vmfold) i(vmcasp) i(vmabn) i(vmabp)
tran 0.05u 0.4m
let errmax = 0 * time
foreach port vmtail vmshift vmfold vmcasp vmabn vmabp
  meas tran fast_$port avg i($port) from=0.3m to=0.39m
  let err = abs(i($port) / fast_$port - 1) + 10 * (fast_$port lt 100n)
  let errmax = (errmax + err + abs(errmax - err)) / 2
end
meas tran tfast trig at=9u targ errmax val=0.02 cross=last
set found = "$?&tfast"
if $found
  let start_fast = tfast * 1e6
  echo "start_us = $&start_fast"
else
  echo "start_us = failed"
end
.endc

.end
