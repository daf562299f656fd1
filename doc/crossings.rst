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
-40 C). The runs are made by ``make crossings`` (here with -j 8), which is not part
of CI. The passives crossing of ss transistors is a corner of its own in
crossings/passives.toml, and that of ff transistors (ff_high_rc) is a
corner of the project's configuration.

The figures below come from that run on the final tree of 2026-12-25,
with gm_cell and cmfb extracted from their layouts and every other cell
from its schematic: 128 runs of 16 benches at 8 crossings, 4733 s of CPU
time on 8 cores, no run failed to give its figures. The off and wake
benches of power-down joined the run in this step, and the figures of
sections 2, 3 and 8 come from the tree with the enables and the banks'
bottom-plate keepers in. Sections 4 to 7 come from runs of ``make
curves`` on the tree before them, which was not run again. The keepers
lower THD at 85 C (-56.2 to -65.4 dBc at ff, 3.0 V, 85 C in section 2),
so the THD figures of section 6 at 85 C are those of the earlier tree. ss and ff name the transistors;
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
     - -65.2
     - -65.7
     - -69.5
     - -62.0
     - -65.4
     - -66.5
     - -66.1
     - -62.7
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
     - 118.2
     - 251.8
     - 158.3
     - 255.3
     - 167.1
     - 349.1
     - 148.0
     - 276.0
   * - f3db trimmed (kHz)
     - 200.0
     - 211.6
     - 188.5
     - 214.9
     - 198.6
     - 208.2
     - 209.4
     - 195.2
   * - noise (uVrms)
     - 141.8
     - 71.4
     - 111.9
     - 90.4
     - 145.8
     - 72.5
     - 159.1
     - 66.2
   * - cm_pm_int1 (deg)
     - 72.3
     - 66.7
     - 71.1
     - 68.1
     - 70.8
     - 66.4
     - 71.9
     - 64.1
   * - cm_pm_int2 (deg)
     - 72.2
     - 67.9
     - 71.8
     - 70.9
     - 71.6
     - 69.5
     - 71.5
     - 65.0
   * - cm_loopgain_int1
     - 6755
     - 11352
     - 6243
     - 10950
     - 4683
     - 9580
     - 5405
     - 8958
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
     - 0.322
     - 0.283
     - 0.528
     - 0.462
     - 0.250
     - 0.439
     - 0.135
     - 0.126
   * - start-up, 1 ms ramp (us)
     - 43.8
     - 33.5
     - 31.1
     - 42.8
     - 44.5
     - 32.6
     - 44.2
     - 31.9
   * - start-up, other runs (us)
     - 2.14
     - 2.70
     - 2.55
     - 1.35
     - 1.34
     - 1.54
     - 1.43
     - 6.05
   * - supply current (uA)
     - 241
     - 463
     - 380
     - 311
     - 299
     - 535
     - 291
     - 508
   * - Gm of one gm_cell (uS)
     - 11.19
     - 23.22
     - 14.99
     - 18.51
     - 12.22
     - 25.16
     - 11.20
     - 25.08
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
     - 2.48
     - 2.76
     - 1.68
     - 4.63
     - 1.51
     - 5.12
   * - off current (nA)
     - 2.27
     - 1.01
     - 2.73
     - 0.88
     - 9.23
     - 1.07
     - 2.27
     - 1.07
   * - held drift, ena low (LSB)
     - 0.044
     - 0.045
     - 0.044
     - 0.057
     - 0.057
     - 0.058
     - 0.056
     - 0.046
   * - wake-up (us)
     - 10.4
     - 11.4
     - 10.4
     - 8.4
     - 9.4
     - 7.4
     - 8.4
     - 12.4
   * - wake-up after a toggle (us)
     - 13.4
     - 10.4
     - 11.4
     - 8.4
     - 9.4
     - 7.4
     - 8.4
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
       attempts). Every other start-up run settles within 6.1 us.
   * - noise, ss low rc
     - 159.1 uVrms against 150 (code 001, 209 kHz)
     - Listed after three sizings (161.0, 156.2 and 160.2 uVrms). The
       low resistor corner cuts every degeneration drop by 15 %, and
       recovering it needs about 25 uA more at typical than the 350 uA
       supply row allows.
   * - ac, ss 3.0 85 and ff 3.6 -40
     - untrimmed cut-off 118.2 and 349.1 kHz against 140 to 280 kHz
     - Listed. The window for vcm leaves the input device current a 2.4:1
       spread over the crossings (the design note, section 3), and the
       MIM corner adds 1.26:1. The trim brings both to 200.0 and
       208.2 kHz, and the locked row holds at every project corner.
   * - margin and startup, ff high rc
     - least saturation margin -0.007 V, and the node common modes in a
       limit cycle at code 000, in earlier sizings
     - Mended and kept as the corner ff_high_rc: the mirror drops were
       cut to 0.9, the source drops to 0.87 and the bias unit raised to
       6.7 uA. Margin 0.126 V, start-up 6.0 us.
   * - margin and refloop, hot and low supply, earlier reference
     - vcm 1.706 V, deviation 9.05 %, replica loop dead at 3.6 V, -40 C
     - Mended (design failures, entries 6 and 7): vcm now 1.358 to
       1.635 V at every crossing, deviation at most 0.29 %.

