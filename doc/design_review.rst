=============================
Clarion-biquad design review
=============================

1 Scope
=======

The plan was broken by working concrete cases through it before design
work started, and again after the architecture changed. Each row below
gives the failing case, its severity, the fix taken (or the reason for
none) and the bench or test that now covers it. Figures in sections 2 to 4 come from
the first cut's schematic, in the CI run of 2026-12-24 (``.ci/run``) at
tt, ss_cold and ff_hot and in ``signoff sim`` runs outside CI elsewhere.
Figures in sections 5 to 7 come from a tree of 2026-12-25 on which
gm_cell and cmfb alone were extracted, in ``signoff run`` of the project's
configuration and ``make crossings``, both made outside CI, unless the
row names another run. Each later section names its own runs; section 12
comes from the final tree, with every leaf extracted.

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
   * - Q1
     - blocks the design
     - With the driver holding both inputs at avdd during power-up, every
       sink fed through the followers is off, and a cmfb that trims only
       a small part of the source cannot pull the nodes down.
     - Three of the four source units of every transconductor are on the
       cmfb output, so the loops control 75 % of the source.
     - row startup_inputs_high (inputs at avdd through the ramp,
       released at 30 us): settled in 1.7, 1.8 and 1.6 us at tt, ss_cold
       and ff_hot
   * - Q2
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
   * - Q3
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
     - Closed by the second step (F1, S1 below): 141.9 and 145.8 uVrms.
     - row noise_hot_low
   * - R3
     - fails a row
     - At ff, 3.6 V, -40 C the mirror drop grows faster than the room
       above it, so the input stack leaves saturation and the deviation
       from linearity exceeds 2 %.
     - Closed by the native mirror of the second step (F2 below): 0.17 %
       deviation and a chain margin of 0.438 V there.
     - rows deviation_cold_high and sat_margin_cold_high
   * - R4
     - weakens margin
     - The replica moves vcm by 0.28 to 0.31 V over the supply range, so
       one end of the range leaves the 1.35 to 1.65 V window.
     - Partly fixed. The divider fraction was trimmed to 0.354, which
       brings vcm to 1.640 V at ff_hot; at ff, 3.6 V, -40 C it is still
       1.706 V. Closed by the second step: vcm is 5/11 of avdd through
       an attenuator copy, 1.357 to 1.634 V at every corner and crossing.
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
     - The source units keep res_high_po_0p35, and the cmloop bench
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

5 Review of the first cut
=========================

The first cut was read as a design review, and its cases were then run
at the crossings. The cases and what the second step did about them are
listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - fails a row
     - Noise at ss and ff, 3.0 V, 85 C of 170.6 and 172.8 uVrms, with Gm
       of one cell at 4.56 and 5.03 uS and F at 3.14 and 3.48.
     - Native mirror at k = 0.8, 1.22 times the input current, trim bank
       2.7 times larger (the design note, sections 1 and 4): 141.9 and
       145.8 uVrms.
     - row noise_hot_low
   * - F2
     - fails a row
     - ff, 3.6 V, -40 C: vcm 1.706 V, cell margin -0.19 V, deviation
       9.05 %, no start-up settled.
     - vcm at 5/11 of avdd through an attenuator copy, native mirror:
       vcm 1.633 V, deviation 0.17 %, THD -66.5 dBc, start-up runs other
       than the 1 ms ramp within 1.5 us.
     - rows deviation_cold_high, thd_cold_high, startup_quick_cold_high,
       sat_margin_cold_high
   * - F3
     - weakens margin
     - ff_hot at full scale: least margin -0.048 V at gm3's input device.
     - Native mirror leaves the input device 0.8 V more room: 0.471 V at
       ff_hot, at least 0.124 V at every corner and crossing.
     - rows sat_margin, sat_margin_hot_low, sat_margin_cold_high
   * - F4
     - wrong figure
     - bias_startup measures supply tracking on the 1 ms ramp; a
       reference current with a supply sensitivity near 3 cannot settle
       within 20 us.
     - None: the reference still follows avdd, as the window of vcm
       requires. Remeasured 30.2 to 43.0 us at the corners and 31.1 to
       45.1 us at the crossings.
     - bias_startup, pending with its analysis
   * - F5
     - weakens margin
     - The passives crossings had not been run.
     - Run with every block's shortest bench (the crossing record); ff
       with high passives became the corner ff_high_rc, ss with low
       passives is listed (noise 159.2 uVrms).
     - make crossings; corner ff_high_rc; pending
   * - F6
     - weakens margin
     - Supply current 382 uA at ff_hot.
     - Reported: 346.3 uA at tt, 451.4 uA at ff_hot (supply bench,
       ``signoff sim``) and 536 uA at ff, 3.6 V, -40 C. No row bounds
       them.
     - supply bench at the crossings
   * - F7
     - wrong figure
     - The plan gave an old trim bank and noise budget.
     - The design note gives the bank (8.27 pF x 1.18^code) and the
       noise-after-trim law; the pending row on the plan text is gone.
     - the design note

