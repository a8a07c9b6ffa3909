* test case: follower with a 1 us time constant, so 4.61 us to 1%, in the high range and 200 us in the low range
.subckt buffer VDD VSS INP INN OUT RANGE EN
bcharge VSS node I = v(INP, node) * (v(RANGE, VSS) > 0.9 ? 1m : 5u)
cnode node VSS 1n
eout OUT VSS node VSS 1
rquiescent VDD VSS 2.25meg
.ends buffer
