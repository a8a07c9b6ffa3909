* offset: OUT-INP at mid-supply, low range, unity gain, one mismatch sample a run
.include ../cells/buffer.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
rsource mid inp 10k
vrange rangesrc 0 0
rrange rangesrc range 1k

xdut vdd 0 inp out out range buffer

rload out mid 1meg
cload out mid 10p

.control
save v(out) v(inp)
tran 1u 2m 0 10u
let err = v(out) - v(inp)
meas tran offset find err at=2m
let offset_mv = 1000 * offset
print offset_mv
.endc
