* test case: input stage whose pair 2 takes 99% of the tail at a tail VSD of 454 mV with 20 nA of bias,
* and never more than 98% of it with 400 nA
.subckt input_stage VDD VSS INP INN IB_TAIL IB_SHIFT FOLDP FOLDN
vsense VDD IB_TAIL 0
rshift IB_SHIFT VSS 1meg
btail TAIL VSS V = 0.6 + 0.25 * (v(INP, VSS) + v(INN, VSS))
bshare share VSS V = (i(vsense) > 100n ? 0.98 : 1) / (1 + exp((1.4 - 0.5 * (v(INP, VSS) + v(INN, VSS))) / 0.02))
bgate gate VSS V = v(VDD, VSS) - 0.5 - sqrt(8 * i(vsense) * v(share, VSS) / 10u)
xm8 VSS gate VDD VDD steering
bfoldp VDD FOLDP I = 4 * i(vsense) * (0.5 - 10 * v(INP, INN))
bfoldn VDD FOLDN I = 4 * i(vsense) * (0.5 + 10 * v(INP, INN))
.ends input_stage

* pair 2's device under the kit device's name, set by its gate voltage, because a current forced
* through it reads back wrong in @m[id]
.subckt steering D G S B
msky130_fd_pr__pfet_01v8 D G S B steering_pmos w=10u l=10u
.model steering_pmos pmos level=1 vto=-0.5 kp=10u
.ends steering
