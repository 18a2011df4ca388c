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
The tables are filled by `tclsh scripts/results_table.tcl NOTE build/signoff/bomlix/spec/table.md build/signoff/rx_core/spec/table.md` after a complete run of `make test`. The run of this revision had not finished when it was committed, so no table stands here yet; the per-corner figures of the runs that had finished are in doc/design_failures.rst (entries 14 and 16) and in the datasheet's compensation tables.
<!-- results end -->

## Use

Two commands serve a fresh machine:

| Command | What it does |
|---|---|
| `make` | netlists the schematics, builds the sequencer for ngspice and runs the main job, the function bench at the typical corner |
| `make test` | everything CI runs: netlists, the sequencer build, an Icarus compile of the RTL, the measurement tests and `signoff run` on every configuration in signoff/, with signoff/pending printed first |

`make sim BENCH=walk CORNER=ss_hot` runs one bench at one corner.
`make sequencer-bench` runs the self-checking sequencer testbench around the real-number model in Icarus.
`make sequencer-reset` runs the Icarus reset test of the sequencer.
`make flow` takes the sequencer through the stock OpenROAD flow and prints its worst slack and router violations.
`make -j4 crossed` runs each block's shortest bench at the crossed corners of doc/crossed_corners.rst, outside CI.
`make block-current` prints the supply current of each analog block at every corner, and `make plots` draws the datasheet's curves from the last complete sign-off run with gnuplot; both run outside CI.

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
| benches/ | the ngspice decks, the shared board file, the post scripts, and the configurations of the crossed corners and datasheet runs outside CI |
| scripts/ | Tcl: netlist checks, waveform measurements, finger merging of the extraction, results tables and datasheet curves |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | measurement tests, their cases and the planted faults |
| doc/ | datasheet, design review, design failures and crossed corners |
