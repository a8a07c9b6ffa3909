* stand-in for the model's buffer: a follower with a known square term, and a supply current of 1.8 uA
.param vdd=1.8

.subckt buffer_probe VDD VSS INP INN OUT RANGE EN GP GN
bout out vss v = v(inp) + 0.02 * (v(inp) - 0.9) * (v(inp) - 0.9)
rsupply vdd vss 1meg
rgp gp vss 1meg
rgn gn vss 1meg
.ends buffer_probe
