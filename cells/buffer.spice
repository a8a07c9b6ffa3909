* rail-to-rail class-AB sensor-drive buffer
.include ../build/netlist/reference.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/summing_stage.spice
.include ../build/netlist/output_stage.spice

.subckt buffer VDD VSS INP INN OUT RANGE EN
xreference VDD VSS RANGE EN ib_tail ib_shift ib_fold ib_casp ib_abn ib_abp reference
xinput VDD VSS INP INN ib_tail ib_shift foldp foldn input_stage
xsumming VDD VSS foldp foldn ib_fold ib_casp ib_abn ib_abp RANGE EN gp gn summing_stage
xoutput VDD VSS gp gn RANGE EN OUT output_stage

* estimated wire loads
* bias lines run across the macro, about 150 um of metal 2 each
cw_tail ib_tail VSS 15f
cw_shift ib_shift VSS 15f
cw_fold ib_fold VSS 15f
cw_casp ib_casp VSS 15f
cw_abn ib_abn VSS 15f
cw_abp ib_abp VSS 15f
cw_foldp foldp VSS 8f
cw_foldn foldn VSS 8f
cw_gp gp VSS 10f
cw_gn gn VSS 10f
cw_inp INP VSS 5f
cw_inn INN VSS 5f
cw_out OUT VSS 20f
.ends buffer
