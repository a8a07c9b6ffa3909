* test case: reference that never starts, so every leg carries 1 nA
.subckt reference VDD VSS RANGE EN IB_TAIL IB_SHIFT IB_FOLD IB_CASP IB_ABN IB_ABP
itail IB_TAIL VSS 1n
iabp IB_ABP VSS 1n
ishift VDD IB_SHIFT 1n
ifold VDD IB_FOLD 1n
icasp VDD IB_CASP 1n
iabn VDD IB_ABN 1n
.ends reference
