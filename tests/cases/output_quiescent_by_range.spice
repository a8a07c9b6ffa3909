* test case: output stage whose devices carry 3.25 uA from VDD to VSS in the low range and 6.5 uA in the high
* range, and whose output sits 0.5 V above GP, so 0.5 uA flows into the 1 MOhm load and leaves VSS 0.5 uA short
* of VDD: the two supply currents differ
.subckt output_stage VDD VSS GP GN RANGE EN OUT
bout OUT VSS V = v(GP, VSS) + 0.5
bquiescent VDD VSS I = v(RANGE, VSS) > 0.9 ? 6.5u : 3.25u
.ends output_stage
