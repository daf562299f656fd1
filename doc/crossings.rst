============================
Clarion-biquad crossing runs
============================

1 Runs
======

The locked corners pair a slow process with low supply and cold, and a
fast process with high supply and hot. Before the corners count as
closed, each block's shortest bench was run at the other crossings of the
specification's ranges: ss and ff transistors at each supply and
temperature pair that the locked corners leave out, and passives against
transistors (ss transistors with low resistors and capacitors at 3.0 V
and 85 C, ff transistors with high resistors and capacitors at 3.6 V and
-40 C). The runs are made by ``make crossings`` (here with -j 6), which is not part
of CI. The passives crossing of ss transistors is a corner of its own in
crossings/passives.toml, and that of ff transistors (ff_high_rc) is a
corner of the project's configuration.

The figures below come from that run on the final tree of 2026-12-26,
with every leaf drawn and extracted from its layout (capacitance only):
128 runs of 16 benches at 8 crossings, 7131 s of CPU time with ``make
-j 6 crossings`` beside a run of the model bench, no run failed to give
its figures. The summary names commit 66b8b85, which differs from the
final tree in its documents and tests only. The common-mode margins are
taken at the code that each run's own trim search picks, as in the
sign-off. Sections 4 to 7 come from the runs of ``make curves`` on the
same tree. ss and ff name the transistors; their passives are those of
ss_cold (high) and ff_hot (low) except in the two passives crossings.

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
     - -65.5
     - -66.0
     - -69.9
     - -61.8
     - -65.2
     - -66.5
     - -65.9
     - -63.9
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
     - 112.4
     - 239.6
     - 150.7
     - 239.6
     - 156.8
     - 327.6
     - 139.0
     - 262.6
   * - f3db trimmed (kHz)
     - 187.3
     - 202.1
     - 212.0
     - 202.5
     - 185.3
     - 197.6
     - 194.3
     - 186.9
   * - noise (uVrms)
     - 137.5
     - 70.0
     - 117.1
     - 88.0
     - 141.1
     - 70.9
     - 153.5
     - 65.0
   * - cm_pm_int1 (deg, picked code)
     - 71.3
     - 75.4
     - 74.0
     - 73.8
     - 72.0
     - 75.4
     - 70.9
     - 74.5
   * - cm_pm_int2 (deg, picked code)
     - 84.4
     - 81.4
     - 84.2
     - 81.0
     - 82.4
     - 79.0
     - 83.0
     - 79.9
   * - cm_loopgain_int1
     - 6714
     - 11204
     - 6199
     - 10877
     - 4660
     - 9499
     - 5374
     - 8763
   * - ref_loop_pm (deg)
     - 89.2
     - 88.7
     - 89.0
     - 89.0
     - 89.2
     - 88.7
     - 89.2
     - 88.7
   * - vcm (V)
     - 1.359
     - 1.635
     - 1.633
     - 1.360
     - 1.358
     - 1.634
     - 1.359
     - 1.635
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
     - 0.320
     - 0.277
     - 0.522
     - 0.465
     - 0.251
     - 0.437
     - 0.134
     - 0.124
   * - start-up, 1 ms ramp (us)
     - 43.8
     - 33.4
     - 31.1
     - 42.8
     - 44.5
     - 32.6
     - 44.2
     - 31.8
   * - start-up, other runs (us)
     - 1.90
     - 1.98
     - 1.60
     - 0.93
     - 1.44
     - 1.42
     - 1.54
     - 3.49
   * - supply current (uA)
     - 241.2
     - 463.2
     - 379.9
     - 311.1
     - 299.1
     - 535.1
     - 290.9
     - 507.6
   * - Gm of one gm_cell (uS)
     - 11.19
     - 23.22
     - 14.99
     - 18.51
     - 12.21
     - 25.16
     - 11.20
     - 25.08
   * - F of one gm_cell
     - 4.81
     - 3.04
     - 3.95
     - 4.27
     - 5.48
     - 3.47
     - 5.96
     - 2.82
   * - mirror pole (MHz)
     - 3.92
     - 6.45
     - 4.77
     - 6.35
     - 4.69
     - 7.79
     - 4.34
     - 6.77
   * - 1/f corner (kHz)
     - 1.55
     - 4.50
     - 2.49
     - 2.76
     - 1.68
     - 4.63
     - 1.51
     - 5.12
   * - off current (nA)
     - 2.34
     - 1.09
     - 3.03
     - 0.88
     - 9.37
     - 1.20
     - 2.35
     - 1.19
   * - held drift, ena low (LSB)
     - 0.297
     - 0.315
     - 0.316
     - 0.396
     - 0.406
     - 0.424
     - 0.375
     - 0.334
   * - wake-up (us)
     - 12.4
     - 10.4
     - 9.4
     - 7.4
     - 8.4
     - 6.4
     - 9.4
     - 11.4
   * - wake-up after a toggle (us)
     - 12.4
     - 8.4
     - 10.4
     - 7.4
     - 9.4
     - 6.4
     - 9.4
     - 11.4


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
     - 31.1 to 44.5 us on the 1 ms ramp against 20 us
     - Listed. The reference current follows avdd by design, as at the
       locked corners (row bias_startup, out of reach after four recorded
       attempts). Every other start-up run settles within 3.5 us.
   * - noise, ss low rc
     - 153.5 uVrms against 150 (code 001, 194 kHz)
     - Listed after three sizings (161.0, 156.2 and 160.2 uVrms on the
       core of the step before; the extracted banks bring it to 153.5).
       The low resistor corner cuts every degeneration drop by 15 %, and
       recovering it needs about 25 uA more at typical than the 350 uA
       supply row allows.
   * - ac, ss 3.0 85, ss low rc and ff 3.6 -40
     - untrimmed cut-off 112.4, 139.0 and 327.6 kHz against 140 to
       280 kHz
     - Listed. The window for vcm leaves the input device current a 2.4:1
       spread over the crossings (the design note, section 3), the MIM
       corner adds 1.26:1, and the extracted banks are 4.9 to 8.3 % above
       their schematic. Typical transistors at 3.0 V, 85 C and at 3.6 V,
       -40 C, which these runs do not hold, leave the window too. The
       trim brings the three to 187.3, 194.3 and 197.6 kHz. The locked
       row holds at the four corners of the sign-off, not over the whole
       supply and temperature range.
   * - margin and startup, ff high rc
     - least saturation margin -0.007 V, and the node common modes in a
       limit cycle at code 000, in earlier sizings
     - Mended and kept as the corner ff_high_rc: the mirror drops were
       cut to 0.9, the source drops to 0.87 and the bias unit raised to
       6.7 uA. Margin 0.124 V, start-up 3.5 us.
   * - margin and refloop, hot and low supply, earlier reference
     - vcm 1.706 V, deviation 9.05 %, replica loop dead at 3.6 V, -40 C
     - Mended (design failures, entries 6 and 7): vcm now 1.358 to
       1.635 V at every crossing, deviation at most 0.29 %.