6 Review of the plan for the second step
========================================

The cases found in the plan for the second step are listed in the next
table.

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
     - F / Gm of 0.69 per uS at the hot, low-supply crossings against
       about 0.47; no single lever gets there.
     - A combination worked in the design note: k from 0.377 to 0.8
       (Gm per microampere 1.7 times), native mirror, 1.22 times the
       current, 2.7 times the capacitance. Sizes were frozen before the
       gm_cell layout was drawn, and redrawn by the layout script's table
       after each later resize.
     - rows noise_hot_low, noise
   * - S2
     - fails a row
     - Benches that read devices by instance path break on extraction.
     - The supply deck reads no device; the margin benches find every
       signal device by its model and nets in the netlist that signoff
       simulates, extracted or not.
     - supply_current and sat_margin rows on the extracted core;
       tests/test_measure_margin.py
   * - S3
     - fails a row
     - ss with low resistors at 3.0 V, 85 C and ff with high resistors at
       3.6 V, -40 C bound noise and headroom.
     - ff_high_rc mended and kept as a corner; ss_low_rc listed at
       159.2 uVrms after three sizings (design failures, entry 9).
     - corner ff_high_rc; pending
   * - S4
     - wrong figure
     - A circuit fault in a drawn cell stops mattering once extracted.
     - The planted fault swaps sense and reference of integ1's cmfb, a
       level that stays schematic; measure.loop now reads a loop below
       unity, so cm_loopgain_int1 gives 1.2e-11 under the fault.
     - [[fault]] cmfb_sense_swapped, faults check
   * - S5
     - weakens margin
     - The trim pick adds up to 4 % of noise.
     - The hot, low-supply noise is 145.8 uVrms at a 199 kHz pick and
       141.9 uVrms at 200.5 kHz, so the worst pick (217 kHz) gives about
       151 uVrms at ff, 3.0 V, 85 C: the budget of 144 uVrms at a
       centred pick is missed by 2 uVrms and is listed.
     - rows noise_hot_low; pending

7 Review of the changed plan of the second step
===============================================

The architecture changed again (native mirror, k = 0.8, the reference at
5/11 of avdd, half the bias core, fewer buffer sinks). A fresh review of
the specification and the design note, with its own decks on a copy of
the netlists, reported the cases below. Its figures are its own.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - fails a row
     - Untrimmed cut-off 310 to 345 kHz at ff, 3.6 V, -40 C and 125 to
       140 kHz at ss, 3.0 V, 85 C: Gm spans 2.2:1 and the MIM corner
       1.26:1 against a 2:1 window.
     - None within the vcm window (the design note, section 3). The
       locked row holds at every project corner (276.5 kHz at
       ff_high_rc after 1.5 % more capacitance); the crossings give
       118.4 and 349.9 kHz and are listed.
     - f3db_untrimmed; make crossings; pending
   * - N2
     - fails a row
     - Noise at ss with low resistors, 3.0 V, 85 C: 152 to 161 uVrms.
     - Listed after three sizings; 159.2 uVrms on the final tree.
     - make crossings; pending
   * - N3
     - blocks the design
     - ff, 3.6 V, -40 C, high passives: both node common modes in a
       22 us limit cycle after the 10 us ramp, at codes 000 and 011.
     - Bias unit from 5 to 6.7 uA at typical, source drops 0.87 of
       before; a start-up run at code 000 was added. 2.6 and 3.1 us at
       ff_high_rc.
     - bias_startup and startup_quick rows at ff_high_rc and the
       crossings
   * - N4
     - weakens margin
     - The source-bias device MK of cm_ref is in triode at the cold,
       high-supply end, so vbp carries less current and the cmfb makes
       up the rest.
     - Not fixed: its vds - vdsat is -0.20 V at ff_high_rc and 0.03 V at
       ss, 3.6 V, -40 C (a scratch op deck). The chain margin (0.124 V),
       the common-mode loop (64.3 degrees) and the start-up hold there,
       and the case is listed.
     - pending

8 Review of the plan for the model and the datasheet
====================================================

