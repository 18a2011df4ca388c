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
- Attempt 3: the chain of entry 16, extracted, at 303 to 471 MHz, with the
  landed comparator. The walk is 1.58 ns at tt, 1.64 ns at ss_cold,
  1.81 ns at ss_hot, 1.47 ns at ff_cold and 1.73 ns at ff_hot (walk, CI
  run of this revision). Without the feedback capacitors the overload
  recovery rebounds again at the cold corners, where the loop peaks by
  1.4 dB: every pulse from 57 uA up gives a second stop1 about 9 ns after
  the first, with the chain output back at 37 to 46 mV against a trip near
  41 mV (seven ghost stops at ss_cold and at ff_cold). The damping has to
  return at the clamp or at the TIA's second pole, and the comparator's
  delay spread is still the larger share of the walk.

15. First layout of rx_core
---------------------------

The first cut of the layout script failed the kit's KLayout deck on four
counts, each fixed in the script:

- Tap rings painted as contact alone put Cont 0.06 um from the Activ edge
  (Cnt.c). A ring is now diffusion 0.5 um wide with a contact strip inset
  by 0.15 um.
- The device generator leaves the gate contact pads of multi-finger
  L 0.13 um devices 0.08 um apart on Metal1 (M1.b). A Metal1 bar now joins
  them.
- With gate vias, the generator's Metal2 gate pads sit 0.1 um from the
  source and drain Metal2 of W 0.5 um and L 0.5 um devices (M2.b) and are
  too small alone (M2.d). Devices are drawn without gate vias and the gate
  climbs to Metal4 at its own column.
- Metal3 straps ended flush with their Via2 (M3.c1). They now reach 0.05 um
  past the last via.

Magic's own deck then flagged every via drawn the size of its metal pad.
Vias are now drawn at cut size inside 0.3 um pads. It still flags the five
TopMetal1 straps that leave the MIM top plates (MIM.e). It flags the
kit's own two-unit cap_cmim array in the same way, and the kit's KLayout
deck passes the layout.

The extracted first cut loaded the TIA outputs with 160 fF of wiring, 55 fF
of it between the drain and source strips of the cascodes. Multi-finger
devices now keep strip Metal2 on the middle 40 % of each finger and take
their terminal columns over their own strips, which shortens the channel
tracks. The tracks are 1 um apart, and the TIA loop nets (tp, tn, fbp, fbn)
have a free track on either side. Before that, the feedback node of the A
half coupled 9 fF to its output and that of the B half 5.5 fF, against 5.7
and 5.8 fF now. The TIA outputs carry 113 fF (tp) and 116 fF (tn), of which
35 fF is the cascode's drain to source coupling.

The following table gives the chain with rx_core extracted against the
schematic, which carries the wire load estimates (chain_ac).

======== =============== ===============
Corner   Extracted (MHz) Schematic (MHz)
======== =============== ===============
tt       339             360
ss_hot   218             226
ss_cold  306             325
ff_cold  399             426
ff_hot   303             318
======== =============== ===============

The TIA phase margin at tt is 86.5 degrees on the A half and 90.0 on the B
half with rx_core extracted, against 87.3 and 90.8 from the schematic
(tia_loop).

16. Chain bandwidth at ss_hot
-----------------------------

With 30 fF across each Rf the chain had 226 MHz at ss_hot against 360 MHz
at tt (chain_ac, schematic). Without the capacitor it had 287 MHz and no
peaking at ss_hot, but 1.4 dB at ff_cold. Operating points of the TIA
showed why the hot corners are slow. At ss_hot the load MA3 (L 0.3 um) has
0.46 V across it and an output resistance of 720 Ohm, so the open-loop gain
falls to about 19 and the loop is overdamped. At ff_hot the TIA draws
5.5 mA a half from the constant-gm core, and its cascode bias pushed MA2
into triode (0.16 V across it).

The fix raises the gain-bandwidth where it is cheapest. The input pair goes
from W 150 um to 230 um, which raises its gm at the same current by about a
fifth and adds only about 30 fF to the 1.7 pF at the input. The loads go to L 0.45 um for
output resistance at 1.14 V, the cascode bias resistor drops from 19 to
13 um so that MA2 stays saturated at ff_hot, the feedback capacitors are
removed, and each post-amplifier load grows from 5 to 6 um to keep 1.8 dB
of transimpedance margin at ff_hot. With rx_core extracted the chain now
has the following figures (chain_ac, chain_noise).

======== ========== =========== =========== ==============
Corner   Zt (dBOhm) Bandwidth   Peaking     Noise
======== ========== =========== =========== ==============
tt       94.44      411 MHz     0.79 dB
ss_hot   93.27      300 MHz     0.01 dB     103.8 nA
ss_cold  94.64      379 MHz     1.44 dB
ff_cold  94.87      469 MHz     1.45 dB
ff_hot   91.84      343 MHz     0 dB
======== ========== =========== =========== ==============

Walk and noise pull against each other here. The input noise at ss_hot
rose from 98 to 104 nA with the bandwidth (chain_noise), well inside the
150 nA limit, so noise does not yet bound the bandwidth. The TIA phase margin at ff_cold fell to
54.8 degrees (tia_loop), against a target of 60 to 70 degrees, and the
peaking at the cold corners is what limits a further rise of the loop gain.

17. Offset correction range
---------------------------

An operating-point deck of the chain with the offset loop closed and a DC
input current of -1.6 to +1.6 uA (about 60 mV of chain offset) left 31 mV
uncorrected at ss_cold: the correction pair ran out of range and its tail
left saturation. The correction tail is now 140 uA instead of 60 uA, and
the pair is W 48 um at L 2 um, where its lower threshold keeps the tail in
saturation at -40 C. The same deck now leaves 3.7 mV at ss_cold and 3.6 mV
at ff_hot for 60 mV, set by the gain of about 20 of the sense OTA, and
uses 73 mV of the hold-capacitor swing. The loop crosses at 9 MHz with
71 degrees of phase margin at ss_cold (offset_loop).
18. Bias and threshold wake-up
------------------------------

The bias cell drew almost nothing for 25 ns after bias_en, and its outputs
took about 110 ns to come within 1 % (rx_bias_tb, tt). Three causes were
found. The start-up pull-up (two 0.5u/10u PMOS) was coupled below ground
by the falling bias_en_b and needed about 25 ns to lift the start node. The
40u/2u mirror PMOS put about 5 pF on core_p. The reference side (iref,
ref_p, vcasn, vcasd) slewed from its power-down clamps on the 10 uA of iref
alone. Shortening the mirrors to L 1 um first left the reference mirrors in
triode, because vcasp then sat only 0.15 V below their sources, so MPB was
made weaker to lower vcasp.

The mirrors are now at L 1 um with a quarter of the gate area, the start-up
pull-up is 0.5u/2u, MPB carries the full core current, and the reference
diode carries 20 uA. A one-shot from bias_en (an rppd and MIM delay, about
10 ns at tt and 13 ns at ss) pushes about 50 uA into the iref diode, so
every mirror fed from iref slews at several times its own current. The DAC
sinks are held off during the pulse, because a DAC string fed with that
overshoot undershot its common mode by 100 mV. Every output is within 1 %
of its final current 26 to 40 ns after bias_en (rx_bias_tb, all five
corners), and the constant-gm core starts 4 to 8 ns after bias_en
(startup).