The supply current exceeds 350 uA at the 3.6 V crossings (up to 535 uA
at ff, 3.6 V, -40 C). That row is specified at the typical corner alone,
so these figures are reported and judge nothing. The mirror pole of one
extracted gm_cell falls to 3.92 MHz at ss, 3.0 V, 85 C against the plan's
4 MHz, and the cut-off moves with it, which the trim absorbs (187.3 kHz
there, at code 000). The off current stays below 10 nA and the wake-up
within 12.4 us (also after a toggle) at every crossing, and the held output moves by 0.30 to
0.42 LSB in power-down against 0.5 LSB (list of design failures, entry
32), so the power-down rows hold there as at the corners.

Each drawn leaf's own bench also ran at the six supply and temperature
crossings on that leaf's configuration (``signoff sim signoff/LEAF.toml
BENCH --corner ss_cold`` or ``ff_hot`` with ``--at vdd`` and ``--at temp``,
extracted leaf, outside CI). Every row held, with the ranges listed in
the next table.

.. list-table::
   :header-rows: 1

   * - Leaf and bench
     - Row
     - Range over the six crossings
   * - gm_in, linearity
     - deviation (at most 2 %)
     - 0.130 to 0.289 %
   * - gm_damp, linearity
     - deviation (at most 2 %)
     - 0.132 to 0.289 %
   * - cm_ref, refloop
     - ref_loop_pm (at least 45 deg)
     - 88.69 to 89.23 deg, vcm 1.358 to 1.635 V
   * - bias_core, bias_start
     - bias_startup on bias_core alone (at most 20 us)
     - 0.178 to 0.263 us
   * - out_buffer, buffer
     - buffer_rout (at most 27 kOhm)
     - 5.83 to 8.90 kOhm
   * - trim_cap, bank
     - bank_step (at most 2 %) and bank_monotonic
     - 0.137 to 0.140 %, least step 1.1784

