* test case: the loop of two_pole, except a flat loop gain of 0.5 in the high range with INP at mid-supply
.subckt buffer VDD VSS INP INN OUT RANGE EN
emid mid VSS VDD VSS 0.5
bfirst VSS first I = (v(RANGE, VSS) > 0.9 && abs(v(INP, mid)) < 0.2 ? 0.5u : 1m) * v(INP, INN)
rfirst first mid 1meg
cfirst first mid 1n
gsecond mid second first mid 1m
rsecond second mid 1k
csecond second mid 100p
eout OUT VSS second VSS 1
rquiescent VDD VSS 2.25meg
.ends buffer