The supply current exceeds 350 uA at the 3.6 V crossings (up to 535 uA
at ff, 3.6 V, -40 C). That row is specified at the typical corner alone,
so these figures are reported and judge nothing. The mirror pole of one
extracted gm_cell falls to 3.92 MHz at ss, 3.0 V, 85 C against the plan's
4 MHz, and the cut-off moves with it, which the trim absorbs (200.0 kHz
there). The off current stays below 10 nA and the wake-up within 12.4 us
at every crossing, so both power-down rows hold there as at the corners.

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
build/curves_a/codes/, with gm_cell and cmfb extracted and the other cells
from their schematics. ff_high_rc is both a corner and a crossing and is
listed once. ``python3 -m curves.trim_table`` reads the record of each
code with measure.f3db and writes doc/trim_table.csv. That reading
interpolates in log frequency and lies up to 0.17 kHz (0.04 %) below the
deck's own measure, which is why ss_cold shows 180.4 and 214.8 kHz here
against 180.5 and 214.9 kHz in the sign-off table. Every pick is the same
either way.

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
     - 198.5
     - 011
     - 198.5
     - 236.2
     - 167.0
     - 46.5
     - 119.9
   * - ss_cold, 3.0 V, -40 C
     - 180.4
     - 010
     - 214.8
     - 256.3
     - 180.4
     - 41.2
     - 142.2
   * - ff_hot, 3.6 V, 85 C
     - 222.6
     - 100
     - 187.3
     - 222.6
     - 157.8
     - 52.2
     - 96.0
   * - ff_high_rc, 3.6 V, -40 C
     - 276.4
     - 101
     - 195.4
     - 232.2
     - 164.6
     - 61.8
     - 58.5
   * - ss, 3.0 V, 85 C
     - 118.4
     - 000 (end)
     - 200.5
     - none
     - 167.9
     - 10.2
     - 268.1
   * - ss, 3.6 V, -40 C
     - 252.2
     - 100
     - 212.0
     - 252.2
     - 178.3
     - 58.1
     - 73.7
   * - ss, 3.6 V, 85 C
     - 158.6
     - 010
     - 188.9
     - 225.3
     - 158.6
     - 33.1
     - 175.3
   * - ff, 3.0 V, -40 C
     - 255.8
     - 100
     - 215.2
     - 255.8
     - 181.3
     - 58.4
     - 70.7
   * - ff, 3.0 V, 85 C
     - 167.4
     - 010
     - 199.0
     - 236.9
     - 167.4
     - 36.3
     - 160.1
   * - ff, 3.6 V, -40 C
     - 349.8
     - 110
     - 208.5
     - 247.5
     - 175.8
     - 69.7
     - 25.1
   * - ss low rc, 3.0 V, 85 C
     - 148.4
     - 001
     - 210.0
     - 250.3
     - 176.4
     - 28.1
     - 193.5

