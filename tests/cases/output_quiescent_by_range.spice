* test case: output stage whose output follows GP and whose devices carry 3.25 uA from VDD to VSS in the
* low range and 6.5 uA in the high range; the follower's own current enters and leaves through VSS
.subckt output_stage VDD VSS GP GN RANGE EN OUT
eout OUT VSS GP VSS 1
bquiescent VDD VSS I = v(RANGE, VSS) > 0.9 ? 6.5u : 3.25u
.ends output_stage
