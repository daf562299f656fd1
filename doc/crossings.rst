===========================
Clarion-biquad crossing runs
===========================

1 Runs
======

The locked corners pair a slow process with low supply and cold, and a
fast process with high supply and hot. Before the corners count as
closed, each block's shortest bench was run at the other crossings of the
specification's ranges: ss and ff transistors at each supply and
temperature pair that the locked corners leave out, and passives against
transistors (ss transistors with low resistors and capacitors at 3.0 V
and 85 C, ff transistors with high resistors and capacitors at 3.6 V and
-40 C). The runs are made by ``make -j 2 crossings``, which is not part
of CI. The passives crossing of ss transistors is a corner of its own in
crossings/passives.toml, and that of ff transistors (ff_high_rc) is a
corner of the project's configuration.

The figures below come from that run on the final tree of 2026-12-25,
with gm_cell and cmfb extracted from their layouts and every other cell
from its schematic: 104 runs of 13 benches at 8 crossings, 1926 s of CPU
time, no run failed to give its figures. ss and ff name the transistors;
their passives are those of ss_cold (high) and ff_hot (low) except in
the two passives crossings.

2 Figures
=========

The first figure of each bench at each crossing is listed in the next
table. "start-up, other runs" is the worst of the 10 us ramps at codes
011 and 000, the overload, the held-high inputs and the full-scale
input.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss 3.0 85
     - ss 3.6 -40
     - ss 3.6 85
     - ff 3.0 -40
     - ff 3.0 85
     - ff 3.6 -40
     - ss low rc
     - ff high rc
   * - THD (dBc)
     - -61.0
     - -65.7
     - -63.9
     - -61.5
     - -56.2
     - -66.5
     - -61.3
     - -62.6
   * - deviation (%)
     - 0.19
     - 0.20
     - 0.13
     - 0.29
     - 0.19
     - 0.17
     - 0.19
     - 0.20
   * - f3db untrimmed (kHz)
     - 118.4
     - 252.2
     - 158.6
     - 255.9
     - 167.4
     - 349.9
     - 148.4
     - 276.6
   * - f3db trimmed (kHz)
     - 200.5
     - 212.0
     - 188.9
     - 215.3
     - 199.1
     - 208.6
     - 210.0
     - 195.5
   * - noise (uVrms)
     - 141.9
     - 71.4
     - 112.0
     - 90.5
     - 145.8
     - 72.5
     - 159.2
     - 66.2
   * - cm_pm_int1 (deg)
     - 72.5
     - 66.9
     - 71.3
     - 68.3
     - 71.0
     - 66.7
     - 72.1
     - 64.3
   * - cm_pm_int2 (deg)
     - 72.3
     - 68.1
     - 72.0
     - 71.0
     - 71.7
     - 69.6
     - 71.6
     - 65.2
   * - cm_loopgain_int1
     - 6754
     - 11345
     - 6242
     - 10947
     - 4683
     - 9577
     - 5406
     - 8945
   * - ref_loop_pm (deg)
     - 89.5
     - 89.5
     - 89.5
     - 89.4
     - 89.5
     - 89.4
     - 89.4
     - 89.6
   * - vcm (V)
     - 1.359
     - 1.634
     - 1.632
     - 1.360
     - 1.357
     - 1.633
     - 1.358
     - 1.634
   * - buffer_rout (kOhm)
     - 8.90
     - 7.90
     - 7.97
     - 6.25
     - 6.62
     - 5.83
     - 6.60
     - 8.78
   * - sat_margin (V)
     - 0.326
     - 0.281
     - 0.526
     - 0.460
     - 0.250
     - 0.438
     - 0.138
     - 0.124
   * - start-up, 1 ms ramp (us)
     - 44.3
     - 33.5
     - 31.1
     - 43.2
     - 45.1
     - 32.6
     - 44.9
     - 31.8
   * - start-up, other runs (us)
     - 2.12
     - 2.70
     - 2.55
     - 1.35
     - 1.38
     - 1.54
     - 1.49
     - 6.04
   * - supply current (uA)
     - 242
     - 464
     - 380
     - 312
     - 300
     - 536
     - 291
     - 508
   * - Gm of one gm_cell (uS)
     - 11.19
     - 23.23
     - 14.99
     - 18.52
     - 12.22
     - 25.17
     - 11.21
     - 25.09
   * - F of one gm_cell
     - 4.80
     - 3.04
     - 3.95
     - 4.27
     - 5.48
     - 3.47
     - 5.96
     - 2.82
   * - mirror pole (MHz)
     - 3.93
     - 6.46
     - 4.79
     - 6.37
     - 4.71
     - 7.80
     - 4.36
     - 6.78
   * - 1/f corner (kHz)
     - 1.55
     - 4.51
     - 2.49
     - 2.77
     - 1.68
     - 4.63
     - 1.51
     - 5.12

3 Outcome
=========

Each case that missed a limit of the specification is listed in the next
table with what was done about it.

.. list-table::
   :header-rows: 1

   * - Bench and crossing
     - Figure
     - Outcome
   * - startup, every crossing
     - 31.1 to 45.1 us on the 1 ms ramp against 20 us
     - Listed. The reference current follows avdd by design, as at the
       locked corners (row bias_startup, pending). Every other start-up
       run settles within 6.1 us.
   * - noise, ss low rc
     - 159.2 uVrms against 150 (code 001, 210 kHz)
     - Listed after three sizings (161.0, 156.2 and 160.2 uVrms). The
       low resistor corner cuts every degeneration drop by 15 %, and
       recovering it needs about 25 uA more at typical than the 350 uA
       supply row allows.
   * - ac, ss 3.0 85 and ff 3.6 -40
     - untrimmed cut-off 118.4 and 349.9 kHz against 140 to 280 kHz
     - Listed. The window for vcm leaves the input device current a 2.4:1
       spread over the crossings (the design note, section 3), and the
       MIM corner adds 1.26:1. The trim brings both to 200.5 and
       208.6 kHz, and the locked row holds at every project corner.
   * - margin and startup, ff high rc
     - least saturation margin -0.007 V, and the node common modes in a
       limit cycle at code 000, in earlier sizings
     - Mended and kept as the corner ff_high_rc: the mirror drops were
       cut to 0.9, the source drops to 0.87 and the bias unit raised to
       6.7 uA. Margin 0.124 V, start-up 6.0 us.
   * - margin and refloop, hot and low supply, earlier reference
     - vcm 1.706 V, deviation 9.05 %, replica loop dead at 3.6 V, -40 C
     - Mended (design failures, entries 6 and 7): vcm now 1.357 to
       1.634 V at every crossing, deviation at most 0.29 %.

The supply current exceeds 350 uA at the 3.6 V crossings (up to 536 uA
at ff, 3.6 V, -40 C). That row is specified at the typical corner alone,
so these figures are reported and judge nothing. The mirror pole of one
extracted gm_cell falls to 3.93 MHz at ss, 3.0 V, 85 C against the plan's
4 MHz, and the cut-off moves with it, which the trim absorbs (200.5 kHz
there).
