# duiker-drive

duiker-drive is a rail-to-rail, class-AB buffer in SKY130 that excites and reads out a resistive sensor or bridge on a batteryless wearable patch. It is used at unity gain, with OUT tied to INN outside the IP. RANGE selects a low range that holds a slow sensor bias on less than a microamp and drives 1 MOhm, or a high range that drives a 5 kOhm bridge and settles fast for an ADC sample. EN shuts the buffer down between readings: every bias current off, OUT at high impedance, leakage only, and a timed wake when EN rises. The supply is 1.7 to 1.95 V and the temperature 0 to 70 C. There is no trim.

The input stage carries the constant-gm technique: two pfet_01v8_lvt pairs share one tail, pair 2 sits behind nfet_01v8 source followers in their own p-well, and a single steering PMOS, held by a diode of its own type and length, moves the tail to pair 2 as the input nears VDD. A folded-cascode summing stage with a cascoded PMOS mirror and floating class-AB control drives a class-AB output stage whose devices are split 1:19 by RANGE. A resistorless self-biased reference (Delta-VGS of a 1:8 PMOS pair across a triode PMOS) sends one current to each block and switches its extra legs with a shaped RANGE edge.

```
           RANGE, EN ----+-----------------------------------------------+
                         |          (to every block but the input stage) |
             +-----------+   IB_TAIL IB_SHIFT   IB_FOLD IB_CASP          |
             | reference |--------+-------------------+  IB_ABN IB_ABP   |
             +-----------+        |                   |                  |
                                  v                   v                  v
 INP --+     +-------------+  FOLDP   +---------------+  GP  +--------------+
       +---->| input_stage |--------->| summing_stage |----->| output_stage |--+--> OUT
 INN --+     | (two pairs, |--------->| (folded       |----->| (1:19 split, |  |
       ^     |  steering)  |  FOLDN   |  cascode, AB) |  GN  |  Miller Cc)  |  |
       |     +-------------+          +---------------+      +--------------+  |
       +------------------- unity gain: OUT to INN, outside the IP ------------+
```

## Results

