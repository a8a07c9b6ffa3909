* test case: ideal follower whose offset steps from 1 mV to 8 mV when RANGE rises and stays there
.subckt buffer VDD VSS INP INN OUT RANGE EN
bfollow OUT VSS V = v(INP, VSS) + (v(RANGE, VSS) > 0.9 ? 8m : 1m)
rquiescent VDD VSS 2.25meg
.ends buffer
