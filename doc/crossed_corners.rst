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

Every row that the figures feed was met at every crossed corner, and
nothing failed. The figures are given in the following table, from the run
of commit 5b84936 with the two-section threshold DAC, the mended offset
loop and the comparator without first-stage degeneration (chain_ac,
tia_loop, offset_loop, startup, threshold_codes and function, rx_core
extracted).

==============  =======  =====  =====  ======  =======  ==========  =========  =====  =======
Corner          Zt       BW     TIA    Offset  Start-   Trip,       Trip,      Codes  Wake
                (dBOhm)  (MHz)  PM     PM      up (ns)  code 9      code 63    in     (ns)
                                (deg)  (deg)            (mV)        (mV)       order
==============  =======  =====  =====  ======  =======  ==========  =========  =====  =======
ss_cold_bcs     92.70    422    66.7   73.8    6.1      23.2        171.5      yes    262.8
ss_hot_bcs      90.67    314    84.0   87.4    7.5      24.2        169.3      yes    282.8
ff_cold_wcs     96.87    386    62.4   70.4    3.9      28.4        214.4      yes    262.5
ff_hot_low      91.11    327    83.8   86.7    5.6      24.2        166.0      yes    262.5
ff_hot_low_wcs  93.77    296    82.0   84.6    5.5      29.4        197.0      yes    262.6
ss_cold_high    95.66    392    57.2   72.8    4.9      27.9        218.7      yes    262.7
==============  =======  =====  =====  ======  =======  ==========  =========  =====  =======

The function bench gave stop1, stop3 and stop2 exactly once each and in
that order at every crossed corner. The start-up time is from power-down
release to 5 % of the core current, and the wake time from pd release to
ready at the default counts. The trip at code 63 is the mean of its two
trips. At the cold corners with slow passives the threshold pair's higher
common mode at code 63 compresses the comparator's first stage, and the
hysteresis there reaches 58 mV (ff_cold_wcs) and 68 mV (ss_cold_high),
against 18 to 30 mV at the other crossings.

The function bench had once stopped at its operating point at ss_cold_bcs,
where gmin and source stepping stalled on the string of the old DAC, and it
then took its operating point by a 2 us transient. With the two-section
DAC the default operating point converges there (function, ss_cold_bcs),
and the bench takes it again. The other whole-macro benches were not run
at the crossed corners.

3. Margins
----------

The transimpedance is lowest with slow transistors and fast passives at
125 C (90.67 dBOhm at ss_hot_bcs against the 90 dBOhm limit), because the
feedback and load rppd are both at their low end there and the
transistors' gm is least. The DAC span follows the same rppd, but the chain
gain also follows gm, so the threshold referred to the input spreads. Code
9 lay at 0.72 uA at ss_hot_bcs and at 0.41 uA at ff_cold_wcs in the run
before this one. The walk and bounce benches choose their code at each corner,
so this spread reaches no row, but a system that programs a fixed code
sees it. The TIA phase margin is lowest at high supply and -40 C (57.2
degrees at ss_cold_high against 45).
