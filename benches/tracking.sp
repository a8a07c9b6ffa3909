* tracking: high range, unity gain, 5 kOhm to mid-supply, output ramped across 150 mV to VDD-150 mV
.include ../cells/buffer.spice

.param tstart=1m tramp=8m

vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
vsignal signal 0 pwl(0 0 10u 0.13 {tstart} 0.13 {tstart+tramp} {vdd-0.13})
rsource signal inp 10k
vrange rangesrc 0 pwl(0 0 10u {vdd})
rrange rangesrc range 1k

xdut vdd 0 inp out out range en buffer
ren vdd en 1k

rload out mid 5k
cload out mid 10p

* Gear integration, as in the follow bench: at tt the trapezoidal rule read 0.227 mV where Gear reads 0.202 mV
.option method=gear

.control
save v(vdd) v(inp) v(out)
tran 1u 9.1m 0 20u
let err = v(out) - v(inp)
let supply = v(vdd)[length(v(vdd)) - 1]

* judged while the output itself spans 150 mV to VDD-150 mV
meas tran t_low when v(out)=0.15 rise=1 from=1m
meas tran t_mid when v(out)=supply/2 rise=1 from=1m
meas tran t_high when v(out)=supply-0.15 rise=1 from=1m
meas tran err_mid find err at=t_mid
meas tran err_top max err from=t_low to=t_high
meas tran err_bottom min err from=t_low to=t_high
* $?&name must be quoted, because ngspice misparses it bare
set found = "$?&err_mid$?&err_top$?&err_bottom"
if $found = 111
  let above = err_top - err_mid
  let below = err_mid - err_bottom
  compose deviations values $&above $&below
  let error_mv = 1000 * maximum(deviations)
  print error_mv
else
  echo "error_mv = failed"
end
meas tran err_low_end find err at=t_low
meas tran err_high_end find err at=t_high
.endc
