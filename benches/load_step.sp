* load_step: high range, OUT held 0.5 V above mid-supply with 10 pF, when a 5 kOhm load to mid-supply is switched in
.include ../cells/buffer.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
vsignal signal 0 pwl(0 0 10u {vdd/2 + 0.5})
rsource signal inp 10k
vrange rangesrc 0 pwl(0 0 10u 0 10.001u {vdd})
rrange rangesrc range 1k

xdut vdd 0 inp out out range en buffer
ren vdd en 1k

cload out mid 10p
rload out far 5k

* the board's load switch, a transmission gate of about 70 Ohm between the load and mid-supply
vgaten gaten 0 pwl(0 0 300u 0 {300u + 100n} {vdd})
vgatep gatep 0 pwl(0 0 10u {vdd} 300u {vdd} {300u + 100n} 0)
xswitchn far gaten mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.18
+ nrd=0.0024 nrs=0.0024 sa=0 sb=0 sd=0 mult=1 m=1
xswitchp far gatep mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=240 nf=80 ad=34.8 as=35.67 pd=263.2 ps=269.78
+ nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 mult=1 m=1

.control
save v(inp) v(out) v(far)
tran 10n 401u 0 50n
let tswitch = 300u
let tend = 400u

* settled value at the end; the error is INP - OUT
meas tran before find v(out) at=tswitch
meas tran settled find v(out) at=tend
meas tran far_before find v(far) at=tswitch
meas tran far_after find v(far) at=tend
let error = v(inp) - v(out)
meas tran peak_high max error from=tswitch to=tend
meas tran peak_low min error from=tswitch to=tend
let deviation = abs(v(out) - settled)
meas tran recovered when deviation=1m cross=last from=tswitch to=tend

* the switch must have closed, so that the load's far end moved from OUT to mid-supply, and OUT must be
* back within 1 mV before the last tenth of the window, or the settled value is no settled value
* $?&name must be quoted, because ngspice misparses it bare
set found = "$?&before$?&settled$?&far_before$?&far_after$?&peak_high$?&peak_low$?&recovered"
let valid = 0
if $found = 1111111
  let switched = (abs(far_before - before) lt 10m) & (abs(far_after - settled) gt 0.4)
  let valid = switched & (recovered lt tend - 0.1 * (tend - tswitch))
end
if valid
  let below = -peak_low
  compose peaks values $&peak_high $&below
  let load_step_peak_mv = 1000 * maximum(peaks)
  let load_step_recovery_us = 1e6 * (recovered - tswitch)
  print load_step_peak_mv
  print load_step_recovery_us
else
  echo "load_step_peak_mv = failed"
  echo "load_step_recovery_us = failed"
end
.endc