The plan of the third step (the behavioural model, the long sweeps and
the datasheet) was broken by working cases through the extracted core
before the model was written. The five cases and what now covers them
are listed in the next table. Figures come from the model bench
(``signoff sim`` of bench model at each corner and in ``make crossings``)
on the final tree, with gm_cell and cmfb extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - fails a row
     - The cell's curve is compressive (-0.19 % at tt), which the
       alpha-power form at the physical overdrive gives only as
       -0.065 %; a free fit of n and the overdrive to the whole cell
       prints an arbitrary exponent.
     - n is fitted from the input device alone, linearly from
       I / (dI/dVSG) against VSG over the swing of the deviation sweep
       (1.80 at tt, 1.82 at ss_cold, 1.79 at ff_hot, 1.75 at
       ff_high_rc). Its share (n - 1)(n - 2) x^2 / 6 is printed beside
       the deviation of an odd polynomial fitted linearly to the cell's
       held-output sweep to +/-0.5 V, which is the one the model uses.
     - model bench figures NAME_n, NAME_dev_law_pct, NAME_dev_fit_pct;
       model_thd_error
   * - M2
     - blocks the design
     - A model bench that lists only the fitted cells cannot run its own
       transistor THD.
     - The bench lists all eight leaf cells and runs the thd bench's
       body on both filters.
     - model bench in CI at every corner
   * - M3
     - wrong figure
     - Cells alone explain -69.6 of the -62.5 dBc at ff_hot.
     - Substituting one block at a time put the hot distortion in the
       capacitor banks: with ideal bottom-plate switches the model gave
       -66.4 dBc at ff_hot, with trim_cap's plates and switches behind an
       ideal decoder -61.4 dBc (list of design failures, entry 15). The
       model keeps them. The error is 0.06 to 0.43 dB at the supply and
       temperature crossings and 2.2 dB at ff_high_rc.
     - rows model_thd_error (tt) and model_thd_error_corners (ss_cold,
       ff_hot, ff_high_rc)
   * - M4
     - blocks the fault check
     - A slip in a fitted block moves the fit and the transistors
       together, so no comparison row catches it.
     - Row model_gm_cell holds the fitted Gm of gm_cell inside the 9.9
       to 31.4 uS that the trim covers. The planted fault halves the
       sink resistors in the schematic and the layout sizes, which takes
       the fitted Gm to 32.3 uS at ss_cold and 48.3 uS at ff_high_rc
       while the deviation row still holds.
     - [[fault]] gm_cell_sink_resistor, faults check
   * - M5
     - wrong figure
     - SNDR from the 10 Hz to 1 MHz noise reads about 1.2 dB high,
       because the follower and switch noise folds into the samples.
     - The sampled noise is a .noise run of the held output integrated
       to 100 MHz (128.9 uVrms at tt), labelled as an estimate.
     - the SNDR sweep; datasheet

9 Review of the second step
===========================

The landed second step was read as a design review before the third
began. The six cases and what now covers them are listed in the next
table. The characterisation runs named below are those of ``make
curves``, outside CI, with gm_cell and cmfb extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 30 24

   * - ID
     - Severity
     - Case
     - Fix
     - Covered by
   * - V1
     - weakens margin
     - Supply current 346.3 uA at tt against 350 uA.
     - No current was added in this step. The datasheet gives the
       current at every corner and crossing (241.6 to 536.1 uA, only tt
       judged).
     - supply_current; datasheet, section 5
   * - V2
     - weakens margin
     - ss, 3.0 V, 85 C picks code 000, the end of the bank.
     - The datasheet's trim table gives the pick and its neighbours at
       every corner and crossing. That crossing is the only one at an
       end of the bank, with 10.2 % of Gm fall left.
     - datasheet, section 6; doc/trim_table.csv
   * - V3
     - wrong figure
     - The untrimmed cut-off at two crossings was listed without its
       analysis.
     - The crossing record carries the common-mode sweep of one
       gm_cell: the Gm for 140 and 280 kHz is reached only at 1.056 V
       and 2.005 V, both about 0.3 V outside the vcm window.
     - crossing record, sections 4 to 7; pending
   * - V4
     - weakens margin
     - Noise 159.2 uVrms at ss with low passives, 3.0 V, 85 C, with no
       breakdown by device.
     - The breakdown puts 66.5 % of the noise power there in the
       degeneration resistors and 41.5 % in gm2. The 3.7 uA left within
       the supply row would bring about 157 uVrms by first-order
       estimate, so no fourth sizing was run.
     - datasheet, section 7.3; doc/noise_blocks.csv; pending
   * - V5
     - departs from the plan
     - The integrating capacitor is 8.27 pF x 1.18^code per side and Gm
       16.2 uS, against the 5 pF and 6.3 uS of the specification's
       description.
     - The datasheet states the departure with its reason and the area
       (51 511 um2 of MIM in the four banks).
     - datasheet, section 10
   * - V6
     - blocks the main job
     - ``make main`` on a fresh clone stopped for want of the layout.
     - Every target that simulates has the layout and the compiled model
       as make prerequisites, and CI runs ``make main`` before it
       builds the model.
     - .ci/run