The threshold outputs sat behind six series switches of 0.5u/0.13u, about
6.6 kOhm each, and a string whose taps saw 63 kOhm to vdda. They settled in
about 145 ns at tt, and a 500 mV step at the comparator inputs moved the
code 9 threshold by 2.8 mV with a time constant near 8 ns. The DAC now
runs at 20 uA with a quarter of the unit resistance, each output reaches its
tap through two switches selected by predecoded code bits, and a MIM
capacitor across the outputs takes the coupled charge.

The table below gives the latest time at which any bias output lies outside
1 % of its final current, from the schematic (rx_bias_tb at each corner).

=========  ==============  ===================
Corner     Settled (ns)    Slowest output
=========  ==============  ===================
tt         31.2            ib_off, ib_cmpl/u
ss_cold    34.3            ib_off, ib_cmpl/u
ss_hot     39.8            ib_off, ib_cmpl/u
ff_cold    25.9            ib_tia, ib_off
ff_hot     37.0            ib_tia
=========  ==============  ===================

The code 9 threshold of the lower DAC comes within 0.3 mV of its final
value before amp_en rises, 38 ns after bias_en. The comparator input pairs
then draw their channel charge from both outputs, and the common mode sags
by about 40 mV for 20 ns. The two outputs see unequal resistance to vdda
(the upper tap is 18 units nearer at code 9), so part of that sag appears
across them. The step figures below are for a 0 to 500 mV differential
step of 1.5 ns at the comparator inputs, from the schematic (rx_dac_tb).

=========  =============  ==========  ==========  ==========  ==========
Corner     Before amp_en  At 40 ns    Enable      Step peak   Step, 3 ns
           (ns)           (mV)        kick (mV)   (mV)        (mV)
=========  =============  ==========  ==========  ==========  ==========
tt         28.8           -0.15       1.57        0.26        0.20
ss_cold    not settled    -2.36       2.56        0.34        -0.25
ss_hot     not settled    -1.33       1.46        0.21        -0.12
ff_cold    36.8           0.22        1.70        0.83        0.48
ff_hot     not settled    1.16        1.77        1.63        1.06
=========  =============  ==========  ==========  ==========  ==========

At ss_hot the code 9 output is still 1.4 mV low just before amp_en, with
its common mode 18 mV high, because the string only receives its current
when the one-shot ends (13 ns at ss) and then charges the comparator gates
through 15 kOhm. The 0.3 mV settling within 40 ns of bias_en and the 0.1 mV
recovery within 3 ns of the step are therefore not met. Both are limited by charge that the
comparator input pairs draw from the outputs, about 0.3 fC on a step at tt
and about 1.7 fC at ff_hot, against 6 kOhm of differential path and 0.94 pF
across the outputs. A larger capacitor lowers the step peak but slows the
wake-up in the same ratio, so the next lever is less charge from the
comparator threshold pair.

With these blocks the whole macro wakes in 292.8 ns at ss_hot with 38 mV of
chain offset, against 323 ns before, with 1.83 mV of settling error and no
masked edge (wakeup, schematic). At tt the function bench passes with ready
262.6 ns after pd release (function, schematic).

19. Comparator redesign, not adopted
------------------------------------

The comparator of entry 6 summed the chain output and the threshold at a
gain of 1.1, so its later stages set most of the offset (3.1 to 3.7 mV
sigma with the DAC) and most of the delay (0.94 ns on a slow crossing,
0.53 ns on a fast one). Its 3 mV of hysteresis lay below the chain's
4.7 mV rms of output noise, and 11 of 150 threshold samples stopped at
their operating point. It drew 1.71 mA from vdda (comparator block bench,
tt, schematic).

A redesign was drawn as a summing preamplifier, a latch and an output stage.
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

The redesign was then run in the whole macro with the extracted core. It
met threshold_sigma at every corner (1.78 to 2.29 mV, threshold, 30
samples a corner), but the walk grew to 1.95 ns at tt and 2.39 ns at
ss_hot, and at ss_hot the width stop2 - stop1 fell by 0.2 ns between
10 and 57 uA and the rise time grew by 5 ps between the two largest
pulses (walk). With 25 mV of hysteresis at ss_hot the falling trip lies
near 5 mV, on the recovery tail of the chain output, where the tail of a
larger pulse falls earlier. Both rows were met before, so the landed
comparator is kept. With the new chain it gives 1.81 ns of walk at ss_hot
with both orders monotonic (walk, ss_hot). The redesign needs a
preamplifier gain that does not halve with temperature, or hysteresis set
against it, and a faster latch, before it can return.

20. Single stops at tt
----------------------

The single-stop bench counted all 30 pulses of 1.8 uA as misses at tt
(single_stops, tt, CI run of the previous revision). Each pulse gave
exactly one stop1 and one stop2, and also one stop3. The chain output
peaked at 110 mV with its noise, above the upper threshold at code 30
(about 90 mV), so stop3 was a true crossing of the upper threshold. At
ss_hot the peak was 96 mV and no stop3 fired. The bench now sets the upper
threshold at code 63, far above the pulse, so the row judges the lower
comparator's edges in noise, as intended.

21. Planted circuit fault against the extraction
------------------------------------------------

The planted fault halved the length of the TIA feedback resistors in the
schematic. Once rx_core was simulated as its extraction, the fault run
refused the patched copy, because the schematic no longer matched the
layout, and the check failed with no figure. The planted circuit fault now
sits in a block that stays a schematic. It wires the gate of the second
start-up pull-up of rx_bias to bias_en instead of its inverse, and the
constant-gm core then never leaves its zero-current state on release from
power-down (startup, tt: started 0, core current 0.01 uA).

22. Power-down operating point at ss_cold
-----------------------------------------

At ss_cold the bounce and wakeup benches stopped at their first operating
point (bounce and wakeup, ss_cold, previous revision). Gmin stepping and
source stepping both failed with singular matrices reported at taps and
tree nodes of the DAC strings, and the transient operating point then gave
up. The string and tree nodes are not floating in power-down, because the
string ties them all to vdda. The same deck run to a plain operating point
converged after 690 iterations, so the power-down state exists and the
homotopy fails on the way to it.

That operating point was compared with one taken with a shunt 100 times
stronger. Of its 1755 nodes, 177 moved by more than 10 mV and are therefore
held by the shunt alone, since the leakage of their off devices is far
below 1 pA at -40 C. Of these, 98 were midpoints of the doubled predecoder
stacks of the two DACs, 20 lay in the bias cell, 36 in the comparators,
20 in rx_core and 3 in the logic. During the failed homotopies node
voltages ran past 1e10 V, where the rppd model warns, before the matrix
became singular.

The predecoders now use single devices, which removes their midpoints.
In power-down the bias cell also draws a trickle through each string with
a long NMOS (0.15/80 um), so the taps no longer sit at one potential. The
trickle devices have their own inverter from bias_en, because their
12 um2 gates would otherwise slow bias_en_b and the release of the bias
clamps. In power-down the analog supply draws 0.60 uA at ss_cold, almost
all of it the two trickles (bounce, ss_cold, operating point).

Operating points alone were run on copies of the bounce deck and of the
wakeup deck at ss_cold, with the schematics and the extracted rx_core.
The table below gives how many converged for each circuit. The wakeup
deck was run at both offset signs, and for the last circuit also with
31 acquisition cycles.