4 Trim code at each corner and crossing
=======================================

The trim search runs the whole chain at each of the eight codes and keeps
the code whose -3 dB frequency lies closest to 200 kHz in log. The bank
steps the cut-off by 1.18 times per code, less than the 1.22 ratio of the
180 to 220 kHz window, so a code stays inside the window as long as code
000 reaches 180 kHz and code 111 stays below 220 kHz. The last two columns
give how far Gm may still fall or rise before that no longer holds, with
the cut-off taken to follow Gm at every code.

The pick at each corner and crossing is listed in the next table. The
figures come from the codes bench (curves/benches/codes.sp, eight .ac runs
with the switch in track, as in the trim search), run by
``signoff sim curves/response.toml codes --samples 0`` with
``--corner tt,ss_cold,ff_hot,ff_high_rc`` and with the corner and
``--at`` settings of each crossing as in the Makefile, into
build/curves_a/codes/. These runs use the extracted core, in which every
leaf is drawn and extracted from its layout (capacitance only).
ff_high_rc is both a corner and a crossing and is listed once.
``python3 -m curves.trim_table`` reads the record of each code with
measure.f3db and writes doc/trim_table.csv. That reading interpolates in
log frequency and lies up to 0.22 kHz (0.04 %) below the deck's own
measure, which is why ss_cold shows 171.2 and 203.0 kHz here against
171.3 and 203.1 kHz in the sign-off table. Every pick is the same either
way.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Code 011 (kHz)
     - Pick
     - Picked (kHz)
     - Code - 1 (kHz)
     - Code + 1 (kHz)
     - Gm may fall (%)
     - Gm may rise (%)
   * - tt, 3.3 V, 27 C
     - 187.2
     - 011
     - 187.2
     - 221.7
     - 158.2
     - 42.2
     - 130.1
   * - ss_cold, 3.0 V, -40 C
     - 171.2
     - 010
     - 203.0
     - 240.9
     - 171.2
     - 37.1
     - 152.1
   * - ff_hot, 3.6 V, 85 C
     - 208.4
     - 011
     - 208.4
     - 246.6
     - 176.2
     - 47.9
     - 106.2
   * - ff_high_rc, 3.6 V, -40 C
     - 262.5
     - 101
     - 186.9
     - 221.4
     - 157.8
     - 59.1
     - 64.9
   * - ss, 3.0 V, 85 C
     - 112.4
     - 000 (end)
     - 187.2
     - none
     - 157.8
     - 3.9
     - 283.4
   * - ss, 3.6 V, -40 C
     - 239.6
     - 100
     - 202.0
     - 239.6
     - 170.5
     - 55.2
     - 80.7
   * - ss, 3.6 V, 85 C
     - 150.7
     - 001
     - 212.0
     - 251.8
     - 178.7
     - 28.5
     - 186.5
   * - ff, 3.0 V, -40 C
     - 239.6
     - 100
     - 202.5
     - 239.6
     - 171.2
     - 54.7
     - 79.6
   * - ff, 3.0 V, 85 C
     - 156.7
     - 010
     - 185.3
     - 219.1
     - 156.7
     - 30.5
     - 173.8
   * - ff, 3.6 V, -40 C
     - 327.5
     - 110
     - 197.6
     - 233.8
     - 167.2
     - 67.0
     - 31.6
   * - ss low rc, 3.0 V, 85 C
     - 138.9
     - 001
     - 194.2
     - 229.8
     - 164.2
     - 21.7
     - 208.8