Every figure below comes from `signoff sim signoff/buffer.toml BENCH --corner C` on each bench of the buffer at tt, ss_cold and ff_hot (without mismatch, the runs of `make datasheet`; the mismatch rows from `signoff run signoff/buffer.toml`): the same benches and netlists that `signoff run signoff/buffer.toml` judges. All four leaves are simulated from their extracted layouts (capacitance only, each device's parallel fingers merged into one instance by `layout/merge_fingers.py`), joined by the hand-written top level without the wires between them; the whole drawn buffer's phase margin, row phase_margin_high_drawn, comes from `signoff run signoff/buffer_drawn.toml` on the whole extracted layout. Every bench drives RANGE through 1 kOhm with a 1 ns edge, and ties EN high through 1 kOhm except the benches that drive EN, which drive it the same way. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, passives high) and ff_hot (ff, 1.95 V, 70 C, passives low). Where a bench prints several values at a corner, the worst is given. The Source column says whether a figure comes from the four extracted leaves (extracted), from the whole extracted layout (layout) or from a schematic, or whether it comes from the error-and-noise model (the command bench `model`, built from block simulations of the same netlists). The [datasheet](doc/datasheet.rst) gives minimum, typical and maximum over the corners for these and further figures.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| function_typical: 1 Vpp 100 Hz follow, both ranges | at most 5 mV | 1.94 | not run | not run | extracted | met |
| function_corners: the same at every corner | at most 5 mV | 1.94 | 2.79 | 1.41 | extracted | met |
| error_span_low: error change, 100 mV to VDD-100 mV, low range | at most 1.5 mV | 0.084 | 0.097 | 0.092 | extracted | met |
| tracking_high: 150 mV to VDD-150 mV, 5 kOhm | at most 3 mV | 0.21 | 0.29 | 0.18 | extracted | met |
| phase_margin_low: 10 pF and 1 MOhm | at least 50 deg | 63.0 | 63.9 | 62.5 | extracted | met |
| phase_margin_high: 10 pF and 5 kOhm | at least 50 deg | 72.3 | 74.7 | 69.5 | extracted | met |
| phase_margin_high_drawn (project, `signoff/buffer_drawn.toml`): the same on the whole extracted layout | at least 50 deg | 72.0 | 74.5 | 69.3 | layout | met |
| settling_high: 1 V step to 1% | at most 10 us | 5.37 | 7.69 | 3.92 | extracted | met |
| supply_low: low-range supply current | at most 0.8 uA | 0.599 | not run | not run | extracted | met |
| startup: 10 us and 1 ms ramps, both ranges | at most 500 us | 64.6 | 94.0 | 49.8 | extracted | met |
| thd_high: 1 Vpp 200 Hz, 5 kOhm | at most -60 dB | -77.5 | -74.8 | -80.7 | model | met |
| dynamic_range_low: 1.2 Vpp against .noise | at least 72 dB | 87.5 | 87.4 | 87.3 | model | met |
| model_agreement: model against transistors | at most 0.3 mV | 0.028 | 0.045 | 0.073 | model | met |
| model_thd_gap (project): model THD against a transient of the whole buffer | at most 3 dB | 0.32 | 0.39 | 0.19 | model and extracted | met |
| model_thd_gap_wide (project): the same at 1.4 Vpp | at most 3 dB | 0.48 | 0.43 | 1.76 | model and extracted | met |
| model_noise_gap (project): dynamic range from the blocks' .noise against the whole buffer's | at most 1 dB | 0.047 | 0.047 | 0.048 | model and extracted | met |
| model_agreement_mismatch (project): model_agreement over 5 mismatch samples | at most 0.3 mV | 0.047 | not run | not run | model | met |
| thd_high_mismatch (stretch, project): thd_high over 5 mismatch samples | at most -60 dB | -59.6 | not run | not run | model | missed: 1 of 5 samples above -60 dB |
| offset_sigma (stretch): 20 mismatch samples, mid-supply | at most 2 mV | 1.30 | not run | not run | extracted | met |
| settling_low (stretch): 100 mV step to 1% | at most 60 us | 18.1 | 28.4 | 18.3 | extracted | met |
| offset_high_sigma (stretch, project): 20 samples, VDD-150 mV | at most 2 mV | 1.58 | not run | not run | extracted | met |
| error_span_mismatch (stretch, project): error_span_low over 20 samples | at most 1.5 mV | 3.32 | not run | not run | extracted | missed: 3 of 20 samples above 1.5 mV |
| range_glitch (stretch, project): RANGE rising at the positive sine peak, falling at the negative one | at most 20 mV | 24.3 | 25.8 | 33.0 | extracted | missed |
| range_recovery (project): back within 5 mV | at most 100 us | 29.6 | 36.3 | 20.9 | extracted | met |
| shutdown_current_typical (project): EN low, both ranges, INP at 0.1 V, mid-supply, VDD-0.1 V | at most 10 nA | 1.39 | not run | not run | extracted | met |
| shutdown_current (project): the same at every corner | at most 100 nA | 1.39 | 1.11 | 2.07 | extracted | met |
| out_leakage_shutdown (project): current into OUT held at 0.1 V and VDD-0.1 V, EN low | at most 1 nA | 0.235 | not run | not run | extracted | met |
| wake_low (project): EN rising to OUT within 1 mV of its settled value, 1 MOhm | at most 200 us | 60.5 | 84.1 | 43.9 | extracted | met |
| wake_high (project): the same in the high range, 5 kOhm | at most 200 us | 31.5 | 44.1 | 22.5 | extracted | met |
| out_edge_shutdown (project): GP and GN from their rails, OUT moved 1.6 V in 100 ns, EN low | at most 300 mV | 111 | 150 | 85.5 | extracted | met |
| toggle_low, toggle_high (project): EN low for 200 us, then the wake | at most 200 us | 59.0, 31.6 | 84.4, 43.9 | 42.5, 22.5 | extracted | met |
| range_change_shutdown (project): RANGE changed while EN is low, no start | at most 100 nA | 1.03 | 0.901 | 1.45 | extracted | met |
| wake_together (project): EN and RANGE rising together | at most 200 us | 31.7 | 44.3 | 22.5 | extracted | met |
| wake_after_pulse (project): a 2 us EN low pulse, high range | at most 200 us | 31.2 | 43.2 | 22.4 | extracted | met |
| ramp_shutdown_fast, ramp_shutdown_slow (project): EN low through a 10 us and a 1 ms supply ramp | at most 100 nA | 0.843, 0.832 | 0.687, 0.679 | 1.28, 1.29 | extracted | met |
| wake_after_ramp_fast, wake_after_ramp_slow (project): EN raised after those ramps | at most 200 us | 53.5, 52.9 | 76.5, 76.7 | 41.3, 39.9 | extracted | met |
| input_gm_min, input_gm_max (project, `signoff/input_stage.toml`): gm across 100 mV to VDD-100 mV against mid-supply | 0.9 to 1.1 | 0.961, 1.050 | 0.916, 1.037 | 0.955, 1.046 | extracted | met |
| range_ratio_min (project, `signoff/reference.toml`): each reference leg into its receiving diode, high over low range | at least 18 | 20.3 | 19.9 | 20.8 | extracted | met |
| gn_low (project, `signoff/summing_stage.toml`): GN at mid-supply, low range | at least 250 mV | 506 | 540 | 465 | extracted | met |
| output_quiescent_low (project, `signoff/output_stage.toml`): output quiescent current, low range | 75 to 300 nA | 164 | 106 | 266 | extracted | met |
| pair1_share_low_end, pair2_share_high_end (project): tail share at the ends | at least 0.95 | 1.000, 0.9998 | 1.000, 0.9999 | 1.000, 0.9952 | schematic | met |
| steer_headroom (project): tail VSD at 99% share | at least 120 mV | 226 | 220 | 233 | schematic | met |

