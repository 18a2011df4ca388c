# Bomlix receiver macro

Bomlix is a hard receiver macro for pulsed time-of-flight lidar in IHP
SG13G2, built on 1.2 V sg13_lv devices. One channel turns the current pulse
of an avalanche photodiode into three timing edges for a TDC: stop1 and
stop2 at the rising and falling crossings of a lower threshold, and stop3
at the rising crossing of an upper one. Together they let the TDC measure
pulse width and rise time and remove the walk of leading-edge timing. The
macro powers down between laser shots and wakes in a defined time.

```
 inp ──┬──────────────┐                                          ┌► comp L ─┐      ┌► and2  ─► buf ─► stop1
 (APD) │  rx_tia  ┌───┴──┐  tp/tn  ┌────────┐   ┌────────┐  vop  │          ├─► mask ─► nand2 ─► buf ─► stop2
       │  half A  │ CS + │────────►│ rx_    │──►│ rx_    │──────►┤          │  latch └► and2  ─► buf ─► stop3
 inn ──┤  half B  │  Rf  │────────►│postamp │──►│postamp │──────►┤          │    │
(dummy)│          └──────┘         └───▲────┘   └───┬────┘  von  └► comp U ─┘    └─► ready
       │                               │ rx_offset  │ (acquire, then hold)   ▲ thl[5:0]   ▲ thu[5:0]
       │                               └────────────┘                     rx_dac L     rx_dac U
  iref ─► rx_bias: cascode mirrors from iref, constant-gm core for the TIA and post-amplifiers
  pd, clk, bias_cycles, amp_cycles ─► rx_sequencer ─► bias_req, amp_req, acquire, unmask_req
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), the review findings
and their coverage are in [doc/design_review.rst](doc/design_review.rst),
and the design failures met so far are in
[doc/design_failures.rst](doc/design_failures.rst).

## Results

The tables below are the ones that `signoff run` writes to spec/table.md,
copied by scripts/results_table.tcl. rx_core (TIA, post-amplifiers and offset
loop) is drawn by layout/rx_core.tcl and simulated as its Magic extraction
(capacitance only) in every chain row and whole-macro bench, so a row marked
"met on the schematic" holds the other blocks as schematics and rx_core as
extracted. The first table is the receiver macro, the second the drawn core
alone.

<!-- results begin -->
Figures from the full CI run (.ci/run on a clean clone of commit 72ff481, 21 December 2026, 17.7 minutes on 8 cores and 94 CPU-minutes): signoff run of signoff/bomlix.toml (first table) and of signoff/rx_core.toml (second table), rx_core simulated as its extraction and the other blocks as schematics. signoff/pending gives why each missed row is open.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential chain transimpedance at 10 MHz with the offset loop holding, extracted layout | at least 90 | 91.843 | dBohm | ff_hot | 91.843 | 94.811 | met on the schematic |
| -3 dB bandwidth of the differential chain transimpedance, extracted layout | at least 200 | 297.02 | MHz | ss_hot | 297.02 | 459.81 | met on the schematic |
| output noise from .noise integrated to 1 GHz over midband transimpedance, extracted layout | at most 150 | 119.98 | nA | ff_cold | 99.13 | 119.98 | met on the schematic |
| latest minus earliest stop1 over 1.8 uA to 1.8 mA, lower threshold at the code nearest 0.9 uA at the input, transistors | at most 1.5 | 1.8154 | ns | ss_hot | 1.4782 | 1.8154 | missed on the schematic |
| stretch goal for stop1 walk | at most 1.2 | 1.8154 | ns | ss_hot | 1.4782 | 1.8154 | missed on the schematic (stretch) |
| 1 when stop2 - stop1 never falls as the amplitude rises | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| 1 when stop3 - stop1 never rises as the amplitude rises, wherever stop3 occurs | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| least reverse bias of any junction on the input and amplifier nodes during the 1.8 mA pulse | at least 0 | 20 | mV | ff_cold | 20 | 38.5 | met on the schematic |
| stop1 jitter at 45 uA, from .noise and the edge slope (an estimate) | at most 20 | 32.377 | ps | ff_cold | 25.343 | 32.377 | missed on the schematic (stretch) |
| stop edges in 1 us with 30 mV 100 MHz bounce, quiet input, lower threshold code 9 | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| power-down release to ready, transistors with the sequencer | at most 300 | 282.78 | ns | ss_hot | 262.44 | 282.78 | met on the schematic |
| differential chain output at ready against its settled value | at most 2 | 1.223 | mV | ss_hot | 0.196 | 1.223 | met on the schematic |
| stop edges while ready is low, with pulses through power-down entry and wake-up | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| all supplies, awake and idle with the clock running | at most 15 | 14.452 | mA | tt | 14.452 | 14.452 | met on the schematic |
| analog supply in power-down with the clock stopped | at most 5 | 2.7137 | uA | ff_hot | 2.7137 | 2.7137 | met on the schematic |
| lower threshold at code 9 from DAC and comparator mismatch, referred to the chain output, untrimmed | at most 3 | 2.1213 | mV | ff_hot, sigma of 30 samples | 1.84 | 2.1213 | met on the schematic |
| wake-up, then one 9 uA pulse gives stop1, stop3 and stop2 once each, in order | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| the same at every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| phase margin of the shunt-feedback loop of each TIA half | at least 45 | 59.28 | deg | ff_cold | 59.28 | 83.2 | met on the schematic |
| 1 when the constant-gm core reaches 5% of its final current within 100 ns, from power-down release and from a 1 us supply ramp | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| phase margin of the offset feedback loop while it acquires | at least 45 | 71.18 | deg | ss_cold | 71.18 | 85.99 | met on the schematic |
| model stop1 walk against the transistors, same sweep | at most 100 | 18.6 | ps | tt | 18.6 | 18.6 | met on the schematic |
| self-checking bench of the sequencer around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with 5% derate | at least 0 | 5.768 | ns | tt | 5.768 | 5.768 | met |
| worst hold slack at the slow and fast corners with 5% derate | at least 0 | 0.063 | ns | tt | 0.063 | 0.063 | met |
| violations left by the detailed router | at most 0 | 0 |  | tt | 0 | 0 | met |
| bounding box of the drawn TIA and post-amplifier core | no limit | 36379 | um2 | the bounding box of rx_core | 36379 | 36379 | measured (stretch) |
| comparator L trips once each way at codes 0, 9, 30 and 63, in rising order | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| stop edges in 300 ns of bounce with the dummy 1 % high and 1 % low and device mismatch | at most 0 | 0 | edges | tt sample 1 | 0 | 0 | met on the schematic |
| stop1 edges beyond the first in the slot of each sweep pulse | at most 0 | 7 | edges | ss_cold | 0 | 7 | missed on the schematic |
| pulses of 1.8 uA in seeded input noise that do not give exactly one stop1, one stop2 and no stop3 | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth of the drawn core's differential transimpedance, extracted, biased by the bias cell and loaded by both comparators | at least 200 | 297 | MHz | ss_hot | 297 | 459.81 | met |


<!-- results end -->

## Use

Two commands serve a fresh machine:

| Command | What it does |
|---|---|
| `make` | netlists the schematics, builds the sequencer for ngspice, draws and extracts rx_core and runs the main job, the function bench at the typical corner |
| `make test` | everything CI runs: netlists, the sequencer build, an Icarus compile of the RTL, the measurement tests and `signoff run` on every configuration in signoff/, with signoff/pending printed first |

`make sim BENCH=walk CORNER=ss_hot` runs one bench at one corner.
`make sequencer-bench` runs the self-checking sequencer testbench around the real-number model in Icarus.
`make sequencer-reset` runs the Icarus reset test of the sequencer.
`make flow` takes the sequencer through the stock OpenROAD flow and prints its worst slack and router violations.
`make blocks` runs the block testbenches benches/block/*_tb.sp, with rx_core extracted first, and `tclsh benches/block/rx_comparator_corner.tcl CORNER` and `tclsh benches/block/rx_comparator_mc.tcl CORNER SAMPLES [INSTANCE ...]` give the comparator's gain, trips and delays and its offset by device group; all of them run outside CI.
`make -j4 crossed` runs each block's shortest bench at the crossed corners of doc/crossed_corners.rst, outside CI.
`make block-current` prints the supply current of each analog block at every corner, and `make plots` draws the datasheet's curves from the last complete sign-off run with gnuplot; both run outside CI.
`make model-sweep` runs the real-number model over 241 amplitudes with the parameters that the model bench fitted at each corner in the last complete sign-off run, and writes doc/model_sweep_CORNER.rst; it also runs outside CI.

The project needs `signoff`, the sign-off command of this machine, besides
xschem, ngspice with d_cosim, Verilator, Icarus Verilog, tclsh with tcllib
and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS`
from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failing
item stands in signoff/pending with its reason.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol a block, and the top bomlix_rx |
| rtl/ | the sequencer in SystemVerilog, its vector wrapper for d_cosim and the real-number model of the macro |
| tb/ | the Icarus testbench of the sequencer around the model, and its reset test |
| flow/ | the OpenROAD flow script of the sequencer, its SDC and settings |
| spice/ | the sequencer's d_cosim subcircuit |
| layout/ | the Magic script that draws rx_core, and its KLayout post-steps |
| benches/ | the ngspice decks, the shared board file, the post scripts, the model bench (block decks, fits and the model sweep testbench), and the configurations of the crossed corners and datasheet runs outside CI |
| scripts/ | Tcl: netlist checks, waveform measurements, finger merging of the extraction, results tables and datasheet curves |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | measurement tests, their cases and the planted faults |
| doc/ | datasheet, design review, design failures, crossed corners and the model's fine amplitude sweeps |
