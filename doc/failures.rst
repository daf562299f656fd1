=======================
Design failures met
=======================

Each entry gives what failed, its cause and the fix. Figures are from the
schematic, in ``signoff sim`` runs of the named bench and corner made while
designing. The final figures of entries 2 and 5 at tt, ss_cold and ff_hot
are those of the CI run of 2026-12-24 (``.ci/run``), as is the resized
cell of entry 1.

1 Noise figure read as 13.7 mVrms
=================================

The first noise bench printed 13 712 uVrms at tt. ngspice reports
``onoise_total`` in volts rms unless ``sqrnoise`` is set, and the deck took
its square root a second time. The bench now prints ``onoise_total``
directly (188 uVrms with the first-cut cells, 133.5 uVrms with the resized
ones, both at tt).

2 First-cut transconductor too noisy and not linear enough
==========================================================

The first gm_cell gave Gm of 5.6 uS, an excess noise factor F of 3.5 and a
1/f corner of 19 kHz (cell bench, tt), and the whole chain gave a THD of
-36 dBc at tt, mostly third order. Its input PMOS (2.8/4) entered triode at
the ends of the input swing, which gave 4.9 % deviation from linearity.
The follower was widened to 40/4, the input PMOS lengthened to 11.2/16 and
the mirror unit made 16/3, with the sinks and sources rescaled to hold Gm.
The cell now gives 6.37 uS, F of 2.72 and a 1/f corner of 2.6 kHz, and the
chain -52.0 dBc (thd, tt). F and the 1/f corner still miss their budgets
of 2.2 and 1 kHz, so this entry stays open.

3 Loop margin refused on a sweep that started too high
======================================================

The cmloop bench first swept from 100 Hz. The common-mode loops have
their dominant pole below that, so the loop phase at the first point was
more than 45 degrees from the real axis and measure.loop refused to take
it as the DC value. The sweep now starts at 0.1 Hz.

4 ngspice variable names swallowed the file suffix
==================================================

``wrdata startup_$run.txt`` made ngspice look up a variable named
``run.txt``, and the supply deck's ``$cell.$dev`` device paths failed the
same way. Both decks now write ``{$run}`` and ``{$cell}.{$dev}``.

5 Slow supply ramp outlasts the start-up limit
==============================================

With the 1 ms ramp the startup bench gives 33.8 us at tt, 37.2 us at
ss_cold and 31.1 us at ff_hot against 20 us. The cm_ref reference current
follows avdd by design, with about three times the relative change of the
supply, so it is still moving while avdd covers its last 5 % in the 50 us
after the 95 % point. The node common modes and the bias_core current
settle within the limit, and the fast ramp, the overload, the held-high
inputs and the full-scale input settle in 6.6 us or less.

Three references were tried:

1. PMOS gate at 5/14 of avdd: 33.8 us at tt, 37.3 us at ss_cold, and at
   ff_hot vcm sat at 1.654 V, outside its window, so no run settled.
2. The same with the fraction trimmed to 0.354: 31.1 to 37.2 us over the
   three corners, vcm 1.640 V at ff_hot.
3. A divider ending on a native diode, so that the reference tracks the
   threshold, with a second attenuator copy as the reference branch:
   29.7 to 35.3 us.

The window of 1.35 to 1.65 V allows vcm to rise by at most about 0.43 V
per volt of avdd with margin, which leaves the reference current a
relative supply sensitivity near 2.9. Settling within 5 % in 20 us after
the 95 % point of a 1 ms ramp needs a sensitivity below about 1.6. The row
is therefore out of reach with a reference that follows avdd, and it stays
pending with its best figure.

6 Reference follows avdd too strongly at the crossings
======================================================

At ff, 3.6 V, -40 C the cell bench gives vcm of 1.706 V, Gm 1.52 times
nominal, a saturation margin of -0.19 V and 9.05 % deviation from
linearity. The reference PMOS has its gate at a fixed fraction of avdd, so
its overdrive grows with avdd and with a falling threshold, and the input
stack (PMOS, mirror diode and its resistor) has no room left at 3.6 V.
Reference 3 above held vcm inside its window at every corner and crossing
with the mirror resistors shortened, but raised the noise at ff_hot from
148 to 162 uVrms, so it was not kept. Not fixed yet.
