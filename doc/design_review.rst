=============================
Clarion-biquad design review
=============================

1 Scope
=======

The plan was broken by working concrete cases through it before design
work started, and again after the architecture changed. Each row below
gives the failing case, its severity, the fix taken (or the reason for
none) and the bench or test that now covers it. Figures at tt, ss_cold
and ff_hot come from the schematic in the CI run of 2026-12-24
(``.ci/run``). Figures at the supply and temperature crossings, and those
of references that were tried and not kept, come from ``signoff sim``
runs of the named bench on the schematic, made outside CI.

2 Review of the first plan
==========================

The ten faults found before design work are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - fails a row
     - The native output follower (body at avss) has a gain of 0.85 to
       0.87, so a chain built from equal transconductors loses 1.2 to
       1.4 dB at 50 kHz.
     - gm1 is its own cell, gm_in, at 1.17 times Gm.
     - passband_gain at every corner (system bench)
   * - D2
     - blocks the design
     - A MOS-only mirror quiet enough for the noise budget needs 1.6 V
       of overdrive, which pushes the input device and output sink into
       triode at zero input.
     - Mirror diode, output sink and output source are degenerated with
       res_high_po.
     - supply bench (least saturation margin over every signal device)
       and cell bench
   * - D3
     - blocks the design
     - With a reference current fixed by the beta multiplier, vcm drops
       to about 0.95 V hot at 3.0 V and the input stack runs out of
       headroom.
     - cm_ref takes its reference from avdd, holding vcm near 1.5 V.
     - cell and refloop benches print vcm at each corner; the crossings
       are still open (R1, R3, R4)
   * - D4
     - fails a row
     - With the kit's thermal factors the excess noise factor of a
       half-circuit reaches 2.9 and the output noise 165 to 183 uVrms.
     - F is written with the kit's factors and the degeneration drops,
       and noise is taken at the picked trim code.
     - noise bench at every corner, cell bench (f_excess)
   * - D5
     - fails a row
     - A large undegenerated mirror meant for 1/f noise puts a 2 MHz pole
       on the mirror node and moves f3db out of its window at ff_hot.
     - Degeneration carries the 1/f budget, mirror devices stay small,
       poles above 4 MHz.
     - cell bench (mirror_pole_mhz), f3db_untrimmed at ff_hot
   * - D6
     - weakens margin
     - Harmonics of one order from cascaded blocks are coherent and add
       in amplitude.
     - Odd-order contributors budgeted at -63 dBc each, mismatch second
       order at -60 dBc.
     - thd, thd_mismatch, thd_stretch
   * - D7
     - fails a row
     - A model of the gm cells alone misses the output conductance and
       the follower, so its THD can be 3 to 6 dB off.
     - The model carries a fitted output conductance and the follower.
     - model_thd_error (the model is not built yet and is listed as
       pending)
   * - D8
     - blocks the design
     - A cmfb output that cannot fall below about 0.5 V leaves both nodes
       latched near 0.9 V after a ramp or an overload.
     - cmfb output reaches below 0.3 V at every corner; the startup bench
       watches both node common modes.
     - bias_startup
   * - D9
     - wrong figure
     - With the node-1 cmfb open, the crossed transconductors give a
       right-half-plane pole, so a margin read from the DC phase is 180
       degrees off.
     - DC loop gain printed with its sign, margin taken as 180 degrees
       plus the phase at crossover, referred to -180 degrees when the
       plant has the right-half-plane pole.
     - cm_loopgain_int1/2, cm_pm_int1/2, tests/test_measure_loop.py
       (one-pole and right-half-plane known answers)
   * - D10
     - wrong figure
     - The fully-on nfet_g5v0d10v5 gives negative thermal noise in
       .noise, so a noise run through a switch can read low.
     - Switch and resistor noise are checked against 4kTR.
     - tests/test_noise_models.py: res_high_po gives 4kTR; the nfet
       switch gives -2.4 times 4kTR and the transmission gate 0.74 times,
       kept as listed misses, so the noise row reads slightly low

3 Second review of the plan
===========================

