* test case: output stage whose output follows GP
.subckt output_stage VDD VSS GP GN RANGE EN OUT
eout OUT VSS GP VSS 1
.ends output_stage
