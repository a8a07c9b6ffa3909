* test case: summing stage that sets GP and GN to FOLDP and draws nothing
.subckt summing_stage VDD VSS FOLDP FOLDN IB_FOLD IB_CASP IB_ABN IB_ABP RANGE EN GP GN
egp GP VSS FOLDP VSS 1
egn GN VSS FOLDP VSS 1
.ends summing_stage
