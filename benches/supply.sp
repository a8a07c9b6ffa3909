* supply: average supply current with INP at mid-supply in each range, after start-up, and the output devices' quiescent currents
.include ../build/netlist/reference.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/summing_stage.spice
.include ../build/netlist/output_stage.spice

* low range until 3 ms, high range from 3 ms; at mid-supply the load carries no current, so one load serves both
vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
rsource mid inp 10k
vrange rangesrc 0 pwl(0 0 3m 0 3.000001m {vdd})
rrange rangesrc range 1k

* the leaves wired as in the buffer, with the output stage's supplies through ammeters, because the devices of an
* extracted output stage carry no names to read their currents from; the buffer's wire loads carry no DC current
xreference vdd 0 range en ib_tail ib_shift ib_fold ib_casp ib_abn ib_abp reference
xinput vdd 0 inp out ib_tail ib_shift foldp foldn input_stage
xsumming vdd 0 foldp foldn ib_fold ib_casp ib_abn ib_abp range en gp gn summing_stage
xoutput output_vdd output_vss gp gn range en out output_stage
vmvdd vdd output_vdd 0
vmvss output_vss 0 0
ren vdd en 1k

rload out mid 1meg
cload out mid 10p

.control
save vsupply#branch vmvdd#branch vmvss#branch
tran 1u 6m 0 10u

meas tran idd_low avg i(vsupply) from=2m to=3m
meas tran idd_high avg i(vsupply) from=5m to=6m
let idd_low_ua = -1e6 * idd_low
let idd_high_ua = -1e6 * idd_high
print idd_low_ua idd_high_ua

* output quiescent current, the mean of the stage's two supply currents; they differ by the load current, which
* is zero at mid-supply, and the stage's logic draws only leakage
let iq = (i(vmvdd) + i(vmvss)) / 2
meas tran iq_low avg iq from=2m to=3m
meas tran iq_high avg iq from=5m to=6m
let iq_low_na = 1e9 * iq_low
let iq_high_ua = 1e6 * iq_high
print iq_low_na iq_high_ua
.endc
