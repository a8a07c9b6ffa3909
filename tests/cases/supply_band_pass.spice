* test case: an ideal follower with the supply coupled onto its output through a 100 kHz high-pass and a 100 kHz low-pass, 1.8 uA in the low range and 10 uA more in the high range
.subckt buffer VDD VSS INP INN OUT RANGE EN
chp VDD hp 1n
rhp hp VSS 1.59155k
ebuffer hpb VSS hp VSS 1
rlp hpb lp 1.59155k
clp lp VSS 1n
esum sum VSS INP VSS 1
eout OUT sum lp VSS 1
rquiescent VDD VSS 1meg
bhigh VDD VSS I = v(RANGE, VSS) > 0.9 ? 10u : 0
.ends buffer
