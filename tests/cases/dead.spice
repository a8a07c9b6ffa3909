* test case: a buffer that never starts, its output open and no bias flowing
.subckt buffer VDD VSS INP INN OUT RANGE
rleak OUT VSS 1g
.ends buffer
