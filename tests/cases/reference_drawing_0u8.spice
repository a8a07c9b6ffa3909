* test case: reference that draws 0.8 uA at 1.8 V and feeds no leg
.subckt reference VDD VSS RANGE EN IB_TAIL IB_SHIFT IB_FOLD IB_CASP IB_ABN IB_ABP
rcore VDD VSS 2.25meg
.ends reference
