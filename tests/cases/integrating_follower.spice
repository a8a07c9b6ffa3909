* test case: a follower that integrates its error with a 1 us time constant behind 100 Ohm, and switches that stand in for the kit's nfet_01v8 and pfet_01v8 (1 Ohm when the gate is driven past half the supply)
.subckt buffer VDD VSS INP INN OUT RANGE EN
bintegrate VSS x I = v(INP, INN) / 1meg
cintegrate x VSS 1p ic=0
rleak x VSS 1t
efollow drive VSS x VSS 1
rout drive OUT 100
rquiescent VDD VSS 1meg
.ends buffer

.subckt sky130_fd_pr__nfet_01v8 d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bswitch d s I = v(d, s) * (v(g, b) > 0.9 ? 1 : 1e-9)
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bswitch d s I = v(d, s) * (v(b, g) > 0.9 ? 1 : 1e-9)
.ends sky130_fd_pr__pfet_01v8