10 Review of the plan for power-down
====================================

The plan for power-down (an enable pin ena, an enable in every leaf that
draws current, an off-current row and a wake-up row) was broken by
working the off state, the wake-up and the mode changes through the cell
netlists with the project's gm/ID tables, before any enable device was
added. No simulation was run for the review itself. The five cases and
what now covers them are listed in the next table. Figures come from
``signoff run`` of the project's configuration on the final tree, with
gm_cell and cmfb extracted, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 30 24

   * - ID
     - Severity
     - Case
     - Fix
     - Covered by
   * - P1
     - fails a row
     - ena low at ff, 3.6 V, -40 C. The start-up pull-up of bias_core,
       with its gates at avss, conducts whenever kick is below avdd
       (0.8 to 1.3 uA), and the native MK of cm_ref leaks through RK at
       zero gate voltage, so the off current would be near 1 uA.
     - The pull-up's gates are on enb, kick is pulled to avss, and a
       switch opens RK's path. The off current is 0.83 to 10.9 nA at
       the four corners and 1.07 nA at ff, 3.6 V, -40 C with low
       passives.
     - off_current at every corner; the off bench at every crossing
       (crossing record)
   * - P2
     - wrong figure
     - ena low, then wake-up at ss_cold. Only the native sinks at zero
       gate voltage would discharge the nodes, over 6 to 20 ms, so a
       bench that wakes after a short sleep sees a state that a long
       sleep never leaves.
     - cmfb pulls both integrating nodes to avss on enb (26 pF from
       1.7 V to 10 mV in 0.82 us at ss_cold), and the wake bench starts
       from the operating point with ena low.
     - wake_up and wake_toggle at every corner; the wake bench at every
       crossing
   * - P3
     - fails a mode change
     - ena low with the SAR clock running. Gating a later stage of the
       clock driver leaves hold toggling, so the PMOS halves of the
       sampling switches keep closing onto the SAR capacitors.
     - ena is the second input of the clock driver's first gate, a NAND
       with sample. The clock driver of the step before, with ena low,
       draws 230 nA and moves the held voltage by 1.46 LSB at tt (bench
       off, schematic), which the off-current row alone would pass.
     - off_hold_drift (at most 0.5 LSB, 0.045 to 0.058 LSB at the four
       corners)
   * - P4
     - weakens margin
     - A switch at the avdd end of the 5/11 divider lowers vcm by 0.6 mV
       per kOhm, and each millivolt of vcm costs about 0.27 uA of the
       350 uA supply row.
     - The divider is opened at its avss end, which raises vcm by 0.5 to
       0.9 mV (refloop bench, schematic). The supply current at tt is
       345.7 uA against 346.3 uA before power-down was added.
     - supply_current; vcm in the crossing record
   * - P5
     - blocks the fault check
     - A pull-up of one input-device gate left out draws current with
       the inputs at avss or at the old vcm but not at avdd, and in
       gm_cell the slip changes the layout too.
     - The off bench holds all three input levels. The planted patch
       leaves the pull-up of gn out of gm_cell's netlist and layout
       script alike, so LVS still matches. In the filter both gm_cell
       instances take their inputs from the nodes, which the pull-downs
       hold at avss, so the fault draws current at every input level:
       18.5 to 43.8 uA at the four corners in the sign-off's faults run.
     - fault gm_cell_gate_pullup (spec:off_current), caught in sign-off

11 Review of the third step
===========================

The landed third step was read as a design review before power-down was
added. The two cases and what now covers them are listed in the next
table.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 30 24

   * - ID
     - Severity
     - Case
     - Fix
     - Covered by
   * - W1
     - blocks the release
     - bias_startup misses on the 1 ms ramp after four attempts whose
       records stood only as prose in the list of design failures.
     - The locked limits carry the row as out of reach, naming four
       records under doc/attempts, each the startup bench's output at
       tt, ss_cold and ff_hot from a run of that attempt's netlist:
       commits ef412b6 (5/14) and a2265c8 (0.354), a patch on commit
       b8b14b6 (threshold-tracking divider), and commit b8b14b6 itself
       (the attenuator copy). ``make attempts`` remakes them.
     - ``signoff run --release``; bias_startup, pending
   * - W2
     - wrong figure
     - A large move of an integrating node, such as the 1.5 V of a
       wake-up, lifts the floating bottom plates of the banks' off
       increments, which return over about 1 ms at 85 C.
     - The tail held the toggle run's samples 1.8 LSB off at ff_hot for
       the whole record. Each increment now has a PMOS keeper that ties
       its bottom plate to its top plate while it is off (list of design
       failures, entry 19). THD at ff_hot is -68.0 dBc against -62.5
       dBc before, and tt, ss_cold and ff_high_rc moved by 0.3 dB or
       less.
     - wake_toggle at ff_hot and ff_hot at 3.0 V, 85 C; thd

