* error_sweep: low range, unity gain, input ramped slowly across 100 mV to VDD-100 mV
.include ../cells/buffer.spice

.param tstart=2m tramp=40m

vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
vsignal signal 0 pwl(0 0 10u 0.09 {tstart} 0.09 {tstart+tramp} {vdd-0.09})
rsource signal inp 10k
vrange rangesrc 0 0
rrange rangesrc range 1k

xdut vdd 0 inp out out range en buffer
ren vdd en 1k

rload out mid 1meg

.control
save v(vdd) v(signal) v(inp) v(out)
* 100 us steps move the input by 4 mV or less per point
tran 10u 42.2m 0 100u
let err = v(out) - v(inp)

* the ramp starts 10 mV outside the span, so the constant tracking lag has built up before it is judged
let supply = v(vdd)[length(v(vdd)) - 1]
meas tran t_low when v(signal)=0.1 cross=1
meas tran t_high when v(signal)=supply-0.1 cross=1
meas tran err_top max err from=t_low to=t_high
meas tran err_bottom min err from=t_low to=t_high
let error_pp_mv = 1000 * (err_top - err_bottom)
print error_pp_mv
meas tran err_low_end find err at=t_low
meas tran err_high_end find err at=t_high
.endc
