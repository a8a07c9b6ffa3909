* offset: OUT-INP at mid-supply and at VDD-150 mV, low range, unity gain, one mismatch sample a run
.include ../cells/buffer.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
vsignal signal 0 pwl(0 0 10u {vdd/2} 2m {vdd/2} 2.2m {vdd-0.15})
rsource signal inp 10k
vrange rangesrc 0 0
rrange rangesrc range 1k

xdut vdd 0 inp out out range en buffer
ren vdd en 1k

rload out mid 1meg
cload out mid 10p

.control
save v(out) v(inp)
tran 1u 4m 0 10u
let err = v(out) - v(inp)

* mid-supply on pair 1; VDD-150 mV on pair 2 and its followers, where the load draws 0.75 uA
meas tran offset find err at=2m
meas tran offset_high find err at=4m
let offset_mv = 1000 * offset
let offset_high_mv = 1000 * offset_high
print offset_mv offset_high_mv
.endc