The pick sits at an end of the bank only at ss, 3.0 V, 85 C, where code
000 gives 187.2 kHz and Gm may fall by a further 3.9 % before code 000
drops below 180 kHz. At the other end of the spread, ff, 3.6 V, -40 C
picks code 110 at 197.6 kHz and leaves 31.6 % before code 111 rises above
220 kHz. The untrimmed cut-off at code 011 is outside 140 to 280 kHz in
three cases. These are ss, 3.0 V, 85 C and ff, 3.6 V, -40 C (112.4 and
327.5 kHz, section 7), and ss transistors with low passives at 3.0 V and
85 C (138.9 kHz). It is inside everywhere else, and the trim brings all
three within 180 to 220 kHz.

The extracted banks are 4.9 to 8.3 % above their schematic, because
Magic counts the metal4 over each MIM plate once more (list of design
failures, entry 31). Against the same runs with only gm_cell and cmfb
extracted, each cut-off falls by about as much as its bank rises: 6.5 to
8.3 % at code 000, 5.0 to 6.4 % at code 011 and 3.8 to 5.1 % at code 111.
This leaves ss, 3.0 V, 85 C with 3.9 % of Gm fall instead of 10.2 %. It
also moves the picks at ff_hot and at ss, 3.6 V, 85 C one code lower
(from 100 and 010), and brings the untrimmed cut-off of ss transistors
with low passives from 148.4 to 138.9 kHz, under the 140 kHz end.

5 Frequency response
====================

The magnitude of the whole chain, (outp - outn) over the differential
input with the switch in track, is shown in the next figure at every code
and at the four corners. It comes from the same codes runs on the
extracted core. ``python3 -m curves.response`` writes the figure and
doc/response_CORNER.csv (gain in dB of each code from 1 kHz to 3 MHz, 40
points per decade). At no code does the response rise more than 0.05 dB
above its 1 kHz value, and the gain at 1 kHz lies between -0.16 dB
(ss_cold) and +0.04 dB (ff_high_rc).

.. image:: response.png
   :alt: magnitude of the whole chain at each trim code, four corners

6 Input common-mode range
=========================

The driver sets the input common mode. Both common-mode loops hold the
integrating nodes at vcm whatever the input does, so gm_in is the only
cell that sees the input level. The gain is the ratio of the Gm of gm_in
at the input level to that of gm3 at vcm, and falls by 4 to 7 dB per volt
as the input common mode rises. The cut-off moves by less than 0.5 %
over +/-0.3 V.

The common-mode benches use their own fixture
(curves/benches/offset_chain.spice), the chain fixture with the driver at
v(vcm) + v(cmoff) through the same res_high_po_1p41 source resistors. The
gain comes from the cm_gain bench (trim search and .ac at each offset, 13
offsets from -0.3 to +0.3 V) and the THD from the cm_thd bench, which is
the transient of the thd bench read by the same post line (measure.sampled
thd from 20.75 us, 1 us period, 100 samples, 50 kHz tone). The gain runs are
``signoff sim curves/response.toml cm_gain --corner tt,ss_cold,ff_hot,ff_high_rc --at cmoff=-0.3,-0.25,-0.2,-0.15,-0.1,-0.05,0,0.05,0.1,0.15,0.2,0.25,0.3 --samples 0``
and the same with the corner and ``--at`` settings of ss, 3.0 V, 85 C,
ff, 3.0 V, 85 C and ff, 3.6 V, -40 C, into build/curves_a/cm_gain/. The
THD runs are ``signoff sim curves/response.toml cm_thd --samples 0`` at
the offsets listed below, into build/curves_a/cm_thd/. Both use the
extracted core, with every leaf drawn and extracted from its layout.
``python3 -m curves.common_mode`` writes doc/common_mode_gain.csv,
doc/common_mode_thd.csv, doc/common_mode_range.csv,
doc/common_mode_states.csv and the figure.

