.. ---------------------------------------------------------------------------
.. datasheet.rst  Bomlix receiver macro datasheet
.. ---------------------------------------------------------------------------

Bomlix receiver macro
=====================

1. Description
--------------

Bomlix is one receiver channel for a pulsed time-of-flight lidar in IHP
SG13G2, on 1.2 V sg13_lv devices. The photodiode current enters a
pseudo-differential shunt-feedback TIA whose second half sees only a matched
board dummy, so supply and ground bounce arrive in common mode. Two
resistively loaded differential post-amplifiers follow, and an offset loop
trims the chain during wake-up and then holds its correction. Two
continuous-time hysteretic comparators compare the chain output with the
thresholds of two 6-bit rppd string DACs. The lower comparator gives stop1
at its rising crossing and stop2 at its falling crossing, and the upper one
gives stop3 at its rising crossing. From the three edges the TDC measures
pulse width and rise time and corrects the walk of the leading edge.

A sequencer powers the bias, then the amplifiers, acquires the offset and
then unmasks the stops. A latch passes the unmask only while both
comparators rest, or at power-down once a clock-free timeout has run out
(section 3.2), so a change of the mask while both comparators rest never
cuts or makes a stop edge.

The blocks and their signals are shown below.

::

   inp ──┬──────────────┐                                          ┌► comp L ─┐      ┌► and2  ─► buf ─► stop1
   (APD) │  rx_tia  ┌───┴──┐  tp/tn  ┌────────┐   ┌────────┐  vop  │          ├─► mask ─► nand2 ─► buf ─► stop2
         │  half A  │ CS + │────────►│ rx_    │──►│ rx_    │──────►┤          │  latch └► and2  ─► buf ─► stop3
   inn ──┤  half B  │  Rf  │────────►│postamp │──►│postamp │──────►┤          │    │
  (dummy)│          └──────┘         └───▲────┘   └───┬────┘  von  └► comp U ─┘    └─► ready
         │                               │ rx_offset  │ (acquire, then hold)   ▲ thl[5:0]   ▲ thu[5:0]
         │                               └────────────┘                     rx_dac L     rx_dac U
    iref ─► rx_bias: cascode mirrors from iref, constant-gm core for the TIA and post-amplifiers
    pd, clk, bias_cycles, amp_cycles ─► rx_sequencer ─► bias_req, amp_req, acquire, unmask_req

2. Ports
--------

The macro has the following ports. Thresholds and cycle counts are static.

.. list-table::
   :header-rows: 1
   :widths: 20 8 72

   * - Port
     - Dir
     - Description
   * - inp
     - in
     - photodiode anode; photocurrent flows into the pin
   * - inn
     - in
     - dummy input; the board matches the photodiode capacitance on it
       within 1 %
   * - iref
     - in
     - 10 uA reference current, sunk by the macro
   * - pd
     - in
     - power-down, active high, asynchronous. It is the sequencer's only
       reset and must be high while the supplies come up.
   * - clk
     - in
     - 100 MHz clock, needed only for wake-up
   * - thl[5:0], thu[5:0]
     - in
     - lower and upper threshold codes, 3.016 mV a step at the chain output
       at tt
   * - bias_cycles[3:0]
     - in
     - clock cycles from pd release to amplifier enable (default 4)
   * - amp_cycles[4:0]
     - in
     - clock cycles of offset acquisition (default 18)
   * - stop1, stop2, stop3
     - out
     - timing edges, each from a sg13g2_buf_4; each event is a rising edge
   * - ready
     - out
     - high while the stops are unmasked, from a sg13g2_buf_4
   * - vdda, vssa
     - supply
     - analog, 1.14 to 1.26 V
   * - vddd, vssd
     - supply
     - sequencer, stop logic and buffers, at the voltage of vdda

3. Operation
------------

3.1 Wake-up
~~~~~~~~~~~

pd is synchronised by two flip-flops for release. The sequencer then raises
bias_req for bias_cycles, then amp_req with acquire for amp_cycles, then
holds and raises unmask_req one cycle later. In the second half of
acquisition an echo that raises comp L freezes the offset integrator until
the hold, so the correction keeps the value it had before the echo. The
freeze is armed only once comp L has been seen low in the second half, and
the second half counts only while armed.
The clock edge that arms the freeze is not counted, so acquisition lasts
amp_cycles + 1 cycles when comp L rests low, and a count of 0 acts as 1.
At the default counts ready follows pd release by 262 to 283 ns, the longer
time with a chain offset that keeps comp L high at the midpoint. While comp
L stays high the second half never starts, so ready waits for a quiet
chain output and has no timeout.

