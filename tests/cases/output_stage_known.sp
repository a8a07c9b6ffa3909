* known output stage: the drive current and GP are set functions of the level that OUT holds
.include case.inc
.include known.inc

vsupply vdd 0 1.8
rsupply vdd 0 1meg
bout out 0 v = v(level)
vmeter injected 0 0
binject 0 injected i = drive_slope * (v(level) - 0.9) + drive_cube * (v(level) - 0.9) * (v(level) - 0.9) * (v(level) - 0.9)
bgate gp 0 v = 0.3 + 0.2 * v(level) + gate_ohms * drive_cube * (v(level) - 0.9) * (v(level) - 0.9) * (v(level) - 0.9)

.tran 1u {tstop} 0 {tmax}
.control
run
write output_stage.raw v(out) v(gp) i(vmeter) i(vsupply)
.endc
.end
