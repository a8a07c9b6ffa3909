Design notes
============

Figures that name a bench come from ``signoff sim signoff/buffer.toml BENCH --corner C`` at the corner given, the benches and netlists that ``signoff run signoff/buffer.toml`` judges: all four leaves are simulated from their extracted layouts (capacitance only, fingers merged). Figures marked *schematic* come from runs with schematics, from ``signoff/input_stage_schematic.toml``, from ``--schematic`` runs, or from landings before the leaves were drawn. Figures in the design failures come from separate runs of the block decks or of scratch copies of a bench at the corner given, outside CI. Figures marked *model* come from the error-and-noise model, the command bench ``model``. Every bench drives RANGE through 1 kOhm with a 1 ns edge.

Operating point
---------------

The reference's output legs carry 19.9 to 20.0 nA at tt, 15.1 to 15.3 nA at ss_cold and 25.9 nA at ff_hot in the low range (reference_legs bench, each leg loaded by the stage that receives it). Its Delta-VGS is 123 mV at tt (a separate run of the reference's block deck, schematic) rather than the 73 mV of weak inversion, because the pfet_01v8 unit at 20 nA is in moderate inversion, so the chain of ten triode devices (0.5/20 each, gates at VSS) was sized by simulation. The high-range legs are 19.88 to 21.09 times the low-range ones (reference_legs bench, every corner). The ratio grows with VDD, which points at drain-voltage differences in the mirror chain; cascoded mirrors or a longer unit would tighten it.