3.2 Power-down
~~~~~~~~~~~~~~

pd clears the sequencer at once and unmask_req falls. The latch masks the
stops as soon as both comparators and their delayed copies rest, or once a
clock-free timeout of about 70 ns (rppd and MIM) has run out, so a
comparator that rests high cannot hold the macro awake. If comp L is still
high when the timeout runs out, stop2 rises once as ready falls. amp_en and
bias_en fall after ready through kit delay cells, and power-down completes
without a clock.

3.3 Thresholds
~~~~~~~~~~~~~~

A threshold code k sets the DAC threshold to k x 3.016 mV, referred to the
chain output, at tt. Comparator L rises about half its hysteresis above the
DAC threshold and falls about half below it, and the hysteresis grows at the
top codes. At tt comp L rises at 31.8 mV with 11.4 mV of hysteresis at
code 9 (DAC threshold 27.1 mV), and at 200.2 mV with 25.2 mV of hysteresis
at code 63 (DAC threshold 190.0 mV); at ss_cold the hysteresis at code 63 is
84 mV (threshold_codes, the DAC and comparator schematics driven by a source
in place of the chain, full CI run of commit e78d378). The span is iref
times rppd, while the chain transimpedance follows Rf, the resistor ratios
and the TIA's loop gain. At a fixed code the threshold referred to the input
still moves with process and temperature, so the code nearest 0.9 uA must be
chosen for the conditions; section 5 gives it at each corner. Code 13 lies
nearest 0.9 uA at tt (walk bench). At thl 0 and 1 comp L rests high at zero
input, so ready never rises, and thu must not be below thl.

Each DAC passes its current from rx_bias through a coarse section of seven
units of eight steps and a fine section of seven single steps. thp is taken
from the coarse tap that code[5:3] selects and thn from the fine tap of
code[2:0], each through a binary tree of PMOS switches. The threshold's
common mode therefore moves with the code, from 10.6 mV below the junction
of the two sections at code 7 to 84.4 mV above it at code 56, and code 9
sits at 0.913 V at tt (rx_dac_tb, schematic).

4. Characteristics
------------------

The table below lists each row of the specification with its limit, its
worst figure over the corners and where it occurs. rx_core is simulated as
its extracted layout and the other blocks as schematics. The run is named
above the tables.

.. results begin