The span of driver common mode over which the gain at 50 kHz stays within
the -1 to +1 dB passband row is listed in the next table, with the THD at
the offsets run. The edges are interpolated between the 50 mV steps.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - vcm (V)
     - Gain at vcm (dB)
     - Offset, gain within 1 dB (V)
     - Input common mode (V)
     - THD offsets run (V)
     - Worst THD (dBc)
   * - tt, 3.3 V, 27 C
     - 1.496
     - -0.00
     - -0.23 to +0.18
     - 1.27 to 1.68
     - -0.3 -0.2 -0.1 0 0.1 0.2 0.3
     - -63.2
   * - ss_cold, 3.0 V, -40 C
     - 1.361
     - -0.17
     - -0.20 to +0.11
     - 1.16 to 1.48
     - -0.3 -0.2 0 0.2
     - -58.1
   * - ff_hot, 3.6 V, 85 C
     - 1.632
     - -0.01
     - -0.29 to +0.23
     - 1.34 to 1.86
     - -0.3 0 0.3
     - -67.1
   * - ff_high_rc, 3.6 V, -40 C
     - 1.635
     - 0.04
     - -0.26 to +0.22
     - 1.37 to 1.85
     - not run
     - not run
   * - ss, 3.0 V, 85 C
     - 1.359
     - -0.27
     - -0.26 to +0.12
     - 1.10 to 1.48
     - not run
     - not run
   * - ff, 3.0 V, 85 C
     - 1.358
     - -0.06
     - -0.21 to +0.16
     - 1.14 to 1.51
     - -0.3 0 0.3
     - -63.2
   * - ff, 3.6 V, -40 C
     - 1.634
     - 0.03
     - -0.26 to +0.22
     - 1.38 to 1.85
     - not run
     - not run

Over every case run, the gain stays within 1 dB for driver common modes
from vcm - 0.20 V to vcm + 0.11 V, both ends set by ss_cold, where the gain
at vcm is already -0.17 dB. THD stays below -40 dBc at every offset run,
so the gain and not the distortion sets the range. At tt, ss_cold and
ff_hot the THD rises as the input common mode falls, and it is worst at
ss_cold and -0.3 V (-58.1 dBc). At ff, 3.0 V, 85 C it is lowest at vcm
(-65.2 dBc) and rises toward both ends of the sweep (-63.2 dBc at -0.3 V
and -63.5 dBc at +0.3 V). The THD of each run is listed in the next
table, with the gain of the held samples at 50 kHz from the same record,
which agrees with the .ac gain within 0.03 dB.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Offset (V)
     - Code
     - THD (dBc)
     - Sampled gain at 50 kHz (dB)
   * - tt, 3.3 V, 27 C
     - -0.3
     - 011
     - -63.2
     - 1.28
   * - tt, 3.3 V, 27 C
     - -0.2
     - 011
     - -64.0
     - 0.90
   * - tt, 3.3 V, 27 C
     - -0.1
     - 011
     - -64.8
     - 0.48
   * - tt, 3.3 V, 27 C
     - +0.0
     - 011
     - -65.4
     - 0.01
   * - tt, 3.3 V, 27 C
     - +0.1
     - 011
     - -65.9
     - -0.51
   * - tt, 3.3 V, 27 C
     - +0.2
     - 011
     - -66.4
     - -1.09
   * - tt, 3.3 V, 27 C
     - +0.3
     - 011
     - -66.8
     - -1.74
   * - ss_cold, 3.0 V, -40 C
     - -0.3
     - 010
     - -58.1
     - 1.47
   * - ss_cold, 3.0 V, -40 C
     - -0.2
     - 010
     - -59.3
     - 1.00
   * - ss_cold, 3.0 V, -40 C
     - +0.0
     - 010
     - -61.0
     - -0.16
   * - ss_cold, 3.0 V, -40 C
     - +0.2
     - 010
     - -62.0
     - -1.71
   * - ff_hot, 3.6 V, 85 C
     - -0.3
     - 011
     - -67.1
     - 1.07
   * - ff_hot, 3.6 V, 85 C
     - +0.0
     - 011
     - -69.0
     - 0.02
   * - ff_hot, 3.6 V, 85 C
     - +0.3
     - 011
     - -69.7
     - -1.33
   * - ff, 3.0 V, 85 C
     - -0.3
     - 010
     - -63.2
     - 1.38
   * - ff, 3.0 V, 85 C
     - +0.0
     - 010
     - -65.2
     - -0.04
   * - ff, 3.0 V, 85 C
     - +0.3
     - 010
     - -63.5
     - -2.04

