* class_ab_bias: folding and class-AB bias of the whole buffer at unity gain, in each range
.include ../cells/buffer.spice

* low range at mid-supply until 2 ms, at 100 mV (the low end of the error sweep) until 3 ms,
* then back at mid-supply and in the high range from 3.1 ms
vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
vsignal signal 0 pwl(0 0 10u {vdd/2} 2m {vdd/2} 2.01m 0.1 3m 0.1 3.01m {vdd/2})
rsource signal inp 10k
vrange rangesrc 0 pwl(0 0 3.1m 0 3.100001m {vdd})
rrange rangesrc range 1k

xdut vdd 0 inp out out range en buffer
ren vdd en 1k

* at mid-supply the load carries no current, so one load serves both ranges
rload out mid 1meg
cload out mid 10p

.control
save v(xdut.gn) v(xdut.foldp) v(xdut.xsumming.vbp)
tran 1u 4m 0 10u

* GN, the folding sink and its cascode, and the PMOS stack's sink: each range at mid-supply, low range at 100 mV
let cascode = v(xdut.gn) - v(xdut.foldp)
meas tran gn_low find v(xdut.gn) at=1.9m
meas tran gn_high find v(xdut.gn) at=4m
let gn_low_mv = 1000 * gn_low
let gn_high_mv = 1000 * gn_high
print gn_low_mv gn_high_mv
meas tran sink_mid find v(xdut.foldp) at=1.9m
meas tran sink_end find v(xdut.foldp) at=3m
meas tran sink_high find v(xdut.foldp) at=4m
meas tran cascode_mid find cascode at=1.9m
meas tran cascode_end find cascode at=3m
meas tran cascode_high find cascode at=4m
meas tran stack_mid find v(xdut.xsumming.vbp) at=1.9m
meas tran stack_end find v(xdut.xsumming.vbp) at=3m
meas tran stack_high find v(xdut.xsumming.vbp) at=4m
compose sinks values $&sink_mid $&sink_end $&sink_high
compose cascodes values $&cascode_mid $&cascode_end $&cascode_high
compose stacks values $&stack_mid $&stack_end $&stack_high
let sink_vds_mv = 1000 * minimum(sinks)
let cascode_vds_mv = 1000 * minimum(cascodes)
let abp_headroom_mv = 1000 * minimum(stacks)
print sink_vds_mv cascode_vds_mv abp_headroom_mv
.endc
