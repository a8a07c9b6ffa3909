* test case: ideal follower whose output devices are level-1 stand-ins under the names of the real ones
* low range: PMOS 2 uA, NMOS 4.5 uA; high range: the 19 parts add as much again
* supply current 0.8 uA + 6.5 uA low and 0.8 uA + 13 uA high
.model stand_in_p pmos level=1 vto=-0.5 kp=100u lambda=0
.model stand_in_n nmos level=1 vto=0.5 kp=100u lambda=0
.subckt stand_in_pfet d g s b
msky130_fd_pr__pfet_01v8 d g s b stand_in_p w=1u l=1u
.ends stand_in_pfet
.subckt stand_in_nfet d g s b
msky130_fd_pr__nfet_01v8 d g s b stand_in_n w=1u l=1u
.ends stand_in_nfet
.subckt stand_in_output VDD VSS RANGE
bgp gp VSS V = v(VDD, VSS) - 0.7
vgn gn VSS 0.8
bgp19 gp19 VSS V = v(RANGE, VSS) > 0.9 ? v(VDD, VSS) - 0.7 : v(VDD, VSS)
bgn19 gn19 VSS V = v(RANGE, VSS) > 0.9 ? 0.8 : 0
xmpo1 VSS gp VDD VDD stand_in_pfet
xmpo19 VSS gp19 VDD VDD stand_in_pfet
xmno1 VDD gn VSS VSS stand_in_nfet
xmno19 VDD gn19 VSS VSS stand_in_nfet
.ends stand_in_output
.subckt buffer VDD VSS INP INN OUT RANGE EN
efollow OUT VSS INP VSS 1
rquiescent VDD VSS 2.25meg
xoutput VDD VSS RANGE stand_in_output
.ends buffer
