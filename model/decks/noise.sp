* model noise: the front end's input noise at mid-supply, with the loop opened for small signals
.include model.inc
.include case.inc

vsupply vdd 0 {vdd}
vrange rangesrc 0 {high*vdd}
rrange rangesrc range 1k
vsignal signal 0 dc {vdd/2} ac 1
rsource signal inp 10k

xdut vdd 0 inp inn out range gp gn buffer_probe

* INN follows OUT at DC, which sets the operating point, and is held for every frequency noise sees
lloop out inn 1g
chold inn 0 1g

.control
op
let supply_ua = -1e6 * i(vsupply)
let cc_pf = 1e12 * (@c.xdut.xoutput.xccp.c1[capacitance] + @c.xdut.xoutput.xccn.c1[capacitance])
print supply_ua cc_pf
noise v(out) vsignal dec 20 1 100k
setplot noise1
write noise.raw inoise_spectrum
.endc
.end