The pick sits at an end of the bank only at ss, 3.0 V, 85 C, where code
000 gives 200.5 kHz and Gm may fall by a further 10.2 % before code 000
drops below 180 kHz. At the other end of the spread, ff, 3.6 V, -40 C picks
code 110 at 208.5 kHz and leaves 25.1 % before code 111 rises above
220 kHz. The untrimmed cut-off at code 011 is outside 140 to 280 kHz at
these two crossings (118.4 and 349.8 kHz, section 7) and inside it
everywhere else.

5 Frequency response
====================

The magnitude of the whole chain, (outp - outn) over the differential
input with the switch in track, is shown in the next figure at every code
and at the four corners. It comes from the same codes runs.
``python3 -m curves.response`` writes the figure and
doc/response_CORNER.csv (gain in dB of each code from 1 kHz to 3 MHz, 40
points per decade). At no code does the response rise more than 0.06 dB
above its 1 kHz value, and the gain at 1 kHz lies between
-0.16 dB (ss_cold) and +0.04 dB (ff_high_rc).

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
the offsets listed below, into build/curves_a/cm_thd/. gm_cell and cmfb
are extracted in both. ``python3 -m curves.common_mode`` writes
doc/common_mode_gain.csv, doc/common_mode_thd.csv,
doc/common_mode_range.csv, doc/common_mode_states.csv and the figure.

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
     - -0.01
     - -0.23 to +0.18
     - 1.26 to 1.68
     - -0.3 -0.2 -0.1 0 0.1 0.2 0.3
     - -63.4
   * - ss_cold, 3.0 V, -40 C
     - 1.360
     - -0.17
     - -0.20 to +0.11
     - 1.16 to 1.48
     - -0.3 -0.2 0 0.2
     - -57.8
   * - ff_hot, 3.6 V, 85 C
     - 1.631
     - -0.02
     - -0.29 to +0.22
     - 1.34 to 1.86
     - -0.3 0 0.3
     - -60.0
   * - ff_high_rc, 3.6 V, -40 C
     - 1.634
     - 0.04
     - -0.26 to +0.22
     - 1.37 to 1.85
     - not run
     - not run
   * - ss, 3.0 V, 85 C
     - 1.359
     - -0.28
     - -0.26 to +0.12
     - 1.10 to 1.48
     - not run
     - not run
   * - ff, 3.0 V, 85 C
     - 1.357
     - -0.07
     - -0.22 to +0.15
     - 1.14 to 1.51
     - -0.3 0 0.3
     - -53.1
   * - ff, 3.6 V, -40 C
     - 1.633
     - 0.03
     - -0.26 to +0.22
     - 1.38 to 1.85
     - not run
     - not run

Over every case run, the gain stays within 1 dB for driver common modes
from vcm - 0.20 V to vcm + 0.11 V, both ends set by ss_cold, where the gain
at vcm is already -0.17 dB. THD stays below -40 dBc at every offset run,
so the gain and not the distortion sets the range. The THD rises as the
input common mode falls, and is worst at ff, 3.0 V, 85 C and -0.3 V
(-53.1 dBc). The THD of each run is listed in the next table, with the
gain of the held samples at 50 kHz from the same record, which agrees with
the .ac gain within 0.02 dB.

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
     - -63.4
     - 1.27
   * - tt, 3.3 V, 27 C
     - -0.2
     - 011
     - -64.0
     - 0.90
   * - tt, 3.3 V, 27 C
     - -0.1
     - 011
     - -64.7
     - 0.48
   * - tt, 3.3 V, 27 C
     - +0.0
     - 011
     - -65.2
     - 0.01
   * - tt, 3.3 V, 27 C
     - +0.1
     - 011
     - -65.7
     - -0.51
   * - tt, 3.3 V, 27 C
     - +0.2
     - 011
     - -66.2
     - -1.09
   * - tt, 3.3 V, 27 C
     - +0.3
     - 011
     - -66.7
     - -1.74
   * - ss_cold, 3.0 V, -40 C
     - -0.3
     - 010
     - -57.8
     - 1.47
   * - ss_cold, 3.0 V, -40 C
     - -0.2
     - 010
     - -58.8
     - 1.00
   * - ss_cold, 3.0 V, -40 C
     - +0.0
     - 010
     - -60.5
     - -0.16
   * - ss_cold, 3.0 V, -40 C
     - +0.2
     - 010
     - -61.7
     - -1.71
   * - ff_hot, 3.6 V, 85 C
     - -0.3
     - 100
     - -60.0
     - 1.04
   * - ff_hot, 3.6 V, 85 C
     - +0.0
     - 100
     - -62.5
     - -0.00
   * - ff_hot, 3.6 V, 85 C
     - +0.3
     - 100
     - -64.7
     - -1.35
   * - ff, 3.0 V, 85 C
     - -0.3
     - 010
     - -53.1
     - 1.34
   * - ff, 3.0 V, 85 C
     - +0.0
     - 010
     - -56.2
     - -0.07
   * - ff, 3.0 V, 85 C
     - +0.3
     - 010
     - -58.3
     - -2.06

