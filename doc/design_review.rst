Design review
=============

The plan was reviewed before design work by working concrete cases through it: headroom, range, stability and start-up at the worst corner, with real loads and parasitics, and the budgets recomputed from the SKY130 model cards. A second reading of the plan and the specification added the start-up case R1, a review of the first landing added R2 to R4, a review of the error-and-noise model and its benches added M1 to M4 and R5 to R9, a review of the power-down plan added P1 to P4, and a review of the fourth landing added M5 and R10 to R14. Each finding below is a case that failed, with the fix that the design carries and the run that covers it. A row's figures are those of the run that covered the finding when its fix went in, brought to later runs where a bench that covers it was rerun; the current figures of every row are in the README's results table and the datasheet.

Unless a row says otherwise, its figures come from ``signoff sim signoff/buffer.toml`` on every bench of the buffer at tt, ss_cold and ff_hot, with all four leaves simulated from their extracted layouts (capacitance only, each device's parallel fingers merged); these are the benches and netlists that ``signoff run signoff/buffer.toml`` judges. Figures of the whole drawn buffer come from ``signoff run signoff/buffer_drawn.toml``. The tail-share rows come from ``signoff sim signoff/input_stage_schematic.toml input_share`` on the input stage's schematic, because an extracted netlist has no name for the steering device whose current they read. Every bench drives RANGE through 1 kOhm with a 1 ns edge, and ties EN high through 1 kOhm except the benches that drive it (shutdown, wake, mode, out_edge and pins), which drive it the same way.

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
     - stability bench on the four extracted leaves, rows phase_margin_low (worst 62.5 deg, ff_hot) and phase_margin_high (worst 69.5 deg, ff_hot); on the whole extracted layout, phase_margin_high_drawn (worst 69.3 deg, ff_hot, ``signoff run signoff/buffer_drawn.toml``). The loop gain and phase of all six cases are plotted in ``doc/plots/loop_gain.png`` in place of a list of poles, which ngspice's pole-zero analysis could not give (see the design notes).
   * - DR2
     - Error sweep above about 1.15 V. A steering gate at a fixed VDD-0.55 V passed about 1e-5 of the tail, so pair 2 never took over.
     - serious
     - The steering gate is held by a pfet_01v8 diode of the same L at 1 I_B, and the steering device is 250 fingers of the diode's finger.
     - input_share bench on the schematic, rows pair2_share_high_end (worst 0.9952, ff_hot) and steer_headroom (worst 220 mV, ss_cold); error_span_low on the four extracted leaves (worst 0.097 mV, ss_cold).
   * - DR3
     - High range at ss_cold. The PMOS class-AB loop needed 1.67 to 1.82 V against a 1.7 V supply.
     - serious
     - The floating PMOS is 20 fingers at L = 0.25 um in its own n-well with its body on its source, and each stack's copy of an output device is split 1:19 like the output.
     - class_ab_bias bench, row class_ab_headroom (worst 169 mV left on the stack's sink, ss_cold); tracking_high (worst 0.29 mV, ss_cold). The crossings of the ranges are in the design notes.
   * - DR4
     - Low range at ff_hot. An output NMOS sized for 140 uA ran at a thousandth of that density, and GN fell below the compliance of the folding sink and cascode.
     - serious
     - Output devices of 7 plus 133 fingers, the 133 parked at their rail in the low range, and the class-AB stacks split in the same ratio.
     - class_ab_bias bench, rows gn_low (worst 463 mV, ff_hot), gn_high (worst 459 mV, ff_hot), folding_sink_vds (worst 93 mV, ss_cold) and folding_cascode_vds (worst 300 mV, ff_hot); gn_low also in ``signoff/summing_stage.toml`` on the extracted summing stage alone (worst 465 mV, ff_hot).
   * - DR5
     - RANGE from high to low at a sine peak into 1 MOhm and 10 pF. The bias legs fell twenty times at once and the output moved about 60 mV.
     - serious
     - The reference shapes its switched legs over 10 to 20 us with a MIM capacitor and a boosted feed (reference_legs rows below). The 19 parts of the output devices join once the reference has moved its bias and the stack copies a few microseconds later (the datasheet's RANGE join row, follow bench), each through a delay of its own cell (16 series pfet_01v8 of L = 20 um into a MIM capacitor).
     - follow bench, function_typical (1.94 mV) and function_corners (worst 2.79 mV, ss_cold); reference_legs rows range_edge_rise (10.1 to 18.2 us) and range_edge_fall (11.8 to 17.4 us), each leg loaded by its receiving stage, slower than on the schematics because of the reference's extracted wiring on GH and NGH (design notes); range_recovery (worst 36.3 us). With the slow RANGE edge of the first landing the glitch was 18 to 22 mV, against 55 to 68 mV without the delayed join; for the glitch with RANGE driven like a logic gate see R4.
   * - DR6
     - Model agreement at 150 mV from either rail in the high range. The model had no front-end gain and ran the output stage without its class-AB control.
     - serious
     - The front-end bench is to record offset, Gm and output resistance with the output stage attached, and the output stage is to run with its floating pair and stacks.
     - model bench: model_agreement 0.028, 0.045 and 0.073 mV at tt, ss_cold and ff_hot against the transistors' error span of up to 0.159 mV (high range, ff_hot); thd_high -80.7 to -74.8 dB (model).
   * - DR7
     - Supply current at typical. The table left out the reference's output legs, counted the tail twice, and took the output quiescent current as exact.
     - serious
     - Corrected budget, and every translinear replica drawn from the finger width and length of the device it copies, ratios by finger count.
     - supply bench, rows supply_low (0.599 uA at tt; 0.438 uA at ss_cold and 0.831 uA at ff_hot, where the row does not bind; see R5), output_quiescent_low (109 to 263 nA) and output_quiescent_high (1.93 to 4.92 uA, every corner). Over 10 mismatch samples at tt the low-range value spans 125 to 259 nA (row output_quiescent_mismatch). The output devices and their class-AB copies are drawn from one finger each (design notes).
   * - DR8
     - Any input above the hand-over. With the follower body at VSS its gain is about 0.77, and gm fell 23%.
     - minor
     - Followers with their bodies on their own sources, in an isolated p-well.
     - input_gm bench on the extracted stage in ``signoff/input_stage.toml``, rows input_gm_min (worst 0.916, ss_cold) and input_gm_max (worst 1.050, tt), with the summing and output stages as its load (see R6). The planted fault follower_body_on_vss, on the schematic in ``signoff/input_stage_schematic.toml``, takes input_gm_min to 0.836 at tt (0.832 to 0.839 at the three corners), and the faults check catches it; in the layout, the planted fault follower_without_deep_nwell is caught by LVS.
   * - DR9
     - Low range at ff_hot with the input at 100 mV. Pair 1 kept only 50 to 70 mV of drain voltage and the loop gain fell about 20 dB.
     - minor
     - Folding nodes held near 0.1 V (3.5 VT) by the cascode bias, so pair 1 keeps its drain voltage at the 100 mV end.
     - error_span_low at ff_hot (0.092 mV); folding_sink_vds includes the 100 mV end.
   * - R1
     - Start-up with the reference stuck at zero current, high range, 1 ms ramp, INP at mid-supply. The load holds OUT at mid-supply, which is also its final value, so the row times about 0 us and passes.
     - serious
     - Every start-up run holds INP 0.4 V above mid-supply, requires OUT to end within 10 mV of INP, supply current to flow and the folding bias line to be live, and gives no value otherwise.
     - startup bench, row startup (worst 94 us, ss_cold); the bench tests with the stand-ins dead and no_bias, which must give no value.
   * - R2
     - The error under mismatch, with no trim. Without mismatch the low-range error change across 100 mV to VDD-100 mV was 0.07 to 0.09 mV. Over 20 mismatch samples at tt (error_sweep, signoff's default seed) it spanned 0.10 to 13.48 mV, and 16 of the 20 exceeded 1.5 mV. The offset at VDD-150 mV had a sigma of 6.14 mV against 1.99 mV at mid-supply (offset bench, 20 samples, schematic). Once the tail has moved, pair 2 (20/0.5 um, 10 um2 a device) and its followers (4/4 um) set the offset, and the hand-over steps the error by the difference between the two pairs' offsets.
     - serious
     - An offset budget by matched group (``make offset-budget``, in the design notes) sized the stage: both pairs 160/2 um pfet_01v8_lvt in 16 fingers (320 um2 a device), followers and their sinks 8/8 um in 2 fingers, folding sinks 12/8 um in 4 fingers, PMOS mirror 32/2 um in 8 fingers. The pairs are drawn as common-centroid rows with dummies on one axis of symmetry. Two stretch rows of the project's own print the figures.
     - offset bench, offset_sigma 1.30 mV and stretch row offset_high_sigma 1.58 mV (tt, 20 samples, four extracted leaves; 1.43 and 1.43 mV over 100 samples run outside CI); stretch row error_span_mismatch 0.067 to 3.32 mV with 3 of 20 samples above 1.5 mV (tt), so it stays missed; the design notes give the trade-off that stops further progress. Every locked row and every project row is met at every corner except three stretch rows of the project's own, range_glitch (R4), error_span_mismatch and thd_high_mismatch, which stay missed; the lowest phase margin is 62.5 deg (ff_hot, low range).
   * - R3
     - A failed ``meas`` in a loop. A bench that measured inside a loop could print a figure for a case whose measure found nothing: stability's margin at an earlier case's crossing when the loop gain never crosses 1, settling's low-range pass after the high-range one, input_share's ``vsd99`` at the second scale, startup's ``last_out``. Run here with ngspice 45, a failed ``meas`` left no vector at all, because each pass makes a new plot, so the old value did not carry over in these benches; the structure still relied on it not doing so.
     - moderate
     - Every pass of every looping bench removes its plots (``destroy all``) before it measures again, checks each measured vector with ``$?&name`` before use, and prints ``NAME = failed`` for a case whose measure found nothing.
     - bench tests in ``tests/`` (40 pass) on stand-ins added for this: a loop gain that stays below 1 in the high range at mid-supply, the fifth of six stability cases, which must give no margin there and the right margins elsewhere; a low range that lags or rings and never enters its settling band while the high range settles; a steering device that never takes 99% of the tail at the second bias scale (input_share); a follower clipped short of VDD-150 mV (tracking); and a start-up whose crossing falls in the first step after the supply is up.
   * - R4
     - RANGE from a logic gate. Every bench drove RANGE straight from an ideal source with a 100 ns edge. Driven through 1 kOhm with a 1 ns edge, the follow bench gave a glitch of 48.9 mV at tt, 77.1 mV at ss_cold and 28.6 mV at ff_hot (extracted stage), against 18 to 22 mV with the slow edge. On the falling edge the park switches, driven by RANGE itself, closed about 12 ns before the join switches opened, so the parked rails pulled GN, PM and NM through closed gates.
     - moderate
     - Every bench feeds RANGE through 1 kOhm with a 1 ns edge. Inside the output and summing stages each park switch has a series switch driven two inverters after the join signal, so a part is parked only once its join has opened, and two more inverters sharpen the join edge so that the GP and GN gates switch within a nanosecond. No leaf or port is added.
     - follow bench, stretch row range_glitch 22.7 mV at tt, 21.2 mV at ss_cold and 24.6 mV at ff_hot when the fix went in, all on the rising edge (the falling edge gives 9.6 to 12.1 mV). Those figures were taken under the trapezoidal rule, which scattered the glitch by several mV with the time step; under Gear, which the follow bench now uses, it was 20.8, 21.6 and 24.4 mV with the reference, summing and output stages on their schematics, and on the four extracted leaves it is 24.3, 25.8 and 33.0 mV, with range_recovery 20.9 to 36.3 us (``make datasheet``; design notes). The rising-edge glitch comes from the bias ramp before the join; two further attempts on it, recorded in the design notes, made it worse, so range_glitch stays a missed stretch row.
   * - M1
     - THD of the model against the transistors. A transient of the whole buffer at tt (1 Vpp, 200 Hz, 5 kOhm and 10 pF, high range, FFT of five periods) gave -78.4 dB where the model printed -88.1 dB; at 50 Hz the two agreed (-87.2 against -89.5 dB). The model took one output transfer Zt at mid-supply, so its dynamic term was linear in Vout, while the class-AB current swings from about 3 uA to 100 uA across the sine and the loop gain at 200 Hz moves by 10 dB with it.
     - serious
     - Zt(f, Vout) is taken at 19 output levels across the 1 Vpp window, closest at mid-supply, and the drive at each instant of the sine takes each harmonic through the admittance at the level where the output is. The model command also runs the transient of the whole buffer and prints thd_transistor_db and thd_gap_db.
     - model bench, project row model_thd_gap: 0.32, 0.39 and 0.19 dB at tt, ss_cold and ff_hot (model -77.5, -74.8, -80.7 dB against the transistors' -77.8, -75.2, -80.9 dB); under 5 mismatch samples at tt the two agree within 0.3 dB (design notes). ``doc/plots/thd.png`` draws both spectra.
   * - M2
     - Agreement that cannot fail. Without mismatch the transistors' own error span is 0.05 to 0.15 mV, so a model predicting zero error gives 0.110, 0.105 and 0.142 mV and passes the 0.3 mV row; so do a model with gm's sign flipped or doubled, the offset's sign flipped, or the gm step's edges swapped.
     - serious
     - Project row model_agreement_mismatch runs the model over 5 mismatch samples at tt, where each sample's error spans a millivolt or so. Every deck of one sample draws the same mismatch as its whole-buffer run, shown in the design notes by the decks' supply currents.
     - model bench, row model_agreement_mismatch: 0.026 to 0.047 mV over the 5 samples at tt, where the error spans up to 2.31 mV; the input and summing noise decks of each sample draw the same mismatch, their supply currents agreeing within about 1 part in 10^8 (design notes). With the fourth landing's samples, other draws, the front end's offset at mid-supply agreed with the whole buffer's error within 1.3 uV in every sample.
   * - M3
     - The model's noise was the whole buffer's input noise times the closed-loop transfer, so it matched the transistors to 0.0002 dB by construction and no figure tested its composition.
     - moderate
     - The input stage's .noise (loaded by the summing stage, its output currents read by ammeters) and the summing stage's .noise (loaded by the output stage, the input stage held out for AC) are referred to the input through the input stage's own Gm and carried to OUT by the closed loop. dynamic_range_low stays on the composed figure.
     - model bench, project row model_noise_gap: 0.047, 0.047 and 0.048 dB at tt, ss_cold and ff_hot, and 0.04 to 0.17 dB over 5 mismatch samples at tt; dynamic_range_low 87.3 to 87.5 dB. The folding-mirror fault, which failed dynamic_range_low at 68.6 dB on the schematic, is now drawn in the layout too with its finger width kept; it lowers the dynamic range only to 79.7 dB at tt and is caught by output_quiescent_low (design notes). The noise composition stays held by the mutation tests (M4).
   * - M4
     - No test covered the model's composition. All 19 model tests still passed with gm's sign flipped, gm doubled, the dynamic drive doubled, the noise density doubled, the offset's sign flipped, or the gm step's edges swapped.
     - moderate
     - Known-answer tests of the front end and output stage readers on behavioural decks driven by the model's own staircases, of the drive through a one-pole transfer, of the sine response of a level-dependent drive against its closed-form third harmonic, and of the output noise of flat and 1/f densities through a one-pole loop. Each mutation is a patch in ``tests/mutations/``.
     - ``tests/test_model_mutations.py`` applies each of the six mutations to a copy and requires ``tests/test_model.py`` to fail; every one is caught (the design notes list which test catches each). No mutation is a listed miss.
   * - R5
     - Low-range supply current at ff_hot. The RANGE inverter and the second delay inverter of the summing and output stages (eight devices) were drawn at L = 0.15 um, and the low range drew 0.851 uA at ff_hot.
     - moderate
     - The eight devices are drawn at L = 0.5 um with their labels saying so.
     - supply bench: 0.795 uA at ff_hot and 0.597 uA at tt (supply_low) on the schematics of the day, 0.831 and 0.599 uA on the four extracted leaves; follow bench at every corner: glitch 22.8, 21.7 and 24.4 mV and range_recovery 28.0, 34.4 and 19.8 us at tt, ss_cold and ff_hot, within 0.5 mV and 0.3 us of their earlier figures.
   * - R6
     - Block benches without their next stage. reference_legs loaded each leg with a 1/4 um diode, where the receiving gates are 20 to 320 um2 (about 1.8 pF on IB_TAIL). input_gm used ideal bias currents and held FOLDP and FOLDN at 0.12 V, where the buffer holds them at about 0.10 V (low range) and 0.15 V (high range).
     - moderate
     - reference_legs loads IB_TAIL and IB_SHIFT with the input stage and the other legs with the summing stage driving the output stage at unity gain. input_gm runs the reference, the extracted input stage, ammeters, the summing and output stages at unity gain, so the folding nodes sit where the buffer holds them. reference_legs integrates with Gear, because its ammeters rang under the trapezoidal rule (design notes).
     - reference_legs at every corner, on the four extracted leaves: range_ratio_min 19.88, range_ratio_max 21.09, range_edge_rise 10.1 to 18.2 us, range_edge_fall 11.8 to 17.4 us, reference_start within 110 us; range_ratio_min also in ``signoff/reference.toml`` with each leg into its receiving diode (worst 19.88, ss_cold). input_gm in ``signoff/input_stage.toml``: input_gm_min 0.916 (ss_cold), input_gm_max 1.050 (tt), with the folding nodes at 92 to 102 mV (low range) and 137 to 158 mV (high range).
   * - R7
     - RANGE undriven or slow. The buffer draws a large current with RANGE at a mid level, and a 5 kOhm load switched on at the same instant as RANGE rises, with OUT 0.5 V from mid-supply, sags OUT by some hundred mV for as long as the join takes.
     - serious for users
     - The gates that decode RANGE and EN are drawn with L = 8 um devices, so the gates themselves conduct little at a mid level; RANGE at VDD/2 now reads as high and costs the high range's current, no more. The datasheet's section on the logic pins gives the drive rules (CMOS levels from the VDD domain, never floating), the current at mid-level inputs and during a slow edge, the order of a heavy-load reading (raise RANGE, wait for the join, connect the load; remove it before lowering RANGE), the least times between changes, and how EN and RANGE interact.
     - pins bench at every corner, no row: the supply current with RANGE and with EN at 0.35 VDD and VDD/2, beside RANGE at 0 and VDD, the peak and mean current while RANGE rises in 1 ms, and the peak error with the 5 kOhm load connected 50 us after RANGE rises and at the same instant, with the time back within 5 mV (the datasheet's logic-pin table, ``make datasheet``).
   * - R8
     - Supply rejection with a notch that the datasheet hid. The low range's rejection is 16.3 dB at 10 kHz and falls to 5.6 dB at 50 kHz (tt); the high range's lowest is 15.0 dB at 630 kHz. The datasheet said only that it falls with frequency and gave 100 Hz and 10 kHz. Ripple of 10 mV at 50 kHz puts about 5 mV on OUT.
     - moderate
     - No circuit change. The psrr bench prints the lowest rejection and its frequency in each range, and the highest corner of a first-order VDD filter that keeps OUT within a tenth of the ripple; the datasheet gives them at each corner with a line on supply filtering. The datasheet also gains tables of output swing against load with the largest output current, and of a 5 kOhm load step.
     - psrr bench, no row: the lowest rejection and its frequency in each range at every corner are in the datasheet's main and supply-rejection tables (``make datasheet``); a VDD filter at 5 kHz or lower keeps OUT within a tenth of the ripple at every corner (the same table). swing, output_current and load_step benches, no row, in the datasheet.
   * - R9
     - Size labels that disagreed with their devices: pair 1's label gave 160 um2 where each device is 320 um2, the join delays' labels credited the MIM capacitor alone with a delay that the 16 long PMOS gates (about 1.4 pF) share, the inverters at L = 0.5 um were labelled minimum size, and NM was labelled near 0.3 V.
     - minor
     - Eleven label texts of the input, summing and output stages were corrected against their devices. The reference's schematic was read in full later, every one of its 65 labels against its device, and its two loose labels were made exact (design notes). No device changed.
     - a scratch copy of the buffer with the join MIM cut to 1 um joined at 7.2 us at tt against 23.9 us (schematic); NM at 0.45 to 0.54 V at every corner (design notes).
   * - P1
     - EN low, any corner. With NG held at VSS and K discharged, the kick device MSW (source VDD, gate K) conducts into the NG hold for the whole of shutdown.
     - serious
     - MSWE, a PMOS of 0.5/0.5 um in series with MSW's source, gated by EN's complement, opens the kick while EN is low; K is discharged by MHK, so the kick fires when EN rises.
     - shutdown bench, rows shutdown_current_typical and shutdown_current, met at every corner (the datasheet's power-down table). A scratch copy with MSWE's gate tied to VSS, so that it never opens, drew 617.8 nA at tt (shutdown bench, outside CI). The planted fault ``tests/faults/start_node_not_discharged.patch`` leaves MHK out, so K keeps the charge of the last run, the reference does not start on wake, and wake_high gives no figure; the faults check of ``signoff run signoff/buffer.toml`` requires it to fail.
   * - P2
     - Shutdown current at ff_hot. An off short-channel pfet_01v8 with VDD across it leaks tens of nA, and an EN gate copied from a short-channel inverter would add as much in each stage.
     - serious
     - Every logic gate, old and new, at L = 0.5 um or longer, the gates on the pins at L = 8 um, each with its size and reason beside it. A first cut left the summing stage's class-AB bias lines VBP and VBN floating with EN low, so the floating PMOS stayed on between the parked GP and GN and the buffer drew 423 nA at tt; two 0.5/0.5 um switches now hold VBP at VDD and VBN at VSS (design notes).
     - shutdown bench, rows shutdown_current_typical (tt) and shutdown_current (every corner), and the mode bench's rows range_change_shutdown, ramp_shutdown_fast and ramp_shutdown_slow, all met; the figures are in the datasheet's power-down table. The largest currents at ff_hot, read from the devices' operating points at the end of the shutdown bench's first case, are the park switches' and the summing stage's, each well under 1 nA (design notes).
   * - P3
     - EN low, another driver moves OUT by 1.6 V in 100 ns. Each Miller capacitor needs tens of uA; a small hold let GN and GP swing past the rails, forward-biasing junctions, and the low-range output devices conducted.
     - moderate
     - Park switches MPGP 4/0.5 um (GP to VDD) and MPGN 2/0.5 um (GN to VSS), gated by EN's two phases; the datasheet states the fastest OUT edge allowed while disabled, 1.6 V in 100 ns.
     - out_edge bench, row out_edge_shutdown (the larger of GP's and GN's excursions, at most 300 mV), met at every corner in both RANGE levels; it also prints the excursions for 30 ns and 10 ns edges, which exceed 300 mV for GP (the datasheet's power-down table).
   * - P4
     - Wake timed to within 1 mV of INP. With the untrimmed offset, about half of all parts never come within 1 mV of INP, so the wake time and the reading's energy would have no end.
     - moderate
     - The wake is timed to within 1 mV of OUT's own settled value, its mean 0.9 to 1 ms after EN rises; the bench requires that value within 20 mV of INP and OUT off before EN rose, so a buffer that never wakes gives no figure.
     - wake bench, rows wake_low and wake_high, and the mode bench's wake rows (toggle_low, toggle_high, wake_together, wake_after_pulse, wake_after_ramp_fast, wake_after_ramp_slow), all met at every corner; the wake bench also prints the energy of one reading in each range (the datasheet's power-down table).
   * - M5
     - THD at 1.4 Vpp, or any sine wider than 1.1 Vpp. The model stopped with "an output level lies outside the transfer", because its output transfer spanned mid-supply plus or minus 0.55 V while the rated swing is 150 mV to VDD-150 mV. The sine's swing and frequency were constants imported by value, so changing them moved the model's sine but not its transient. At ss_cold, 1 Vpp and 50 Hz the model was 1.44 dB off, its even harmonics 1.7 to 3.4 times the transistors'.
     - moderate
     - The output transfer is taken at 23 levels from 100 mV to VDD-100 mV, and the model stops if it falls short of the rated swing. Each sine's swing and frequency are passed to the composition and to the transient of the whole buffer alike, and the transient's reader refuses a run of another sine. The even harmonics are traced to the unsettled residue of the staircases in the static error (design notes, where the model is weakest).
     - model bench, project row model_thd_gap_wide: 0.48, 0.43 and 1.76 dB at tt, ss_cold and ff_hot (``make datasheet``); the datasheet's main table gives the model's and the transistors' THD at 1.4 Vpp. ``tests/test_model.py`` holds the swing and frequency to the composed sine and to the transient deck, and the transfer to the rated swing.
   * - R10
     - Figures without a run. DR6 gave the model's THD from an earlier model, five more rows of this table, the README's join time and six figures of the design notes carried figures from earlier runs or from none, R9 claimed a full read of the reference's schematic and seven corrected labels where the commit changed eleven, R2 said every project row is met while stretch rows were missed, and seven wire capacitors of the top level carried no reason.
     - moderate
     - Each figure named was brought to the runs of this landing or taken out, and prose cites the datasheet's generated tables where they hold a figure. The follow bench prints the join time (join_us), which the datasheet's main table gives and the README cites. The notes' loop gain at 1 Hz is now the stability bench's gain_db, the count of spurious poles is gone, and the offset trade-off and the load switch name their runs. R9 and the notes give the eleven labels, and the reference's schematic was read in full at this landing (two loose labels made exact). R2 names the missed stretch rows. The top level's estimated wire loads are gone, since the whole drawn buffer is extracted (design notes, whole buffer).
     - This table, the README and the design notes were read against the runs of this landing for the items named here. The reference's schematic was read label by label against its devices and its benches' figures (design notes, size labels).
   * - R11
     - Tests that could not see their pick. input_gm's stand-in had a flat gm, so swapping min and max passed; the datasheet's Min and Max test gave figures that rose with the corner order, so taking Min from tt alone passed; the load-step stand-in only drooped.
     - moderate
     - input_gm stand-ins whose gm slopes up and down (``tests/cases/input_gm_sloped.spice``), datasheet test figures out of corner order in both directions, and an overshooting load-step stand-in (``tests/cases/overshooting_follower.spice``). The new join-time test runs both orders of the two stages' joins.
     - ``tests/test_benches.py`` and ``tests/test_datasheet.py``. Each new test fails when the wrong pick (min and max swapped, gm normalised at another level, Min from tt alone, Max from ff_hot alone, the droop alone, one stage's join alone) is tried on a copy outside CI.
   * - R12
     - reference_legs after a failed measure. Its vectors started as 0 to 5, so a placeholder printed as a figure, and a ratio of 5e9 would have read as meeting range_ratio_min.
     - moderate
     - Each leg's measures start at -1 A, and a leg is printed only when both its currents are above zero; otherwise its ratio, edges and start time print failed, as in the looped benches.
     - Known-answer tests of reference_legs on legs_20n_400n (legs that follow RANGE), legs_dead (a reference that never starts), a leg that carries nothing, and legs_stop_at_1m35 (a run that stops before the high range) in ``tests/test_benches.py``; the bench still meets its rows at every corner in ``signoff run signoff/buffer.toml``.
   * - R13
     - Supply rejection in the table. The characteristics table gave the rejection at 100 Hz and 10 kHz alone, while the least over the sweep lies at 35 to 63 kHz in the low range and is far lower; the rise above 1 MHz is a shelf set by the 10 pF test load.
     - moderate
     - The main table gives the lowest rejection and its frequency in each range, the psrr plot marks it, and the psrr bench prints the rejection at 100 MHz with 10 pF and with 1 pF, which the supply-rejection table gives and the datasheet names as the shelf and its load.
     - psrr bench at every corner, no row (the datasheet's main and supply-rejection tables and ``doc/plots/psrr.png``, ``make datasheet`` and ``make plots``); ``tests/test_plots.py`` and ``tests/test_benches.py`` hold the marked point and the two 100 MHz figures.
   * - R14
     - Load steps other than connecting a sourcing load were not run. Removing 5 kOhm with OUT 0.5 V above mid-supply in the high range kicks OUT by about 130 mV.
     - moderate
     - The load_step bench connects and disconnects the load with OUT 0.5 V above and below mid-supply, and gives for each the larger of droop and overshoot and the recovery to within 1 mV.
     - load_step bench at every corner, no row (the datasheet's load-step table, ``make datasheet``). With OUT below mid-supply, removing the load kicks OUT away from mid-supply as far as above it; the held-out run's 4.7 to 7.2 mV is the overshoot that follows the kick.
   * - R15
     - RANGE glitch rows claimed any sine peak; RANGE rising with OUT below mid-supply sags it several times further.
     - minor
     - Datasheet and README name the measured edges and state that case in words.
     - follow bench; that case is not run.
