* supply: average supply current with INP at mid-supply in each range, after start-up, and the output devices' quiescent currents
.include ../cells/buffer.spice

* low range until 3 ms, high range from 3 ms; at mid-supply the load carries no current, so one load serves both
vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
rsource mid inp 10k
vrange rangesrc 0 pwl(0 0 3m 0 3.000001m {vdd})
rrange rangesrc range 1k

xdut vdd 0 inp out out range en buffer
ren vdd en 1k

rload out mid 1meg
cload out mid 10p

.control
save vsupply#branch
save @m.xdut.xoutput.xmpo1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xoutput.xmpo19.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xoutput.xmno1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xoutput.xmno19.msky130_fd_pr__nfet_01v8[id]
tran 1u 6m 0 10u

meas tran idd_low avg i(vsupply) from=2m to=3m
meas tran idd_high avg i(vsupply) from=5m to=6m
let idd_low_ua = -1e6 * idd_low
let idd_high_ua = -1e6 * idd_high
print idd_low_ua idd_high_ua

* output quiescent current, the mean of the PMOS and NMOS sides
let ipmos = abs(@m.xdut.xoutput.xmpo1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xoutput.xmpo19.msky130_fd_pr__pfet_01v8[id])
let inmos = abs(@m.xdut.xoutput.xmno1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xoutput.xmno19.msky130_fd_pr__nfet_01v8[id])
meas tran iq_p_low avg ipmos from=2m to=3m
meas tran iq_n_low avg inmos from=2m to=3m
meas tran iq_p_high avg ipmos from=5m to=6m
meas tran iq_n_high avg inmos from=5m to=6m
let iq_low_na = 1e9 * (iq_p_low + iq_n_low) / 2
let iq_high_ua = 1e6 * (iq_p_high + iq_n_high) / 2
print iq_low_na iq_high_ua
.endc
