* test case: ideal follower with a -3 mV offset
.subckt buffer VDD VSS INP INN OUT RANGE EN
efollow inner VSS INP VSS 1
voffset OUT inner dc -3m
rquiescent VDD VSS 2.25meg
.ends buffer
