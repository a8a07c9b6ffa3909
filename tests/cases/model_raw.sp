* raw file with the front-end bench's vectors, from passive parts alone
vsupply vdd 0 1.8
rsupply vdd 0 1meg
vsignal inp 0 pwl(0 0.1 1m 1.7)
rout inp out 1k
cout out 0 1n
vmeter 0 injected 0
rmeter injected 0 1k

.control
tran 1u 1m
write front_end.raw v(inp) v(out) i(vmeter) i(vsupply)
write no_meter.raw v(inp) v(out) i(vsupply)
.endc
.end
