* test case: follower that starts 100 us after VDD passes 1.6 V, draws 1.8 uA and holds its folding bias line at 0.5 V
.subckt buffer VDD VSS INP INN OUT RANGE EN
btimer VSS timer I = v(VDD, VSS) > 1.6 ? 1u : 0
ctimer timer VSS 1n
bfollow OUT VSS V = v(timer, VSS) > 0.1 ? v(INP, VSS) : 0
rquiescent VDD VSS 1meg
vbias ib_fold VSS 0.5
.ends buffer
