* model output stage: summing and output stages driven by a current into GP and GN under a load
.include model.inc
.include case.inc

vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
vrange rangesrc 0 pwl(0 0 10u {high*vdd})
rrange rangesrc range 1k

* both inputs at the output's level, so the input stage feeds the folding nodes as in the loop
xdut vdd 0 level level out range en gp gn buffer_probe
ren vdd en 1k
rload out mid {rload}

* the drive current is set by a transconductor from OUT against the level, which keeps OUT on each
* level; a current swept open-loop would need picoamp steps to cross the output's range
gservo 0 injected out level {gservo}
vmeter injected 0 0
finjp 0 gp vmeter 0.5
finjn 0 gn vmeter 0.5

.tran 1u {tstop} 0 {tmax}
.control
save v(out) v(gp) i(vmeter) i(vsupply)
run
write output_stage.raw v(out) v(gp) i(vmeter) i(vsupply)
.endc
.end
