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
comparators rest, so a change of the mask never cuts or makes a stop edge.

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
     - power-down, active high, asynchronous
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
acquisition the offset integrator freezes while comp L is high and for two
clock edges after it falls; that freeze is armed only once comp L has been
seen low in the second half, and the second half counts only while armed.
At the default counts ready follows pd release by 262 to 283 ns, the longer
time with a chain offset that keeps comp L high at the midpoint.

3.2 Power-down
~~~~~~~~~~~~~~

pd clears the sequencer at once and unmask_req falls. The latch masks the
stops as soon as both comparators and their delayed copies rest, or once a
clock-free timeout of about 70 ns (rppd and MIM) has run out, so a
comparator that rests high cannot hold the macro awake. amp_en and bias_en
fall after ready through kit delay cells, and power-down completes without
a clock.

3.3 Thresholds
~~~~~~~~~~~~~~

A threshold code k sets k x 3.016 mV at the chain output at tt. The span is
iref times rppd and the chain gain is Rf times resistor ratios, so the
threshold referred to the input follows iref. Code 14 lies nearest 0.9 uA at
tt (walk bench).

4. Characteristics
------------------

The table below lists each row of the specification with its limit, its
worst figure over the corners and where it occurs. rx_core is simulated as
its extracted layout and the other blocks as schematics. The run is named
above the tables.

.. results begin

The table is filled by scripts/results_table.tcl from the spec/table.md of
a complete sign-off run. The run of this revision had not finished when it
was committed.

.. results end

5. Compensation tables
----------------------

The TDC removes walk with the pulse width and the rise time. The tables
below give, for each corner, the stop1 delay, the width stop2 - stop1 and
the rise time stop3 - stop1 over the amplitude sweep, with the lower
threshold at the code nearest 0.9 uA and the upper at code 30.

.. include:: datasheet_tables.rst

6. Layout of the core
---------------------

rx_core is drawn by layout/rx_core.tcl in Magic with the kit's device
generators. The TIA input devices with their cascodes and each
post-amplifier pair are split in halves and placed A B B A between shorted
dummies, the two Rf resistors are interleaved in halves, and a substrate
ring and an n-well ring guard the TIA. Nets run on Metal3 tracks in one
channel between two rows of devices. The core measures 33,635 um2 (the
bounding box from the LVS run of the drawn core's configuration) and passes
the kit's KLayout DRC deck and netgen LVS. The picture is made by
`make doc/rx_core_layout.png`.

.. image:: rx_core_layout.png
   :width: 100%
