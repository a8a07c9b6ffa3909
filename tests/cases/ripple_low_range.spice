* test case: follower with a 1 us time constant, so 4.61 us to 1%, that rings at 20 kHz with 3 mV in the low range
.subckt buffer VDD VSS INP INN OUT RANGE EN
gcharge VSS node INP node 1m
cnode node VSS 1n
bout OUT VSS V = v(node, VSS) + (v(RANGE, VSS) < 0.9 ? 3m * sin(2 * pi * 20k * time) : 0)
rquiescent VDD VSS 2.25meg
.ends buffer
