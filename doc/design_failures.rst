.. ---------------------------------------------------------------------------
.. design_failures.rst  Design failures, causes and fixes
.. ---------------------------------------------------------------------------

Design failures
===============

Each entry gives what a simulation showed, its cause and the change made.
Figures are from the schematic at tt unless stated.

1. TIA peaking
--------------

The first TIA had a PMOS load at L 0.6 um. Its closed-loop response peaked
by 2.8 dB at 282 MHz, and the chain by 2.2 dB. The load's output resistance
was high enough to leave the TIA pole pair with a Q near 1. The load is now
W 180 um at L 0.3 um, which lowers the output resistance. The chain peaks by
0.74 dB and keeps 438 MHz (chain_ac).

2. Post-amplifier channel length
--------------------------------

The plan put both post-amplifier pairs at L 0.5 um. At that length a gain
of 3 needed W 160 um or more, and the pair's gate capacitance loaded the TIA
output enough to pull the TIA below 400 MHz. The pairs are W 100 um at
L 0.3 um. The stage 1 tail node sits at 0.18 V at tt, against 0.13 V for a
W 80 um pair at L 0.5 um, because the wider pair runs at a lower current
density.

3. Offset loop residual
-----------------------

The first offset loop compared its held voltage with a fixed reference near
0.93 V. Its simple OTA has a gain of only about 24 at 10 uA, and its output
rests near its mirror node (0.69 V), not at the reference. The loop then
settled with 15.5 mV left at the chain output, and 8.7 mV after the OTA was
lengthened. The reference of the correction pair is now the OTA's own
mirror node, sampled onto a second hold capacitor through a matched switch.
The loop settles to within a microvolt with no offset to correct, and both
capacitors stay referred to vssa, so supply bounce does not move the
correction.

4. Offset loop speed
--------------------

With 1.5 pF hold capacitors the loop crossed unity gain at 2.8 MHz, a time
constant of 57 ns, too slow for 180 ns of acquisition. The capacitors are
0.75 pF. The loop now crosses at 5.3 MHz with 92 degrees of margin
(offset_loop).

5. Loop probes
--------------

The TIA feedback and the offset loop had no place where a bench could break
them, because both close inside rx_core. rx_core now brings out the TIA
feedback nodes (fbp, fbn) and the offset sense inputs (senp, senn) as ports
of their own. bomlix_rx joins them to inp, inn, vop and von, and the loop
benches insert their probes there.

6. Comparator hysteresis
------------------------

A cross-coupled PMOS pair on the first-stage loads could not give 3 mV of
hysteresis. The first stage has a gain near 1.1, set by its 250 mV linear
range, and the pair either did nothing or latched with tens of millivolts.
The hysteresis now comes from 3 uA steered by the output into the load of
the side it reports.

7. Simulation time of the whole macro
-------------------------------------

A whole-macro transient took 27 ms a time point, and the two DACs, with
their 504 tree switches, took about 70 % of it. With the sequencer's bridges
in the circuit ngspice also lowers trtol to 1, and a 480 ns wake-up and
pulse needed 8,600 time points. trtol is set back to 5 (xtrtol), which keeps
stop times within 20 ps of trtol 1 at about half the time points, and the
KLU solver cuts the factor time by five. trtol 7 stalled on a pulse edge.

8. Solver stalls
----------------

KLU took 30 Newton iterations a point on the threshold bench and stopped
with "timestep too small" at its package node. That bench and the noise
benches use the default sparse solver. In the walk bench, gear stalled at
0.5 ns steps on the rising edge of the third pulse at every tolerance tried;
the ramps at ss_cold stalled the same way. Every whole-macro deck now holds
its steps to 0.2 ns.

9. Threshold bench
------------------

Slow transient ramps cost 80 s a mismatch sample for four codes, so 30
samples at five corners took over three hours. The trip points now come
from DC sweeps up and down, which follow each branch of the hysteresis, and
the sampled deck sweeps only code 9. Codes 0, 9, 30 and 63 are swept in a
deck of their own without mismatch, under the row threshold_span.

10. Ghost stops after overload
------------------------------

In the walk sweep every pulse from 101 uA up gave a second stop1 and stop2
about 8.5 ns after the first. On recovery from overload the TIA output rang
26 mV past its baseline and back, and the chain output came back up to
49 mV, over the 27 mV threshold. A 30 fF MIM across each Rf damps the loop:
the rebound at 1.8 mA falls to 9 mV, the TIA phase margin rises from 76 to
87 degrees, and the input noise falls from 138 to 115 nA, at the cost of
chain bandwidth, from 438 to 360 MHz (chain_ac, chain_noise, tia_loop). The
row ghost_stops counts these events.

11. Operating point at ss_cold
------------------------------

Every whole-macro bench failed its operating point at ss_cold: gmin and
source stepping both gave up on floating nodes of the unpowered DAC trees
and strings, where pd holds the bias off at time zero. A shunt of 1 TOhm on
every node (rshunt) lets the operating point converge. It draws 1 pA a volt,
and moves the hold capacitors of the offset loop by less than 1 uV in a
microsecond.

12. Threshold search out of its window
--------------------------------------

The coarse sweeps of the threshold bench covered 17 to 37 mV. In 20 of 150
mismatch samples the falling trip lay below 17 mV, the measure found
nothing, and one sample read a rising trip of 2.7e8 V and swept forever. The
coarse sweeps now cover 8 to 48 mV, and a trip outside them ends the run, so
the post script fails instead of hanging.

13. Wake-up stall at ss_hot
---------------------------