The rows marked not run at ss_cold and ff_hot are set at typical alone by their configuration; the datasheet's power-down table gives the shutdown current and OUT leakage at every corner, with the energy of one reading and the OUT edge allowed while EN is low. In the Source column, *model and extracted* marks a row that holds the model to a run of the whole buffer. The input gm rows are judged in `signoff/input_stage.toml` on the same extracted netlist and printed there, and the last three rows each in the configuration of its drawn leaf, with that leaf extracted and the others from their schematics. The share and headroom rows read the steering device's current by name, which an extracted netlist lacks, so they run on the schematic in `signoff/input_stage_schematic.toml`. The phase margin is taken at INP of 150 mV, mid-supply and VDD-150 mV, and the worst of the three is shown. The low range draws more at ff_hot than at tt, where the reference current rises with temperature, and the row binds at tt alone; the datasheet's main table gives the supply and output quiescent currents over the corners.

Before the input stage was sized for matching (schematic, first landing, tt, 20 samples), the offset sigma was 1.99 mV at mid-supply and 6.14 mV at VDD-150 mV, and the error change under mismatch spanned 0.10 to 13.48 mV with 16 of 20 samples above 1.5 mV. Now (four extracted leaves, `signoff run signoff/buffer.toml`) they are 1.30 mV, 1.58 mV, and 0.067 to 3.32 mV with 3 of 20 above 1.5 mV. A sigma from 20 samples carries a standard error of about 16%: 100 samples at tt, run outside CI (`signoff sim signoff/buffer.toml offset --corner tt --samples 100`), give an offset sigma of 1.43 mV at mid-supply and 1.43 mV at VDD-150 mV on the extracted leaves, where the offset budget predicts 1.40 and 1.66 mV. Larger pairs would lower the last figure further only by pulling the low-range phase margin below the design's 55-degree aim at ff_hot; the offset budget and the trade-off are in `doc/design_notes.rst`.

RANGE rising at the positive sine peak or falling at the negative one while driving 1 MOhm and 10 pF, with RANGE from 1 kOhm and a 1 ns edge, gives the glitch and recovery of the range_glitch and range_recovery rows above (follow bench, every corner, Gear integration; the trapezoidal rule, used before, scattered the glitch by several mV with the time step, as the design notes record). RANGE rising with OUT below mid-supply is not covered by those rows: it sags OUT several times further before the join and takes longer to recover. The 19 parts of the output devices and of the class-AB stacks join once the reference has moved its bias, within the RANGE join time of the datasheet's main table (the follow bench's join_us), and are parked only after their join has opened when RANGE falls. The glitch is still above the 20 mV that the plan aims at, and is kept as a stretch row of the project's own configuration with three recorded attempts in the design notes.

