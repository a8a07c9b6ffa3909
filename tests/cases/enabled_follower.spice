* test case: a follower that integrates its error with a 1 us time constant behind 100 Ohm, switched on 51 us after
* EN rises past half the supply (a timer of 1 V/ms to 51 mV, reset within ns while EN is low) and open while off;
* with e = EN/VDD and r = RANGE/VDD it draws 5 nA + 2 nA x (1 - e) x (r, or 1 - r where leak_order is -1)
* + e x (1.8 uA + 10 uA x r), so the leakage differs between the ranges in the order that leak_order picks; OUT leaks
* through 1 GOhm to VSS; GP and GN sit 1 kOhm from their rails in the low range and 2 kOhm in the high range for GP,
* the other way round for GN, each with 1 pF to OUT, so that either gate can move the more
.param leak_order=1
.subckt buffer VDD VSS INP INN OUT RANGE EN
btimer VSS timer I = v(EN, VSS) > 0.5 * v(VDD, VSS) ? 1u : -v(timer, VSS)
ctimer timer VSS 1n
* the integrator tracks INP while off, and until 1 us after the switch closes at 51 mV, so that it holds no wound-up
* error when OUT is connected
bintegrate VSS x I = v(timer, VSS) > 0.052 ? v(INP, INN) / 1meg : (v(INP, VSS) - v(x, VSS)) * 1u
cintegrate x VSS 1p
efollow drive VSS x VSS 1
senable drive OUT timer VSS enable
.model enable sw(vt=0.05 vh=0.001 ron=100 roff=1e15)
bsupply VDD VSS I = 5n + 2n * (1 - v(EN, VSS) / v(VDD, VSS))
+ * (leak_order > 0 ? v(RANGE, VSS) / v(VDD, VSS) : 1 - v(RANGE, VSS) / v(VDD, VSS))
+ + v(EN, VSS) / v(VDD, VSS) * (1.8u + 10u * v(RANGE, VSS) / v(VDD, VSS))
rleak OUT VSS 1g
bgp VDD gp I = v(VDD, gp) / (v(RANGE, VSS) > 0.5 * v(VDD, VSS) ? 2k : 1k)
cgp gp OUT 1p
bgn gn VSS I = v(gn, VSS) / (v(RANGE, VSS) > 0.5 * v(VDD, VSS) ? 1k : 2k)
cgn gn OUT 1p
.ends buffer
