* known front end: OUT sits a set offset below INP, and moves by the injected current over a set gm
.include case.inc
.include known.inc

vsupply vdd 0 1.8
rsupply vdd 0 1meg
vinput signal inp 0
vmeter 0 injected 0
bout out 0 v = v(inp) - offset_at_mid - offset_curve * (v(inp) - 0.9) ** 2 + i(vmeter) / (gm_at_mid * (1 + gm_slope * (v(inp) - 0.9)))

.tran 1u {tstop} 0 {tmax}
.control
run
write front_end.raw v(inp) v(out) i(vmeter) i(vsupply)
.endc
.end
