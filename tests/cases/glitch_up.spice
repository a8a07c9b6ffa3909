* test case: offset 2m in the low range and 4m in the high range, and a glitch on each RANGE edge
* that decays with 20 us, 10m at 1.8 V on the rising edge and 6m on the falling one
.subckt buffer VDD VSS INP INN OUT RANGE EN
rfilter RANGE filtered 2meg
cfilter filtered VSS 10p
bfollow OUT VSS V = v(INP, VSS) + (v(RANGE, VSS) > 0.9 ? 4m : 2m)
+ + 10m / 1.8 * max(v(RANGE, filtered), 0) - 6m / 1.8 * max(v(filtered, RANGE), 0)
rquiescent VDD VSS 2.25meg
.ends buffer
