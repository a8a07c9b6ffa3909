* follow: 1 Vpp 100 Hz sine at unity gain, RANGE raised at the positive sine peak and lowered at the negative one
.include ../cells/buffer.spice

.param ton=12.5m toff=27.5m guard=100u
.csparam ton={ton}
.csparam toff={toff}
.csparam half_supply={vdd/2}

vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
vsignal signal mid sin(0 0.5 100)
rsource signal inp 10k
vrange rangesrc 0 pwl(0 0 {ton} 0 {ton+1n} {vdd} {toff} {vdd} {toff+1n} 0)
rrange rangesrc range 1k

xdut vdd 0 inp out out range en buffer
ren vdd en 1k

rload out mid 1meg
cload out mid 10p

* Gear integration: under the trapezoidal rule the glitch after RANGE rises read 20.3 to 30.5 mV at tt as the
* largest time step went from 0.5 to 10 us, and under Gear 20.8 to 20.9 mV for every step from 1 to 10 us;
* the largest step is 2 us, because with 10 us Gear timed the stand-in's 20 us recovery 2.7 us short
.option method=gear

.control
save v(inp) v(out) v(xdut.xoutput.join) v(xdut.xsumming.join)
tran 2u 40m 0 2u
let err = abs(v(out) - v(inp))

* judged windows: after start-up, outside 100 us of each RANGE change
meas tran err_before max err from=2m to=12.5m
meas tran err_high max err from=12.6m to=27.5m
meas tran err_after max err from=27.6m to=40m
compose judged values $&err_before $&err_high $&err_after
let error_mv = 1000 * maximum(judged)
print error_mv

* range changes
meas tran glitch_up max err from=12.5m to=12.6m
meas tran glitch_down max err from=27.5m to=27.6m
compose glitches values $&glitch_up $&glitch_down
let glitch_mv = 1000 * maximum(glitches)
print glitch_mv

* recovery: last time the error leaves 5 mV within 1 ms of the change; no value if it is still out then
* or if its crossing is not found
set recovered = 1
let recovery_up = 0
let recovery_down = 0
meas tran err_up_end find err at=13.5m
meas tran err_down_end find err at=28.5m
if glitch_up > 5m
  meas tran back_up when err=5m cross=last from=12.5m to=13.5m
  * $?&name must be quoted, because ngspice misparses it bare
  set found = "$?&back_up"
  if $found
    let recovery_up = back_up - 12.5m
  else
    set recovered = 0
  end
end
if glitch_down > 5m
  meas tran back_down when err=5m cross=last from=27.5m to=28.5m
  set found = "$?&back_down"
  if $found
    let recovery_down = back_down - 27.5m
  else
    set recovered = 0
  end
end
compose recoveries values $&recovery_up $&recovery_down
let recovery_us = 1e6 * maximum(recoveries)
if $recovered & err_up_end < 5m & err_down_end < 5m
  print recovery_us
else
  echo "recovery_us = failed"
end

* join time: from RANGE rising until the output stage's and then the summing stage's join signal passes VDD/2
meas tran join_output when v(xdut.xoutput.join)=$&half_supply rise=1 from=$&ton to=$&toff
meas tran join_stacks when v(xdut.xsumming.join)=$&half_supply rise=1 from=$&ton to=$&toff
set found = "$?&join_output$?&join_stacks"
if $found = 11
  let join_output_us = 1e6 * (join_output - ton)
  let join_stacks_us = 1e6 * (join_stacks - ton)
  compose joins values $&join_output_us $&join_stacks_us
  let join_us = maximum(joins)
  print join_output_us join_stacks_us join_us
else
  echo "join_output_us = failed"
  echo "join_stacks_us = failed"
  echo "join_us = failed"
end
.endc
