==========================================
Clarion-biquad transconductor and reference
==========================================

1 Design
========

The transconductors keep the open-loop pseudo-differential V-I converter
of the first cut: a native follower with a diode load attenuates each
input onto the gate of a PMOS whose source is at avdd, and a degenerated
mirror carries the PMOS drain current to the integrating node. Three
things changed to hold the noise row at the hot, low-supply crossings and
the headroom at the cold, high-supply ones.

* The mirror is native (nfet_05v0_nvt), so its diode stands about 0.33 V
  above its resistor instead of 1.14 V. This gives the input device the
  room that the first cut lacked at ff, 3.6 V, -40 C.
* The sink is 2.4 mirror units against three in the diode (k = 0.8,
  first cut 0.377). Gm per microampere of the cell's current is 1.7
  times the first cut's (0.27 against 0.16 uS/uA at typical), and the
  excess noise factor F rises less than Gm does.
* The input current is 1.15 times the first cut's, and the trim bank is
  2.5 times larger (7.69 pF x 1.18^code per side). Gm is 15.3 uS at
  typical and the cut-off at the nominal code is 203 kHz.

The followers run at L = 1 um, deeper in weak inversion, so the PMOS gate
sits 0.29 V below the input and the input device works at gm/ID 1.7 with
about 1 V of overdrive.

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
and two equal mirror units. The first cut compared a source copy on vbp
against a quarter unit, and at ss, 3.6 V, -40 C that source copy fell into
triode and the loop settled at a false state near 0.9 V. The loop closes
through a separate pin (sense), which the top cell joins to vcm and the
refloop testbench breaks.

The figures of the reference are listed in the next table. They come from
`signoff sim` runs of the refloop bench on the schematic, made outside CI.

.. list-table::
   :header-rows: 1

   * - Transistors, supply, temperature
     - vcm (V)
     - Loop gain
     - Phase margin (deg)
   * - tt, 3.3 V, 27 C
     - 1.496
     - 212
     - 89.5
   * - ss, 3.0 V, 85 C
     - 1.359
     - 206
     - 89.5
   * - ff, 3.0 V, 85 C
     - 1.358
     - 200
     - 89.5
   * - ss, 3.6 V, -40 C
     - 1.634
     - 220
     - 89.5
   * - ff, 3.6 V, -40 C
     - 1.634
     - 216
     - 89.4

3 Spread of the input current
=============================

The input device sees avdd - vcm plus the follower drop, and the window
lets vcm absorb only half of the supply range. The follower drop is
0.35 V hot and 0.55 V cold, so the input device current at the cold,
high-supply end is about 2.4 times that at the hot, low-supply end, and
Gm of one gm_cell spans 10.6 to 23.6 uS over the crossings. Any reference
that keeps vcm inside its window leaves this spread, because the window
is the only freedom the gate level has. The design therefore sizes the
mirror drops for the high end and the noise for the low end, and the
geometric trim absorbs the spread of Gm.

The figures of one gm_cell are listed in the next table. They come from
`signoff sim` runs of the cell and linearity benches on the schematic,
made outside CI.

.. list-table::
   :header-rows: 1

   * - Transistors, supply, temperature
     - Gm (uS)
     - F
     - Current, both halves (uA)
     - Deviation (%)
   * - tt, 3.3 V, 27 C
     - 15.32
     - 3.88
     - 56.6
     - 0.19
   * - ss, 3.0 V, 85 C
     - 10.65
     - 4.56
     - 34.7
     - 0.19
   * - ff, 3.0 V, 85 C
     - 11.46
     - 5.08
     - 39.8
     - 0.19
   * - ss, 3.6 V, -40 C
     - 22.09
     - 2.89
     - 84.0
     - 0.20
   * - ff, 3.6 V, -40 C
     - 23.58
     - 3.22
     - 96.8
     - 0.18

4 Noise
=======

After trim the output noise goes as the square root of kT F / Gm, since
the bench picks the capacitance that follows Gm. At the hot, low-supply
crossings the mirror and source resistors carry two thirds of the noise
(sink 25 %, diode 22 %, source 20 %, at ff, 3.0 V, 85 C), and the drops
are at their smallest there, so F is 4.6 to 5.1. The first cut had F / Gm
of 0.69 per uS at both crossings. Raising k and the capacitance brings it
to 0.43 and 0.44, and the noise to 143 and 145 uVrms at the picked codes
(206 and 207 kHz, close to the centre of the 184 to 217 kHz that the
18 % steps allow). gm2 alone gives 40 % of the output noise, because it
drives the output node directly.

The noise budget at the worst pick (217 kHz, 4 % more noise than a
centred pick) is 150 uVrms, and the figures above leave that margin.
The excess noise factor budget of 2.2 from the plan no longer applies as
such, because Gm per unit of current is 1.7 times the first cut's: the
quantity that the noise row constrains is F / Gm, at most 0.44 per uS at
85 C.

5 Headroom and current
======================

The mirror drop is 0.58 V at typical and the source drop 0.67 V. The
sink of gm_in sees the full-scale input and sets the drop at ss, 3.6 V,
-40 C, so gm_in's mirror drops are 0.9 of gm_cell's. The least
saturation margin in the whole chain at full scale, from transients at
50 and 200 kHz, is 0.21 V at ss, 3.6 V, -40 C and at least 0.30 V
elsewhere (supply bench of the first cut, run outside CI on the new
cells).

The supply current at typical is 327 uA against 350 uA, and 425 uA at
ff_hot. To pay for the larger transconductors, bias_core runs at half
its first-cut current (one diode unit at 5 uA), and each output follower
has two sink units instead of three (5.5 kOhm of output resistance
against the 27 kOhm limit).

6 Open points
=============

* The crossings of passives against transistors (ss transistors with low
  resistors at 3.0 V and 85 C, ff transistors with high resistors at
  3.6 V and -40 C) move every drop by about 15 % and are recorded in the
  crossing runs.
* The 1/f corner of one gm_cell is 1.6 to 4.8 kHz against the plan's
  1 kHz. 1/f noise is 8.5 % of the output noise power at ff, 3.0 V, 85 C.
* The reference current still follows avdd, so the slow supply ramp of
  the start-up row still outlasts 20 us.