.. image:: common_mode.png
   :alt: gain at 50 kHz and THD against the driver common mode offset

Above the gain range the dc solution of the chain has a second state, in
which the node 1 common mode sits about 1.0 to 1.3 V above vcm and node 2
is near avdd. The solver lands on it from +0.30 V at tt and from +0.20 V at
ss_cold when it is given no starting point, and not up to +0.30 V at
ff_hot and ff_high_rc (cm_latch bench, offsets +0.15 to +0.30 V,
build/curves_a/cm_latch/). A transient that starts in this state keeps it
while the offset stays, and the chain returns to regulation once the
driver is back at vcm. A power-up with the offset already present
(+/-0.3 V) and a slow sweep from zero to +/-0.3 V and back (cm_ramp bench,
build/curves_a/cm_ramp/) both stay in the regulated state at all four
corners, with both node common modes within 0.7 mV of vcm. The gain and
THD benches therefore start the solver at 5/11 of avdd on vcm and on the
four integrating nodes, and curves.common_mode fails on a gain run whose
node common modes lie more than 50 mV from vcm.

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
     - from +0.30 V
     - 1.76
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

The untrimmed cut-off at code 011 is 118.4 kHz at ss, 3.0 V, 85 C and
349.8 kHz at ff, 3.6 V, -40 C (section 4), against 140 to 280 kHz. All
four transconductors see vcm at their inputs and outputs, so the cut-off
follows the Gm of one cell at vcm. Gm at vcm over the code 011 cut-off is
92.1 to 94.5 nS per kHz at every case below with high passives and 72.0
to 73.0 nS per kHz with low passives, within 1.6 % of its mean.

The gm_cm bench (curves/benches/gm_cm.sp) sweeps the common mode of one
gm_cell from 0.9 to 2.1 V in 10 mV steps. The inputs and the held outputs
sit on the same swept source, vbp comes from cm_ref as in the cell bench,
and Gm is taken by central difference on two copies of the cell at +1 mV
and -1 mV differential. The runs are
``signoff sim curves/response.toml gm_cm --samples 0`` at tt, ss_cold,
ff_hot and the six supply and temperature crossings, into
build/curves_a/gm_cm/, with gm_cell extracted and cm_ref from its
schematic. The Gm of the sweep at the cell's own vcm agrees with the .ac
Gm of the same deck within 1 %, and the latter with the cell bench
(11.19 to 25.17 uS). ``python3 -m curves.gm_range`` writes
doc/gm_vs_cm.csv and the figure.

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
     - 16.23
     - 198.5
     - 11.45
     - 1.966
     - 22.89
     - any
   * - ss_cold, 3.0 V, -40 C
     - 1.360
     - 16.81
     - 180.4
     - 13.04
     - 1.632
     - 26.08
     - any
   * - ff_hot, 3.6 V, 85 C
     - 1.631
     - 16.16
     - 222.6
     - 10.17
     - >2.1
     - 20.33
     - any
   * - ss, 3.0 V, 85 C
     - 1.359
     - 11.19
     - 118.4
     - 13.24
     - 1.056
     - 26.48
     - any
   * - ss, 3.6 V, -40 C
     - 1.634
     - 23.23
     - 252.2
     - 12.89
     - >2.1
     - 25.78
     - any
   * - ss, 3.6 V, 85 C
     - 1.632
     - 14.99
     - 158.6
     - 13.23
     - 1.873
     - 26.47
     - any
   * - ff, 3.0 V, -40 C
     - 1.360
     - 18.52
     - 255.8
     - 10.13
     - 1.899
     - 20.26
     - 1.225
   * - ff, 3.0 V, 85 C
     - 1.357
     - 12.22
     - 167.4
     - 10.22
     - 1.601
     - 20.44
     - any
   * - ff, 3.6 V, -40 C
     - 1.633
     - 25.17
     - 349.8
     - 10.07
     - >2.1
     - 20.15
     - 2.005

