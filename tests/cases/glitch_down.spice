* test case: offset 4m in the low range and 2m in the high range, and a glitch on each RANGE edge
* that decays with 20 us, 6m at 1.8 V on the rising edge and 16m on the falling one
.subckt buffer VDD VSS INP INN OUT RANGE EN
rfilter RANGE filtered 2meg
cfilter filtered VSS 10p
bfollow OUT VSS V = v(INP, VSS) + (v(RANGE, VSS) > 0.9 ? 2m : 4m)
+ + 6m / 1.8 * max(v(RANGE, filtered), 0) - 16m / 1.8 * max(v(filtered, RANGE), 0)
rquiescent VDD VSS 2.25meg
.ends buffer