Three further cases were found by reading the plan. Each was simulated
on the first-cut schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - blocks the design
     - With the driver holding both inputs at avdd during power-up, every
       sink fed through the followers is off, and a cmfb that trims only
       a small part of the source cannot pull the nodes down.
     - Three of the four source units of every transconductor are on the
       cmfb output, so the loops control 75 % of the source.
     - row startup_inputs_high (inputs at avdd through the ramp,
       released at 30 us): settled in 1.7, 1.8 and 1.6 us at tt, ss_cold
       and ff_hot
   * - S2
     - fails a row
     - Gm follows mobility times overdrive, so at ss, 3.0 V, 85 C it falls
       to about 0.54 of nominal and a linear trim bank cannot reach
       200 kHz.
     - The reference current follows avdd to hold vcm, and the trim bank
       is geometric, 3.04 pF times 1.18 to the code, covering Gm from
       0.61 to 1.94 times nominal.
     - rows f3db_trimmed_hot_low and f3db_trimmed_cold_high: the trim
       search reaches 187 kHz at ss, 3.0 V, 85 C, 188 kHz at ff, 3.0 V,
       85 C and 217 kHz at ff, 3.6 V, -40 C
   * - S3
     - wrong figure
     - A startup bench that takes the end of the record as the final
       value accepts a latched common mode as settled.
     - Final values are defined apart from the record: node common modes
       against vcm within 50 mV, vcm within 1.35 to 1.65 V, bias currents
       against their pre-overload value and within half to twice their
       typical value.
     - startup bench and tests/test_measure_settle.py (an unsettled record
       prints the record length and a failing line)

4 Review of the changed plan
============================

The architecture changed in three places: 75 % of each output source
under cmfb control, a reference current that follows avdd, and the
geometric trim bank. A fresh review of the changed plan, working from the
specification and the plan alone, reported the cases below. Its figures
come from its own single-device decks, not from the project's cells.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fails a row
     - Gm follows the input device at a gate-source voltage of 9/14 of
       avdd, so at ff, 3.6 V, -40 C it is 1.43 to 1.51 times typical and
       the untrimmed cut-off reaches 286 to 341 kHz; at ss, 3.0 V, 85 C
       it falls to 127 kHz.
     - The geometric trim absorbs the spread: the trim search reaches
       187 to 217 kHz at the three crossings. The untrimmed cut-off there
       is outside the locked corners and has no row.
     - rows f3db_trimmed_hot_low and f3db_trimmed_cold_high
   * - R2
     - fails a row
     - At the hot, low-supply crossing the trim picks 3.4 to 4.0 pF and
       the degeneration drops shrink, so noise reaches 156 to 228 uVrms.
     - Open, with R1.
     - noise bench at the crossings (not run yet)
   * - R3
     - fails a row
     - At ff, 3.6 V, -40 C the mirror drop grows faster than the room
       above it, so the input stack leaves saturation and the deviation
       from linearity exceeds 2 %.
     - Open. The cell bench shows 9.05 % deviation and a saturation margin
       of -0.19 V at that crossing; freeing headroom in the mirror (a
       native mirror device) is the candidate fix.
     - linearity and cell benches at the crossing (outside CI)
   * - R4
     - weakens margin
     - The replica moves vcm by 0.28 to 0.31 V over the supply range, so
       one end of the range leaves the 1.35 to 1.65 V window.
     - Partly fixed. The divider fraction was trimmed to 0.354, which
       brings vcm to 1.640 V at ff_hot; at ff, 3.6 V, -40 C it is still
       1.706 V. A divider that tracks the threshold met the window
       everywhere but cost 15 uVrms of noise at ff_hot, so it was not
       kept.
     - cell and refloop benches print vcm
   * - R5
     - weakens margin
     - With gm1's input held 0.2 V above vcm, its sink falls below the
       replica-biased source units and node 1 could stay high.
     - A start-up run with a DC input of 0.4 V differential was added.
       It settles in 4.2, 6.6 and 2.3 us at tt, ss_cold and ff_hot.
     - row startup_full_scale
   * - R6
     - weakens margin
     - Wide degeneration resistors in the source units add a zero inside
       the common-mode loop's crossover.
     - The cells use res_high_po_0p35 throughout, and the cmloop bench
       simulates the resistor models in the loop.
     - cmloop bench
   * - R7
     - wrong figure
     - The right-half-plane pole is near 466 kHz at code 000 and up to
       0.79 MHz at ff, 3.6 V, -40 C with cap low, so the cmfb must be
       sized there.
     - The cmfb gives a DC common-mode loop gain of thousands, far above
       5, at every corner run.
     - cm_loopgain_int1 and the cmfb block runs at the crossings
