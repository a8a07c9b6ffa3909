* test case: a follower behind 100 kOhm with 1 pF from VDD onto its output, so that the load's capacitance sets
* the supply rejection at high frequency; 1.8 uA in the low range and 10 uA more in the high range
.subckt buffer VDD VSS INP INN OUT RANGE EN
efollow drive VSS INP VSS 1
rout drive OUT 100k
ccouple VDD OUT 1p
rquiescent VDD VSS 1meg
bhigh VDD VSS I = v(RANGE, VSS) > 0.9 ? 10u : 0
.ends buffer
