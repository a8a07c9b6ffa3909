* test case: follower whose rise edge is the slower, time constants of 2 us and 1 us, so 9.21 us to 1%
.subckt buffer VDD VSS INP INN OUT RANGE EN
bcharge VSS node I = v(INP, node) > 0 ? v(INP, node) / 2k : v(INP, node) / 1k
cnode node VSS 1n
eout OUT VSS node VSS 1
rquiescent VDD VSS 2.25meg
.ends buffer