==========================================  =========  ==========
Circuit                                     Decks      Converged
==========================================  =========  ==========
Previous revision                           3          1
String trickle only, gate on bias_en_b      3          2
Single-device predecoders only              3          3
Both, trickle with its own inverter         5          5
==========================================  =========  ==========

With both changes the bounce deck converges by gmin stepping and the two
decks with a positive offset converge directly, but the two with a
negative offset still need source stepping.

The table below gives the bench figures with both changes, from the
schematics with the extracted rx_core.

===============  ========  ===================================================
Bench            Corner    Result
===============  ========  ===================================================
bounce           ss_cold   no false stop, chain output peak 3.85 mV
wakeup           ss_cold   ready after 262.8 ns, settling error 3.45 mV,
                           no masked edge
threshold_codes  tt        trips 0.25, 26.2, 86.9 and 182 mV at codes 0, 9,
                           30 and 63
threshold_codes  ss_cold   codes 0, 9 and 30 swept, the downward sweep of
                           code 63 stopped at 191.7 mV (step too small)
supply           ff_hot    2.79 uA in power-down, 2.11 uA with the
                           previous revision
===============  ========  ===================================================

Both power-down benches now run to their end at ss_cold. The awake DC
sweeps of threshold_codes, however, then stopped at ss_cold: the sweep
down through code 63 starts with an operating point above the trip, and
gmin stepping, source stepping and the transient operating point all
failed there. The bench now sweeps each code along one path, up through
the trip and back down, as the threshold bench already did, so every
operating point is taken at the low end of a path, where the state is
unique. It gives the trips of the previous revision, 0, 27.8, 92.3 and
193.2 mV at codes 0, 9, 30 and 63 (threshold_codes, ss_cold).

In the mismatch run of the threshold bench at ss_cold, one sample of 30
(sample 20) still stopped at a point of its sweep near the trip, where
gmin and source stepping failed and the transient operating point, in its
default steps of 100 ns, gave "timestep too small". Both threshold benches
now take that fallback in steps of 1 ns over 2 us, and sample 20 gives a
threshold error of 4.11 mV with 2.0 mV of hysteresis (threshold, ss_cold,
sample 20, run alone). The fallback only acts where the other two fail,
so a sample that needs it nowhere is unchanged; samples 8 and 14 had taken
it with the default steps and succeeded.

The settling error at wake-up misses its 2 mV limit at ss_cold (3.45 mV),
where the offset loop is slowest. It could not be compared with the
previous revision, which stopped at its operating point there. Most of
the 0.68 uA added in power-down at ff_hot is drawn by the two trickles.

Short transients of 2 ns, which take the same operating points as the full
runs, converged for bounce, wakeup, supply, function, single_stops, walk,
startup and jitter at all five corners. Which homotopy succeeds changed
with every small edit of the circuit, so the 79 nodes that only the shunt
holds in the bias cell, the comparators, rx_core and the logic remain a
risk at ss_cold.

The full run after this change bore that out in a bench that the short
transients had not covered: the AC operating point of chain_ac failed at
ss_cold, with singular matrices reported at DAC string taps. Its transient
fallback now takes steps of 10 ns over 10 us, and gives 94.66 dBOhm and
380 MHz there, the figures of the revision before (chain_ac, ss_cold, run
alone on the deck of the full run).

23. Offset hold after a late echo, not adopted
----------------------------------------------

A 9 uA echo 32 ns before the hold left the held chain output 4.46 mV from
settled at tt (wakeup, settle_late_mv, rx_core extracted). The echo moves
the correction twice. Before the freeze takes effect the sense OTA
integrates the rising chain output for about 1.6 ns, 1.4 ns of it before
comp L trips, and the hold capacitor pair moves by 2.2 mV, which lowers the
chain output by 2.0 mV. The echo also drives the OTA output towards its
rail; it was still at 1.02 V against 0.80 V on the hold capacitor when the
freeze ended two clock edges after comp L fell, and reconnecting it stepped
the chain output by 5.5 mV, of which the 10 ns left before the hold removed
only part.

A sequencer that keeps the loop held to the end of acquisition once an echo
has frozen it in the second half was tried. It never reconnects the hold
capacitor to an OTA output that an echo has driven, and the count and the
hold edge stay as they are. The late echo error fell as below (wakeup,
rx_core extracted, other blocks as schematics; the figures before are from
the full run of the previous revision, tt also from a run alone).

=========  ===============  ===============
Corner     Before (mV)      After (mV)
=========  ===============  ===============
tt         4.46             1.80
ss_hot     4.25             0.45
ff_cold    3.13             2.64
ff_hot     3.22             0.77
=========  ===============  ===============

It was not adopted. At ff_cold the step made before the freeze takes effect
alone moves the held output by 2.6 mV, and at ss_cold the settling error of
3.45 mV comes from the offset of negative sign with no echo at all (wakeup,
ss_cold), so the row stays missed at two corners whatever the freeze does.
The change also opens a case that no bench covers: an echo early in the
second half would keep the residual that the loop had then, 0.46 mV at tt
but 6.5 mV at ss_hot when the freeze is armed (wakeup, main run with the
positive offset). The remedy lies in the offset loop itself: a sense stage
that slews less during an echo, and a first half that settles faster at the
cold corners. rx_offset is part of the drawn core, so that change goes
with a new layout of rx_core.

24. Comparator hysteresis and matching, not adopted
-----------------------------------------------------

The comparator of entry 6 gave 2.4 to 3.5 mV of hysteresis at the chain
output, below the chain's 4.7 mV rms of output noise, and a threshold sigma
of 2.7 to 3.2 mV (threshold, CI run of the previous revision). Its four
stages are kept, and the summing preamplifier of entry 19 is not taken up
again.

The output still steers a current into the first-stage load of the side it
reports, but MHT now carries about 13 uA instead of 3 uA. The hysteresis is
that current over the input pair Gm, and both follow the constant-gm bias,
so it moves little over the corners. Two shorter loops were tried first. A
steering pair driven from za and zb, the third-stage outputs, gave only
0.4 mV, because the loop gain through three resistor-loaded stages is below
one. Driven from s3 and s4 it gave 10.5 mV at 12 uA (comparator block
bench, tt), but its gates loaded the mirror output s3. The fast crossing
then took 0.04 ns longer and the walk was 1.91 ns at ss_hot (walk, ss_hot).

With the larger hysteresis alone the threshold sigma rose to 3.41 mV at
ss_hot (threshold, 30 samples). The DAC and comparator voltages saved at
the trips put most of the error in the comparator. Sample 25 had 2.0 mV of
DAC error and 8.4 mV of comparator offset, and sample 1 had 1.1 mV against
-7.7 mV (threshold, ss_hot, samples run alone). The kit's mismatch
coefficients give the first-stage loads the largest share, about 1.75 mV,
because the currents of both input pairs flow in them: 0.5 % of mismatch
across 0.34 V, divided by a gain of 1.1. The input pairs add about 1.6 mV,
the second-stage pair 1.25 mV and the degeneration resistors 0.7 mV. The
loads are now 10 um wide and the degeneration resistors 8 um wide, at the
same resistance, and the second-stage loads are 2 um wide. The threshold
sigma at ss_hot fell to 2.83 mV, with 13.0 to 14.5 mV of hysteresis over
the 30 samples (threshold, ss_hot). At ff_hot it is 3.08 mV, still above
the 3 mV limit, with 12.5 to 14.0 mV of hysteresis (threshold, ff_hot).
The other corners were not run. The second-stage pair, at 16 um2, is the
next share to cut, but a larger pair loads the first-stage output and
slows the comparator further.

