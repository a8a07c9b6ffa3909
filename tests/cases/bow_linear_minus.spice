* test case: error of 2 mV/V2 times x squared plus -1m/V times x, x being INP less mid-supply
.subckt buffer VDD VSS INP INN OUT RANGE EN
bfollow OUT VSS V = v(INP, VSS) + 2m * (v(INP, VSS) - v(VDD, VSS)/2)^2 + -1m * (v(INP, VSS) - v(VDD, VSS)/2)
rquiescent VDD VSS 2.25meg
.ends buffer