.. image:: common_mode.png
   :alt: gain at 50 kHz and THD against the driver common mode offset

Above the gain range the dc solution of the chain has a second state, in
which the node 1 common mode sits about 1.15 to 1.28 V above vcm and node
2 is at avdd. The solver lands on it from +0.20 V at ss_cold when it is
given no starting point, and not up to +0.30 V at tt, ff_hot and
ff_high_rc (cm_latch bench, offsets +0.15 to +0.30 V,
build/curves_a/cm_latch/). A transient that starts in this state keeps it
while the offset stays, and the chain returns to regulation once the
driver is back at vcm. A power-up with the offset already present
(+/-0.3 V) and a slow sweep from zero to +/-0.3 V and back (cm_ramp bench,
build/curves_a/cm_ramp/) both stay in the regulated state at all four
corners, with both node common modes within 0.75 mV of vcm. The gain and
THD benches therefore start the solver at 5/11 of avdd on vcm and on the
four integrating nodes, and curves.common_mode fails on a gain run whose
node common modes lie more than 50 mV from vcm. The cm_latch and cm_ramp
runs use the same extracted core.

The state of the nodes in these runs is listed in the next table, as the
largest error of the node 1 and node 2 common modes against vcm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Second state from the solver, +0.15 to +0.30 V
     - Error in that state (V)
     - Error after return to vcm (mV)
     - Power-up at +/-0.3 V, error (mV)
     - Sweep to +/-0.3 V, largest error (mV)
   * - tt
     - none
     - none
     - 0.1
     - 0.1
     - 0.4
   * - ss_cold
     - from +0.20 V
     - 1.64
     - 0.05
     - 0.1
     - 0.4
   * - ff_hot
     - none
     - none
     - 0.2
     - 0.2
     - 0.4
   * - ff_high_rc
     - none
     - none
     - 0.2
     - 0.2
     - 0.7

7 Untrimmed cut-off against the common mode
===========================================

The untrimmed cut-off at code 011 is 112.4 kHz at ss, 3.0 V, 85 C and
327.5 kHz at ff, 3.6 V, -40 C (section 4), against 140 to 280 kHz. It is
also 138.9 kHz with ss transistors and low passives at 3.0 V and 85 C,
which has no run of the sweep below. All four transconductors see vcm at
their inputs and outputs, so the cut-off follows the Gm of one cell at
vcm. Gm at vcm over the code 011 cut-off is 96.9 to 99.5 nS per kHz at
every case below with high passives and 76.8 to 77.9 nS per kHz with low
passives, within 1.6 % of its mean. On the mean these ratios lie 5.3 %
(high passives) and 6.8 % (low passives) above those of the same runs
with only gm_cell and cmfb extracted, mainly because the extracted banks
carry the extra capacitance of section 4.