The comparator block bench, with ib held at 20 uA and no mismatch, gives
the following figures at code 9. The slow crossing ramps at 30 mV/ns and
the fast one steps by 0.6 V, and both delays are taken from the threshold,
so the slow one includes the 0.20 to 0.26 ns that the ramp needs to climb
from the threshold to the rising trip.

=========  ============  ===========  ===========  ==========
Corner     Hysteresis    Slow delay   Fast delay   Supply
           (mV)          (ns)         (ns)         (mA)
=========  ============  ===========  ===========  ==========
tt         12.7          1.12         0.55         1.72
ss_hot     14.3          1.34         0.67         1.63
ff_cold    11.9          1.00         0.47         1.81
=========  ============  ===========  ===========  ==========

The walk at ss_hot is 1.93 ns against 1.81 ns before, with both orders
monotonic, no ghost stops and 32.1 mV of overload margin (walk, ss_hot).
The code chosen there is 7, whose trip lies at 1.00 uA, against code 11 at
0.855 uA before, and most of the growth comes from this higher trip: the
smallest pulse gives stop1 0.16 ns later (3.45 against 3.29 ns) and the
largest only 0.04 ns later (1.52 against 1.48 ns). Measured from the rising
trip, the slow crossing still takes 0.35 ns (tt) to 0.41 ns (ss_hot) longer
than the fast one, so stop1_walk stays missed. On a slow ramp each stage
adds its time constant to the delay, and an estimate from the device
capacitances gives the second stage, with its 4 kOhm loads, the longest.

The change was not adopted. It meets the 10 mV hysteresis of the review
at the three corners run, but threshold_sigma stays missed at ff_hot and
the walk grows at ss_hot, and tt, ss_cold and ff_cold were not run with
mismatch. The next steps are a smaller share of offset from the second
stage and shorter stage time constants on a slow ramp, or a return to the
latch of entry 19 with a preamplifier whose gain is a ratio of rppd to the
constant-gm bias resistor, so that it holds over temperature.

25. Ghost stops after overload, damping not adopted
---------------------------------------------------

Without the feedback capacitors of entry 10, every pulse from 56.9 uA up
gave a second stop1 about 8 ns after the pulse began, seven at ss_cold and
seven at ff_cold (walk, rx_core extracted, CI run of the previous revision).
When the clamp releases, the chain output swings about 0.4 V below its
baseline and then comes back up by as much as 146 mV at ss_cold and 96 mV at
ff_cold, well over the trip at codes 14 and 16. The differential TIA output
rings 17 mV (ss_cold) and 9 mV (ff_cold) past its baseline on the way back,
and the post-amplifiers, with a gain of about 12, carry that ring to the
comparators. The loads have their highest output resistance at -40 C, so
each TIA loop is underdamped there and the chain peaks by 1.4 dB.

A 4 kOhm rppd resistor between the two TIA outputs was tried to damp the
differential recovery. Both outputs rest at nearly the same voltage, so it
carries almost no current at rest, and it leaves the common mode, which
carries the supply bounce, as it was. Each half sees it in parallel with its
own output resistance, which lowers the loop Q most where that resistance is
highest, at the cold corners. At the hot corners the loops are already
overdamped, and their bandwidth follows the loop gain, so the resistor costs
bandwidth there too. It was drawn as one segment (w 1 um, l 15.3 um) beside
the feedback resistors, with tn at its near end. The TIA outputs then carried
108.4 fF (tp) and 113.9 fF (tn) of wiring, 5.5 fF apart against 4.6 fF
before (rx_core extracted).

The candidates were tried on the overload block bench, which sends 57 uA,
300 uA and 1.8 mA into the chain with the offset loop held. Each element was
added to a copy of the extracted netlist of rx_core, the resistors and the
series R-C as plain elements and the capacitors across Rf as cap_cmim. The
rebound is the largest chain output between 7.5 and 40 ns after the 1.8 mA
pulse at ss_cold, where the code 9 threshold is 27.6 mV. The table below
gives the results.

=====================================  ===========  ==============  ===========
Damping                                Rebound      Bandwidth at    Peaking at
                                       (mV)         ss_hot (MHz)    ss_cold (dB)
=====================================  ===========  ==============  ===========
None                                   146          303             1.42
15 fF across each Rf                   72           270
20 fF across each Rf                   60           263             0.51
30 fF across each Rf                   37
1 kOhm and 1 pF from each output                    230             1.22
8 kOhm between the outputs             62           271             0.53
4 kOhm between the outputs             22.6         242             0.08
=====================================  ===========  ==============  ===========

A feedback capacitor removes less of the rebound than the resistor for the
same bandwidth. The series R-C at each output put a shelf into the response
near 160 MHz. Combining 6 kOhm with 10 fF across each Rf gave nearly the
same bandwidth and peaking as 4 kOhm alone. At ff_cold the 4 kOhm resistor
left a rebound of 26.6 mV on this bench, where the code 9 threshold is 23.7 mV.

With the layout redrawn and extracted, the figures are as in the table below
(walk, chain_ac, tia_loop and chain_noise, rx_core extracted). The figures
before are from the CI run of the previous revision.

=================================  ========  ============  ============
Figure                             Corner    Before        After
=================================  ========  ============  ============
Ghost stops                        ss_cold   7             0
Ghost stops                        ff_cold   7             0
Largest rebound (mV)               ss_cold   146.3         22.7
Largest rebound (mV)               ff_cold   95.6          15.9
Walk code                          ss_cold   14            12
Walk code                          ff_cold   16            14
Stop1 walk (ns)                    ss_cold   1.640         1.723
Stop1 walk (ns)                    ff_cold   1.474         1.573
Stop1 walk (ns)                    ss_hot    1.810         1.910
Overload margin (mV)               ss_cold   20.5          20.6
Overload margin (mV)               ff_cold   20.0          20.0
Chain bandwidth (MHz)              tt        410.8         348.0
Chain bandwidth (MHz)              ss_cold   379.5         321.3
Chain bandwidth (MHz)              ss_hot    302.7         249.2
Chain bandwidth (MHz)              ff_cold   470.6         403.4
Chain bandwidth (MHz)              ff_hot    343.2         288.6
Chain peaking (dB)                 ss_cold   1.42          0.14
Chain peaking (dB)                 ff_cold   1.41          0.18
Transimpedance (dBOhm)             ff_hot    91.84         91.73
TIA phase margin, A half (deg)     ff_cold   54.3          66.2
Input noise (nA)                   ff_cold   124.95        104.58
=================================  ========  ============  ============

The thresholds of the walk codes scale from code 9 on the block bench to
about 37 mV at both cold corners, so the rebound stays 14 to 21 mV below
them. That margin is only about three times the chain's output noise at
ff_cold (5.7 mV rms, chain_noise), so a rare ghost stop in noise remains
possible after a large pulse. The lower bandwidth lengthens the walk by
about 0.1 ns, and ff_cold no longer meets the 1.5 ns limit.

