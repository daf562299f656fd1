============================================
Clarion-biquad transconductor and reference
============================================

1 Design
========

The transconductors keep the open-loop pseudo-differential V-I converter
of the first cut: a native follower with a diode load attenuates each
input onto the gate of a PMOS whose source is at avdd, and a degenerated
mirror carries the PMOS drain current to the integrating node. The
second step changed the following to hold the noise row at the hot,
low-supply crossings and the headroom at the cold, high-supply ones.

* The mirror is native (nfet_05v0_nvt), so its diode stands about 0.32 V
  above its resistor instead of 1.14 V. This gives the input device the
  room that the first cut lacked at ff, 3.6 V, -40 C.
* The sink is 2.4 mirror units against three in the diode (k = 0.8,
  first cut 0.377). Gm per microampere of the cell's current is 1.7
  times the first cut's (0.27 against 0.16 uS/uA at typical), and the
  excess noise factor F rises less than Gm does.
* The input current is 1.22 times the first cut's, and the trim bank is
  2.7 times larger (8.27 pF x 1.18^code per side). Gm is 16.2 uS at
  typical and the cut-off at the nominal code is 198.5 kHz.
* The mirror resistors are wide (res_high_po_1p41 for the sinks, 0p69 for
  the diodes) at the same resistance, because the degenerated mirror's
  current follows its resistor almost one for one and the short 0.35 um
  sink resistor set 69 % of the offset variance.

The followers run at L = 1 um, deeper in weak inversion, so the PMOS gate
sits 0.29 V below the input and the input device works at gm/ID 1.7 with
about 1 V of overdrive. The mirror drop is 0.53 V at typical (0.48 V in
gm_in, whose sink sees the full-scale input) and the source drop 0.58 V.

2 Common-mode reference
=======================

cm_ref finds the input level at which its replica attenuator gives the
same gate level as a second attenuator fed from 5/11 of avdd. Both
attenuators are equal and carry the same current, so vcm is 5/11 of avdd,
whatever the native threshold, the process and the temperature do to the
follower. The window of 1.35 to 1.65 V then holds with about 10 mV to
spare at each supply end, since 5/11 of 3.0 V and 3.6 V is 1.364 V and
1.636 V. The first cut set the replica current from a PMOS at a fixed
fraction of avdd, so vcm also carried the follower's 0.1 V drift over
temperature and left the window at ff, 3.6 V, -40 C (1.706 V).

The comparison node uses two equal PMOS devices at the two gate levels
and two equal mirror units. The loop closes through a separate pin
(sense), which the top cell joins to vcm and the refloop testbench
breaks. The figures of the reference are listed in the next table. They
come from the refloop bench in ``make crossings`` and ``signoff sim`` on
the final tree.

.. list-table::
   :header-rows: 1

   * - Transistors, supply, temperature
     - vcm (V)
     - Loop gain
     - Phase margin (deg)
   * - tt, 3.3 V, 27 C
     - 1.496
     - 210
     - 89.5
   * - ss, 3.0 V, 85 C
     - 1.359
     - 204
     - 89.5
   * - ff, 3.0 V, 85 C
     - 1.357
     - 197
     - 89.5
   * - ss, 3.6 V, -40 C
     - 1.634
     - 220
     - 89.5
   * - ff, 3.6 V, -40 C
     - 1.633
     - 215
     - 89.4
   * - ff, high passives, 3.6 V, -40 C
     - 1.634
     - 217
     - 89.6

3 Spread of the input current
=============================

The input device sees avdd - vcm plus the follower drop, and the window
lets vcm absorb only half of the supply range. The follower drop is
0.35 V hot and 0.55 V cold, so the current of one cell at the cold,
high-supply end is 2.8 times that at the hot, low-supply end, and Gm
spans 11.2 to 25.2 uS over the crossings. Any reference that keeps vcm
inside its window leaves this spread, because the window is the only
freedom the gate level has. The design therefore sizes the mirror and
source drops for the high end, the noise for the low end, and lets the
geometric trim absorb the spread of Gm. The untrimmed cut-off cannot
follow: with the MIM corner it spans 112 to 328 kHz over the crossings,
against 140 to 280 kHz, while the four corners of the sign-off give
171.3 to 262.6 kHz (``make crossings`` and the sign-off, every leaf
extracted).

