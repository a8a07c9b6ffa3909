* test case: reference whose legs carry 20 nA until the transient stops at 1.35 ms, when a source takes the
* square root of a negative voltage, so that no high-range window is ever simulated
.subckt reference VDD VSS RANGE EN IB_TAIL IB_SHIFT IB_FOLD IB_CASP IB_ABN IB_ABP
vstop stop VSS pwl(0 1 1.35m 1 1.36m -1)
bstop stop VSS I = 1n * sqrt(v(stop, VSS))
itail IB_TAIL VSS 20n
iabp IB_ABP VSS 20n
ishift VDD IB_SHIFT 20n
ifold VDD IB_FOLD 20n
icasp VDD IB_CASP 20n
iabn VDD IB_ABN 20n
.ends reference