### Error-and-noise model

The model bench composes the unity-gain error from the front end's offset and Gm and from the drive current that the output stage needs under the load, and compares it with the whole buffer at every input level of both ranges. Its THD takes the output transfer at 23 output levels across the rated swing, because the loop gain at 200 Hz moves by 10 dB across the sine as the class-AB current swings, and it is held within 3 dB of a transient of the whole buffer for a 1 Vpp and a 1.4 Vpp sine. Its noise comes from the input stage's and the summing stage's own .noise, each loaded by its next stage, and is held within 1 dB of the whole buffer's .noise. Without mismatch the transistors' static error spans at most 0.16 mV at any corner and the model follows it within 0.074 mV; over 5 mismatch samples at tt, where the error spans up to 2.31 mV, it follows within 0.047 mV. Under mismatch the static error's step at the pairs' hand-over sets the THD, -59.6 dB in the worst of the 5 samples, just above the stretch row's -60 dB. The figures above come from the model bench of `make datasheet` at each corner and from `signoff run signoff/buffer.toml` over the 5 samples at tt. The planted fault that shortens the folding mirror to minimum length, now in the layout as well as the schematic, raises the output devices' quiescent current beyond output_quiescent_low (the design notes give the figures). How the model is built, and which test catches each mutation of it, is described in `doc/design_notes.rst`.

![Error against input level](doc/plots/error.png)

### Layout

Each of the four leaves is drawn by one Magic script in `layout/` from the kit's device generators, with the procedures that the scripts share in `layout/common.tcl` and the RANGE join delay of the summing and output stages in `layout/join_delay.tcl`. Each leaf has a configuration of kind analog of its own (`signoff/reference.toml`, `signoff/input_stage.toml`, `signoff/summing_stage.toml`, `signoff/output_stage.toml`), which judges DRC, LVS, capacitance extraction and one row on that leaf driven through its ports as in the buffer, and two of them a planted layout fault (a follower drawn without its deep n-well, a low-range finger of the output PMOS drawn on the switched gate). Every bench of the buffer simulates the four extracted leaves.

`layout/buffer.tcl` places the four leaves as subcells and types the wires between them, with VDD and VSS as metal5 rails along the long sides and the seven ports at the cell's edge. `signoff/buffer_drawn.toml` signs the whole block off: DRC, LVS against `cells/buffer.spice` with the leaves' netlists, capacitance extraction, the LEF view, the project's row phase_margin_high_drawn on the whole extracted layout, and a planted fault that crosses the folding lines at the summing stage. The datasheet gives the area of each leaf and of the whole block, the phase margins of the whole extracted layout beside those of the four leaves, and a picture of each layout, drawn by `layout/plot.py` (`make plots`).

![Whole buffer layout](doc/plots/buffer_layout.png)

`make views` writes what an integrator places into `build/views/`: the GDS, the LEF, the extracted netlist, the hand-written netlist with the leaves' netlists in one file, the xschem symbol `cells/buffer.sym`, the Verilog black box `cells/buffer.v` and the datasheet. A test holds the ports of the netlist, the symbol, the black box and the LEF against one another.

