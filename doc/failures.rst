=======================
Design failures met
=======================

Each entry gives what failed, its cause and the fix. Figures are from the
schematic, in the named bench and corner.

1 Noise figure read as 13.7 mVrms
=================================

The first noise bench printed 13 712 uVrms at tt. ngspice reports
``onoise_total`` in volts rms unless ``sqrnoise`` is set, and the deck took
its square root a second time. The bench now prints ``onoise_total``
directly (188 uVrms with the first-cut cells, 134 uVrms with the resized
ones, both at tt).

2 First-cut transconductor too noisy and not linear enough
==========================================================

The first gm_cell gave Gm of 5.6 uS, an excess noise factor F of 3.5 and a
1/f corner of 19 kHz (cell bench, tt), and the whole chain gave a THD of
-36 dBc at tt, mostly third order. Its input PMOS (2.8/4) entered triode at
the ends of the input swing, which gave 4.9 % deviation from linearity.
The follower was widened to 40/4, the input PMOS lengthened to 11.2/16 and
the mirror unit made 16/3, with the sinks and sources rescaled to hold Gm.
The cell now gives 6.33 uS, F of 2.73 and a 1/f corner of 2.6 kHz, and the
chain -53.6 dBc (thd, tt). F and the 1/f corner still miss their budgets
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

With the 1 ms ramp the startup bench gives 34 us at tt and 37 us at ss_cold
against 20 us. The cm_ref reference current follows avdd by design, with
about 3.5 times the relative change of the supply, so it is still moving
while avdd covers its last 5 % in the 50 us after the 95 % point. The fast
ramp, the overload and the held-high inputs settle in 6.3 us or less. The
row stays pending. A reference with a weaker supply dependence inside the
vcm window is the open fix.

6 Reference follows avdd too strongly at the crossings
======================================================

At ff, 3.6 V, -40 C the cell bench gives vcm of 1.744 V, Gm 1.51 times
nominal, a saturation margin of -0.13 V and 5.85 % deviation from
linearity. The reference PMOS has its gate at a fixed fraction of avdd, so
its overdrive grows with avdd and with a falling threshold. Not fixed yet.