The folding nodes sit at about 0.10 V in the low range and 0.15 V in the high range, 3.5 to 4 VT at every corner, and the sinks deliver about 3.9 I_B rather than 4 (separate runs of the summing stage's block deck, schematic, first landing). The two class-AB stacks are fed from the opposite receiving diodes to a literal reading of the bias plan: the NMOS stack is fed by a PMOS copy of the IB_ABP diode, and the PMOS stack ends in an NMOS sink copied from the IB_ABN diode, because an NMOS diode can only make sinks and a PMOS diode only sources. No current is added.

In the high range the output stage's own gain is below 1 at 5 kOhm, so the unity-gain frequency at mid-supply is 94 to 279 kHz (stability bench) rather than the 0.73 MHz of the small-signal budget. The phase margin is 80 to 84 degrees there, and the 1 V step still settles in 3.9 to 7.7 us (settling bench).

Loop gain and poles
-------------------

The stability bench breaks the loop where OUT meets INN and combines a voltage and a current injection (Middlebrook's double injection). At 1 Hz the loop gain (gain_db, the stability bench of ``make datasheet``, four extracted leaves) is 81 to 91 dB in the low range and 63 to 96 dB in the high range over the corners, the lowest at mid-supply into 5 kOhm. The larger pair 2 and followers of the matching work (see the offset budget) moved the lowest margin from mid-supply to VDD-150 mV: the follower node's pole is lower with the larger pair's gate capacitance.

.. list-table:: Unity-gain frequency and phase margin, INP at 150 mV, mid-supply and VDD-150 mV (stability bench of ``make datasheet``, four extracted leaves)
   :header-rows: 1

   * - Corner
     - Low range fu (kHz)
     - Low range margin (deg)
     - High range fu (kHz)
     - High range margin (deg)
   * - tt
     - 30.3, 25.4, 27.3
     - 75.2, 63.0, 65.4
     - 416, 162, 355
     - 80.0, 82.4, 72.3
   * - ss_cold
     - 22.5, 17.7, 20.2
     - 77.2, 63.9, 68.5
     - 301, 94.0, 257
     - 81.1, 83.6, 74.7
   * - ff_hot
     - 39.4, 34.9, 35.1
     - 73.9, 63.5, 62.5
     - 547, 279, 464
     - 78.5, 80.4, 69.5

The loop gain and phase of these six cases at tt are drawn in ``doc/plots/loop_gain.png`` (``make plots``), with each case's unity-gain frequency and margin. The plot stands in for a list of poles. ngspice's pole-zero analysis of the whole open loop (the loop closed for DC by a 1 GH inductor and opened for AC by a 1 F capacitor) returned real poles on the positive axis, which is a numerical failure and not the circuit, so no list of poles is given. Above the unity-gain frequency the phase falls by the follower node and the output pole together, which the plot shows between 100 kHz and 2 MHz.

Crossings of the ranges
-----------------------

On the first landing (schematic), the block benches and the whole buffer's follow, startup and stability benches were run once outside CI at two crossings of the specification's ranges, with ``signoff sim signoff/buffer.toml BENCH --corner C --at vdd=V``: ss transistors at 0 C and 1.95 V, and ff transistors at 70 C and 1.7 V. Every row of those benches held. The closest were the reference's high-to-low ratio of 21.78 at ss and 1.95 V (bound 22), the follow error of 2.04 mV at ff and 1.7 V, and the low-range phase margin of 67.9 degrees at ff and 1.7 V. The glitch on a RANGE change was 16 and 26 mV there, after the delayed join described below.

Passives were then set against the transistors (schematic, first landing) with a scratch configuration outside the repository: ss transistors at 1.7 V and 0 C with low resistors and capacitors, and ff transistors at 1.95 V and 70 C with high ones. The follow error was 2.16 and 1.89 mV, the low-range phase margin 67.3 and 69.6 degrees, the high-range margin 84.6 and 84.0 degrees, the 1 V settling 5.61 and 4.73 us, the reference's rising edge 8.4 and 8.9 us, and the glitch 22 and 19 mV.

With the input stage drawn, its shortest bench (input_gm) and the buffer's error sweep were run once outside CI on the extracted input stage at the two crossings, each with its passives set against its transistors, from a scratch configuration outside the repository that adds these corners to the buffer's cells and benches (``signoff sim CONFIG error_sweep input_gm --corner C``):

.. list-table:: Crossings with the extracted input stage
   :header-rows: 1

   * - Crossing
     - error_span_low (mV, limit 1.5)
     - input_gm_min, low and high range (limit 0.9)
     - input_gm_max, low and high range (limit 1.1)
   * - ss, 0 C, 1.95 V, resistors and capacitors low
     - 0.071
     - 0.956, 0.948
     - 1.040, 1.044
   * - ff, 70 C, 1.7 V, resistors and capacitors high
     - 0.109
     - 0.958, 0.976
     - 1.037, 1.047

Every figure holds its row. The other benches were not run at these crossings with the drawn stage.

Offset budget and matching
--------------------------

The buffer has no trim, so the offset and the error change under mismatch are what a user sees. ``make offset-budget`` (``analysis/offset_budget.py``) puts a 1 mV source in series with the gate of every transistor of the input, summing and output stages, steps each in a window of its own while the buffer follows a fixed input at unity gain in the low range at tt, and reads the step in OUT-INP: that is the device's gm against the input pair's. The kit's threshold mismatch, A_VT / sqrt(W L) with A_VT read from the kit's ``models_global.spice``, times that sensitivity gives the device's share of the input-referred offset sigma, and a group's share is the root sum of squares of its devices'. The hand-over step is the difference between the offsets at the two ends, so a group that both pairs share moves the offset but hardly the step. The table is the script's output on the schematic netlists of the sized stage:

.. list-table:: Input-referred offset sigma by matched group, tt, low range, schematic (make offset-budget)
   :header-rows: 1

   * - Group
     - sigma VT of one device (mV)
     - at 150 mV (mV)
     - at mid-supply (mV)
     - at VDD-150 mV (mV)
     - hand-over step (mV)
   * - pair 1 (M11, M12), 160/2 um lvt, 16 fingers
     - 0.61
     - 0.86
     - 0.86
     - 0.00
     - 0.86
   * - pair 2 (M13, M14), 160/2 um lvt, 16 fingers
     - 0.61
     - 0.00
     - 0.00
     - 0.87
     - 0.87
   * - followers (M9, M10), 8/8 um, 2 fingers
     - 0.42
     - 0.00
     - 0.00
     - 0.59
     - 0.59
   * - follower sinks (M4, M5), 8/8 um, 2 fingers
     - 0.42
     - 0.00
     - 0.00
     - 0.59
     - 0.59
   * - folding sinks (MFSP, MFSN), 12/8 um, 4 fingers
     - 0.34
     - 0.80
     - 0.83
     - 0.87
     - 0.06
   * - PMOS mirror (MM1, MM2), 32/2 um, 8 fingers
     - 0.73
     - 0.68
     - 0.71
     - 0.75
     - 0.06
   * - PMOS cascodes (MK1, MK2)
     - 2.07
     - 0.01
     - 0.01
     - 0.01
     - 0.00
   * - folding cascodes (MCCP, MCCN)
     - 1.19
     - 0.08
     - 0.08
     - 0.08
     - 0.00
   * - every other device
     -
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - total
     -
     - 1.36
     - 1.40
     - 1.66
     - 1.48

The same script on the first landing's sizes (pair 2 of 20/0.5 um, 10 um2 a device, followers 4/4 um, folding sinks and mirror smaller) predicted 2.45, 2.52 and 5.63 mV, with pair 2 alone at 3.48 mV, the followers and their sinks at 0.84 mV each, each folding sink group near 1.17 mV and the mirror near 1.0 mV (schematic, run before the resizing). Pair 2 and its followers set the offset once the tail has moved, and the step at the hand-over, so they were enlarged first; pair 1 was made equal to pair 2 so that the two pairs' steps match, and the folding sinks and the mirror, the largest shared groups, were lengthened and widened.

Mismatch runs check the budget (``signoff sim signoff/buffer.toml offset error_sweep --corner tt``, 20 samples, signoff's default seed):

.. list-table:: Offset and error change under mismatch, tt, 20 samples
   :header-rows: 1

   * - Figure
     - first landing (schematic)
     - sized stage (schematic)
     - sized stage (extracted input stage)
     - with the power-down devices (extracted input stage)
     - four extracted leaves, fingers merged
   * - offset_sigma, mid-supply (mV)
     - 1.99
     - 1.12
     - 0.86
     - 1.24
     - 1.30
   * - offset_high_sigma, VDD-150 mV (mV, stretch, at most 2)
     - 6.14
     - 1.51
     - 1.32
     - 1.64
     - 1.58
   * - error_span_mismatch (mV, stretch, at most 1.5)
     - 0.10 to 13.48, 16 of 20 above 1.5
     - 0.10 to 3.28, 6 of 20 above 1.5
     - 0.12 to 2.44, 4 of 20 above 1.5
     - 0.11 to 3.73, 4 of 20 above 1.5
     - 0.067 to 3.32, 3 of 20 above 1.5

A sigma from 20 samples carries a standard error of about 16%. The schematic runs agree with the budget within 1.3 standard errors; the extracted runs fall lower, at mid-supply 2.4 standard errors below it. The extracted netlist holds each finger as a device of its own, with its own random draw, so its samples are other draws than the schematic's; the kit's mismatch term, A_VT / sqrt(l w mult), gives the same sigma for a device of 16 fingers and for 16 devices of one. Runs of 100 samples outside CI (``signoff sim signoff/buffer.toml offset --corner tt --samples 100``, with and without ``--schematic``), where the standard error is about 7%, settle it: 1.23 mV at mid-supply and 1.67 mV at VDD-150 mV on the schematic, 1.43 and 1.87 mV on the extracted input stage, against 1.40 and 1.66 mV from the budget. The 20-sample figures of the rows are a draw on the low side; with 100 samples, the offset at VDD-150 mV stands at 1.87 mV, close to the 2 mV of offset_high_sigma. With the power-down devices the reference, summing and output stages hold more devices, and the same seeds give other samples (last column, from ``signoff run signoff/buffer.toml``), though the input stage did not change; 100 samples on that netlist give 1.40 mV at mid-supply and 1.67 mV at VDD-150 mV (``signoff sim signoff/buffer.toml offset --corner tt --samples 100``, outside CI), where the budget predicts 1.40 and 1.66 mV. The two 100-sample runs at VDD-150 mV, 1.87 and 1.67 mV, differ by about one and a half of their standard errors. On the four extracted leaves with their fingers merged (last column, ``signoff run signoff/buffer.toml``), where each merged device draws once with its sigma scaled by its finger count, 100 samples give 1.43 mV at mid-supply and 1.43 mV at VDD-150 mV (the same command, outside CI). The three 100-sample runs at VDD-150 mV spread from 1.43 to 1.87 mV, wider than their standard errors of about 0.1 mV would suggest, and the budget's 1.66 mV lies inside that spread.

The trade-off that stops further progress, from trials on scratch copies of the input stage's schematic outside CI (the offset and error_sweep benches over 20 mismatch samples at tt, signoff's default seed, and the stability bench at ff_hot, with the other leaves on their schematics of the time): with pairs of 640 um2 a device (320/2 um, 32 fingers) offset_high_sigma fell only to 1.29 mV and error_span_mismatch still had 4 of 20 samples above 1.5 mV (worst 3.00 mV), while the low-range phase margin fell to 54.9 degrees at ff_hot, below the design's 55-degree aim: the pair's gate capacitance lowers the follower node's pole. An intermediate 160 um2 a device left 8 of 20 samples above 1.5 mV (worst 3.79 mV). For every one of 20 samples to stay within 1.5 mV, the hand-over step needs a sigma near 0.6 mV against the 1.48 mV predicted, which takes about six times the area in pair 1, pair 2, the followers and their sinks each; the follower pole would then fall below the unity-gain frequency unless the followers ran at several times their current, beyond the low range's 0.8 uA. The 320 um2 pairs are kept, with error_span_mismatch printed as a missed stretch row.

Layout
------

Each leaf is drawn by one Magic script in ``layout/`` from the kit's device generators, one finger at a time, with the routing typed in the script: every net leaves its rows on metal2 stubs into a labelled vertical metal3 trunk at the side of the drawing. The procedures that the scripts share (fingers placed by their channel centre, rows on shared diffusion with their dummies and bands, tap rings, trunks, MIM capacitors) are in ``layout/common.tcl``, and the join delay that the summing and output stages both carry is one procedure in ``layout/join_delay.tcl``. ``make layout`` writes the four GDS files into ``build/layout/``, and then the whole buffer's from them (below). Each leaf is signed off by a configuration of kind analog of its own (``signoff/reference.toml``, ``signoff/input_stage.toml``, ``signoff/summing_stage.toml``, ``signoff/output_stage.toml``, the specification's three corners from ``signoff/leaf.corners.toml``), with one row on a bench that drives the leaf through its ports as the buffer does and loads it with its real next stage, and the buffer's configuration simulates the four extracted netlists (capacitance only, each device's parallel fingers merged into one instance by ``layout/merge_fingers.py``) in every bench. The area of each leaf is in the datasheet's area table.

Input stage
~~~~~~~~~~~


``layout/input_stage.tcl`` draws the input stage in Magic from the kit's device generators, one finger at a time, with the routing typed in the script; ``make layout`` writes ``build/layout/input_stage.gds``. Pair 1 and pair 2 are each one row of 32 fingers interdigitated about a common centroid, with dummy fingers at both ends tied to VDD, and the two rows stand on one vertical axis of symmetry, pair 2 nearest its followers. The shift mirror is two interdigitated rows with dummies on VSS: the IB_SHIFT diode with the threshold diode's sink, and the two follower sinks. The tail mirror is two rows with the diode's fingers in the middle of each and dummies at the ends. Each follower stands in its own p-well: a tap ring on its source inside the hole of an n-well ring, with deep n-well under both. The steering device, 250 fingers in 10 rows, has its own n-well tied to TAIL, and its threshold diode M7 stands beside it. Every port is labelled on metal3 at the top cell: VDD VSS INP INN IB_TAIL IB_SHIFT FOLDP FOLDN. ``make plots`` draws ``doc/plots/input_stage_layout.png`` from the GDS with ``layout/plot.py`` (KLayout's Python module).

``signoff run signoff/input_stage.toml`` reports no DRC violation, an LVS match of 14 devices and 8 ports, 1633 fF of extracted wiring capacitance (no wire resistance), an area of 11764 um2, and input_gm_min and input_gm_max met at every corner (worst 0.913, ss_cold, and 1.051, tt). The planted layout fault ``tests/faults/follower_without_deep_nwell.patch`` draws the followers without their deep n-well, so the hole in each n-well ring is plain substrate and the body taps on SHP and SHN join both nets to VSS; the faults check reports it caught by LVS (5 nfet_01v8 in the layout against 6 in the schematic, SHP and SHN unmatched). The input gm rows are judged here alone.

.. image:: plots/input_stage_layout.png
   :width: 60%

Reference
~~~~~~~~~

``layout/reference.tcl`` draws the PMOS mirror legs off G and GH from one unit finger of 2/4 um in three rows of one VDD ring, and the NMOS legs off NG and NGH from one unit of 1/4 um in two rows of a VSS ring, with dummies on the rail at every row end. MPH and MPL of each leg are interleaved in pairs, MPD (the GH diode) is spread over all three PMOS rows, and each leg's low-range finger (MPL, MNL) sits near the middle of its row. A 1 um NMOS finger has room for two metal2 tracks only, so each NMOS row carries two legs side by side rather than interleaved. The ten triode devices MR1 to MR10 are one row on shared diffusion at the foot of the PMOS block. MP1 and MP2 stand in a band of their own above the PMOS rows: MP2's eight units in two groups of four, each in an n-well on X with its dummies gated on X, one on each side of MP1 in its own n-well on VDD. CN (35 um) and CK (10 um) stand at the lower right, drawn by the generator's draw procedure, with NGH's and K's trunks innermost on the right, while RANGE and EN run on the left and the small logic devices, switches and holds sit in one line at the upper left with their RANGEB, ENB and ENI tracks local.

``signoff run signoff/reference.toml`` reports no DRC violation, an LVS match of 58 devices and 10 ports, 1925 fF of wiring and an area of 10500 um2, and range_ratio_min met at every corner: 20.30 at tt, 19.88 at ss_cold and 20.79 at ff_hot (reference_load bench: each leg into its receiving diode at full size, RANGE through 1 kOhm with a 10 us edge; the bench gives the DC ratio, and the edges and start-up are the buffer's reference_legs rows). On the schematic the same bench gives 20.32, 20.93 and 19.97 (``signoff sim signoff/reference.toml reference_load --schematic``, outside CI); the difference at ss_cold and ff_hot is the kit's width term of the corner threshold shift (design failures, below).

Summing stage
~~~~~~~~~~~~~

``layout/summing_stage.tcl`` stacks three tap rings. In the lower VSS ring the folding sinks and their diode (units of 3/8 um) are three rows that form a common centroid in both axes, the folding cascodes MCCP and MCCN are one row in the order A B B A, and the class-AB NMOS MFND, MFNO and their bias copy MRNF are one common-centroid row. MFPD, MRPF and MFPO each have an n-well of their own on X, PM and GP, side by side in the same orientation. In the VDD ring the cascodes MK1 and MK2 are one row in the order A B A, the mirror MM1 and MM2 one row of 16 fingers in the order AABBBBAAAABBBBAA, MABP and MSS two interdigitated rows, and the stack copies MRP1 and MRP19 a row of twenty 0.55/0.5 um fingers drawn like the output PMOS rows, PM19's gate bar above and the middle finger on PM below; MRN1 and MRN19 are the same from the output NMOS finger in the upper VSS ring. The join delay is on top. GP and GN have the innermost right trunks and run only from about 26 to 45 um up the cell, while the join and park lines start above 67 um. Trunks whose spans do not overlap share a column, because the stage is narrow beside some groups and wide beside others.

``signoff run signoff/summing_stage.toml`` reports no DRC violation, an LVS match of 76 devices and 12 ports, 1215 fF of wiring and an area of 13487 um2, and gn_low met at every corner: 506 mV at tt, 540 mV at ss_cold and 465 mV at ff_hot (class_ab_bias bench, the other leaves from their schematics, so the output stage's gates load GP and GN).

Output stage
~~~~~~~~~~~~

``layout/output_stage.tcl`` draws each output device as seven rows of 20 fingers (0.55/0.5 um PMOS, 0.5/1 um NMOS) on shared diffusion, OUT and the rail alternating, with dummies on the rail. Each row holds one low-range finger near its middle (positions 9 and 10 alternating), so the seven GP and GN fingers are spread through the 133 of GP19 and GN19, and the low-range gate bars run below the rows while the switched ones run above. Each row block stands in its own tap ring. Every terminal has a via stack up to a vertical metal3 strap: the rail's straps reach a 2 um metal3 bus at the cell's edge, and OUT's reach into the bottom plate of the nearer Miller capacitor. From the bottom up the cell holds the NMOS rows, CCN, the GN switches (MPKN, MTNN, MPGN, and MTNP in its own n-well), the join delay, the GP switches (MPKG, MTPP, MPGP, and MTPN in a p-tap ring), CCP and the PMOS rows. Both Miller capacitors have their bottom plates on OUT, joined by a metal4 strap through their via3 columns, and their top plates on GP and GN. GP's trunk runs only beside the GP switches, CCP and the PMOS rows, and GN's beside the NMOS rows, CCN and the GN switches, with VSS and GP19 or GN19 as neighbours. The rail buses are 2 um of metal3 and the OUT strap 1.39 um of metal4, which at the 6.8 mA/um that the kit's technology LEF gives for those layers carry more than the largest output current in the datasheet.

``signoff run signoff/output_stage.toml`` reports no DRC violation, an LVS match of 58 devices and 7 ports, 1327 fF of wiring and an area of 14600 um2, and output_quiescent_low met at every corner: 164 nA at tt, 106 nA at ss_cold and 266 nA at ff_hot (supply bench, the other leaves from their schematics). The planted layout fault ``tests/faults/low_range_finger_on_switched_gate.patch`` draws the first PMOS row's low-range finger on GP19; the faults check reports it caught by LVS (XMPO1 of W = 3.85 um in the schematic against 3.3 um in the layout).

Join delays
~~~~~~~~~~~

``join_delay`` draws the RANGE AND EN gate, the RANGE and EN inverters, the delay chain with its capacitor, the four inverters to JOIN and PARK and the two park switches as an NMOS ring, the capacitor and a PMOS ring stacked upwards, with SLOW's trunk on the side opposite RANGE and EN. The chain's 16 devices are one 0.5/20 um finger a row, linked on metal3 at alternate row ends, so only SLOW and VDD leave the chain. Both stages call it with the same trunk sides, so the two copies differ only in their capacitor (20 um in the output stage, 22 um in the summing stage).

Whole buffer
~~~~~~~~~~~~

``layout/buffer.tcl`` places the four leaves' GDS as subcells, untouched, and types the wires between them; no router is used. The reference and the input stage stand side by side along the bottom. The summing stage is turned counter-clockwise and stands above the reference, so that its folding end, with the FOLDP, IB_FOLD and IB_CASP trunks on its lower edge and FOLDN, GP, GN, IB_ABN and IB_ABP on its upper edge, faces the input stage. The output stage is turned clockwise along the top, so that GN, its NMOS end and the OUT strap face the summing stage and its RANGE, EN and GP trunks the top edge. The input stage's height sets the gap under the output stage, which leaves a 3 um channel between the summing and output stages and an empty corner to the right of the output stage, through which OUT leaves. The script reads each leaf's bounds and label positions from the leaf itself, so a redrawn leaf moves its taps with it.

The leaves keep metal4 for their capacitors' top plates alone, so the top level's wires run on metal4 over the leaves, and on metal3 only in a leaf's own trunk column, where no other metal3 lies. The four summing-stage bias lines leave the reference up their own trunk columns on metal3 and turn along the reference's top edge on metal4, above its capacitors, each at its own level: the line whose tap lies furthest along runs highest, so no metal4 line crosses another's riser. IB_SHIFT and IB_TAIL run below them to the input stage, IB_TAIL down the input stage's IB_TAIL column on metal3. Every bias line carries a current, so its length does not matter.

FOLDP and FOLDN are one L-shaped path drawn twice, the second moved by 1 um in x and in y: both run over the input stage from its right-hand trunks, turn up over the summing stage's folding end and end above the summing stage's FOLDN trunk, about 205 um each. Each has the other alone as its neighbour on metal4, so their capacitances differ only by what lies under them. FOLDP lands on its two trunks part-way along, the rest of its length running on as stubs. The extracted wiring capacitance of the folding nodes, summed over every other net, is 121.2 fF on FOLDP and 123.2 fF on FOLDN in the whole block, of which the input and summing stages' own wiring is 94.8 and 96.2 fF, so the top level adds 26.5 and 27.1 fF (``make extract``, the netlists of ``signoff extract`` before their fingers are merged).

GN runs on metal4 from the summing stage's upper edge along the channel to the output stage's GN trunk above it, 118 um in all. GP crosses the channel on metal4 and climbs on metal5 over the output stage's OUT strap to CCP's top plate, which is GP, 80 um in all. The two leave their trunks on opposite sides of each other, so they never cross, and neither passes the RANGE, EN or join lines of the top level: RANGE and EN rise along the left edge from the reference's trunks, tap the summing stage's trunks on the way and turn along the top edge, under the VDD rail, to the output stage's trunks. RANGE steps 2 um inwards at the channel to clear the output stage's VSS bus. In the whole block's extracted netlist (``make extract``) the largest coupling of GP or GN to a RANGE, EN, join or park net is 1.9 fF, GP to the output stage's JOIN, against the 2.47 pF of each Miller capacitor.

VDD and VSS are metal5 rails along the top and bottom edges, 3.6 and 4 um wide. The output stage's VSS bus is tied down the left edge to the VSS rail and its VDD bus up to the VDD rail, each by a metal5 strap over the bus with a via4 every 2.8 um and a 1.2 um via3 array between them (15 via4 and 135 via3 cuts on VSS, 12 and 108 on VDD), against the 4 via4 and 20 via3 cuts that the largest output current of the datasheet's swing table needs at the 2.49 and 0.48 mA a cut of the kit's technology LEF. OUT leaves the output stage's metal4 strap at its PMOS end and widens to 2 um of metal4 on its way to the right edge; the rails at 10.17 mA/um on metal5 and OUT at 6.8 mA/um on metal4 carry more than that current. The reference's VDD is tied across to the input stage's, which has a strap up the right edge; the summing stage has one strap to each rail. The ports are labelled at the cell's edge on the metal their wires use: VDD and VSS on the rails, INP on metal3 at the bottom edge, INN and OUT on metal4 at the right edge, RANGE and EN on metal4 at the left edge.

``signoff run signoff/buffer_drawn.toml`` judges the whole block: no DRC error, an LVS match against ``cells/buffer.spice`` with the four leaves' netlists, capacitance extraction, the LEF view that the layout script writes with Magic's ``lef write -hide``, and the project's row phase_margin_high_drawn on the whole extracted layout, its fingers merged as the leaves' are. The datasheet's area table gives the block's area, 1.14 times the four leaves', and its wiring. The planted fault ``tests/faults/folding_lines_crossed.patch`` lands each folding line on the other's trunk, and LVS catches it.

The top level is the last part of each folding node's and each gate line's capacitance, so the phase margin is where it shows. The datasheet's layout table gives both ranges' least phase margin at each corner on the four extracted leaves and on the whole extracted layout: the whole layout is lower by less than half a degree everywhere, inside the 2 degrees that would call for a cause.

Figures on four extracted leaves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench of the buffer runs on the four extracted leaves, each device's parallel fingers merged into one instance by ``layout/merge_fingers.py`` (design failures, below). The comparisons of this section were made when the leaves were first drawn, with the estimated wire loads that the hand-written top level then carried between them, and their figures are those of that landing's runs; the datasheet's tables hold the figures of the present netlists, and the whole buffer's section above gives what the drawn top level adds. Held against Magic's netlists finger by finger (``signoff sim`` at tt of the stability, supply, class_ab_bias, settling, tracking and error_sweep benches on a copy of ``signoff/buffer.toml`` without the ``extracted`` key, outside CI), every figure agrees within 0.2% but error_sweep's error change, 0.082 mV with the fingers apart against 0.090 mV merged. ``signoff run signoff/buffer.toml`` meets every locked and project row at every corner on these netlists; the stretch rows range_glitch, error_span_mismatch and thd_high_mismatch are missed (README, results).

Stability moved least. The worst phase margin falls by 1.3 to 3.0 degrees: 62.9, 63.8 and 62.3 degrees in the low range at tt, ss_cold and ff_hot, against 64.4, 66.9 and 63.6 on the four schematics, and 72.2, 74.7 and 69.5 degrees in the high range, against 74.1, 76.4 and 71.5 (stability bench of ``make datasheet``, and the same benches with ``--schematic``, outside CI). The extracted capacitance on GP, GN and OUT, with the Miller capacitors' plates, lowers the high-range unity-gain frequency at ss_cold by 14% in one of the six cases (109.3 to 93.8 kHz).

The rows that moved by more than 10% from the four schematics, and why:

- shutdown_current_typical, shutdown_current, range_change_shutdown, ramp_shutdown_fast and ramp_shutdown_slow rose two to five times (0.18 to 0.42 nA at tt on the schematics, 0.82 to 1.30 nA extracted), and out_leakage_shutdown from 0.015 to 0.235 nA at tt. The kit models a device at its instance width. The schematics give a device of many fingers as one instance of the total width with nf fingers, while the extracted fingers are instances of 0.5 to 0.55 um, which the kit models as the narrow devices they are. One off pfet_01v8 of 133 fingers of 0.55/0.5 um leaks 275 pA with 1.8 V across it at tt as 133 fingers, against 11.3 pA as one instance with nf = 133, and at VGS = 0.7 V carries 0.97 against 0.74 uA (a deck of the two forms side by side, outside CI). Every row is still met with a wide margin (10 nA at tt, 100 nA at every corner, 1 nA for OUT).
- output_quiescent_low fell by 13% at ss_cold (125.6 to 109.2 nA) and rose by 12% at ff_hot (235.4 to 262.7 nA), and the wake and toggle times in the low range at ss_cold rose by 11 to 16% (wake_low 76.0 to 84.5 us). In the schematics the output devices and their class-AB copies in the summing stage are instances of different widths (73.15 um with nf = 133 against 10.45 um with nf = 19, and 3.85 um against 0.55 um), so the kit's width-dependent corner threshold shift differed between a device and its copy; drawn from one finger, they now share it, and the corners move.
- range_glitch (stretch) rose from 20.2, 21.1 and 23.6 mV to 24.0, 25.8 and 32.1 mV at tt, ss_cold and ff_hot. The output devices' narrow fingers and the wiring capacitance on GP, GN and their 19 parts both change the charge that the join exchanges; the two were not run apart. The row was already missed on the schematics.
- range_edge_rise rose from 8.5, 10.6 and 7.3 us to 13.2, 18.2 and 10.1 us at tt, ss_cold and ff_hot, and range_edge_fall from 12.3, 15.0 and 10.2 us to 14.2, 17.4 and 11.8 us, inside their 3 to 30 us (reference_legs bench); reference_start's 1 ms-ramp case rose by 11 to 14% (44.5 to 49.5 us at tt). The extracted wiring of the reference puts 247 fF on GH and 309 fF on NGH, the gate lines that the shaped edge slews. The same deck at tt with the reference's wiring capacitors taken out gives 8.52 and 12.24 us, the schematic's 8.54 and 12.26 us (run separately from signoff's run folder, outside CI), so the wiring alone slows the edges.
- model_agreement rose from 0.023 to 0.046 mV at ss_cold and from 0.033 to 0.075 mV at ff_hot, against its 0.3 mV, and error_span_low from 0.084 to 0.111 mV at ss_cold, against 1.5 mV: the output stage's resistance in the low range at ss_cold fell from 3.05 to 1.66 GOhm (model figure ro_low_gohm), which widens the static error and what the model leaves of it.
- settling_high rose by 14% at ss_cold (6.75 to 7.69 us, against 10 us) and tracking_high by 13% (0.261 to 0.296 mV, against 3 mV), with the lower unity-gain frequency above.
- startup's second case at ss_cold (low range, 1 ms ramp) fell from 2.0 us to 0: OUT already stays within 10 mV of INP when the supply reaches 90%, which the bench gives as 0.
- model_thd_gap moved by 17% at tt (0.27 to 0.32 dB) and 60% at ff_hot (0.43 to 0.17 dB), a few tenths of a dB against its 3 dB.

The figures of each bench at each corner are the datasheet's tables; the schematic figures above come from ``signoff sim signoff/buffer.toml BENCH --schematic --samples 0`` on the same benches, run once outside CI.

Crossed corners
~~~~~~~~~~~~~~~

The specification's corners pair ss with 1.7 V and 0 C and ff with 1.95 V and 70 C. The crossings that its ranges also allow, ss at 0 C and 1.95 V with the passives low and ff at 70 C and 1.7 V with the passives high, were run once outside CI on the four extracted leaves with each block's shortest bench (``analysis/crossings.toml``, whose head gives the command):

.. list-table:: Each block's row at the crossed corners (outside CI)
   :header-rows: 1

   * - Row (bench)
     - ss, 0 C, 1.95 V, passives low
     - ff, 70 C, 1.7 V, passives high
     - Limit
   * - range_ratio_min (reference_load)
     - 20.40
     - 20.37
     - at least 18
   * - gn_low (class_ab_bias)
     - 560 mV
     - 443 mV
     - at least 250 mV
   * - output_quiescent_low (supply)
     - 175.0 nA
     - 174.3 nA
     - 75 to 300 nA
   * - input_gm_min, input_gm_max (input_gm)
     - 0.944, 1.039
     - 0.961, 1.046
     - 0.9 to 1.1

Each row is met at both crossings, and each figure lies inside the range that the specification's own three corners give for it, except gn_low, which spans 443 to 560 mV at the crossings against 463 to 542 mV at the three corners, far above its 250 mV.

Error-and-noise model
---------------------

The model (``model/``, run by signoff as the command bench ``model``) rebuilds the unity-gain error, the distortion and the noise from block simulations at the corner and mismatch sample that signoff gives, each a deck of ``model/decks/`` run on the same netlists as the benches:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - What it gives
   * - Front end (``front_end.sp``)
     - The input, summing and output stages at unity gain with no load. The input steps over 100 mV to VDD-100 mV in 25 mV levels; at each level a current of 0.5 nA (low range) or 5 nA (high range) is stepped into GP and GN, half each. The error at zero current is the offset, and the input step that cancels the current is the transconductance Gm.
   * - Output stage (``output_stage.sp``)
     - The summing and output stages, with both inputs tied to the output's level so that the input stage feeds the folding nodes as in the loop, driven by a current into GP and GN. An ideal transconductor from OUT sets that current so OUT sits on each level, first open and then under the range's load. The difference is I_needed(Vout, load), the load's share of the drive. Its slope under the load is the output transfer Rt, and the gate's move per ampere between the two is the output resistance Ro at GP and GN.
   * - Output transfer (``transfer.sp``)
     - The loop opened for small signals (INN held to OUT for DC through 1 GH and held for AC by 1 GF) under the range's load and 10 pF, with an AC current into GP and GN: Zt(f, Vout), the transfer from that current to OUT, from 10 mHz to 1 MHz at 23 output levels from 100 mV to VDD-100 mV, which covers the rated swing of 150 mV to VDD-150 mV with room for the error. The levels are closest at mid-supply (4.3 mV apart), where the class-AB current turns from sourcing to sinking, and the outermost lie 0.55 V and 0.65 V from mid-supply and 100 mV from each rail.
   * - Input stage noise (``input_noise.sp``)
     - The same open loop in the low range with 1 MOhm, and 0 V ammeters between the input stage's outputs and the folding nodes. The .noise of the difference of the two currents gives the input stage's own noise referred to INP, with the summing stage as its load, and the ratio of output to input noise gives its loaded Gm(f). The operating point also gives Cc, the two MIM capacitors read from ngspice.
   * - Summing stage noise (``summing_noise.sp``)
     - The same open loop, with the input stage feeding the folding nodes through 1 GH and its outputs held for AC by 1 GF, so that its noise stays out, and a differential test current into the folding nodes. The .noise at OUT referred to that current is the summing stage's noise current, with the output stage as its load; the output stage's own noise is referred the same way and included.

The model then composes:

* the error, e(Vin) = offset(Vin) + I_needed(Vout, load) / Gm(Vin) with Vout = Vin - e, solved by repeated substitution;
* the loop gain L(f) = Gm Zt(f), with Gm and Zt at mid-supply, and Gm(V) Zt(200 Hz, V) at each output level within 0.55 V of mid-supply, printed as its least and largest value;
* THD from one period of a sine about mid-supply in the high range, at 1 Vpp and at 1.4 Vpp, both at 200 Hz. The swing and frequency of each sine are arguments that reach the composition and the transient of the whole buffer alike. The drive current is I_needed(Vout) plus the part that the output's motion needs, the sum over the first ten harmonics V_k of Vout of Re(V_k Y(k f, Vout(t)) exp(j k w t)), with Y(f, V) = 1 / Zt(f, V) - 1 / Zt(0, V) taken at the level where the output is at that instant (linear between the measured levels). Vout = Vin - offset(Vin) - I / Gm(Vin) is solved by repeated substitution, and the first ten harmonics of Vout give the THD;
* the input noise density, the input stage's own added in power to the summing stage's noise current over the input stage's Gm(f), carried to OUT by abs(L / (1 + L)), integrated from 10 Hz to 1 kHz and set against a 1.2 Vpp sine's rms.

The one-pole form of the loop, Zt = Rt / (1 + j f / fd) with fd = 1 / (2 pi Ro Cc (1 + abs(A))) and A = Rt / Ro, is printed as miller_pole beside the measured pole of Zt (transfer_pole). It holds in the low range (1.9 Hz against 1.8 Hz at tt) but not in the high range (158 Hz against 112 Hz, model bench of ``make datasheet``), where the output stage's own gain into 5 kOhm is below 2 and the gate capacitance of the 19 parts is not small beside Cc (1 + A). The model therefore takes Zt as measured, and Ro and Cc serve only to check it. Gm Zt at 200 Hz agrees with the stability bench's loop gain at mid-supply within 0.02 dB in both ranges at tt (42.3 and 57.1 dB, the model and stability benches of ``make datasheet``).

Whole-buffer runs stand beside it, each held to the model by a row: the same staircase into the buffer at unity gain under its load (``buffer.sp``: 1 MOhm over 100 mV to VDD-100 mV, 5 kOhm over 150 mV to VDD-150 mV; rows model_agreement and model_agreement_mismatch), the output noise of the whole buffer with 1 MOhm (``buffer_noise.sp``; row model_noise_gap), and a transient of the whole buffer following each sine through 10 kOhm into 5 kOhm and 10 pF in the high range (``thd.sp``; row model_thd_gap at 1 Vpp and model_thd_gap_wide at 1.4 Vpp). Each transient lets two periods settle after the 400 us power-up, resamples the next five at 1024 points a period and takes their THD with the model's own tested function. The bench also prints the transistors' own error span in each range, so the agreement can be read against the size of the error (``python3 -m model --evaluate FOLDER --vdd V`` repeats the composition on a kept run folder).

.. list-table:: Model figures against the transistors (model bench from ``make datasheet``, four extracted leaves)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - thd_db (model)
     - -77.5
     - -74.8
     - -80.7
   * - thd_transistor_db (transient of the whole buffer)
     - -77.8
     - -75.2
     - -80.9
   * - thd_gap_db (row model_thd_gap, at most 3)
     - 0.32
     - 0.39
     - 0.19
   * - dynamic_range_db (model, from the block noise)
     - 87.47
     - 87.45
     - 87.30
   * - dynamic_range_transistors_db (whole buffer's .noise)
     - 87.51
     - 87.49
     - 87.35
   * - noise_gap_db (row model_noise_gap, at most 1)
     - 0.047
     - 0.047
     - 0.048
   * - noise in the band, input stage and summing stage, input-referred (uV)
     - 4.6, 17.4
     - 4.8, 17.4
     - 4.6, 17.7
   * - agreement_mv (model against transistors)
     - 0.028
     - 0.045
     - 0.073
   * - transistors' error span, low and high range (mV)
     - 0.062, 0.119
     - 0.058, 0.116
     - 0.072, 0.159
   * - Gm at mid-supply, low and high range (uS)
     - 0.99, 15.9
     - 0.82, 13.4
     - 1.15, 19.2
   * - loop gain at 200 Hz, high range: mid-supply, and least to largest over the levels within 0.55 V of mid-supply (dB)
     - 57.1, 56.9 to 67.0
     - 53.0, 52.9 to 64.1
     - 60.0, 59.9 to 69.7

The static error is a few tens of microvolts without mismatch, so the agreement of 0.03 to 0.07 mV there is half of the error span itself or less. The staircase's remaining settling, the largest move of any level in its last 20 us (settling_residual_mv, which fails the bench above 0.15 mV), and ngspice's time-step error are the same order. The model reads Gm at 25 mV steps of the input and the error at the same steps, so a feature narrower than a step would be missed by both alike.

THD is set by the dynamic part of the error, which changes across the sine. In the high range at 200 Hz the loop gain is 57.1 dB at mid-supply but up to 67 dB away from it (tt), because the output devices idle at 3 uA and carry up to 100 uA into 5 kOhm at the sine's peaks. The error is therefore largest twice a period, where the output crosses mid-supply, and its odd harmonics (h3, h5, h7, h9 within 3 uV of each other in the model and the transistors at tt) set the THD. A single Zt at mid-supply gave -88.1 dB against the transistors' -78.4 dB, because it made the dynamic term linear in Vout.

The low range's noise is mostly the summing stage's, whose deck carries the folding sinks' and the PMOS mirror's flicker noise (17.4 uV in the band at tt, input-referred); the input stage adds 4.6 uV. ``doc/plots/error.png``, ``doc/plots/noise.png`` and ``doc/plots/thd.png`` draw the model against the transistors at tt.

Where the model is weakest
~~~~~~~~~~~~~~~~~~~~~~~~~~

The datasheet's main table gives the model's and the transistors' THD at 1.4 Vpp, and the README gives the gap of row model_thd_gap_wide at each corner.

The model is weakest in its even harmonics. The runs of this section were made outside CI on the four extracted leaves with the estimated wire loads that the top level carried before it was drawn. Over those runs the even harmonics are 1 to 13 uV in the transistors, where the odd harmonics are 9 to 56 uV, and the model's even harmonics come from its static error, offset(Vin) + I_needed(Vout) / Gm(Vin), not from the drive term. The output transfer's level steps, their spacing near mid-supply and the loop gain's change with level act only through the drive term, so they are not the cause. The static error is read from the staircases of the front end and the output stage, and these are not settled at the size of these harmonics: the largest move of a level in its last 20 us is 0.056 mV at ss_cold and 0.086 mV at ff_hot (settling_residual_mv, the model bench of ``make datasheet``), inside the 0.15 mV at which the bench fails. The residue differs from level to level, so it adds harmonics of every order, and it shows only where the transistors' own harmonics are small.

The held-out point of the design review, ss_cold at 1 Vpp and 50 Hz, shows this most, because the drive term falls with frequency and the static error does not. The model bench at ss_cold, with a 1 Vpp, 50 Hz transient run in its folder and the composition split into its parts (outside CI), gave -84.54 dB from the model against -85.83 dB from the transient:

.. list-table:: Even harmonics at ss_cold, 1 Vpp, 50 Hz, high range, in uV (model bench with a 50 Hz transient added, outside CI)
   :header-rows: 1

   * - Source
     - h2
     - h4
     - h6
     - h8
     - h10
   * - transient of the whole buffer
     - 7.18
     - 3.08
     - 1.92
     - 1.33
     - 0.98
   * - model
     - 10.50
     - 3.61
     - 7.84
     - 6.30
     - 1.16
   * - model, static error alone
     - 10.47
     - 3.61
     - 7.84
     - 6.29
     - 1.12
   * - model, drive term alone
     - 0.71
     - 0.24
     - 0.35
     - 0.35
     - 0.30
   * - model, high-range levels held three times as long
     - 8.46
     - 3.02
     - 2.61
     - 2.72
     - 1.61

The last row comes from a scratch copy of the model that holds each high-range level for 900 us and each current step for 450 us, on the same netlists and transients. There the model gave -85.29 dB at this point, and at ff_hot the gap at 1.4 Vpp fell from 1.72 to 0.21 dB and agreement_high_mv from 0.075 to 0.021 mV, because the same residue also limits the static agreement.

Model under mismatch
~~~~~~~~~~~~~~~~~~~~

Without mismatch the transistors' error spans 0.06 to 0.16 mV, below the 0.3 mV of model_agreement, so a model that predicted zero error would pass that row. Row model_agreement_mismatch runs the model command over 5 mismatch samples at tt, where each sample's offset and hand-over step are a millivolt or so. signoff gives every deck of one command run the same header, with the sample's seed, and the model's decks all instantiate the same buffer netlist in the same order, so each draws the same mismatch. The samples of ``signoff run signoff/buffer.toml`` in CI show it: in every sample the operating-point supply current of the input noise and summing noise decks agrees within about 1 part in 10^8, while it differs by up to 38% between samples. The netlists are now the four extracted leaves with their fingers merged, so these samples are other draws than those of earlier landings, with the same seeds.

.. list-table:: The model over 5 mismatch samples at tt (``signoff run signoff/buffer.toml``, row model_agreement_mismatch, in CI)
   :header-rows: 1

   * - Sample
     - supply current, input and summing noise decks (uA)
     - error span, low and high range (mV)
     - agreement_mv
     - thd_db, model and transistors
     - noise_gap_db
   * - 1
     - 0.7181
     - 0.19, 0.18
     - 0.033
     - -76.6, -76.6
     - 0.17
   * - 2
     - 0.5220
     - 1.28, 1.24
     - 0.047
     - -63.1, -63.3
     - 0.07
   * - 3
     - 0.5643
     - 2.31, 2.31
     - 0.026
     - -59.6, -59.6
     - 0.16
   * - 4
     - 0.6262
     - 0.99, 0.93
     - 0.029
     - -65.7, -65.8
     - 0.05
   * - 5
     - 0.6494
     - 0.82, 0.83
     - 0.031
     - -69.1, -69.0
     - 0.04

The model follows each sample within 0.047 mV where the error spans up to 2.31 mV. With mismatch the static error's step at the pairs' hand-over lies inside the 1 Vpp sine, so THD falls to -59.6 dB in the worst of the 5 samples at tt, and the model follows the transistors within 0.3 dB in every sample. That sample misses the stretch row thd_high_mismatch (-60 dB) by 0.4 dB; its error spans 2.31 mV, the hand-over step that error_span_mismatch also misses on, with the attempts and the trade-off recorded under the offset budget. The specification's THD row is taken without mismatch, so the project's stretch row thd_high_mismatch prints this figure. With the samples of the fourth landing, other draws, the worst THD was -61.3 dB where the error spanned up to 1.7 mV; a run at ss_cold outside CI then (``signoff sim signoff/buffer.toml model --corner ss_cold``, which ran the 5 samples there too, before the inverters of R5 in the design review were lengthened) gave -63.2 to -73.6 dB and an agreement of 0.025 to 0.035 mV.

Mutations of the model
~~~~~~~~~~~~~~~~~~~~~~

Each mutation that the review named is a patch in ``tests/mutations/``. ``tests/test_model_mutations.py`` applies each to a copy of the model and its tests and runs ``tests/test_model.py`` there, which must fail; it prints which tests failed:

.. list-table:: Mutations and the tests that catch them (pytest, ``tests/test_model_mutations.py``)
   :header-rows: 1

   * - Mutation
     - Caught by
   * - gm's sign flipped (``gm_sign_flipped``)
     - test_front_end_reads_offset_and_gm
   * - gm doubled (``gm_doubled``)
     - test_front_end_reads_offset_and_gm
   * - the gm step's edges swapped, the rising step's current against the falling step's voltage (``gm_step_edges_swapped``)
     - test_front_end_reads_offset_and_gm
   * - the offset's sign flipped (``offset_sign_flipped``)
     - test_front_end_reads_offset_and_gm
   * - the dynamic drive doubled (``dynamic_drive_doubled``)
     - test_drive_of_a_sine_through_one_pole, test_sine_response_of_a_level_dependent_drive_has_its_third_harmonic
   * - the output noise density doubled (``noise_density_doubled``)
     - test_output_noise_of_flat_and_flicker_densities_through_one_pole

No mutation is a listed miss. The block readers are tested on behavioural decks in ``tests/cases/`` (``front_end_known.sp``, ``output_stage_known.sp``) driven by the model's own staircases, with a known offset and Gm, and a known drive current and gate voltage, open and loaded.

Before the leaves were drawn, the model's circuit fault, ``tests/faults/folding_mirror_at_minimum_length.patch``, drew the folding mirror's diode and both sinks at minimum length with the same 1:4 ratio (0.42/0.15 and 1.68/0.15 um in place of 3/8 and 12/8 um) in the schematic. The bias held, but the sinks' flicker noise rose. A run outside CI, the model command on the faulted schematic netlists at each corner, gave:

.. list-table:: Model and transistors with the folding mirror at minimum length (run outside CI)
   :header-rows: 1

   * - Corner
     - dynamic_range_db, model
     - the same from the whole buffer's .noise
     - healthy model
     - agreement_mv
     - error span, low and high range (mV)
     - thd_db
   * - tt
     - 68.64
     - 68.64
     - 87.51
     - 0.022
     - 0.145, 0.265
     - -80.7
   * - ss_cold
     - 61.62
     - 61.62
     - 87.33
     - 0.105
     - 0.649, 0.673
     - -71.9
   * - ff_hot
     - 71.88
     - 71.88
     - 87.47
     - 0.021
     - 0.098, 0.137
     - -87.5

The noise in the band is 6 to 19 times the healthy one. That table was made while the model took its noise from the whole front end; with the noise from the blocks, the same run at tt gives 68.56 dB from the model against 68.64 dB from the whole buffer's .noise, with the summing stage's input-referred noise in the band at 158 uV against a healthy 17.4 uV, and thd_db -77.2 against the transistors' -77.9 dB. The short sinks also lower the output resistance at GP and GN, five times at ss_cold in the low range (1.38 to 0.27 GOhm), so there the static error spans 0.65 mV in the low range, twelve times the healthy 0.056 mV, and the model follows it within 0.105 mV. The faults check reran dynamic_range_low with the patch and saw it fail.

Once the buffer simulates the extracted summing stage, a fault must be drawn in the layout as well as in the schematic. The sink rows of ``layout/summing_stage.tcl`` carry their four bands over a 3 um finger, and fingers of 0.42 and 0.55 um at 0.15 um, tried in a scratch copy, put every terminal and the gate on one net (LVS). The fault now keeps the 3 um finger and shortens the diode and both sinks to 0.15 um in the schematic and the layout alike. That no longer leaves the bias alone: the output devices' quiescent current rises to 468 to 576 nA in the low range and the low-range supply current to 0.897 uA at tt, while the dynamic range falls only to 79.7 dB at tt (supply and model benches on the patched copy, outside CI). A 1 um finger at 0.15 um, with the sink rows' bands moved onto the narrower diffusion, gave a dynamic range of 75.4, 75.5 and 74.8 dB at tt, ss_cold and ff_hot, still above 72 dB, with the same broken bias (scratch copy, outside CI). The faults check reruns output_quiescent_low with the 3 um patch and must see it fail. The fault still moves the model's figures (the dynamic range by 8 dB, the low range's Gm from 0.99 to 0.65 uS at tt), but no model row catches it any more; the model's noise path keeps its mutation test (noise_density_doubled, above).

Power-down mode
---------------

EN reaches each of the reference, the summing stage and the output stage, and each forms its own two phases with a long-channel inverter (L = 8 um, W = 0.5 um) and a second inverter at L = 0.5 um. In the reference, EN low holds G and GH at VDD (MHG, MHGH) and NG and NGH at VSS (MHNG, MHNGH), discharges the start-up node K (MHK), and opens MSWE, which is in series with the kick device's source, so that the kick, which conducts whenever K is low, cannot feed the NG hold. When EN rises, K is at VSS and the kick fires as at power-up. The summing and output stages form RANGE AND EN with a NAND of L = 8 um devices, so EN low returns their split parts to the low-range state; MPGP and MPGN park GP at VDD and GN at VSS, and in the summing stage MHVP and MHVN hold the class-AB bias lines VBP at VDD and VBN at VSS.

With every bias line at a rail, the shutdown current is the leakage of off devices. At ff_hot, the worst corner, the largest currents at the end of the shutdown bench's first case (low range, INP at mid-supply), read with ``show m : id`` from the bench's own deck, are the park switches', the summing stage's mirror and sinks' and the low-range output devices', none reaching half the total. The total is the shutdown bench's figure (the datasheet's power-down table).

The benches that drive EN use Gear integration, set in the netlist: the trapezoidal rule rings from one time step to the next in a supply current of some nA and in OUT by some mV after a join, and a ``.option`` inside the control block is undone by each ``reset`` (testbench faults, below).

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

   The fix joins the 19 parts late, once the reference has moved its bias. In each of the output and summing stages a chain of 16 pfet_01v8 (0.5/20 um) charges a MIM capacitor when RANGE rises, and two inverters turn that slow node into the join signal of the transmission gates and stack switches, while the parks still release on RANGE itself. A strong nfet_01v8 empties the capacitor when RANGE falls, so the join opens at once. On the schematics of the first landing (follow bench, every corner) the output joined 17 to 34 us after the edge (20 um capacitor) and the stacks 2 to 5 us later (22 um capacitor), and the glitch fell to 18 to 22 mV, recovering within 35 us. On the four extracted leaves the whole join takes the RANGE join time of the datasheet's main table (join_us, the later of the follow bench's join_output_us and join_stacks_us). Note that the order matters: a stack that joins before the output gave 50 mV, and one that joins more than about 8 us after it left an error of 11 to 13 mV that took 240 to 340 us to recover, so the two delays are drawn alike and differ only in their capacitors. The remaining glitch comes mostly from the bias ramp itself (17 to 21 mV with the 19 parts never joined), partly because the PMOS stack fed from IB_ABN lags the NMOS stack fed from IB_ABP by several microseconds. It stands as the stretch row range_glitch.

RANGE glitch with RANGE driven like a logic gate
   Fed through 1 kOhm with a 1 ns edge instead of straight from a 100 ns source, RANGE gave a glitch of 48.9 mV at tt, 77.1 mV at ss_cold and 28.6 mV at ff_hot (follow bench, extracted input stage), nearly all on the falling edge. The park switches, driven by RANGE itself, closed about 12 ns before the join switches, driven through the inverters after the delay capacitor, opened, so the parked rails pulled GN, PM and NM through gates that were still closed. Three attempts were recorded, the first kept:

   1. Each park switch in the output and summing stages gets a series switch driven two inverters after the join signal, so a part is parked only once its join has opened, and two more inverters sharpen the join edge so that the GP and GN gates switch within a nanosecond. The falling edge now gives 9.6 to 12.1 mV, and the glitch is 22.7 mV at tt, 21.2 mV at ss_cold and 24.6 mV at ff_hot, all on the rising edge (follow bench, every corner). Kept.
   2. The rising-edge glitch peaks about 14 us after RANGE rises, before either join, while the bias legs ramp with the 19 parts still parked (scratch copy of the follow bench with the RANGE rise at 2.5 ms, tt). The reference's NMOS-gated legs (IB_TAIL, IB_ABP) rose near 3 us and its PMOS-gated legs (IB_FOLD, IB_CASP, IB_ABN) near 11 us, because GH, the PMOS legs' gate line, slews over its large gate capacitance. Feeding the high-range NMOS legs from a diode copied from GH aligned the legs within about 1 us but raised the glitch to 25.5 mV at tt. Not kept.
   3. Joining the class-AB stacks' 19 parts on RANGE itself, so that the stacks keep their current density through the ramp, raised the glitch to 73.6 mV at tt at the output's join: the stacks then held GP and GN at their final levels, and the charge from the parked output gates pushed them away from those. Not kept.

   The remaining glitch comes from the 1 parts of the output and the stacks carrying the ramping bias alone until the join; removing it needs parked gates held near their working voltage or a join that follows the ramp, which would be a new leaf circuit. range_glitch stays a missed stretch row.

Leakage of the added join inverters
   The four inverters added in each stage were first drawn at L = 0.15 um; they raised the low-range supply current at ff_hot from 0.851 to 0.962 uA (supply bench). At L = 0.5 um it was 0.851 uA again, and the glitch changed by less than 1 mV. The RANGE inverter and the second delay inverter of each stage (eight devices) were still at L = 0.15 um, and an off short device leaks tens of nanoamps at ff_hot. Drawn at L = 0.5 um they bring the low range to 0.795 uA at ff_hot and 0.597 uA at tt (supply bench), with the output quiescent currents unchanged, and the follow error, glitch and recovery move by less than 0.5 mV and 0.3 us at every corner (follow bench: glitch 22.8, 21.7 and 24.4 mV, recovery 28.0, 34.4 and 19.8 us at tt, ss_cold and ff_hot).

Share rows on an extracted netlist
   The tail-share rows read the steering device's current by its name, M8, which an extracted netlist does not have: the 250 fingers become separate devices with generated names. The input gm rows, which need no device probe, moved to a bench of their own (input_gm), which runs on the extracted stage in ``signoff/input_stage.toml`` and on the schematic in ``signoff/input_stage_schematic.toml``, and the share rows and the follower-body fault run on the schematic in ``signoff/input_stage_schematic.toml``.

Drawing the input stage
   The DRC and LVS runs of the analog configuration, while the script was written, found these. The kit's generator draws a finger about an origin other than its channel centre, so the script measures the channel's box in each generated cell and places the cell by it. Vias whose centres fell on an odd 5 nm step had edges off the manufacturing grid and were lost, so every via centre is rounded to 10 nm. The via1 enclosure, the metal1 spacing where a dummy's strap meets its neighbour's strip, the offset of the nfet generator's gate contact, and the distance from each device to a tap for latch-up each needed the geometry typed at the head of the script. The area is 11764 um2, most of it the steering device's 250 fingers and the two pairs.

Block benches with stand-in loads
   reference_legs loaded each leg with a 1/4 um diode, where the receiving gates are 20 to 320 um2 (about 1.8 pF on IB_TAIL), and input_gm fed the input stage from ideal bias currents with both folding nodes held at 120 mV, where the buffer holds them near 95 mV in the low range and 144 mV in the high range (tt). reference_legs now loads IB_TAIL and IB_SHIFT with the input stage and the other four legs with the summing stage, which drives the output stage at unity gain into 1 MOhm and 10 pF. input_gm drives the extracted input stage from the reference into the summing and output stages at unity gain, and reads gm from 0 V ammeters between the stages while a square wave of current into GP and GN moves the input difference by about 1 mV; the folding nodes now sit at 92 to 102 mV (low range) and 137 to 158 mV (high range), as in the buffer. The ratios moved by less than 0.2, the falling edge by less than 0.3 us, and the gm rows by less than 0.005 (reference_legs and input_gm benches, every corner). A small-signal form of input_gm, an operating point and a 1 Hz AC run at each level, agreed in the low range but in the high range fell back to a transient operating point with the tail at 258 nA and the folding nodes at 1.65 V, so the bench is a transient. Each of the two benches now takes about 80 to 90 s a corner, against a few seconds.

Ringing ammeters under the trapezoidal rule
   With the receiving stages as loads, the ammeter currents of reference_legs alternated by about 6% from one time step to the next under the trapezoidal rule, and the ss_cold rising edge read 21.5 us and the fast start 204 us. The old deck with only Gear integration added gave 10.6 us and 56.3 us, so those figures were integration artefacts. The bench integrates with Gear. Note that the ammeter reads the leg's own current, so the lag of a receiving diode behind it (C / gm, near 3 us at 20 nA) is not in range_edge_rise or range_edge_fall.

Size labels that disagreed with their devices
   Pair 1's label gave 160 um2, left from before the pairs were enlarged to 320 um2 a device. The inverters drawn at L = 0.5 um were labelled minimum size. The join delays' labels gave the MIM capacitor alone, while the 16 chain devices (0.5/20 um) add about 1.4 pF of gate; with the capacitor cut to 1 um the chain alone joins at 7.2 us at tt, against 23.9 us with the 20 um capacitor (scratch copy of the buffer, schematic), so the gates set about a third of the delay. NM was labelled near 0.3 V and sits at 0.45 to 0.54 V. These eleven label texts, in the input, summing and output stages, were corrected; no device changed. The reference's schematic was read in full later, its 65 labels (58 devices, each with one, and 7 headings) against their devices and against the reference_legs, wake and mode benches' figures: every size and purpose agrees, and two labels were loose and were made exact, CN's edge time (about 10 us, where the extracted reference gives 10.1 to 18.2 us over the corners) and MPU's current (about 2 nA, where its 0.5/8 um is an eighth of the unit and so carries about 2.5 nA). Five labels give figures that no bench prints on its own (MR1's 20 nA, MSN's and MPU's currents, CN's edges as the legs see them, MHNGH's 2 us), and these were checked only against the sizes and the currents of the legs that copy them.

Block sweeps by DC analysis
   The model's block benches were first DC sweeps, with the loop balanced by an ideal servo. Every point needed ngspice's dynamic gmin stepping (about 900 iterations a point, 1.5 s), and some points of the servo version settled on wrong solutions with tens of microamps in the holding source. The reference alone needs gmin stepping at each point of a DC sweep. The benches became transients that step the input in levels and read the end of each level; one range's front end takes about 20 s.

Settling of the staircase
   With 60 us levels the error still moved by up to 100 uV at the end of a level, and the front end's high-range offsets came out 0.1 mV off. A long step showed a tail of several hundred microseconds. Each level now holds 200 us and each current step 100 us in both ranges, and the model records how far each value moved in its last 20 us.

One-pole loop in the high range
   The loop gain was first built as Gm Rt / (1 + j f / fd) from Ro, Rt and Cc alone. At 200 Hz in the high range this gave 62.0 dB against the stability bench's 57.5 dB at tt, because the pole came out at 157 Hz against a measured 112 Hz. The output transfer is now measured by an AC run with the loop opened for small signals, and Gm Zt matches the bench within 0.1 dB. The same open loop, held by 1 MH and 1 MF, still closed below 0.3 Hz in the low range, so the hold is now 1 GH and 1 GF.

Output resistance at mid-supply
   Ro was first taken as the gate's move over the drive's move between open and loaded at mid-supply, where the load draws no current, so it came out as 0.75 MOhm in one range and negative in the other. It is now fitted over every level at least 0.2 V from mid-supply.

The model's first noise figure
   The first noise deck read the closed loop's own output noise, so the model and the transistors agreed by construction. The front end's input noise now comes from the loop opened for small signals, and the transistors' figure from a separate run of the whole buffer under its load.

Noise of the whole front end
   The second noise deck took the front end's input noise with the loop opened, which is the whole buffer's input noise, so the model matched the transistors' .noise to 0.0002 dB by construction and tested only the closed-loop transfer. The noise now comes from the input and summing stages' own decks, each loaded by its next stage, and is referred to the input through the input stage's Gm. The model and the whole buffer's .noise then differ by 0.04 to 0.05 dB without mismatch and by up to 0.19 dB over 5 mismatch samples.

THD from one output transfer
   With Zt taken at mid-supply alone, the model gave -88.1 dB at tt against -78.4 dB from a transient of the whole buffer, and the transistors' odd harmonics grew in proportion to frequency (-87.2 dB at 50 Hz against the model's -89.5 dB). The loop gain at 200 Hz moves by 10 dB across the sine, so Zt is now taken at each output level and the drive at each instant uses the level where the output is.

Output transfer levels too far apart
   The first level-dependent transfer took 11 levels 0.11 V apart and gave -74.7 dB against -78.4 dB at tt. The loop gain at 200 Hz is 57.5 dB at mid-supply, 62.9 dB 34 mV above and 65.0 dB 69 mV above it, and interpolating linearly across 0.11 V widened that dip. With 19 levels halving towards mid-supply (4.3 mV nearest) the model gives -78.2 dB.

A loop variable in a file name
   ngspice read ``transfer_$index.raw`` as the variable ``index.raw``, so the transfer deck failed with an error and wrote no file. The name is now written with braces around the variable.

Swing taken from mid-supply outward
   The first swing bench ramped INP outward from mid-supply and took the first time the error passed 10 mV. In the low range with 5 kOhm to VSS the error at mid-supply was already 32 mV, because the low range sources only about 180 uA, so the measure found nothing and the run was void. The bench now ramps across the whole span and takes the last time the error leaves the bound on each ramp.

A dead output read as a swing
   On a stand-in that never starts, OUT sits at mid-supply and INP passes within 10 mV of it on its way, so the swing bench gave a window of zero width as a swing of 900 mV, and the output current bench read -0.9 nA as a sunk current. A swing now needs OUT to follow INP over at least 100 mV, and an output current must exceed 1 uA.

Load switch too weak
   The load step's first transmission gate (30/60 um) was 253 to 292 Ohm on, with OUT at mid-supply and 0.5 V above it, where body effect weakens both devices. It is four times wider, 63 to 66 Ohm (a run of the two switches alone at tt, 1.8 V, each between mid-supply and the 5 kOhm load, R taken as dV/dI for a 2 mV step of OUT, outside CI).

Measures at the last time point
   The load step's measures at 400 us, the run's last time point, failed as out of interval; the transient runs to 401 us. The psrr bench's rejection at 100 MHz, the last point of its main sweep, failed the same way on the stand-ins, so it is measured on sweeps of its own from 10 to 200 MHz, with 10 pF and with 1 pF. ngspice also stored ``set load_name = 1meg_mid`` as the number 1e6, so the swing bench's load names start with a letter.

Figures lost from signoff's summary line
   signoff's summary line shows the first 30 figures of a bench, and the datasheet reads that line. The swing bench with the output current inside it printed 42 names, and the model bench with its new figures 33, so the datasheet script stopped on the cut line. The output current moved into a bench of its own, the model keeps its test positions in its archive rather than printing them and prints the loop gain over the levels for the high range alone (29 figures), and ``analysis/datasheet.py`` stops with a message on any cut line.

Noise faults that broke the bias
   Shortening only the folding sinks, with their diode kept at 8 um, changed the mirror ratio so far that the supply current went to 0.38 or 2.4 uA and the output railed, so the noise figure meant nothing. A fault that leaves the bias intact must scale the diode with the sinks. Shorter lengths of 2, 1 and 0.5 um lowered the dynamic range at tt only to 78.0, 73.8 and 71.9 dB; 0.15 um fails it at every corner. A wired-off output cascode (the gate of MK2 on VSS) moved THD by 4 dB and the dynamic range by 0.1 dB.

Floating class-AB bias lines in shutdown
   The first power-down cut parked GP and GN and held the reference's gate lines, but left the summing stage's class-AB bias lines floating. VBP settled near 1.2 V, so the floating PMOS MFPO stayed on between GP at VDD and GN at VSS, and the buffer drew 423 nA at tt 2 ms after EN fell (shutdown bench, first cut). Two switches of 0.5/0.5 um, MHVP holding VBP at VDD and MHVN holding VBN at VSS, turn the floating devices off; the shutdown rows are met at every corner since.

Kick into the NG hold
   With NG held at VSS and K discharged, the kick device MSW conducts from VDD into the NG hold for the whole of shutdown. MSWE in series with its source opens that path while EN is low. A scratch copy with MSWE always on drew 617.8 nA at tt (shutdown bench, outside CI).

Drawing the other three leaves
   The DRC runs of the three new configurations found two traps that the input stage's devices did not meet. A 0.25 um finger's gate bar is too narrow to enclose a via (via.5a), so the summing stage pads the ends of such bars with metal1. The kit forbids via2 within 0.1 um of a MIM's capm and unrelated metal3 within 1.34 um of it (capm.11), so each capacitor's top plate leaves on metal4 to a via stack that stands off the plate, and the generator's bottom-plate contacts sit on the plate's right side, which the top plate therefore cannot use.

Extracted fingers too slow to simulate
   Magic writes each finger as an instance of its own: 1235 transistors for the four leaves against 206 in their schematics. With all four extracted, the buffer's benches ran several times slower than before, and ``signoff run signoff/buffer.toml`` had not finished its spec rows after 30 minutes, with input_gm at the crossed corners timing out after 30 minutes under that load. ``layout/merge_fingers.py`` merges the parallel fingers of each device into one instance of one finger with m and mult set to the count, and drops the dummies, so each leaf has as many instances as its schematic; the wiring and MIM capacitors are kept. signoff matches the merged netlist against the schematic and checks its capacitance in each leaf's configuration (pex). ``signoff extract`` refuses a configuration whose ``extracted`` file does not exist yet, which the merged netlist never does before its first build, so each leaf's configuration names it through a variable and ``make extract`` runs ``signoff extract -D merged=`` to get Magic's own netlist. An instance of the total width with nf fingers, as the schematics write a device, was tried first and does not simulate as the fingers do: the kit scales a device's corner threshold shift with its instance width, (0.028 * 7 / w + 0.972) for pfet_01v8, so a device of 19 fingers of 2 um gets the shift of a 38 um finger. With nf the reference's lowest range ratio at ss_cold read 20.93, as on the schematic, against 19.88 with the fingers apart; with m and mult it reads 19.88 (reference_load bench, signoff/reference.toml).

Inner devices read by name
   Two readers took an inner device by its schematic name, which an extracted netlist renumbers: the supply bench read the output devices' drain currents (``@m.xdut.xoutput.xmpo1...[id]``), and the model read the Miller capacitors (``@c.xdut.xoutput.xccp.c1``), which failed the model on the extracted output stage. The supply bench now wires the four leaves itself with the output stage's supplies through ammeters, and takes the quiescent current as the mean of the two; the model finds the Miller capacitors by their nets (OUT to GP and to GN) in the netlist that signoff gives and names them to its noise deck.

Unit suffixes in the whole layout's netlist
   Magic wrote one dummy of the whole buffer with a source perimeter of 1053 um as ``ps=1.05314k``, and ``layout/merge_fingers.py`` stopped on the suffix. The script reads SPICE's unit suffixes and stops on any value that is no number; the merged netlists of the four leaves came out byte-identical.

Top-level wires through a trunk column
   The first DRC run of the whole buffer found six via3 at the ends of the metal3 that runs up a leaf's own trunk column without the 0.09 um of metal3 beyond the cut that two adjacent edges need (via3.5). Each such run now reaches 0.3 um past its via.

The wider sine under mismatch
   Once the output transfer reached 100 mV from each rail, the model stopped on four of the five mismatch samples at tt: the loop gain over the transfer's levels took the front end's Gm at each level, and a sample's offset moved the outermost measured levels a few millivolts outside the front end's input span. The loop gain over the levels is now taken within 0.55 V of mid-supply alone, as its least and largest values already were, and every sample composes (``python3 -m model --evaluate`` on the kept run folders of ``signoff run signoff/buffer.toml``).

Figures lost again from the summary line
   With the three figures of the 1.4 Vpp sine the model printed 32 names, and ``analysis/datasheet.py`` stopped on the cut summary line of the model bench. The transistors' largest error in each range, which no table or row read, is no longer printed, which leaves 30.

Testbench faults
----------------

Each of these was found by the bench tests in ``tests/`` on behavioural stand-ins before the benches ran on transistors.

Settling took the faster edge
   ``a - b > c - d ? x : y`` in an ngspice ``let`` did not pick the larger of the two settling times. Both edges are now put in one vector and its maximum taken.

The supply vector overwritten
   ``let vdd = ...`` in a control block replaced the node vector ``v(vdd)``, so the start-up bench never found the 90% point. The scalar is named ``supply``.

Device currents after a reset
   After ``alterparam`` and ``reset``, vectors of device currents (``@m...[id]``) read wrong values or none. Benches that need them run one transient and change RANGE inside it, or use ``alter`` on sources.

Measures inside a loop
   A bench that measures in a loop must not carry a figure from one pass into the next. With ngspice 45 each pass makes a new plot, so a failed ``meas`` left no vector rather than the old value, but every looping bench now removes its plots before it measures again (``destroy all``), checks each result with ``"$?&name"`` (quoted, because ngspice misparses it bare) and prints ``NAME = failed`` when it is missing. Two more traps came up while doing so: ``<`` inside ``let`` is taken as a redirection, so comparisons use ``lt``; and ``meas ... from=`` misses a crossing that falls in the first time step after ``from``, so the start-up bench searches for its last crossing from time zero. The settling bench also requires the output to settle before the last tenth of its window, so that a low range that never settles gives no time.

Power of a negative number in a behavioural source
   The known output stage of the model's tests first wrote its cubic drive as (v - 0.9) ** 3, which ngspice's B source evaluates as a power of the magnitude, so the cube lost its sign below mid-supply and the composition test failed. The deck writes the cube as a product.

Integration method undone by reset
   The shutdown and mode benches set ``.option method=gear`` inside their control blocks before a loop of ``alterparam`` and ``reset``; each ``reset`` restores the netlist's options, so every pass ran with the trapezoidal rule, as the wake bench did, which set no option at all. OUT then rang from one 2 us time step to the next after the high range's join, and the last 1 mV crossing came late: wake_together read 167.7 us and wake_high 72.4 us at ss_cold, against 41.1 and 41.5 us once Gear took effect (``signoff sim`` of each bench at ss_cold, before and after). With 0.2 us steps the ringing was gone under either method. The option now stands in the netlist of every bench that drives EN, where ``reset`` keeps it.

Names compared as vectors
   ``if $case = toggle_low`` in an ngspice control block takes the word as a vector name and fails, so the mode and pins benches number their cases and set each case's figure name beside its number. ``"$?&{$name}_us"`` is not expanded inside quotes either, so those benches keep a flag that says whether a figure was printed.

Current of a buffer never seen live
   The pins bench first took the supply current with a pin held at a mid level from power-up. A buffer that never starts then printed 0 uA as if it were a figure (found by the bench tests on a dead stand-in). Each pin now moves to its level 0.5 ms after power-up, and a case prints a current only if the buffer drew its live current before the pin moved.

Glitch figure set by the integration method
   With EN added, the follow bench's glitch after RANGE rose read 27.3 mV at tt against 22.8 mV before (``make datasheet``, trapezoidal rule, largest step 10 us). Scratch runs of the follow deck to 12.7 ms at tt gave 20.3 to 30.5 mV under the trapezoidal rule as the largest step went from 0.5 to 10 us, with no trend, and 20.8 to 20.9 mV under Gear for every step from 1 to 10 us; the design before EN gave 20.9 mV under Gear as well, so EN did not move the glitch. The follow and tracking benches now integrate with Gear (tracking read 0.227 mV at tt under the trapezoidal rule and 0.202 mV under Gear), and the follow bench's largest step is 2 us, because with 10 us Gear timed the glitch_up stand-in's recovery 2.7 us short of its known 46.05 us. The settling, load_step and startup benches were run both ways at tt and agree within 1%, so they keep the trapezoidal rule. The glitch figures of the three attempts recorded under "RANGE glitch with RANGE driven like a logic gate" were taken under the trapezoidal rule with 10 us steps, so differences of a few mV between them are within that scatter.
