* test case: a buffer that never starts, its output open, and switches that stand in for the kit's nfet_01v8 and pfet_01v8
.subckt buffer VDD VSS INP INN OUT RANGE EN
rleak OUT VSS 1g
.ends buffer

.subckt sky130_fd_pr__nfet_01v8 d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bswitch d s I = v(d, s) * (v(g, b) > 0.9 ? 1 : 1e-9)
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bswitch d s I = v(d, s) * (v(b, g) > 0.9 ? 1 : 1e-9)
.ends sky130_fd_pr__pfet_01v8
