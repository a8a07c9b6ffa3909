* test case: input stage whose gm is 4 I_B / 50 mV at mid-supply (0.9 V) and changes linearly with the common
* mode (INP) by gm_slope of that value a volt, with no steering device
.param gm_slope=0.5
.subckt input_stage VDD VSS INP INN IB_TAIL IB_SHIFT FOLDP FOLDN
vsense VDD IB_TAIL 0
rshift IB_SHIFT VSS 1meg
bscale scale VSS V = 1 + gm_slope * (v(INP, VSS) - 0.9)
bfoldp VDD FOLDP I = 4 * i(vsense) * (0.5 - 10 * v(scale, VSS) * v(INP, INN))
bfoldn VDD FOLDN I = 4 * i(vsense) * (0.5 + 10 * v(scale, VSS) * v(INP, INN))
.ends input_stage
