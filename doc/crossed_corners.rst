.. ---------------------------------------------------------------------------
.. crossed_corners.rst  Block benches at crossed corners
.. ---------------------------------------------------------------------------

Crossed corners
===============

1. Corners
----------

The five locked corners move process, passives, supply and temperature
together. The specification allows 1.14 to 1.26 V and -40 to 125 C with
any process, so each block's shortest bench was also run once at the
crossings below, outside CI, by `make -j4 crossed` with
benches/crossed/crossed.toml. rx_core is simulated as its extraction and
the other blocks as schematics, as in CI.

The corners are listed in the following table.

==============  =======  ========  ========  ==================
Corner          MOS      vdda (V)  Temp (C)  rppd, MIM, HBT
==============  =======  ========  ========  ==================
ss_cold_bcs     ss       1.14      -40       bcs
ss_hot_bcs      ss       1.14      125       bcs
ff_cold_wcs     ff       1.26      -40       wcs
ff_hot_low      ff       1.14      125       bcs
ff_hot_low_wcs  ff       1.14      125       wcs
ss_cold_high    ss       1.26      -40       wcs
==============  =======  ========  ========  ==================

2. Results
----------

Every row that the figures feed was met at every crossed corner. The
figures are given in the following table, from the run of this revision
(chain_ac, tia_loop, offset_loop, startup, threshold_codes and function,
rx_core extracted).

==============  =======  =====  =====  ======  =======  ==========  =========  =====  =======
Corner          Zt       BW     TIA    Offset  Start-   Trip,       Trip,      Codes  Wake
                (dBOhm)  (MHz)  PM     PM      up (ns)  code 9      code 63    in     (ns)
                                (deg)  (deg)            (mV)        (mV)       order
==============  =======  =====  =====  ======  =======  ==========  =========  =====  =======
ss_cold_bcs     92.70    431    65.5   73.4    6.1      23.6        163.7      yes    262.8
ss_hot_bcs      90.67    319    84.1   86.8    7.5      24.5        166.4      yes    272.8
ff_cold_wcs     96.88    396    59.1   73.8    3.9      28.4        198.6      yes    262.5
ff_hot_low      91.12    332    84.0   87.0    5.6      24.3        167.7      yes    262.5
ff_hot_low_wcs  93.78    302    82.1   85.3    5.5      29.0        201.9      yes    262.6
ss_cold_high    95.66    401    57.0   71.3    4.9      28.0        195.6      yes    262.7
==============  =======  =====  =====  ======  =======  ==========  =========  =====  =======

The function bench gave stop1, stop3 and stop2 exactly once each and in
that order at every crossed corner. The start-up time is from power-down
release to 5 % of the core current, and the wake time from pd release to
ready at the default counts.

With the single-device DAC predecoders and the power-down string current,
the function bench first stopped at its operating point at ss_cold_bcs.
Gmin and source stepping stalled on the DAC string of comp L, and the
transient operating point that ngspice then starts from their last state
gave "timestep too small". The function bench now takes its operating point
by the transient alone, from zero, in 1 ns steps over 2 us. At ss_cold_bcs
it then gives a wake time of 262.8 ns and a stop1 delay of 2.04 ns at 9 uA
(function, ss_cold_bcs). At the five locked corners its wake times and
stop1 delays stay within 1 ps of the CI run before the change (function,
each corner run alone).
The other whole-macro benches keep the default and were not run at the
crossed corners.

3. Margins
----------

The transimpedance is lowest with slow transistors and fast passives at
125 C (90.67 dBOhm at ss_hot_bcs against the 90 dBOhm limit), because the
feedback and load rppd are both at their low end there and the
transistors' gm is least. The DAC span follows the same rppd, but the chain
gain also follows gm, so the threshold referred to the input spreads. Code
9 lies at 0.72 uA at ss_hot_bcs and at 0.41 uA at ff_cold_wcs. The walk and bounce benches choose their code at each corner,
so this spread reaches no row, but a system that programs a fixed code
sees it. The TIA phase margin is lowest at high supply and -40 C (57.0
degrees at ss_cold_high against 45).