The figures of one gm_cell are listed in the next table. They come from
the cell and linearity benches in ``make crossings`` and ``signoff sim``
on the final tree, with gm_cell extracted.

.. list-table::
   :header-rows: 1

   * - Transistors, supply, temperature
     - Gm (uS)
     - F
     - Current, both halves (uA)
     - Deviation (%)
   * - tt, 3.3 V, 27 C
     - 16.23
     - 4.14
     - 59.9
     - 0.19
   * - ss, 3.0 V, 85 C
     - 11.19
     - 4.80
     - 36.8
     - 0.19
   * - ff, 3.0 V, 85 C
     - 12.22
     - 5.48
     - 42.1
     - 0.19
   * - ss, 3.6 V, -40 C
     - 23.23
     - 3.04
     - 90.8
     - 0.20
   * - ff, 3.6 V, -40 C
     - 25.17
     - 3.47
     - 102.4
     - 0.17

4 Noise
=======

After trim the output noise goes as the square root of kT F / Gm, since
the bench picks the capacitance that follows Gm. At the hot, low-supply
crossings the mirror and source resistors carry about two thirds of the
noise power (sink 25 %, diode 22 %, source 20 %, in a breakdown of an
earlier sizing of the same circuit at ff, 3.0 V, 85 C), and gm2 alone
gives 40 %, because it drives the output node directly. The drops are at
their smallest there, so F reaches 4.8 to 5.5. The first cut had F / Gm
of 0.69 per uS at both crossings. The second step brings it to 0.43 and
0.45, and the noise to 141.9 and 145.8 uVrms at picks of 200.5 and
199.1 kHz.

The plan's budget of 144 uVrms at a centred pick is therefore missed by
about 2 uVrms at ff, 3.0 V, 85 C, and a pick at the top of the 184 to
217 kHz that the 18 % steps allow would give about 152 uVrms there. The
excess noise factor budget of 2.2 no longer applies as such, because Gm
per unit of current is 1.7 times the first cut's: the quantity that the
noise row constrains is F / Gm.

5 Headroom, start-up and current
================================

The least saturation margin in the whole chain at full scale, from
transients at 50 and 200 kHz, is 0.124 V at ff with high passives at
3.6 V, -40 C (a source of gm2), 0.250 V at ff, 3.0 V, 85 C and at least
0.47 V at tt, ss_cold and ff_hot. At that ff corner with high passives,
and with the bias unit at 5 uA at typical, both node common modes fell into a
limit cycle after the 10 us ramp; the bias unit is now 6.7 uA at typical
and the source drops 0.87 of the first sizing, and every start-up run
other than the 1 ms ramp settles within 6.1 us at every corner and
crossing.

The supply current at typical is 346.3 uA against 350 uA, and 451.4 uA at
ff_hot. To pay for the larger transconductors, bias_core has one diode
unit instead of two, and each output follower has one sink unit instead
of three (7.2 kOhm of output resistance at typical against the 27 kOhm
limit).

6 Open points
=============

* ss transistors with low resistors and capacitors at 3.0 V and 85 C give
  159.2 uVrms: every drop falls by 15 %, and recovering it needs about
  25 uA more than the supply row allows.
* The untrimmed cut-off leaves its window at two crossings (section 3).
* The 1/f corner of one gm_cell is 1.5 to 5.1 kHz against the plan's
  1 kHz, and the extracted mirror pole is 3.9 MHz at ss, 3.0 V, 85 C
  against the plan's 4 MHz.
* The untrimmed offset sigma is 6.92 mV at tt against the 5 mV stretch
  row.
* The source-bias device of cm_ref is in triode at the cold, high-supply
  end, and the cmfb makes up for it.
* The reference current still follows avdd, so the slow supply ramp of
  the start-up row still outlasts 20 us.
