* test case: ideal follower with a +2 mV offset, 0.8 uA in the low range and 10 uA more in the high range
.subckt buffer VDD VSS INP INN OUT RANGE EN
efollow inner VSS INP VSS 1
voffset OUT inner dc 2m
rquiescent VDD VSS 2.25meg
bhigh VDD VSS I = v(RANGE, VSS) > 0.9 ? 10u : 0
.ends buffer