The wider TIA group moves every later item of the bottom row by 4.2 um, and
the channel router then assigns some tracks in another order. ib_off now
takes the track that the reference hold node off_vr had, and off_vr runs
beside acquire, so their coupling grows from 1.7 to 7.2 fF. The held chain
output after wake-up moved from -1.7 to -6.3 mV at ss_cold, from -2.1 to
-8.0 mV at ff_cold and from 1.5 to -2.4 mV at ss_hot (walk, before the first
pulse), and the walk codes fell with it. The wake-up settling error grew
from 3.45 to 9.54 mV at ss_cold and from 4.46 to 11.27 mV at tt (wakeup),
and the residual after a positive offset from -1.8 to -6.1 mV at ss_cold. A
copy of this layout that gives off_vc and off_vr free tracks on either side,
as the TIA loop nets have, needs no further track and lowers that coupling
to 3.0 fF. Its residuals after a positive and a negative offset are -2.5 and
-4.0 mV at ss_cold, against -1.8 and -3.5 mV before, but the late echo still
leaves -7.7 mV against -2.6 mV (wakeup, ss_cold). The hold nodes must
therefore be routed apart from acquire before this layout of rx_core is
final.

A damping that acts only at the cold corners, or a clamp that holds the TIA
output closer to its baseline, so that the release starts from a smaller
step, would give back the bandwidth.

The change was not adopted, because the redrawn core moved the hold
couplings of the offset loop and with them the wake-up settling error, and
because it lengthens the walk. ghost_stops stays missed at ss_cold and
ff_cold until the damping and a routing of the hold nodes apart from acquire
go into the same layout of rx_core.

26. Offset loop settling and hold step
--------------------------------------

The settling error at wake-up missed its 2 mV limit at every corner, with
3.13 to 4.46 mV (wakeup, CI run, rx_core extracted). A block deck holds the
chain, the bias cell and both comparators and DACs, with the enables and
acquire driven at the sequencer's edges for the default counts and -1 uA at
the input (rx_offset_tb, ss_cold, rx_core extracted). It showed two causes
that act with no echo at all.

At the hold the chain output was still 2.08 mV from its settled value, and
it approached that value with a time constant of about 180 ns. The acquire
switches were 0.5 um wide. At ss_cold the hold capacitors sit near 0.6 V,
where neither half of each transmission gate is well on, and each switch
had about 200 kOhm. CR therefore followed d1 with that time constant, and
the OTA, with a gain of about 20, had to move vc along with it. The four
switches are now 2 um wide. CR follows d1 with about 30 ns, and the output
is within 0.06 mV of its settled value at the hold. The loop crosses at
12.7 MHz with 72.8 degrees of phase margin (offset_loop, ss_cold).

The held output then stepped by -1.38 mV at the hold, against 0.06 mV in
the schematic. The wiring coupled the acquire lines unequally to the two
hold capacitors: acquire to vr 1.66 fF against 0.33 fF to vc, and acq_n
1.37 fF to vc against 1.01 fF to vr, so the charges of the falling and the
rising edge no longer cancelled in vc - vr. The switches and the acquire
inverter PMOS now lie together at the end of the bottom row, the hold nets
and both acquire lines keep a free track on either side in the channel, and
off_m22 has off_d1 beside its gate. The imbalance of the four couplings
falls from 1.69 to 0.30 fF. The hold step is -0.07 mV at tt, 0.02 mV at
ff_cold and -0.22 mV at ss_cold (rx_offset_tb, hold at the default count).

With the wider switches, the late echo became worse. The OTA output, which
the echo drives to its rail during the freeze, is now reconnected through
less resistance and a larger node capacitance, and at tt it stepped the
held output by about 11 mV one cycle before the hold, which left a late
echo error of -6.86 mV (wakeup, tt, with the previous sequencer). The
sequencer of entry 23, which holds the loop to the end of acquisition after
an echo in the late half, is therefore part of this change.

The table gives the settling error with both changes, with rx_core
extracted and the other blocks as schematics (wakeup, each corner run
alone). The errors before are from the CI run.

=========  ===========  ============  ============  ============  ===========
Corner     Before (mV)  Positive      Negative      Late echo     After (mV)
                        (mV)          (mV)          (mV)
=========  ===========  ============  ============  ============  ===========
tt         4.46         0.14          0.01          -0.71         0.71
ss_cold    3.45         -0.16         -0.26         -0.94         0.94
ss_hot     4.25         0.41          0.86          0.01          0.86
ff_cold    3.13         0.30          0.18          -1.01         1.01
ff_hot     3.22         0.35          0.30          0.14          0.35
=========  ===========  ============  ============  ============  ===========

The wake time is at most 282.8 ns (ss_hot), with no masked edge at any
corner, and the chain's transimpedance and bandwidth are unchanged (94.43
dBOhm and 410.9 MHz, chain_ac, tt). The sequencer flow still meets timing
with 5.78 ns of setup and 0.07 ns of hold slack. In the block deck the
settling error with -1 uA falls from -3.46 mV to -0.28 mV (rx_offset_tb,
ss_cold). The offset loop keeps at least 72.8 degrees of phase margin
(offset_loop, all five corners), and it is slowest at ss_hot, where it
crosses at 5.0 MHz and the negative offset is still about 1 mV from settled
at the hold.

The change was not adopted, because it breaks the bounce bench. At ff_cold
ready never rises: under the bounce the chain output swings between -28.5
and 29.1 mV from 120 ns on, against -15.4 to 15.4 mV before, so comp L
trips in every bounce cycle, the freeze is never armed and acquisition
never ends (bounce, ff_cold). The likely cause is that the wider switches
pass more of the 100 MHz ripple of d1 and of the OTA output onto the hold
capacitors, where the correction pair turns their difference into chain
output. At tt and ff_hot the transient stops with "timestep too small" at
134.07 and 133.58 ns. At tt, where it also stops with the previous
sequencer, the chain output is then still settling under the bounce and
lies near the comp L trip. At ss_cold the power-down operating point fails,
with singular matrices reported at DAC and logic nodes, as in entry 22. At
ss_hot the bench completes with no false stop, but the chain output is held
3.9 mV off under the bounce against 0.8 mV before (peak of 6.28 against
2.82 mV). The CI run of the previous revision completed the bench at every
corner. In the block deck with 30 mV of bounce both hold capacitors carry
44 to 56 mV of ripple when the hold is made, and the hold step is 1.7 mV
with this layout against -1.9 mV with the previous one (rx_offset_tb,
ss_hot, output averaged over one bounce period). The function and supply
benches complete at ss_cold (function and supply, ss_cold).

The late echo error is now set by the echo itself. In the main run with the
positive offset the held output first falls by 1.0 mV at tt and by 1.5 mV
at ff_cold, because the OTA integrates the rising chain output before the
freeze takes effect. It then recovers by 0.2 to 0.5 mV while the OTA
output, which the echo drove to about 1.09 V, returns to its balance level
and couples back onto vc, mostly through the 1.9 fF of wiring between ota
and vc (rx_offset_tb with the freeze 1.5 ns into a 9 uA echo, ss_cold). An
echo early in the late half keeps the residual that the loop has at that
moment, as entry 23 describes. At ss_hot with the positive offset the
freeze is armed with 12 to 16 mV left, so such an echo would leave a held
error of that size.

Sense input switches that open with the hold switch would keep the OTA
output at vc through an echo, so that the freeze could end without a step
and the sequencer of entry 23 would not be needed. They were tried, but
each placement of their acq_n and acquire pins upset the balance of the
hold couplings (1.4 to 3.5 fF against 0.30 fF). The next steps are acquire
switches that keep the bounce ripple of d1 and of the OTA output off the
hold capacitors while still settling at ss_cold (for example a low-pass
between d1 and its switch, or a reference sampled from a quieter node),
those input switches with the hold couplings balanced again, and a faster
loop at ss_hot.