With 38 mV of chain offset the wake-up took 323 ns at ss_hot, 23 ns over
the limit (wakeup). The DAC string only starts to charge when bias_en
enables its current, and at ss_hot its threshold is still rising at the
middle of acquisition, so comp L stays high there and the freeze is not
armed for six more cycles. Shorting the two hold capacitors in power-down,
so that every wake starts with no correction, left the time unchanged. The
DAC's settling after its current turns on is the open cause.

14. Walk
--------

The walk row records its attempts here.

- Attempt 1: chain at 438 MHz and 0.74 dB of peaking (no feedback
  capacitor). At code 9 the walk was 1.39 ns at tt, but code 9 lies at
  0.66 uA, below the 0.9 uA the row asks for, and the sweep gave six ghost
  stops (entry 10).
- Attempt 2: 30 fF across Rf, chain at 360 MHz. At the code nearest 0.9 uA
  the walk is 1.64 ns at tt, 1.54 ns at ff_cold, 1.78 ns at ff_hot and
  1.96 ns at ss_hot (walk). Of the 1.64 ns at tt, about 0.75 ns comes from
  the pulse itself and 0.4 ns from the comparator, whose delay is 0.94 ns on
  a slow crossing against 0.53 ns on a fast one (comparator block bench).
  The comparator's first stage has a gain near 1.1, so the next lever is
  more first-stage gain.

15. Comparator gain, hysteresis and offset
------------------------------------------

The comparator of entry 6 summed the chain output and the threshold at a
gain of 1.1, so its later stages set most of the offset (3.1 to 3.7 mV
sigma with the DAC) and most of the delay (0.94 ns on a slow crossing,
0.53 ns on a fast one). Its 3 mV of hysteresis lay below the chain's
4.7 mV rms of output noise, and 11 of 150 threshold samples stopped at
their operating point. It drew 1.71 mA from vdda (comparator block bench,
tt, schematic).

The comparator is now a summing preamplifier, a latch and an output stage.
Both input pairs (48/0.5 um, 150 Ohm of rppd degeneration) sum into two
cascode sources. A resistor load that held 250 mV of linear range at a gain
of 3 would drop about 0.75 V, so degenerated PMOS bleeders carry most of
the tail current and the rppd loads carry the rest. The latch is an NMOS
pair into PMOS diode loads with cross-coupled PMOS 2.2 times as wide,
and the ratio sets the hysteresis. A PMOS pair into an NMOS mirror turns
its output into one signal for the inverters on vddd.

Four problems were met on the way.

- With the latch at L 0.5 um the slow crossing took 4.2 ns and the fast
  one 1.46 ns (block bench, tt), because the latch regenerated slowly. The
  latch runs at 200 uA and the output stage is at L 0.13 um.
- Without the cascodes the preamplifier reached 209 MHz at a gain of 3.9
  and a 0.5 V input step kicked the 10 kOhm threshold lines by 84 mV,
  because the load swing drove the threshold pair into triode. The
  cascodes raise the gain to about 5 and the bandwidth to 268 MHz (AC run
  of a copy of the schematic's netlist, tt). A clamp from vcas and a PMOS diode
  clamp across the loads were tried. Neither kept the summing node out of
  triode, and the first cost gain at ff_hot.
- The preamplifier gain halves from the cold to the hot corners, while
  the latch's own hysteresis grows with temperature. With 0.1 V of bleeder
  degeneration the bleeders left saturation at ff_hot, and the hysteresis
  at the chain output reached 43 to 52 mV there (threshold, ff_hot), past
  the sweep of the threshold bench. The bleeders are wider with 50 mV of
  degeneration.
- With the latch at L 0.13 um the threshold sigma was 3.10 mV at ff_hot
  (threshold, 30 samples), where the preamplifier gain is lowest, because
  the latch's own mismatch came through at a gain near 3. The latch loads
  are at L 0.26 um and twice as wide, and its input pair is 4 um2.

Every DC sweep of the threshold bench began with an operating point that
needed about 1,900 Newton iterations with gmin stepping, more than the
sweep itself. The bench now runs one DC path up and back down, whose
input is a function of the swept source, so a sample costs one operating
point. The path starts at -15 mV, below the falling trip, where the latch
has one state.

The redesigned comparator gave the following figures on the schematic
(threshold with 30 mismatch samples, comparator block bench without
mismatch). ff_cold was not run.

=========  ==============  ============  ==========  ===========  ==========
Corner     Threshold       Hysteresis    Gain at     Gain at      Supply
           sigma (mV)      (mV)          code 9      code 63      (mA)
=========  ==============  ============  ==========  ===========  ==========
tt         1.87            12.5 to 18.5  5.24        3.87         1.36
ss_cold    1.78            9.5 to 14.0
ss_hot     2.06            18.5 to 27.5  3.72        2.95         1.27
ff_hot     2.29            25.0 to 37.0
=========  ==============  ============  ==========  ===========  ==========

Every one of the 120 samples simulated. The hysteresis spreads with the
preamplifier gain, so it exceeds 20 mV at the hot corners. The delay
spread is open. The slow crossing (25 mV/ns to twice the code 9 level)
takes 2.34 ns and the fast one (0.6 V in 1 ns) 0.96 ns at tt, and 3.54 ns
against 1.18 ns at ss_hot. From the crossing of the measured rising trip
the spread is 1.04 ns at tt and 1.83 ns at ss_hot. The preamplifier pole
and the slow start of the latch near its trip set most of it. A 0.5 V
input step moves the threshold (10 kOhm a side) by 61 mV at tt and 54 mV
at ss_hot.
