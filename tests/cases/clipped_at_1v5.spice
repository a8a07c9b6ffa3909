* test case: follower whose output stops at 1.5 V, short of VDD-150 mV
.subckt buffer VDD VSS INP INN OUT RANGE EN
bout OUT VSS V = min(v(INP, VSS), 1.5)
rquiescent VDD VSS 2.25meg
.ends buffer
