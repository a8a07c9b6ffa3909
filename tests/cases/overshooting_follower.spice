* test case: a follower whose error after a step of its output current I is 30 Ohm x I x exp(-x) (1 - 5x),
* x = t / 1 us, a droop that turns into an overshoot 5 exp(-1.2) = 1.51 times as large, from a high-pass and
* a low-pass of the output current; switches stand in for the kit's nfet_01v8 and pfet_01v8 (1 Ohm when the
* gate is driven past half the supply)
.subckt buffer VDD VSS INP INN OUT RANGE EN
vsense drive OUT 0
bsense sensed VSS V = 30 * i(vsense)
chigh sensed fast 1n
rhigh fast VSS 1k
ecopy copy VSS fast VSS 1
rlow copy slow 1k
clow slow VSS 1n
bfollow drive VSS V = v(INP, VSS) - v(fast, VSS) + 5 * v(slow, VSS)
rquiescent VDD VSS 1meg
.ends buffer

.subckt sky130_fd_pr__nfet_01v8 d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bswitch d s I = v(d, s) * (v(g, b) > 0.9 ? 1 : 1e-9)
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bswitch d s I = v(d, s) * (v(b, g) > 0.9 ? 1 : 1e-9)
.ends sky130_fd_pr__pfet_01v8