The gm_cm bench (curves/benches/gm_cm.sp) sweeps the common mode of one
gm_cell from 0.9 to 2.1 V in 10 mV steps. The inputs and the held outputs
sit on the same swept source, vbp comes from cm_ref as in the cell bench,
and Gm is taken by central difference on two copies of the cell at +1 mV
and -1 mV differential. The runs are
``signoff sim curves/response.toml gm_cm --samples 0`` at tt, ss_cold,
ff_hot and the six supply and temperature crossings, into
build/curves_a/gm_cm/, with gm_cell and cm_ref both extracted from their
layouts as in the extracted core. The Gm of the sweep at the cell's own
vcm agrees with the .ac Gm of the same deck within 1 %, and the latter
with the cell bench (11.19 to 25.16 uS). ``python3 -m curves.gm_range``
writes doc/gm_vs_cm.csv and the figure. The cut-off at code 011 comes
from the codes runs of section 4.

The level at which Gm reaches the value that each end of the window needs
is listed in the next table. Gm for 140 kHz and 280 kHz is Gm at vcm
scaled by the ratio of the cut-off to that at code 011. "any" means that
Gm stays below the value over the whole sweep, and ">2.1" that it stays
above it.

.. list-table::
   :header-rows: 1

   * - Transistors, supply, temperature
     - vcm (V)
     - Gm at vcm (uS)
     - Code 011 (kHz)
     - Gm for 140 kHz (uS)
     - Highest level for 140 kHz (V)
     - Gm for 280 kHz (uS)
     - Lowest level for 280 kHz (V)
   * - tt, 3.3 V, 27 C
     - 1.496
     - 16.22
     - 187.2
     - 12.13
     - 1.903
     - 24.26
     - any
   * - ss_cold, 3.0 V, -40 C
     - 1.361
     - 16.80
     - 171.2
     - 13.73
     - 1.584
     - 27.47
     - any
   * - ff_hot, 3.6 V, 85 C
     - 1.632
     - 16.16
     - 208.4
     - 10.85
     - >2.1
     - 21.71
     - any
   * - ss, 3.0 V, 85 C
     - 1.359
     - 11.19
     - 112.4
     - 13.93
     - 0.928
     - 27.86
     - any
   * - ss, 3.6 V, -40 C
     - 1.634
     - 23.22
     - 239.6
     - 13.57
     - >2.1
     - 27.14
     - any
   * - ss, 3.6 V, 85 C
     - 1.633
     - 14.99
     - 150.7
     - 13.92
     - 1.781
     - 27.85
     - any
   * - ff, 3.0 V, -40 C
     - 1.360
     - 18.51
     - 239.6
     - 10.82
     - 1.859
     - 21.63
     - 1.111
   * - ff, 3.0 V, 85 C
     - 1.358
     - 12.22
     - 156.7
     - 10.91
     - 1.520
     - 21.82
     - any
   * - ff, 3.6 V, -40 C
     - 1.634
     - 25.16
     - 327.5
     - 10.76
     - >2.1
     - 21.51
     - 1.909

At ss, 3.0 V, 85 C, Gm reaches the 13.93 uS that 140 kHz needs only below
0.928 V, 0.43 V under the cell's vcm and 0.42 V under the 1.35 V end of
the window. At ff, 3.6 V, -40 C, Gm falls to the 21.51 uS of 280 kHz only
above 1.909 V, 0.26 V over the 1.65 V end. No level of vcm inside the
window brings either crossing inside 140 to 280 kHz, and the two would
need levels 0.98 V apart. Moving vcm across the whole window changes Gm
by 1.13 to 1.33 times. At 3.6 V the cell also loses its Gm as the level
falls, to half its peak at 1.06 to 1.33 V. At ss, -40 C that point lies
at 1.33 V, where the low end of the window already sits on the edge, so a
lower vcm is not available at the high supply either.

.. image:: gm_vs_cm.png
   :alt: Gm of one gm_cell against its common mode at the crossings

The change of Gm with temperature at a fixed level of 1.5 V is listed in
the next table.

.. list-table::
   :header-rows: 1

   * - Transistors, supply
     - Gm at -40 C (uS)
     - Gm at 85 C (uS)
     - Ratio
   * - ss, 3.0 V
     - 14.93
     - 10.12
     - 1.48
   * - ss, 3.6 V
     - 24.72
     - 15.89
     - 1.56
   * - ff, 3.0 V
     - 16.53
     - 11.08
     - 1.49
   * - ff, 3.6 V
     - 26.75
     - 17.10
     - 1.56

