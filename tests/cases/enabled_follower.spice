* test case: a follower that integrates its error with a 1 us time constant behind 100 Ohm, switched on 51 us after
* EN rises past half the supply (a timer of 1 V/ms to 51 mV, reset within ns while EN is low) and open while off;
* it draws 5 nA + (EN/VDD) x (1.8 uA + 10 uA x RANGE/VDD), OUT leaks through 1 GOhm to VSS, and GP and GN sit
* 1 kOhm from their rails with 1 pF each to OUT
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
bsupply VDD VSS I = 5n + v(EN, VSS) / v(VDD, VSS) * (1.8u + 10u * v(RANGE, VSS) / v(VDD, VSS))
rleak OUT VSS 1g
rgp VDD gp 1k
cgp gp OUT 1p
rgn gn VSS 1k
cgn gn OUT 1p
.ends buffer
