* test case: a buffer that never starts, its output open, no supply current and its folding bias line at 0 V
.subckt buffer VDD VSS INP INN OUT RANGE EN
rleak OUT VSS 1g
rbias ib_fold VSS 1meg
.ends buffer
