* test case: a netlist cut off in the middle of a line
.subckt buffer VDD VSS INP INN OUT RANGE EN
efollow OUT VSS INP