27. Comparator first-stage gain
-------------------------------

Entry 24 left threshold_sigma at 2.83 mV at ss_hot and 3.08 mV at ff_hot.
A mismatch bench of the comparator alone (ideal DAC lines at code 9, ib at
20 uA, the mean of the two trips of one DC path) switches the kit's
mismatch on for one group of devices at a time. For the comparator of
entry 24 it gave the shares below, referred to the chain output
(comparator mismatch bench, ss_hot, 25 samples a group, schematic).

=============================================  ==========
Devices                                        Share (mV)
=============================================  ==========
Input pairs M1A, M1B, M2A, M2B                 1.50
First-stage loads and degeneration resistors   0.80
Second stage (M3A, M3B and their loads)        1.54
Third stage, output pair and mirror            1.25
Tails and hysteresis devices                   0.09
=============================================  ==========

The first stage had a gain of 1.0 at ss_hot (comparator corner bench), so
the later stages together set more of the offset than the input pairs.
The kit also gives every device an absolute length spread of 2 nm, which
weighs on the short devices of the later stages.

The four degeneration resistors were removed. The pair Gm then rose to the
device gm of about 2.7 mS, and the first-stage gain into the same 650 Ohm
loads was 1.40 to 2.31 over the corners. Larger loads did not raise it
further. At ss_hot the pairs then reach the edge of saturation, and their
output conductance, about 0.25 mS a device at L 0.5 um, takes the gain
back: 775 Ohm gave 1.62 at ss_hot and 1.43 at ff_hot, and 850 Ohm gave
1.38 at ss_hot. The hysteresis is Ih over the higher Gm, so MHT was made 2.9 um
wide, for about 20 uA, for about 10 mV or more at code 9 at every
corner.

Three larger areas were tried and not kept.

- A second-stage pair of 48/0.5 um gave 1.93 mV at ff_hot and 1.77 mV at
  ss_hot (threshold, 30 samples), against 2.11 and 1.90 mV without it, but it
  lengthened the slow crossing by 0.055 ns at ss_hot (comparator corner
  bench). The walk with it was 1.87 ns at ss_hot, with code 8 at a trip of
  0.93 uA (walk).
- A threshold pair of 68/0.71 um, the W/L of the signal pair at twice its
  area, lowered the sigma at ff_hot from 2.26 to 2.14 mV with the wider
  second-stage pair (comparator mismatch bench, the same 30 samples). The
  two pairs then compress differently, and near code 63 the trip moved by
  17 to 20 mV at the cold corners, with 50 to 56 mV of hysteresis
  (comparator corner bench, ss_cold and ff_cold).
- A third-stage pair of 12/0.35 um added 0.04 ns to the fast crossing at
  ss_hot, because its gates load the 4 kOhm second-stage outputs.

The changed comparator gives the figures below (threshold with 30 mismatch
samples a corner, comparator corner bench without mismatch, schematic).
Both delays are taken from the threshold on the ramps of entry 24, so the
slow one includes the climb to the rising trip, 0.17 to 0.23 ns.

=========  ==========  ============  =========  =========  =======  =======  ======
Corner     Threshold   Hysteresis    Gain at    Gain at    Slow     Fast     Supply
           sigma (mV)  (mV)          code 9     code 63    (ns)     (ns)     (mA)
=========  ==========  ============  =========  =========  =======  =======  ======
tt         1.79        11.0 to 12.0  1.88       0.83       1.00     0.54     1.76
ss_cold    1.74 (27)   10.0 to 11.0  2.31       0.47       1.02     0.62     1.69
ss_hot     1.90        13.0 to 14.0  1.57       1.01       1.23     0.66     1.67
ff_cold    1.76        9.5 to 10.5   2.08       0.45       0.89     0.47     1.85
ff_hot     2.11        12.5 to 13.5  1.40       0.90       1.07     0.51     1.82
=========  ==========  ============  =========  =========  =======  =======  ======

The gain is that of the first stage alone, taken 2 mV below the rising
trip. At ss_cold only 27 of the 30 samples had run, and their sigma is
given. Without degeneration the pairs compress near code 63, where the gain
falls to about 0.45 and the hysteresis grows to 38 to 42 mV at the cold
corners (comparator corner bench). The threshold pair remains a copy of the
signal pair, so the trip itself stays within 5 mV of the code there. With
the DAC, the trips at ss_cold are 0, 27.7, 92.0 and 198.7 mV at codes 0, 9,
30 and 63, with 49.5 mV of hysteresis at code 63, and threshold_span is met
(threshold_codes, ss_cold).

The walk at ss_hot is 1.82 ns against 1.81 ns with the landed comparator,
with both orders monotonic, no ghost stops and 32.1 mV of overload margin
(walk, ss_hot). The code chosen is 9, whose trip lies at 0.906 uA against
0.855 uA before. From the rising trip, the slow crossing now takes 0.34 ns
longer than the fast one, against 0.43 ns for the landed comparator and
0.44 ns for that of entry 24 (comparator corner bench, ss_hot), so the
comparator's share of the walk is smaller and the higher trip takes most of
that back. stop1_walk stays missed.

The change meets threshold_sigma at every corner with at least 0.89 mV of
margin and keeps the walk at ss_hot within 0.012 ns of the landed
comparator. The supply rises by about 0.05 mA a comparator at tt. Only the
walk at ss_hot and threshold_codes at ss_cold were run at the whole-macro
level, and the corner bench at ff_cold failed its operating point on the
code 0 path, so the convergence of the other benches at the cold corners is
still to be shown. Most of the walk now lies in the pulse and the chain
(entry 14).

The change was at first not adopted, because only threshold at every
corner, threshold_codes at ss_cold and the walk at ss_hot had run with it,
and the corner deck had failed its operating point at ff_cold. That
failure came from the deck, which ran at ngspice's default iteration
limits instead of those of the sign-off header. With the header's limits,
and the direct Newton solve skipped, every corner converges.

The change was then rebuilt on the landed comparator. It keeps the wider
loads of entry 24 (RLN and RLP 10 um, RL2A and RL2B 2 um) and also widens
MHS, the switch under MHT, from 0.3 to 1.4 um. At 0.3 um MHS dropped
40 mV, MHT carried only 15.8 uA and the hysteresis at code 9 was 8.5 mV;
at 1.4 um MHT carries 21.3 uA (comparator corner deck, tt). With the
threshold DAC of entry 29, threshold_sigma is 1.84 to 2.12 mV over the
five corners, single_stops and both order rows are met, and the walk is
1.82 ns at ss_hot (CI runs, schematic). threshold_sigma leaves the pending
list.

With the new DAC the threshold pair takes up to 74 mV more common mode
than the signal pair at code 63, and the first stage compresses there. At
ss_cold code 63 then trips at 267.6 mV rising and 183.6 mV falling, 84 mV
of hysteresis about a mean of 225.8 mV, against 207 mV from the DAC
(threshold_codes, ss_cold). The trips still rise in order with the code,
and the sweep of code 63 now reaches 100 mV above its nominal trip. The
upper comparator works at code 30, where the hysteresis is 13.5 mV.

28. Supply bounce on the reference hold capacitor
-------------------------------------------------