The open items, rows and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make` | netlists the xschem schematics into `build/netlist/` and runs the whole buffer at the typical corner, printing its follow error, glitch, recovery and supply currents |
| `make layout` | draws the four leaves with Magic into `build/layout/`, then the whole buffer from them with its LEF |
| `make extract` | extracts each leaf and the whole buffer with `signoff extract` into `build/extracted/` and merges each device's parallel fingers into one instance with `layout/merge_fingers.py`, the netlists that the benches simulate |
| `make plots` | draws a picture of each leaf's layout and of the whole buffer's into `doc/plots/` from its GDS, runs the stability, settling, psrr and model benches once at tt (one `signoff sim` into `build/plots/`) and draws `loop_gain.png`, `settling.png`, `psrr.png`, `error.png`, `noise.png` and `thd.png` into `doc/plots/` with `analysis/plots.py` |
| `make datasheet` | runs the benches that the datasheet quotes at tt, ss_cold and ff_hot (`signoff sim`, into `build/datasheet/`) and writes its tables, `doc/datasheet_table.rst` and the supply rejection, swing, load step, power-down and logic-pin tables beside it, the table that sets the whole extracted layout's phase margins beside the four leaves' (`signoff sim signoff/buffer_drawn.toml stability`), and the area table from `signoff run` of the LVS and extraction of each leaf and of the whole buffer, with `analysis/datasheet.py` |
| `make views` | writes the GDS, LEF, extracted netlist, hand-written netlist with the leaves' netlists, symbol, black box and datasheet of the whole buffer into `build/views/` |
| `make offset-budget` | prints the input-referred offset sigma by matched group at tt (schematic) |
| `make test` | runs the bench and netlist tests in `tests/`, then `signoff run` on each configuration in `signoff/`, side by side: `buffer.toml` (the buffer on four extracted leaves), `reference.toml`, `input_stage.toml`, `summing_stage.toml` and `output_stage.toml` (each drawn leaf: DRC, LVS, extraction, its row, and the input and output stages' layout faults), `buffer_drawn.toml` (the whole drawn buffer: DRC, LVS, extraction, LEF, its phase margin and its layout fault) and `input_stage_schematic.toml` (the input stage's share rows and schematic fault) |

CI runs `.ci/run`, which installs what is missing (the Python packages pinned in `requirements.txt` among them), builds from source and calls `make test`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.7 to 1.95 V |
| VSS | supply | ground |
| INP | input | non-inverting input, judged from 100 mV to VDD-100 mV |
| INN | input | inverting input, tied to OUT or to a Kelvin sense line at the bridge |
| OUT | output | rail-to-rail output |
| RANGE | input | CMOS logic level from the VDD domain, always driven: low selects the low range, high the high range |
| EN | input | CMOS logic level from the VDD domain, always driven: high runs the buffer, low shuts it down (every bias current off, OUT at high impedance, leakage only) |

The datasheet's section on the logic pins gives the drive rules: the current at a mid-level input, the order of a heavy-load reading (raise RANGE, wait for the join, then connect the load; remove it before lowering RANGE), the least times between changes, and how EN and RANGE interact.

## Sign-off

The project needs the `signoff` command, a tested sign-off tool installed on the build machine. It judges the benches in `benches/` against the locked limits in `signoff/buffer.limits.toml` at every corner. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the four leaf cells as xschem schematics, `buffer.spice`, the hand-written top level, and the views `buffer.sym` (xschem symbol) and `buffer.v` (Verilog black box) |
| `benches/` | ngspice testbenches, one for each figure group of the limits and one for each block check, the power-down benches `shutdown.sp`, `wake.sp`, `mode.sp` and `out_edge.sp`, which drive EN, and the datasheet's benches that no row judges: `psrr.sp` (supply rejection), `swing.sp` (output swing against load), `output_current.sp`, `load_step.sp` and `pins.sp` (the logic pins at mid levels and a heavy load after a RANGE change) |
| `signoff/` | the sign-off configurations of the buffer and of each drawn leaf, the leaves' corners, the locked limits and the list of open items |
| `layout/` | the Magic scripts that draw the four leaves and the whole buffer, `common.tcl` and `join_delay.tcl`, which they source, `merge_fingers.py`, which merges the fingers of an extracted netlist, and `plot.py`, which plots a GDS |
| `model/` | the error-and-noise model in Python (numpy, scipy, spicelib), run by signoff as `python3 -m model`, and its block decks (`model/decks/`) |
| `analysis/` | `offset_budget.py`, the offset budget by matched group, `plots.py`, which draws the plots of `make plots` from the benches' run folders, `datasheet.py`, which writes the datasheet's tables, and `crossings.toml`, a configuration for the crossed corners that CI does not run |
| `tests/` | tests of the benches' measurements on behavioural stand-ins (`tests/cases/`), of the model's measurements on synthetic signals and broken raw files, of its block readers and composition on known answers, with the mutations of the model that those tests must catch (`tests/mutations/`), of the plot and datasheet scripts, netlist rules, and planted faults (`tests/faults/`) |
| `doc/` | the datasheet, the design review table, the design notes and the plots (`doc/plots/`) |