At ss, 3.0 V, 85 C, Gm reaches the 13.24 uS that 140 kHz needs only below
1.056 V, 0.30 V under the cell's vcm and 0.29 V under the 1.35 V end of
the window. At ff, 3.6 V, -40 C, Gm falls to the 20.15 uS of 280 kHz only
above 2.005 V, 0.36 V over the 1.65 V end. No level of vcm inside the
window brings either crossing inside 140 to 280 kHz, and the two would
need levels 0.95 V apart. Moving vcm across the whole window changes Gm
by 1.13 to 1.33 times. At 3.6 V the cell also loses its Gm below about
1.3 V (1.35 V at ss, -40 C, where the low end of the window already sits
on that edge), so a lower vcm is not available at the high supply
either.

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
     - 10.13
     - 1.47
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
     - 17.09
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

Temperature moves Gm by 1.47 to 1.56 times at a fixed level. Supply moves
it by 1.32 to 1.38 times with the level at 5/11 of avdd, against 1.54 to
1.66 times at a fixed level, so the reference takes out about a third of
the supply term. With the 1.08 to 1.09 times between ss and ff
transistors, Gm spans 11.16 to 25.13 uS over the crossings, and with the
MIM corner the untrimmed cut-off spans 118 to 350 kHz. The window of vcm
can absorb at most a third of that spread, so the trim and not vcm must
carry it, as the design note states.

8 Behavioural model at the crossings
====================================

The model bench fits the model from block sweeps at the crossing itself
and compares its THD with that of the transistors, both at the code that
their own trim searches pick. It was run at every crossing in the same
``make crossings`` run (build/crossings/model/), with
gm_cell and cmfb extracted. Every run gave its figures and met the 3 dB
of the model rows. The figures are listed in the next table.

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
     - -65.36
     - -65.21
     - 0.15
   * - ss, 3.6 V, -40 C
     - 23.22
     - 4, 4
     - -65.92
     - -65.70
     - 0.22
   * - ss, 3.6 V, 85 C
     - 14.99
     - 2, 2
     - -69.15
     - -69.49
     - 0.34
   * - ff, 3.0 V, -40 C
     - 18.51
     - 4, 4
     - -61.89
     - -61.99
     - 0.09
   * - ff, 3.0 V, 85 C
     - 12.22
     - 2, 2
     - -64.79
     - -65.45
     - 0.66
   * - ff, 3.6 V, -40 C
     - 25.16
     - 6, 6
     - -66.78
     - -66.48
     - 0.29
   * - ss, low passives, 3.0 V, 85 C
     - 11.20
     - 1, 1
     - -65.19
     - -66.06
     - 0.87
   * - ff, high passives, 3.6 V, -40 C
     - 25.08
     - 5, 5
     - -64.86
     - -62.68
     - 2.18

The worst THD of the crossings was -56.2 dBc at ff, 3.0 V, 85 C before the
banks' off bottom plates got their keepers (list of design failures,
entry 19), and is now -65.4 dBc there. The worst is now -62.0 dBc at ff,
3.0 V, -40 C. ff transistors with high passives at 3.6 V and -40 C
remain the largest model error, where the output devices have the least
saturation margin of the chain (0.126 V).
