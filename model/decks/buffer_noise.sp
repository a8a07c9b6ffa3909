* model comparison: output noise of the whole buffer at unity gain, 1 MOhm to mid-supply
.include model.inc
.include case.inc

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vrange rangesrc 0 {high*vdd}
rrange rangesrc range 1k
vsignal signal 0 dc {vdd/2} ac 1
rsource signal inp 10k

xdut vdd 0 inp out out range en gp gn buffer_probe
ren vdd en 1k
rload out mid {rload}

.control
op
let supply_ua = -1e6 * i(vsupply)
print supply_ua
noise v(out) vsignal dec 20 1 100k
setplot noise1
write buffer_noise.raw onoise_spectrum
.endc
.end
