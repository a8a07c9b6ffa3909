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

.ends buffer
