Design review
=============

The plan was reviewed before design work by working concrete cases through it: headroom, range, stability and start-up at the worst corner, with real loads and parasitics, and the budgets recomputed by hand from the SKY130 model cards. A second reading of the plan and the specification added the start-up case R1. Each finding below is a case that failed on the plan, with the fix that the design carries and the run that covers it. Figures come from ``signoff run signoff/buffer.toml`` on the schematic netlists (no extracted layout yet), at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - DR1
     - Low-range phase margin with 10 pF and 1 MOhm at ff_hot, MIM capacitance low. The output pole left out the output gates' capacitance and each other pole was allowed at 5 times the unity-gain frequency, so 3 pF gave 41 to 53 degrees.
     - serious
     - Two 35 um square MIM capacitors (2.47 pF each) from OUT to GP and GN, the output pole computed with the gate capacitance.
     - stability bench, rows phase_margin_low (worst 66.1 deg, ff_hot, INP at mid-supply) and phase_margin_high (worst 83.2 deg, ff_hot). The list of poles is not extracted yet (see the design notes).
   * - DR2
     - Error sweep above about 1.15 V. A steering gate at a fixed VDD-0.55 V passed about 1e-5 of the tail, so pair 2 never took over.
     - serious
     - The steering gate is held by a pfet_01v8 diode of the same L at 1 I_B, and the steering device is 250 fingers of the diode's finger.
     - input_share bench, rows pair2_share_high_end (worst 0.9976, ff_hot) and steer_headroom (worst 220 mV, ss_cold); error_span_low (worst 0.091 mV).
   * - DR3
     - High range at ss_cold. The PMOS class-AB loop needed 1.67 to 1.82 V against a 1.7 V supply.
     - serious
     - The floating PMOS is 20 fingers at L = 0.25 um in its own n-well with its body on its source, and each stack's copy of an output device is split 1:19 like the output.
     - class_ab_bias bench, row class_ab_headroom (worst 173 mV left on the stack's sink, ss_cold); tracking_high (worst 0.31 mV, ss_cold). The crossings of the ranges are not run yet.
   * - DR4
     - Low range at ff_hot. An output NMOS sized for 140 uA ran at a thousandth of that density, and GN fell below the compliance of the folding sink and cascode.
     - serious
     - Output devices of 7 plus 133 fingers, the 133 parked at their rail in the low range, and the class-AB stacks split in the same ratio.
     - class_ab_bias bench, rows gn_low (worst 469 mV, ff_hot), gn_high (worst 470 mV, ff_hot), folding_sink_vds (worst 92 mV, ss_cold) and folding_cascode_vds (worst 310 mV, ff_hot).
   * - DR5
     - RANGE from high to low at a sine peak into 1 MOhm and 10 pF. The bias legs fell twenty times at once and the output moved about 60 mV.
     - serious
     - The reference shapes its switched legs over about 10 us with a MIM capacitor and a boosted feed. The 19 parts of the output devices join about 24 us after RANGE rises and the stack copies a few microseconds later, each through a delay of its own cell (16 series pfet_01v8 of L = 20 um into a MIM capacitor).
     - follow bench, function_typical (1.95 mV) and function_corners (worst 2.73 mV, ss_cold); reference_legs rows range_edge_rise (6.5 to 10.6 us) and range_edge_fall (10.2 to 15.0 us); range_recovery (worst 34.6 us). The glitch is 18 to 22 mV, against 55 to 68 mV without the delayed join, and still above the 20 mV aim at tt and ss_cold (stretch row range_glitch).
   * - DR6
     - Model agreement at 150 mV from either rail in the high range. The model had no front-end gain and ran the output stage without its class-AB control.
     - serious
     - The front-end bench is to record offset, Gm and output resistance with the output stage attached, and the output stage is to run with its floating pair and stacks.
     - Not built yet: the model and its rows stand in the pending list.
   * - DR7
     - Supply current at typical. The table left out the reference's output legs, counted the tail twice, and took the output quiescent current as exact.
     - serious
     - Corrected budget, and every translinear replica drawn from the finger width and length of the device it copies, ratios by finger count.
     - supply bench, rows supply_low (0.600 uA at tt), output_quiescent_low (126 to 249 nA) and output_quiescent_high (2.0 to 5.0 uA, every corner). Over 10 mismatch samples at tt the low-range value spans 123 to 228 nA (row output_quiescent_mismatch).
   * - DR8
     - Any input above the hand-over. With the follower body at VSS its gain is about 0.77, and gm fell 23%.
     - minor
     - Followers with their bodies on their own sources, in an isolated p-well.
     - input_share rows input_gm_min (worst 0.925, ss_cold, high range) and input_gm_max (worst 1.073, ss_cold). The planted fault follower_body_on_vss takes input_gm_min to 0.863 at tt (0.86 to 0.89 at every corner and in both ranges), and the faults check catches it.
   * - DR9
     - Low range at ff_hot with the input at 100 mV. Pair 1 kept only 50 to 70 mV of drain voltage and the loop gain fell about 20 dB.
     - minor
     - Folding nodes held near 0.1 V (3.5 VT) by the cascode bias, so pair 1 keeps its drain voltage at the 100 mV end.
     - error_span_low at ff_hot (0.086 mV); folding_sink_vds includes the 100 mV end.
   * - R1
     - Start-up with the reference stuck at zero current, high range, 1 ms ramp, INP at mid-supply. The load holds OUT at mid-supply, which is also its final value, so the row times about 0 us and passes.
     - serious
     - Every start-up run holds INP 0.4 V above mid-supply, requires OUT to end within 10 mV of INP, supply current to flow and the folding bias line to be live, and gives no value otherwise.
     - startup bench, row startup (worst 86 us, ss_cold); the bench tests with the stand-ins dead and no_bias, which must give no value.
