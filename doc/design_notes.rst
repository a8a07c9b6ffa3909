Design notes
============

Every figure in these notes comes from ngspice runs of the schematic netlists; no layout is extracted and no model is built yet. Figures that name a bench come from ``signoff run signoff/buffer.toml`` or ``signoff sim`` on that bench at the corner given. Figures in the design failures come from hand runs of the block decks at the corner given, outside CI, while each block was designed.

Operating point
---------------

The reference's output legs carry 19.7 to 19.8 nA at tt, 15.2 nA at ss_cold and 25.4 to 25.6 nA at ff_hot in the low range (reference_legs bench). Its Delta-VGS is 123 mV at tt rather than the 73 mV of weak inversion, because the pfet_01v8 unit at 20 nA is in moderate inversion, so the chain of ten triode devices (0.5/20 each, gates at VSS) was sized by simulation. The high-range legs are 19.8 to 21.3 times the low-range ones. The ratio grows with VDD, which points at drain-voltage differences in the mirror chain; cascoded mirrors or a longer unit would tighten it.

The folding nodes sit at about 0.10 V in the low range and 0.15 V in the high range, 3.5 to 4 VT at every corner, and the sinks deliver about 3.9 I_B rather than 4. The two class-AB stacks are fed from the opposite receiving diodes to a literal reading of the bias plan: the NMOS stack is fed by a PMOS copy of the IB_ABP diode, and the PMOS stack ends in an NMOS sink copied from the IB_ABN diode, because an NMOS diode can only make sinks and a PMOS diode only sources. No current is added.

In the high range the output stage's own gain is below 1 at 5 kOhm, so the unity-gain frequency at mid-supply is 104 to 271 kHz (stability bench) rather than the 0.73 MHz of the small-signal budget. The phase margin is 83 to 86 degrees there, and the 1 V step still settles in 3.8 to 7.0 us.

Loop gain and poles
-------------------

