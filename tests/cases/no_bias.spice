* test case: an ideal follower that draws 1.8 uA while its folding bias line stays at 0 V
.subckt buffer VDD VSS INP INN OUT RANGE EN
efollow OUT VSS INP VSS 1
rquiescent VDD VSS 1meg
rbias ib_fold VSS 1meg
.ends buffer
