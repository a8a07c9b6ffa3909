* model comparison: the whole buffer following a sine at unity gain under the high range's load
.include model.inc
.include case.inc

vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
vrange rangesrc 0 pwl(0 0 10u {vdd})
rrange rangesrc range 1k
vsignal signal 0 dc 0 sin({vdd/2} {swing/2} {frequency} {start})
rsource signal inp 10k

xdut vdd 0 inp out out range en gp gn buffer_probe
ren vdd en 1k
rload out mid {rload}
cload out mid 10p

.tran {tmax} {tstop} 0 {tmax}
.control
save v(out) i(vsupply)
run
write thd.raw v(out) i(vsupply)
.endc
.end
