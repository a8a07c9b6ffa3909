* test case: ideal follower with a +2 mV offset, 0.8 uA, whose output stage and summing stage each hold a join
* signal that follows RANGE through 1 MOhm and a capacitor, with time constants output_tau and stacks_tau
.param output_tau=20u stacks_tau=30u
.subckt buffer VDD VSS INP INN OUT RANGE EN
efollow inner VSS INP VSS 1
voffset OUT inner dc 2m
rquiescent VDD VSS 2.25meg
xoutput RANGE VSS delayed_join tau={output_tau}
xsumming RANGE VSS delayed_join tau={stacks_tau}
.ends buffer

.subckt delayed_join RANGE VSS tau=20u
rdelay RANGE join 1meg
cdelay join VSS {tau / 1meg}
.ends delayed_join
