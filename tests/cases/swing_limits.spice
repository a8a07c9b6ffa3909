* test case: follower whose output stops 60 mV below VDD and 40 mV above VSS, behind 1 Ohm, with its current limited to 0.2 mA sourced and 0.3 mA sunk
.subckt buffer VDD VSS INP INN OUT RANGE EN
bclamp clamp VSS V = min(max(v(INP, VSS), 0.04), v(VDD, VSS) - 0.06)
bdrive VSS OUT I = min(max((v(clamp, VSS) - v(OUT, VSS)) / 1, -0.3m), 0.2m)
rquiescent VDD VSS 1meg
.ends buffer
