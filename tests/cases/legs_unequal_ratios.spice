* test case: reference whose legs carry 20 nA with RANGE low and 20 times as much with RANGE high, but for the tail
* and cascode legs, whose ratios are parameters, with resistors standing in for the kit's receiving diodes
.param tail_ratio=19 cascode_ratio=21
.subckt sky130_fd_pr__pfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
rdiode d s 1meg
.ends sky130_fd_pr__pfet_01v8
.subckt sky130_fd_pr__nfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
rdiode d s 1meg
.ends sky130_fd_pr__nfet_01v8
.subckt reference VDD VSS RANGE EN IB_TAIL IB_SHIFT IB_FOLD IB_CASP IB_ABN IB_ABP
btail IB_TAIL VSS I = 20n * (1 + (tail_ratio - 1) * min(max(v(RANGE, VSS) / 1.8, 0), 1))
babp IB_ABP VSS I = 20n * (1 + 19 * min(max(v(RANGE, VSS) / 1.8, 0), 1))
bshift VDD IB_SHIFT I = 20n * (1 + 19 * min(max(v(RANGE, VSS) / 1.8, 0), 1))
bfold VDD IB_FOLD I = 20n * (1 + 19 * min(max(v(RANGE, VSS) / 1.8, 0), 1))
bcasp VDD IB_CASP I = 20n * (1 + (cascode_ratio - 1) * min(max(v(RANGE, VSS) / 1.8, 0), 1))
babn VDD IB_ABN I = 20n * (1 + 19 * min(max(v(RANGE, VSS) / 1.8, 0), 1))
.ends reference