With the 2 um acquire switches of entry 26 the bounce bench failed at two
corners. At ff_cold ready never rose. During acquisition the chain output
swung from -28.5 to +29.1 mV at the bounce frequency, so comp L rose in
every bounce cycle and the freeze was never armed. At tt the transient
stopped with "timestep too small" at 134.07 ns, while the chain output
swung from -2.0 to +47.4 mV around the comp L trip (bounce, ff_cold and
tt, rx_core extracted).

The ripple reached the chain through the reference hold capacitor. d1 is
the drain of the diode-connected load, so it follows vdda, while both hold
capacitors and the correction pair refer to vssa. Against vssa, d1 carried
72 mV peak to peak at ff_cold and 105 mV at tt. The 2 um switch and CR pass
100 MHz with little loss at these corners, and vr carried 45 mV and 57 mV.
vc follows the OTA output, a high-impedance node held by CH, and carried
only 10 mV and 16 mV. The difference, 41 mV and 44 mV peak to peak between
vc and vr, drove the correction pair (bounce, ff_cold from 200 to 260 ns
and tt from 110 to 130 ns, hold capacitor nodes saved).

An rppd of 15 kOhm (RD, 1 um by 57.6 um, drawn as three segments) was put
between d1 and the switches M21 and M22. With CR it filters d1 with a time
constant of 11 ns, to which the switch adds its own resistance. The switch
alone gave about 3 ns at tt, judged from the ratio of the ripple on vr to
that on d1. RD carries no DC current, so vr still settles to d1, and the
switches keep their 2 um. The segments were placed at the end of the offset loop's
substrate group, after off_m23, which keeps the hold couplings balanced.
Acquire couples 0.60 fF to vr and 0.25 fF to vc, and acq_n 1.05 fF to vr
and 1.01 fF to vc, an imbalance of 0.31 fF against 0.30 fF before (rx_core
extracted). The first placement tried, at the start of the group, moved the
tracks and raised the imbalance to 1.88 fF. DRC and LVS of rx_core pass.

The table below gives the bounce bench with rx_core extracted and the other
blocks as schematics. The figures before are those of entry 26, and the
runs at tt and ff_cold were repeated with the hold capacitor nodes saved.
The ripple is the chain output over the last 45 ns of acquisition.

=========  ======================  ===========================================
Corner     Before                  After
=========  ======================  ===========================================
tt         stops at 134.07 ns      ready at 212.6 ns, no false stop, peak
                                   2.98 mV, ripple -4.4 to +7.0 mV
ff_cold    ready never rises,      ready at 212.4 ns, no false stop, peak
           ripple +-29 mV          3.20 mV, ripple -7.2 to +7.0 mV
ss_cold    operating point fails   ready at 212.8 ns, no false stop, peak
                                   3.89 mV
ss_hot     held 3.9 mV off, peak   ready at 232.8 ns, no false stop, peak
           6.28 mV                 3.47 mV, held 1.2 mV off
ff_hot     stops at 133.58 ns      ready at 232.5 ns, no false stop, peak
                                   2.18 mV
=========  ======================  ===========================================

At ff_hot the bench gives ready at 232.5 ns, no false stop and a peak of
2.18 mV (bounce, ff_hot). At ss_cold the power-down operating point
converges by source stepping after both gmin stepping methods fail, so the
bench keeps its default operating point. As entry 22 found, which homotopy succeeds changes with
small edits of the circuit, and the risk stays.

The offset loop crosses at 12.55 MHz with 71.65 degrees of phase margin at
ss_cold, against 12.7 MHz and 72.8 degrees before, and at 17.45 MHz with
73.86 degrees at ff_cold (offset_loop). The path through d1 and vr adds a
proportional term to the integrator, and RD slows it, but the margin moves
by about one degree.

The wake-up settling stays within its 2 mV limit at the two corners run,
with less margin than before. The table gives the settling errors (wakeup,
rx_core extracted, other blocks as schematics); the figures before are
those of entry 26.

=========  ===========  ============  ============  ============  ===========
Corner     Before (mV)  Positive      Negative      Late echo     After (mV)
                        (mV)          (mV)          (mV)
=========  ===========  ============  ============  ============  ===========
tt         0.71         -0.56         -0.67         -1.34         1.34
ss_cold    0.94         -0.55         -0.60         -1.02         1.02
=========  ===========  ============  ============  ============  ===========

The wake time is 262.6 ns at tt and 262.8 ns at ss_cold, with no masked
edge. Both offset signs now leave about -0.6 mV at both corners, where
entry 26 had 0.3 mV or less, and the loss comes from the hold step. At tt
the output is within 0.14 mV of its settled value just before the hold,
and then steps by -0.69 mV with the positive offset and by -0.82 mV with
the negative one (wakeup, tt, main and reference runs compared). The
couplings of the acquire lines are unchanged, so the likely cause is the
channel charge of M21 and M22. It used to leave on d1, which carries the
gates of both load PMOS, and now leaves on d1_filtered, which has about
10 fF of wiring behind RD, so more of it lands on CR. This has not been
confirmed in the block deck. A capacitor from d1_filtered to vssa would
give that charge a low-impedance path again, but it has not been tried.

The bounce bench now completes at all five corners with no false stop.
Wake-up settling was rerun at tt and ss_cold only, and the other corners,
the block deck's hold step and the remaining benches have not been rerun
with RD.

The change and that of entry 26 were at first left on a branch, because
only wake-up settling at tt and ss_cold had run with them. They were then
redrawn on the landed core and adopted together. The redrawn layout puts
each hold net beside the gates of all four switches, so M22 has off_vr
beside its gate rather than off_d1, and the acquire lines and the sense
amplifier output take their tracks first, low in the channel. The four
couplings of acquire and acq_n to off_vc and off_vr are 0.54, 0.60, 0.65
and 0.85 fF, an imbalance of 0.14 fF (rx_core extracted). The sense
amplifier output couples 1.87 fF to off_vc, mostly through M7 and M8
themselves. The capacitor from d1_filtered to vssa was not added, because
the hold step in the block deck is 0.05 mV (rx_offset_tb, ss_cold). The
core grows from 33635 to 36379 um2. In the whole-macro runs, with the DAC
of entry 29 and the comparator of entry 27, wake_settling is 0.70, 0.55,
1.22, 1.12 and 0.20 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, the
wake time is at most 282.8 ns, bounce gives no false stop, and the offset
loop keeps at least 71.2 degrees of phase margin (wakeup, bounce and
offset_loop at five corners, rx_core extracted). wake_settling leaves the
pending list.

29. Threshold DAC with fewer devices
------------------------------------

The two string DACs held 504 of the macro's 734 analog MOS devices and 524
of its 554 rppd resistors. They are static in every transient, yet each of
their devices is evaluated at every time point. In the function bench the
circuit had 6431 equations, of which the new DACs leave 2091, and the
matrix load took 135 s of the 186 s of analysis (function at tt, a copy
of the deck run with statistics).

Each DAC now passes idac through RTOP, seven coarse units of 8 LSB above
a junction jn and seven fine units of 1 LSB below it. thp is taken from
the coarse tap of code[5:3] and thn from the fine tap of code[2:0], each
through a binary tree of three PMOS levels driven by the code bits and
their inverses, so every tree node is driven through one closed switch at
every code. An instance holds 40 MOS devices and 15 rppd, against 252 and
262 before.

