* model comparison: the whole buffer at unity gain under its range's load
.include model.inc
.include case.inc

vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
vrange rangesrc 0 pwl(0 0 10u {high*vdd})
rrange rangesrc range 1k
rsource signal inp 10k

xdut vdd 0 inp out out range en gp gn buffer_probe
ren vdd en 1k
rload out mid {rload}

.tran 1u {tstop} 0 {tmax}
.control
save v(inp) v(out) i(vsupply)
run
write buffer.raw v(inp) v(out) i(vsupply)
.endc
.end
