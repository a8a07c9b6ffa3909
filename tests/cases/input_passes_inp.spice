* test case: input stage that sets both folding nodes to INP and draws nothing
.subckt input_stage VDD VSS INP INN IB_TAIL IB_SHIFT FOLDP FOLDN
efoldp FOLDP VSS INP VSS 1
efoldn FOLDN VSS INP VSS 1
.ends input_stage
