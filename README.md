# duiker-drive

duiker-drive is a rail-to-rail, class-AB buffer in SKY130 that excites and reads out a resistive sensor or bridge on a batteryless wearable patch. It is used at unity gain, with OUT tied to INN outside the IP. RANGE selects a low range that holds a slow sensor bias on less than a microamp and drives 1 MOhm, or a high range that drives a 5 kOhm bridge and settles fast for an ADC sample. The supply is 1.7 to 1.95 V and the temperature 0 to 70 C. There is no trim.

The input stage carries the constant-gm technique: two pfet_01v8_lvt pairs share one tail, pair 2 sits behind nfet_01v8 source followers in their own p-well, and a single steering PMOS, held by a diode of its own type and length, moves the tail to pair 2 as the input nears VDD. A folded-cascode summing stage with a cascoded PMOS mirror and floating class-AB control drives a class-AB output stage whose devices are split 1:19 by RANGE. A resistorless self-biased reference (Delta-VGS of a 1:8 PMOS pair across a triode PMOS) sends one current to each block and switches its extra legs with a shaped RANGE edge.

```
                 RANGE ------------------------------------------------+
                   |                                                   |
             +-----------+   IB_TAIL IB_SHIFT   IB_FOLD IB_CASP        |
             | reference |--------+-------------------+  IB_ABN IB_ABP |
             +-----------+        |                   |                |
                                  v                   v                v
 INP --+     +-------------+  FOLDP   +---------------+  GP  +--------------+
       +---->| input_stage |--------->| summing_stage |----->| output_stage |--+--> OUT
 INN --+     | (two pairs, |--------->| (folded       |----->| (1:19 split, |  |
       ^     |  steering)  |  FOLDN   |  cascode, AB) |  GN  |  Miller Cc)  |  |
       |     +-------------+          +---------------+      +--------------+  |
       +------------------- unity gain: OUT to INN, outside the IP ------------+
```

## Results

Every figure below was printed by `signoff run signoff/buffer.toml` on the schematic netlists of the four leaf cells (no layout is extracted yet), with estimated wire loads at the top level. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, passives high) and ff_hot (ff, 1.95 V, 70 C, passives low). Where a bench prints several values at a corner, the worst is given.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical: 1 Vpp 100 Hz follow, both ranges | at most 5 mV | 1.95 | not run | not run | met, schematic |
| function_corners: the same at every corner | at most 5 mV | 1.95 | 2.73 | 1.50 | met, schematic |
| error_span_low: error change, 100 mV to VDD-100 mV, low range | at most 1.5 mV | 0.074 | 0.091 | 0.086 | met on the schematic; pending the extracted input stage |
| tracking_high: 150 mV to VDD-150 mV, 5 kOhm | at most 3 mV | 0.22 | 0.31 | 0.19 | met, schematic |
| phase_margin_low: 10 pF and 1 MOhm | at least 50 deg | 68.5 | 70.3 | 66.1 | met, schematic |
| phase_margin_high: 10 pF and 5 kOhm | at least 50 deg | 84.5 | 85.5 | 83.2 | met, schematic |
| settling_high: 1 V step to 1% | at most 10 us | 5.11 | 6.96 | 3.81 | met, schematic |
| supply_low: low-range supply current | at most 0.8 uA | 0.600 | not run | not run | met, schematic |
| startup: 10 us and 1 ms ramps, both ranges | at most 500 us | 59.9 | 86.3 | 42.3 | met, schematic |
| thd_high: 1 Vpp 200 Hz, 5 kOhm | at most -60 dB | | | | pending: model not built |
| dynamic_range_low: 1.2 Vpp against .noise | at least 72 dB | | | | pending: model not built |
| model_agreement: model against transistors | at most 0.3 mV | | | | pending: model not built |
| offset_sigma (stretch): 20 mismatch samples | at most 2 mV | 1.99 | not run | not run | met, schematic |
| settling_low (stretch): 100 mV step to 1% | at most 60 us | 20.5 | 31.8 | 14.2 | met, schematic |

The rows marked not run at ss_cold and ff_hot are set at typical alone by the specification. The phase margin is taken at INP of 150 mV, mid-supply and VDD-150 mV, and the worst of the three is shown. The low range draws 0.60 uA and the high range 11.6 uA at typical (supply bench, tt). The output devices idle at 169 nA in the low range and 3.09 uA in the high range (supply bench, tt).

A RANGE change at a sine peak while driving 1 MOhm and 10 pF gives a glitch of 18 to 22 mV, which recovers to within 5 mV in 20 to 35 us (follow bench, every corner). The 19 parts of the output devices and of the class-AB stacks join about 20 to 35 us after RANGE rises, once the reference has moved its bias, and the stacks a few microseconds after the output. The glitch is still just above the 20 mV that the plan aims at at tt and ss_cold, and is kept as a stretch row of the project's own configuration.

The open items, rows and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make` | netlists the xschem schematics into `build/netlist/` and runs the whole buffer at the typical corner, printing its follow error, glitch, recovery and supply currents |
| `make test` | runs the bench and netlist tests in `tests/`, then `signoff run` on each configuration in `signoff/` |

CI runs `.ci/run`, which installs what is missing, builds from source and calls `make test`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.7 to 1.95 V |
| VSS | supply | ground |
| INP | input | non-inverting input, judged from 100 mV to VDD-100 mV |
| INN | input | inverting input, tied to OUT or to a Kelvin sense line at the bridge |
| OUT | output | rail-to-rail output |
| RANGE | input | static logic level: low selects the low range, high the high range |

## Sign-off

The project needs the `signoff` command, a tested sign-off tool installed on the build machine. It judges the benches in `benches/` against the locked limits in `signoff/buffer.limits.toml` at every corner. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the four leaf cells as xschem schematics, and `buffer.spice`, the hand-written top level |
| `benches/` | ngspice testbenches, one for each figure group of the limits and one for each block check |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | tests of the benches' measurements on behavioural stand-ins (`tests/cases/`), netlist rules, and planted faults (`tests/faults/`) |
| `doc/` | the design review table and the design notes |