Figures from the full CI run (.ci/run on a clean clone of commit 72ff481, 21 December 2026, 17.7 minutes on 8 cores and 94 CPU-minutes): signoff run of signoff/bomlix.toml (first table) and of signoff/rx_core.toml (second table), rx_core simulated as its extraction and the other blocks as schematics. signoff/pending gives why each missed row is open.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 8 10 10 10 8

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - differential chain transimpedance at 10 MHz with the offset loop holding, extracted layout
     - at least 90
     - 91.843
     - dBohm
     - ff_hot
     - 91.843
     - 94.811
     - met on the schematic
   * - -3 dB bandwidth of the differential chain transimpedance, extracted layout
     - at least 200
     - 297.02
     - MHz
     - ss_hot
     - 297.02
     - 459.81
     - met on the schematic
   * - output noise from .noise integrated to 1 GHz over midband transimpedance, extracted layout
     - at most 150
     - 119.98
     - nA
     - ff_cold
     - 99.13
     - 119.98
     - met on the schematic
   * - latest minus earliest stop1 over 1.8 uA to 1.8 mA, lower threshold at the code nearest 0.9 uA at the input, transistors
     - at most 1.5
     - 1.8154
     - ns
     - ss_hot
     - 1.4782
     - 1.8154
     - missed on the schematic
   * - stretch goal for stop1 walk
     - at most 1.2
     - 1.8154
     - ns
     - ss_hot
     - 1.4782
     - 1.8154
     - missed on the schematic (stretch)
   * - 1 when stop2 - stop1 never falls as the amplitude rises
     - at least 1
     - 1
     - 
     - tt
     - 1
     - 1
     - met on the schematic
   * - 1 when stop3 - stop1 never rises as the amplitude rises, wherever stop3 occurs
     - at least 1
     - 1
     - 
     - tt
     - 1
     - 1
     - met on the schematic
   * - least reverse bias of any junction on the input and amplifier nodes during the 1.8 mA pulse
     - at least 0
     - 20
     - mV
     - ff_cold
     - 20
     - 38.5
     - met on the schematic
   * - stop1 jitter at 45 uA, from .noise and the edge slope (an estimate)
     - at most 20
     - 32.377
     - ps
     - ff_cold
     - 25.343
     - 32.377
     - missed on the schematic (stretch)
   * - stop edges in 1 us with 30 mV 100 MHz bounce, quiet input, lower threshold code 9
     - at most 0
     - 0
     - edges
     - tt
     - 0
     - 0
     - met on the schematic
   * - power-down release to ready, transistors with the sequencer
     - at most 300
     - 282.78
     - ns
     - ss_hot
     - 262.44
     - 282.78
     - met on the schematic
   * - differential chain output at ready against its settled value
     - at most 2
     - 1.223
     - mV
     - ss_hot
     - 0.196
     - 1.223
     - met on the schematic
   * - stop edges while ready is low, with pulses through power-down entry and wake-up
     - at most 0
     - 0
     - edges
     - tt
     - 0
     - 0
     - met on the schematic
   * - all supplies, awake and idle with the clock running
     - at most 15
     - 14.452
     - mA
     - tt
     - 14.452
     - 14.452
     - met on the schematic
   * - analog supply in power-down with the clock stopped
     - at most 5
     - 2.7137
     - uA
     - ff_hot
     - 2.7137
     - 2.7137
     - met on the schematic
   * - lower threshold at code 9 from DAC and comparator mismatch, referred to the chain output, untrimmed
     - at most 3
     - 2.1213
     - mV
     - ff_hot, sigma of 30 samples
     - 1.84
     - 2.1213
     - met on the schematic
   * - wake-up, then one 9 uA pulse gives stop1, stop3 and stop2 once each, in order
     - at least 1
     - 1
     - 
     - tt
     - 1
     - 1
     - met on the schematic
   * - the same at every corner
     - at least 1
     - 1
     - 
     - tt
     - 1
     - 1
     - met on the schematic
   * - phase margin of the shunt-feedback loop of each TIA half
     - at least 45
     - 59.28
     - deg
     - ff_cold
     - 59.28
     - 83.2
     - met on the schematic
   * - 1 when the constant-gm core reaches 5% of its final current within 100 ns, from power-down release and from a 1 us supply ramp
     - at least 1
     - 1
     - 
     - tt
     - 1
     - 1
     - met on the schematic
   * - phase margin of the offset feedback loop while it acquires
     - at least 45
     - 71.18
     - deg
     - ss_cold
     - 71.18
     - 85.99
     - met on the schematic
   * - model stop1 walk against the transistors, same sweep
     - at most 100
     - 18.6
     - ps
     - tt
     - 18.6
     - 18.6
     - met on the schematic
   * - self-checking bench of the sequencer around the model
     - at most 0
     - 0
     - 
     - tt
     - 0
     - 0
     - met
   * - outputs unknown after reset
     - at most 0
     - 0
     - 
     - tt
     - 0
     - 0
     - met
   * - worst setup slack at the slow and fast corners with 5% derate
     - at least 0
     - 5.768
     - ns
     - tt
     - 5.768
     - 5.768
     - met
   * - worst hold slack at the slow and fast corners with 5% derate
     - at least 0
     - 0.063
     - ns
     - tt
     - 0.063
     - 0.063
     - met
   * - violations left by the detailed router
     - at most 0
     - 0
     - 
     - tt
     - 0
     - 0
     - met
   * - bounding box of the drawn TIA and post-amplifier core
     - no limit
     - 36379
     - um2
     - the bounding box of rx_core
     - 36379
     - 36379
     - measured (stretch)
   * - comparator L trips once each way at codes 0, 9, 30 and 63, in rising order
     - at least 1
     - 1
     - 
     - tt
     - 1
     - 1
     - met on the schematic
   * - stop edges in 300 ns of bounce with the dummy 1 % high and 1 % low and device mismatch
     - at most 0
     - 0
     - edges
     - tt sample 1
     - 0
     - 0
     - met on the schematic
   * - stop1 edges beyond the first in the slot of each sweep pulse
     - at most 0
     - 7
     - edges
     - ss_cold
     - 0
     - 7
     - missed on the schematic
   * - pulses of 1.8 uA in seeded input noise that do not give exactly one stop1, one stop2 and no stop3
     - at most 0
     - 0
     - pulses
     - tt
     - 0
     - 0
     - met on the schematic

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 8 10 10 10 8

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - -3 dB bandwidth of the drawn core's differential transimpedance, extracted, biased by the bias cell and loaded by both comparators
     - at least 200
     - 297
     - MHz
     - ss_hot
     - 297
     - 459.81
     - met

