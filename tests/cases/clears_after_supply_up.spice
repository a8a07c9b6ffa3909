* test case: follower 20 mV off until 899.8 us and exact from 900.8 us, so within 10 mV from 900.3 us,
* 891.3 us after the supply is up on a 10 us ramp and 0.3 us after it on a 1 ms ramp
.subckt buffer VDD VSS INP INN OUT RANGE EN
vdeviation deviation VSS pwl(0 20m 899.8u 20m 900.8u 0)
bfollow OUT VSS V = v(INP, VSS) + v(deviation, VSS)
rquiescent VDD VSS 1meg
vbias ib_fold VSS 0.5
.ends buffer