A coarse unit has the length of a fine unit and one eighth of its width,
less the 12 nm by which the model widens every rppd. The body and the
contact heads of rppd both scale with the inverse of the width, so the
ratio stays at 8.00 at every corner (7.999 in the model). A coarse unit eight times as long
as a fine one was also simulated. Its heads do not scale with it, and the
ratio then moved from 7.90 (ff_cold) to 8.06 (ss_hot). The 2 um width of
a coarse unit gives it an estimated 0.6 % sigma from the 10 nm width
spread of the kit, about 0.15 mV at code 9.

The output common mode now moves with the code, from 10.6 mV below jn
(code 7) to 84.4 mV above it (code 56). RTOP places the common mode of
code 9 where tap 63 of the old string was, 0.913 V at tt with the bias
cell. With an ideal 20 uA it lies within 0.2 mV of before at tt, 0.8 mV
at ss_cold and 6.5 mV lower at ss_hot. idac sits 62 to 68 mV higher than
before, 0.78 V at ss_cold and 0.77 V at ss_hot, which gives the bias
cell's cascode sink more headroom. The switches are 5 um
wide, and the differential output resistance is lower than before at
every code (5.6 kOhm against 6.6 kOhm at code 9, tt, and 8.9 kOhm against
10.7 kOhm at ss_cold).

The block testbench gave the figures below. Corners other than tt were
run on copies of the deck with the corner's libraries, supply and
temperature, and the kick is the move of the code 9 output after the
0.5 V step at the comparator inputs.

=========  ========  ==========  ============  ============  ===========
Corner     LSB (mV)  INL (LSB)   Settling      Kick peak     Power-down
                                 (ns)          (mV)          (nA)
=========  ========  ==========  ============  ============  ===========
tt         3.017     0.0006      95.9          0.22          1.25
ss_cold    3.284     0.0006      108.4         0.37          0.21
ff_hot     2.769     0.0031      89.4          1.47          38.4
=========  ========  ==========  ============  ============  ===========

Before the change the same deck gave 106.2 ns of settling and 0.26 mV of
kick at tt, and 99.5 ns and 1.63 mV at ff_hot. The code 9 output now
follows the bias cell current more closely in the first 40 ns after
bias_en, so it lies 1.55 mV from settled at that instant at tt, against
0.20 mV before, and then reaches 0.3 mV sooner.

The trip points at codes 0, 9, 30 and 63 rise in order at every corner
(threshold_codes), as the table shows.

=========  ========  ========  =========  =========
Corner     Code 0    Code 9    Code 30    Code 63
           (mV)      (mV)      (mV)       (mV)
=========  ========  ========  =========  =========
tt         0.25      26.10     86.92      182.75
ss_cold    0.00      27.73     92.25      195.43
ss_hot     0.75      28.98     95.51      200.93
ff_cold    0.25      23.58     78.42      165.33
ff_hot     0.25      24.18     79.92      164.33
=========  ========  ========  =========  =========

At ss_hot the old string, simulated in the same deck, gave 28.58, 94.01
and 196.68 mV at codes 9, 30 and 63. The difference is in the DAC output
itself, which with an ideal 20 uA is 1.5 % larger than before at ss_hot
and equal within 0.1 % at ss_cold and ff_hot. The kit's rppd corners
depend on the geometry, and the 16 um by 9 um fine unit at ff_cold is
also 1.9 % below two units of the old string.

Five mismatch samples of the threshold bench gave a sigma of 2.45 mV at
tt and 2.01 mV at ss_cold. The old DACs gave 2.52 mV at tt with five
samples, but the draws fall on other devices once the DAC has fewer, so
the samples are not paired. chain_ac converged at ss_cold through dynamic
gmin stepping and gives 94.66 dBOhm and 380 MHz as before. function gives
its three stops in order at tt and ss_cold, bounce at tt has no false
stop, and wakeup at tt leaves the same 4.46 mV after the late echo as
entry 23.

The function bench at tt took 64 s of CPU, against 119 s before, each run
beside one other simulation. The DAC was then adopted, and the whole
sign-off ran with it (entry 30).

30. Sign-off time
-----------------

The CI run of commit 3538b46 took 109 minutes on 8 cores, 113 minutes in a
second run on a clean clone, and about 11 CPU-hours. A 2-core machine would
have needed about six hours, against its limit of two. Each whole-macro
transient cost about 1,000 CPU-seconds a simulated microsecond in the walk
bench, and one walk corner took 26 to 28 minutes with every core loaded.
The cuts below keep every corner, mismatch sample, row and fault.

- The two threshold DACs are rebuilt with 40 MOS and 15 rppd each (entry
  29). The function circuit falls from 6431 to 2091 equations, and the
  function bench at tt from 119 to 64 CPU-seconds.
- The bench clock stops once ready has risen in walk, single_stops and
  function, where neither wake-up nor supply noise is under test. The
  sequencer holds its READY state without a clock. Alone this saved about
  7 % of the function bench (121 to 113 s at tt, with the old DACs),
  because its 0.1 ns step, not the clock edges, sets most time points.
- The function bench takes the default operating point again. The 2 us
  transient operating point had been needed only while the old DAC string
  stalled gmin stepping at ss_cold_bcs, and it cost 29 of 113 s at tt.
  With the new DAC the bench converges at ss_cold_bcs without it
  (function, ss_cold_bcs, 45 CPU-seconds).
- Each threshold sample skips the direct Newton solve, which diverged from
  its zero start, and goes straight to gmin stepping. A sample at tt fell
  from 25.5 to 14.8 CPU-seconds on average over three seeds, and the trips
  are unchanged to the last printed digit. The transient fallback had run
  in only 3 of 30 samples at ss_cold, so removing it would not have paid.
- The model bench runs the walk bench's code search and one pulse a decade
  (1.8 uA, 18 uA, 180 uA and 1.8 mA, pulses 0, 4, 8 and 12 of the full
  sweep), so its transistor run simulates 1.0 us instead of 1.54 us. The
  agreement row is the largest stop1 difference at those four amplitudes,
  18.6 ps at tt, against 19.4 ps over all 13 before.

The CI run of commit 72ff481 on a clean clone took 17.7 minutes on 8 cores
and 94 CPU-minutes (user and sys of the whole .ci/run). The table gives the
time of each bench in it, each run on one thread with every core loaded.
The figures before are those of the CI run of 3538b46.

==================  ======  =================  ====================
Bench               Runs    Before (a run)     After (a run, s)
==================  ======  =================  ====================
walk                5       26 to 28 min       184 to 211
wakeup              5       about 8 min        172 to 197
bounce              5       8 to 13 min        72 to 94
bounce_skew         10                         about 80
single_stops        2                          161 to 171
model (tt)          1       about 22 min       161
function            5                          34 to 37
jitter              5       3 to 8 min         11 to 27
threshold           150     20 to 90 s         at most 26
threshold_codes     5                          11 to 71
==================  ======  =================  ====================

The spec phase took 766 s, the planted faults 165 s and the drawn core's
own run 77 s. The same .ci/run held to two cores (taskset -c 0,1, clean
clone of commit 5b84936, which has the same circuits and benches) took
44.3 minutes and 85 CPU-minutes, with a spec phase of 2401 s, against the
2-core machine's limit of 120 minutes. The run of commit 1004bf2 on six
cores took 21.2 minutes and 94 CPU-minutes. The sum of the bench times
above and of the small-signal benches is about 88 CPU-minutes. Most of what is left is the whole-macro
transients of walk, wakeup and bounce_skew, in which the bias cell (87
MOS), both comparators (82 MOS) and the stop logic now cost more than the
DACs.
