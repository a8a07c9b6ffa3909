* model front end: input and summing stages with the output stage attached, unloaded at unity gain
.include model.inc
.include case.inc

vsupply vdd 0 pwl(0 0 10u {vdd})
vrange rangesrc 0 pwl(0 0 10u {high*vdd})
rrange rangesrc range 1k
rsource signal inp 10k

xdut vdd 0 inp out out range en gp gn buffer_probe
ren vdd en 1k

* current steps into GP and GN, half each, as the folding branches deliver it
vmeter 0 injected 0
finjp 0 gp vmeter 0.5
finjn 0 gn vmeter 0.5

.tran 1u {tstop} 0 {tmax}
.control
save v(inp) v(out) i(vmeter) i(vsupply)
run
write front_end.raw v(inp) v(out) i(vmeter) i(vsupply)
.endc
.end