.. results end

5. Compensation tables
----------------------

The TDC removes walk with the pulse width and the rise time. The tables
below give, for each corner, the stop1 delay, the width stop2 - stop1 and
the rise time stop3 - stop1 over the amplitude sweep, for a photodiode pulse
with linear edges of 1.5 ns from 0 to 100 %, 1.2 ns from 10 to 90 %, and
3 ns at half height, with the lower threshold at the code whose ramp trip
lies nearest 0.9 uA and the upper at code 30. With a rise of 1.5 ns from 10
to 90 % walk is longer at every corner and is also missed at ff_cold. The
transistor figures come from the walk bench of the full CI run of commit
e78d378, with rx_core extracted and the other blocks as schematics. The
model figures beside them come from the real-number model with the
parameters that the model bench fitted at the same corner (`make
model-corners` on commit e78d378), over the same 13 amplitudes and codes.
The model bench compares the model with the transistors at 1.8 uA, 18 uA,
180 uA and 1.8 mA, and the largest stop1 difference there is 18.6 ps at tt
and 38.4 ps at ff_cold. A dash marks a pulse that gave no stop3. The model's
fine sweeps over 241 amplitudes are in model_sweep_tt.rst and its siblings
for the other corners (`make model-sweep`).

.. include:: datasheet_tables.rst

6. Layout of the core
---------------------

rx_core is drawn by layout/rx_core.tcl in Magic with the kit's device
generators. The TIA input devices with their cascodes and each
post-amplifier pair are split in halves and placed A B B A between shorted
dummies, the two Rf resistors are interleaved in halves, and a substrate
ring and an n-well ring guard the TIA. Nets run on Metal3 tracks in one
channel between two rows of devices. The offset loop's acquire switches
and the acquire inverter lie together at the end of the bottom row, each
hold net beside the gates of all four switches, and the hold nets and both
acquire lines keep a free track on either side, so the acquire edges couple
into the two hold capacitors within 0.14 fF of each other. The core
measures 36,379 um2 (the bounding box from the LVS run of the drawn core's
configuration, CI run of commit 72ff481) and passes the kit's KLayout DRC
deck and netgen LVS. The picture is made by `make doc/rx_core_layout.png`.

.. image:: rx_core_layout.png
   :width: 100%

7. Supply current by block
--------------------------

The analog supply current of each block, awake with the offset loop
acquiring and the thresholds at codes 9 and 30, is given in the following
table. It comes from an operating point of the blocks with rx_core
extracted and the others as schematics (`make block-current`,
benches/datasheet/block_current.sp, run on commit 5b84936). The two
comparators are counted together, as are the two DACs. The static current
of vddd is below 1 uA at every corner; the supply bench gives the whole
macro's active current.

=========  ========  ========  ===========  ========  ==========
Corner     rx_bias   rx_core   Comparators  DACs      Sum (mA)
           (mA)      (mA)      (mA)         (mA)
=========  ========  ========  ===========  ========  ==========
tt         0.349     10.666    3.399        0.038     14.45
ss_cold    0.250     6.749     3.180        0.037     10.22
ss_hot     0.377     10.402    3.093        0.038     13.91
ff_cold    0.349     10.700    3.712        0.038     14.80
ff_hot     0.530     16.754    3.543        0.039     20.87
=========  ========  ========  ===========  ========  ==========

The comparators draw about 0.1 mA more than before, from the hysteresis
current of 20 uA in each (design failures, entry 27). The core current
follows the constant-gm reference, which sets gm rather than current, so
it rises at the fast hot corner. The specification bounds
the active current at the typical corner only.

8. Curves
---------

The curves below are drawn by `make plots` (scripts/datasheet_plots.tcl)
from the sign-off run named in section 4, with rx_core extracted and the
other blocks as schematics.

The chain's transimpedance against frequency at the five corners comes
from chain_ac.

.. image:: chain_zt.png
   :width: 80%

The stop1 delay from the start of the pulse against the pulse amplitude,
with the lower threshold at the code nearest 0.9 uA, comes from walk.

.. image:: stop1_delay.png
   :width: 80%

The wake-up at tt comes from the first run of wakeup, with +1 uA of input
offset for the loop to remove. pd falls at 20 ns, rises at 400 ns and falls
again at 500 ns. The bench's pulses fall in power-down (10 and 450 ns),
straddle pd (398.5 ns), come late in the second acquisition (720 ns) and
straddle the unmask (759.5 ns), and show on the chain output.

.. image:: wakeup_tt.png
   :width: 80%
