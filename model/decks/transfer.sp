* model output transfer: a current into GP and GN to OUT under the range's load, the loop open for small signals
.include model.inc
.include case.inc

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vrange rangesrc 0 {high*vdd}
rrange rangesrc range 1k
rsource mid inp 10k

xdut vdd 0 inp inn out range gp gn buffer_probe
rload out mid {rload}

* INN follows OUT at DC, which sets the operating point, and is held for every frequency the sweep sees
lloop out inn 1g
chold inn 0 1g

* the drive, half into GP and half into GN
iinj 0 injected dc 0 ac 1
vmeter injected 0 0
finjp 0 gp vmeter 0.5
finjn 0 gn vmeter 0.5

.control
op
let supply_ua = -1e6 * i(vsupply)
print supply_ua
ac dec 20 0.01 1meg
write transfer.raw v(out)
.endc
.end
