* test case: summing stage that holds the folding nodes at 100 mV and turns their difference
* current, and what is injected into GP, into GP across 1 TOhm
.subckt summing_stage VDD VSS FOLDP FOLDN IB_FOLD IB_CASP IB_ABN IB_ABP RANGE EN GP GN
vfp FOLDP VSS 0.1
vfn FOLDN VSS 0.1
bgp VSS GP I = i(vfn) - i(vfp)
rgp GP VSS 1t
rgn GN VSS 1meg
rfold IB_FOLD VSS 1meg
rcasp IB_CASP VSS 1meg
rabn IB_ABN VSS 1meg
rabp VDD IB_ABP 1meg
.ends summing_stage