The stability bench breaks the loop where OUT meets INN and combines a voltage and a current injection (Middlebrook's double injection). At 1 Hz the loop gain is 81 to 91 dB in the low range and 60 to 93 dB in the high range, the lowest at mid-supply into 5 kOhm.

.. list-table:: Unity-gain frequency and phase margin, INP at 150 mV, mid-supply and VDD-150 mV (stability bench)
   :header-rows: 1

   * - Corner
     - Low range fu (kHz)
     - Low range margin (deg)
     - High range fu (kHz)
     - High range margin (deg)
   * - tt
     - 30.3, 25.5, 29.4
     - 80.1, 68.5, 80.9
     - 414, 166, 370
     - 84.5, 84.5, 85.4
   * - ss_cold
     - 22.5, 18.3, 22.0
     - 82.1, 70.3, 82.8
     - 313, 104, 283
     - 85.5, 85.6, 86.4
   * - ff_hot
     - 37.7, 34.3, 37.2
     - 76.9, 66.1, 76.8
     - 526, 271, 457
     - 83.2, 83.4, 84.8

A list of every pole with its frequency is not available yet. ngspice's pole-zero analysis of the whole open loop (the loop closed for DC by a 1 GH inductor and opened for AC by a 1 F capacitor) returned 585 real poles on the positive axis, which is a numerical failure and not the circuit, so it is not used. The list stands in the pending list.

Crossings of the ranges
-----------------------

The block benches and the whole buffer's follow, startup and stability benches were run once outside CI at two crossings of the specification's ranges, with ``signoff sim signoff/buffer.toml BENCH --corner C --at vdd=V``: ss transistors at 0 C and 1.95 V, and ff transistors at 70 C and 1.7 V. Every row of those benches held. The closest were the reference's high-to-low ratio of 21.78 at ss and 1.95 V (bound 22), the follow error of 2.04 mV at ff and 1.7 V, and the low-range phase margin of 67.9 degrees at ff and 1.7 V. The glitch on a RANGE change was 16 and 26 mV there, after the delayed join described below.

Passives were then set against the transistors with a scratch configuration outside the repository: ss transistors at 1.7 V and 0 C with low resistors and capacitors, and ff transistors at 1.95 V and 70 C with high ones. The follow error was 2.16 and 1.89 mV, the low-range phase margin 67.3 and 69.6 degrees, the high-range margin 84.6 and 84.0 degrees, the 1 V settling 5.61 and 4.73 us, the reference's rising edge 8.4 and 8.9 us, and the glitch 22 and 19 mV.

Design failures
---------------

Reference start-up stuck at picoamps
   Two pfet diodes from the core's PMOS gate line to its NMOS gate line were meant to kick the core, but at 20 nA the unit needs about 0.95 V of VSG, more than each diode sees in the off state. The kick is now a node held low by a MIM capacitor and a weak sink, which injects current until a copy of the core current lifts it, so it does not depend on the ramp rate and leaves about 2 nA once the core runs.

No model for long PMOS devices
   pfet_01v8 with L of 50 um or more gave "could not find a valid modelname". The triode element is ten L = 20 um devices in series.

Slow rise of the switched reference legs
   The 19-unit legs first moved about 30 us after RANGE rose, because their gate node was charged through one VGS by a two-unit feed. A boost of 16 units, cut by a detector at about 1/16 of full current, brought the 10% point to 13 to 16 us, and a 35 um square MIM capacitor on the node sets the 10-90% edge to 6.5 to 15 us.

Follower gm dip in the hand-over
   At ss_cold in the high range, gm fell to 0.914 of its mid-supply value at the start of the hand-over, because W = 1 um followers needed 0.70 V of VGS and held pair 2's gates near 0 V while the steering device already passed current. Followers of W = 4 um bring the dip to 0.925.

Receiving diode of the tail mirror too small
   A 1/4 um pfet diode needed 1.17 to 1.22 V of VSG at 400 nA. It is 16/4 um in four fingers, still 0.93 to 1.08 V in the high range.

Class-AB loop out of headroom at ss_cold
   The PMOS stack's sink was left with 30 mV in the high range because the floating PMOS at L = 0.5 um needed 0.86 V of VSG. Twenty fingers of 1/0.25 um bring that to 0.72 V and leave 173 mV in the whole buffer.

PMOS mirror in triode
   The cascode bias diode was barely denser than the cascode and the narrow mirror pulled the diode branch low, so the mirror had 20 mV across it and the buffer about 1 mV of offset. A narrow, long bias diode (0.55/2 um) and an eight-finger mirror keep 0.16 to 0.25 V on it.

Low-range offset at ff_hot
   The first cut showed -2.9 mV at ff_hot. The L = 0.15 um switches on GP and GN were made 0.5 um long for leakage, and the mirror was fixed at the same time, after which the offset fell below 0.1 mV. Both changes went in together, so the cause is not separated.

Output quiescent current high
   An 8:1 finger ratio between an output device and its stack copy gave 9.3 I_B, because the output device sees 0.9 V across it against about 0.76 V on its copy. A 7:1 ratio gives 169 nA (8.5 I_B) in the low range at tt.

Placement short in a schematic
   Two devices placed on the same grid point shorted their pins, and xschem exited with code 10. Its ``-l`` log names such faults.

RANGE glitch
   A RANGE change while driving 1 MOhm and 10 pF first moved OUT by 55 to 68 mV on the rising edge, against the 20 mV that the plan aims at. Runs of the follow deck with ideal control sources in place of the switch gates, outside the repository, located it. Holding the output stage in the low range removed the fast glitch, while holding the summing stage left 67 mV. When the transmission gates closed on the RANGE logic edge, charge sharing from the parked 133-finger gates lifted GP by only 77 mV, but the loaded output device, in moderate inversion in its 7 fingers, needs more than n VT ln 20 (about 105 mV) to keep its current at 20 times the width, so for 0.2 us the PMOS carried 3.5 uA against 1.3 uA in the NMOS. A 200 fF kick capacitor from RANGE to GP helped the rising edge but raised the falling one to 41 mV, because the right kick depends on which device carries the load, so it was not kept.

   The fix joins the 19 parts late, once the reference has moved its bias. In each of the output and summing stages a chain of 16 pfet_01v8 (0.5/20 um) charges a MIM capacitor when RANGE rises, and two inverters turn that slow node into the join signal of the transmission gates and stack switches, while the parks still release on RANGE itself. A strong nfet_01v8 empties the capacitor when RANGE falls, so the join opens at once. The output joins 17 to 34 us after the edge (20 um capacitor) and the stacks 2 to 5 us later (22 um capacitor). The glitch is now 18 to 22 mV and recovers within 35 us. Note that the order matters: a stack that joins before the output gave 50 mV, and one that joins more than about 8 us after it left an error of 11 to 13 mV that took 240 to 340 us to recover, so the two delays are drawn alike and differ only in their capacitors. The remaining glitch comes mostly from the bias ramp itself (17 to 21 mV with the 19 parts never joined), partly because the PMOS stack fed from IB_ABN lags the NMOS stack fed from IB_ABP by several microseconds. It stands as the stretch row range_glitch.

Testbench faults
----------------

Each of these was found by the bench tests in ``tests/`` on behavioural stand-ins before the benches ran on transistors.

Settling took the faster edge
   ``a - b > c - d ? x : y`` in an ngspice ``let`` did not pick the larger of the two settling times. Both edges are now put in one vector and its maximum taken.

The supply vector overwritten
   ``let vdd = ...`` in a control block replaced the node vector ``v(vdd)``, so the start-up bench never found the 90% point. The scalar is named ``supply``.

Device currents after a reset
   After ``alterparam`` and ``reset``, vectors of device currents (``@m...[id]``) read wrong values or none. Benches that need them run one transient and change RANGE inside it, or use ``alter`` on sources.