12 Review of the plan for drawing every leaf
============================================

The plan for drawing the six leaves still simulated from their
schematics was read against the cells, the layout script, the
configurations and the benches before the drawing started. The three
cases found and what now covers them are listed in the next table. Their
IDs are those of that review; D1 to D3 of section 2 are other cases.
Figures come from the final tree, with every leaf extracted, in
``signoff run`` of each configuration outside CI unless the row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 30 24

   * - ID
     - Severity
     - Case
     - Fix
     - Covered by
   * - D1
     - stops the sign-off
     - A drawn cell reaches the benches as one flat subcircuit in place
       of its whole file, so trim_array and out_switch, defined inside
       the files of trim_cap and out_buffer, would be gone once their
       parents were drawn. The model bench and the sweeps instantiate
       both directly. Their ideal wire loads would also fail LVS of the
       parents.
     - out_switch and trim_array have files of their own
       (cells/out_switch.spice, cells/trim_array.spice), are drawn as
       cells of their own and placed as children in their parents'
       layouts, and are listed with their layouts wherever a bench
       instantiates them. Their wire loads and the model's copies of
       leaf loads are gone. The margin bench's cell reader keeps one
       definition of a child that comes both under its parent and on
       its own, and refuses two that differ.
     - model_thd_error at tt (0.37 dB) and model_thd_error_corners
       (0.13 to 2.29 dB) with every leaf drawn; fault
       gm_cell_sink_resistor caught (model_gm_cell); ``make sweeps``
       ran; tests of the cell reader
   * - D2
     - stops a leaf's sign-off
     - The buffer deck instantiates bias_core and cm_ref without
       including them, and a configuration supplies only the cells it
       lists, so buffer_rout could not run in signoff/out_buffer.toml.
     - Every leaf deck includes each cell it instantiates (the tool
       drops the copies of listed cells). Each leaf's configuration
       names its bench as its locked figure does: linearity (decks of
       gm_in and gm_damp), refloop, buffer and bias_start, and the bank
       bench for trim_cap's own rows.
     - every leaf configuration ends SIGNOFF PASS
   * - D3
     - stops the layout
     - The drawing procedure drew one n-well for every PMOS row, tied
       to avdd, so the keepers of trim_array (bodies on top) would have
       extracted on avdd. A resistor dummy was drawn as a MOS dummy,
       and a floating one would fail LVS.
     - The rows table has a column for the well net, and each well net
       gets its own n-well and tap ring, spaced from the others by the
       high-voltage n-well rule (2.0 um). A resistor group alone in a
       row is drawn as a dummy segment with both ends on avss.
     - DRC and LVS of trim_cap (keepers in their own well on top) and
       cm_ref (the divider between two dummies), both SIGNOFF PASS

The drawing step also found that the extracted wiring couples the
sampling clock into the held outputs in power-down (list of design
failures, entry 32). off_hold_drift moved from 0.045 to 0.058 LSB with
the schematic buffer to 0.29 to 0.43 LSB at the four corners, and 0.30
to 0.42 LSB at the crossings (``make crossings``), against 0.5 LSB. The
row holds, and no change was made.

13 Review of the drawn filter
=============================

The filter with every leaf drawn was read again against its benches and
documents. The cases found and what now covers them are listed in the
next table.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 30 24

   * - ID
     - Severity
     - Case
     - Fix
     - Covered by
   * - C1
     - fails a row
     - Node 2's common-mode margin at the picked code, which the bench
       skipped: 53.5 deg at ff_high_rc, 54.2 at ff, 3.6 V, -40 C.
     - Picked-code bench; doubled cmfb zero resistor: 79.0 to 84.4 deg.
     - cm_pm_int2, cm_pm_int2_cold_high
   * - T1
     - wrong figure
     - Documents implied one trim code holds over supply and
       temperature, omitted typical transistors' untrimmed misses, and
       gave no starting level for the SAR capacitors.
     - Datasheet sections 1, 3, 4, 6 and 11, README and pending list
       corrected.
     - datasheet