The change of Gm with supply, with the level at 5/11 of avdd (1.364 and
1.636 V) and at a fixed 1.5 V, is listed in the next table.

.. list-table::
   :header-rows: 1

   * - Transistors, temperature
     - Gm at 3.0 V (uS)
     - Gm at 3.6 V (uS)
     - Ratio
     - Ratio at 1.5 V
   * - ss, -40 C
     - 16.76
     - 23.20
     - 1.38
     - 1.66
   * - ss, 85 C
     - 11.16
     - 14.96
     - 1.34
     - 1.57
   * - ff, -40 C
     - 18.46
     - 25.13
     - 1.36
     - 1.62
   * - ff, 85 C
     - 12.17
     - 16.12
     - 1.32
     - 1.54

Temperature moves Gm by 1.48 to 1.56 times at a fixed level. Supply moves
it by 1.32 to 1.38 times with the level at 5/11 of avdd, against 1.54 to
1.66 times at a fixed level, so the reference takes out about a third of
the supply term. With the 1.08 to 1.10 times between ss and ff
transistors, Gm spans 11.16 to 25.13 uS over the crossings, and with the
MIM corner and the extracted banks the untrimmed cut-off spans 112 to
328 kHz. The window of vcm can absorb at most a third of that spread, so
the trim and not vcm must carry it, as the design note states.

8 Behavioural model at the crossings
====================================

The model bench fits the model from block sweeps at the crossing itself
and compares its THD with that of the transistors, both at the code that
their own trim searches pick. It was run at every crossing in the same
``make crossings`` run (build/crossings/model/), on the extracted core
with every leaf drawn and the model's banks from the extracted
trim_array. Every run gave its figures and met the 3 dB of the model rows
and the Gm range of row model_gm_cell. The figures are listed in the next
table, from the run log in each crossing's run folder.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gm of gm_cell (uS)
     - Code, model and transistors
     - THD, model (dBc)
     - THD, transistors (dBc)
     - Error (dB)
   * - ss, 3.0 V, 85 C
     - 11.19
     - 0, 0
     - -63.96
     - -65.48
     - 1.53
   * - ss, 3.6 V, -40 C
     - 23.22
     - 4, 4
     - -65.75
     - -65.95
     - 0.20
   * - ss, 3.6 V, 85 C
     - 14.99
     - 1, 1
     - -69.38
     - -69.93
     - 0.54
   * - ff, 3.0 V, -40 C
     - 18.51
     - 4, 4
     - -61.69
     - -61.85
     - 0.15
   * - ff, 3.0 V, 85 C
     - 12.22
     - 2, 2
     - -64.58
     - -65.25
     - 0.66
   * - ff, 3.6 V, -40 C
     - 25.16
     - 6, 6
     - -66.62
     - -66.49
     - 0.13
   * - ss, low passives, 3.0 V, 85 C
     - 11.20
     - 1, 1
     - -64.94
     - -65.92
     - 0.99
   * - ff, high passives, 3.6 V, -40 C
     - 25.08
     - 5, 5
     - -64.83
     - -63.89
     - 0.93

The model and the transistors pick the same code at every crossing. The
error is 0.13 to 1.53 dB at the six supply and temperature crossings,
largest at ss, 3.0 V, 85 C, where the model gives more distortion than
the transistors. It is 0.99 dB with low passives, and 0.93 dB with ff
transistors and high passives at 3.6 V and -40 C, where the output
devices have the least saturation margin of the chain (0.124 V, margin
bench of the same run).
The worst THD of the crossings is -61.8 dBc at ff, 3.0 V, -40 C. Before
the banks' off bottom plates got their keepers (list of design failures,
entry 19), an earlier run of the crossings gave -56.2 dBc at ff, 3.0 V,
85 C, against -65.2 dBc now.
