* test case: reference whose legs carry 20 nA with RANGE low and 400 nA with RANGE high at 1.8 V
.subckt reference VDD VSS RANGE EN IB_TAIL IB_SHIFT IB_FOLD IB_CASP IB_ABN IB_ABP
btail IB_TAIL VSS I = 20n * (1 + 19 * min(max(v(RANGE, VSS) / 1.8, 0), 1))
babp IB_ABP VSS I = 20n * (1 + 19 * min(max(v(RANGE, VSS) / 1.8, 0), 1))
bshift VDD IB_SHIFT I = 20n * (1 + 19 * min(max(v(RANGE, VSS) / 1.8, 0), 1))
bfold VDD IB_FOLD I = 20n * (1 + 19 * min(max(v(RANGE, VSS) / 1.8, 0), 1))
bcasp VDD IB_CASP I = 20n * (1 + 19 * min(max(v(RANGE, VSS) / 1.8, 0), 1))
babn VDD IB_ABN I = 20n * (1 + 19 * min(max(v(RANGE, VSS) / 1.8, 0), 1))
.ends reference
