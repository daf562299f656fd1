=====================================================
Clarion-biquad 200 kHz anti-alias filter, SKY130 5 V
=====================================================

1 Description
=============

Clarion-biquad is a continuous-time second-order Butterworth low-pass
filter with a 200 kHz cut-off, placed in front of the 10-bit SAR ADC of a
mixed-signal microcontroller. It takes a differential input of 0.8 Vppd
at full scale around its own common-mode reference, and drives the SAR's
2 pF sampling capacitors through a follower and a transmission-gate
switch clocked by the SAR at 1 MS/s. It is built from the SKY130
g5v0d10v5 devices, the native nfet_05v0_nvt, cap_mim_m3_1 and
res_high_po, and runs from one 3.0 to 3.6 V supply between -40 and 85 C.

Each transconductor is an open-loop pseudo-differential V-I converter
after the converter described by Shreeve, Comer and Comer in "Linear
Voltage to Current Conversion Using Submicron CMOS Devices" (sections 3
and 4). A native source follower attenuates each input onto the gate of a
PMOS whose source is at avdd, and a degenerated native mirror carries the
PMOS drain current to the integrating node. The pair has no tail, so its
error follows the alpha-power law of the input device. The distortion at
full scale is -65.4 dBc at typical and -61.0 dBc at the worst corner,
against the -40 dBc that the SAR needs. A 3-bit geometric capacitor trim
brings the cut-off within 10 % of 200 kHz at every corner, with the code
picked at the supply and temperature of use.

Every figure in this datasheet names its source: the transistors with
every leaf extracted from its layout (capacitance only) and estimated
loads for the wiring between leaves, which is not drawn ("extracted
core"), or the behavioural model of section 9 ("model"). Where a figure
comes from a schematic, it says so. The runs are named in each section.

2 Block diagram
===============

Four transconductors and two integrating nodes form a two-integrator
loop. Node 1 carries the band-pass response and node 2 the low-pass
output.

::

                  +---------------- gm3 (gm_cell, crossed) <-------------+
                  v                                                      |
  inp/inn ---> gm_in ---> node 1 ---> gm2 (gm_cell) ---> node 2 ---------+---> out_buffer ---> outp/outn
               (1.17)     trim_cap                       trim_cap              follower,         2 pF SAR
                  ^       cmfb                           cmfb                  switch            load
                  +-- gm_damp (1.41, crossed, node 1 to node 1)
  cm_ref ---> vcm (5/11 avdd, reference of both cmfb, pin), vbp (sources)
  bias_core ---> vbn (cmfb, follower sinks), enb          sample, ena ---> clock driver ---> switch
  ena ---> every leaf that draws current; bias_core buffers its complement enb once

The transfer is V2/Vin = gm1 gm2 / (s^2 C^2 + s C gm4 + gm2 gm3). With
gm2 = gm3 = Gm and gm4 = 1.41 Gm the quality factor is 0.707, and gm1 =
1.17 Gm makes up the 0.86 gain of the output follower. Each integrating
node has a common-mode amplifier (cmfb) that holds it at vcm, since the
pseudo-differential cells have a common-mode transconductance equal to
their differential one.

3 Pins
======

The pins of the top cell clarion_biquad are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - avdd, avss
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - inp, inn
     - input
     - vcm +/-0.2 V per side
     - differential input, 0.8 Vppd full scale
   * - vcm
     - output
     - 1.35 to 1.65 V (5/11 of avdd)
     - common-mode reference for the driver, gate loads only
   * - trim0, trim1, trim2
     - input
     - avdd logic
     - static capacitor code, picked at the supply and temperature of use
       (011 nominal)
   * - sample
     - input
     - avdd logic
     - 1 MS/s track clock from the SAR, high = track
   * - ena
     - input
     - avdd logic
     - enable, high = on; low = power-down (section 8)
   * - outp, outn
     - output
     -
     - to the SAR sampling capacitors, 2 pF per side

4 Operating conditions
======================

The filter is specified over the conditions in the next table. The
corners of the sign-off are tt (3.3 V, 27 C), ss_cold (ss transistors,
3.0 V, -40 C, resistors and capacitors high), ff_hot (ff, 3.6 V, 85 C,
low) and the project's ff_high_rc (ff transistors with high resistors and
capacitors, 3.6 V, -40 C). The crossings of the supply and temperature
ranges and of passives against transistors were run apart (crossing
record).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply avdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Differential input, full scale
     -
     - 0.8
     -
     - Vppd
   * - Driver common mode against vcm
     - -0.20
     - 0
     - +0.11
     - V
   * - Driver source resistance per side (res_high_po_1p41, l = 7 um)
     -
     - 6.5
     -
     - kOhm
   * - SAR sampling capacitance per side
     -
     - 2
     -
     - pF
   * - Sample clock (track high, 2 ns edges)
     -
     - 1
     -
     - MS/s

The SAR capacitors must start each track phase at or below the output
level (holding the last sample, or reset to avss), because the follower
pulls its output down only with its sink current.

The common-mode range is set by the gain, which falls 4 to 7 dB per volt
of driver common mode (section 7.4). Above it the chain can settle in a
second dc state (section 11).

5 Electrical characteristics
============================

The characteristics over the four corners are listed in the next table,
from the extracted core. Each row gives its run: "sign-off" is ``signoff
run signoff/clarion_biquad.toml`` in the CI run of 2026-12-26, whose tree
differs from the final one in its documents only, "model bench" is
bench model of the same configuration (``signoff sim`` at the four
corners), and "curves" and "sweeps" are the runs of ``make curves`` and
``make sweeps``. THD, noise and the common-mode margins are taken at the
code that each bench's own trim search picks, as the filter is used. Min
and max are taken over the corners, typ is tt. The
sign-off, the curves and the sweeps ran on the final tree, with every
leaf extracted (section 10).

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 28

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source and run
   * - THD, 0.8 Vppd, 50 kHz, picked code, held samples
     - -69.0
     - -65.4
     - -61.0
     - dBc
     - extracted core, sign-off (limit -40)
   * - THD, 10 mismatch samples at tt
     - -66.4
     -
     - -64.0
     - dBc
     - extracted core, sign-off (limit -40)
   * - Deviation from linearity of one gm_cell, +/-0.4 V
     - 0.12
     - 0.19
     - 0.33
     - %
     - extracted core, sign-off (limit 2)
   * - -3 dB frequency, code 011
     - 171.3
     - 187.2
     - 262.6
     - kHz
     - extracted core, sign-off (limit 140 to 280)
   * - -3 dB frequency, picked code
     - 186.9
     - 187.2
     - 208.5
     - kHz
     - extracted core, sign-off (limit 180 to 220)
   * - Passband gain, 50 kHz, from a supply ramp
     - -0.16
     - 0.01
     - 0.05
     - dB
     - extracted core, sign-off (limit -1 to 1)
   * - Alias rejection, 850 kHz against 50 kHz
     -
     - 26.8
     -
     - dB
     - extracted core, sign-off, tt only (limit 20)
   * - Output noise, 10 Hz to 1 MHz, picked code
     - 65.0
     - 101.4
     - 121.1
     - uVrms
     - extracted core, sign-off (limit 150)
   * - Sampled noise estimate, 10 Hz to 100 MHz
     - 89.1
     - 126.6
     - 149.8
     - uVrms
     - extracted core, .noise estimate, curves
   * - Common-mode phase margin, node 1, picked code
     - 73.5
     - 74.8
     - 74.8
     - deg
     - extracted core, sign-off (limit 55)
   * - Common-mode phase margin, node 2, picked code
     - 79.9
     - 82.4
     - 83.2
     - deg
     - extracted core, sign-off (limit 55)
   * - Replica loop phase margin
     - 88.7
     - 89.0
     - 89.0
     - deg
     - extracted core, sign-off (limit 45)
   * - Follower and switch resistance
     - 5.96
     - 7.19
     - 8.78
     - kOhm
     - extracted core, sign-off (limit 27)
   * - Supply current, clock running, no input
     - 257.0
     - 345.8
     - 507.6
     - uA
     - extracted core, sign-off at tt (limit 350), supply bench at
       the other corners
   * - Start-up, 10 us ramp, code 011
     -
     - 0.6
     -
     - us
     - extracted core, curves
   * - Start-up, 1 ms ramp
     - 30.1
     - 32.5
     - 42.6
     - us
     - extracted core, sign-off (limit 20, unmet)
   * - Untrimmed offset, sigma of 30 samples at tt
     -
     - 7.55
     -
     - mV
     - extracted core, sign-off (stretch 5, unmet)
   * - Gm of one gm_cell
     - 16.16
     - 16.22
     - 25.08
     - uS
     - extracted core, model bench
   * - Model THD error against the transistors
     - 0.04
     - 0.04
     - 0.93
     - dB
     - model and extracted core, model bench (limit 3)
   * - Off current, ena low, 100 us after ena falls
     - 0.83
     - 1.24
     - 11.2
     - nA
     - extracted core, sign-off (limit 1000)
   * - Wake-up, 0.2 V differential DC input
     - 7.4
     - 8.4
     - 11.4
     - us
     - extracted core, sign-off (limit 20)
   * - SNDR estimate, 0.8 Vppd, 50 kHz
     - 60.3
     - 63.0
     - 64.1
     - dB
     - model distortion with .noise of the extracted core, sweeps

The supply current at every corner and crossing is listed in the next
table, from bench supply of ``make curves`` on the extracted core
(doc/supply_current.csv). Each figure is the mean avdd current from 10 to
20 us with the clock running, no input and code 011, and the sign-off
gives the same figure at tt. Only tt is judged against the 350 uA of the
specification. The enables added no current, so the 4.2 uA left at tt is
the margin of the row.

.. list-table::
   :header-rows: 1

   * - Transistors, passives, supply, temperature
     - Current (uA)
   * - tt, typical, 3.3 V, 27 C
     - 345.8
   * - ss, high, 3.0 V, -40 C (ss_cold)
     - 257.0
   * - ff, low, 3.6 V, 85 C (ff_hot)
     - 450.6
   * - ff, high, 3.6 V, -40 C (ff_high_rc)
     - 507.6
   * - ss, high, 3.0 V, 85 C
     - 241.2
   * - ss, high, 3.6 V, -40 C
     - 463.2
   * - ss, high, 3.6 V, 85 C
     - 379.9
   * - ff, low, 3.0 V, -40 C
     - 311.2
   * - ff, low, 3.0 V, 85 C
     - 299.1
   * - ff, low, 3.6 V, -40 C
     - 535.1
   * - ss, low, 3.0 V, 85 C
     - 290.9

6 Trim
======

The trim search runs the whole chain at each of the eight codes and keeps
the code whose -3 dB frequency lies closest to 200 kHz in log. The bank
of each node is 8.27 pF x 1.18^code per side, so each code moves the
cut-off by the same 18 %, less than the 1.22 ratio of the 180 to 220 kHz
window. The cut-off follows Gm, which moves with avdd and temperature,
so a code holds the window only at the supply and temperature at which
it was picked, and must be picked again when either moves. The picked
code, its cut-off and those of its neighbours are
listed in the next table for every corner and crossing, from bench codes
of ``make curves`` on the extracted core (doc/trim_table.csv). The last
two columns give how far Gm may still fall or rise before no code is left
in the window.

.. list-table::
   :header-rows: 1

   * - Transistors, passives, supply, temperature
     - Code 011 (kHz)
     - Pick
     - Picked (kHz)
     - Code - 1 (kHz)
     - Code + 1 (kHz)
     - Gm may fall (%)
     - Gm may rise (%)
   * - tt, typical, 3.3 V, 27 C
     - 187.2
     - 011
     - 187.2
     - 221.7
     - 158.2
     - 42.2
     - 130.1
   * - ss, high, 3.0 V, -40 C
     - 171.2
     - 010
     - 203.0
     - 240.9
     - 171.2
     - 37.1
     - 152.1
   * - ff, low, 3.6 V, 85 C
     - 208.4
     - 011
     - 208.4
     - 246.6
     - 176.2
     - 47.9
     - 106.2
   * - ff, high, 3.6 V, -40 C
     - 262.5
     - 101
     - 186.9
     - 221.4
     - 157.8
     - 59.1
     - 64.9
   * - ss, high, 3.0 V, 85 C
     - 112.4
     - 000 (end)
     - 187.2
     -
     - 157.8
     - 3.9
     - 283.4
   * - ss, high, 3.6 V, -40 C
     - 239.6
     - 100
     - 202.0
     - 239.6
     - 170.5
     - 55.2
     - 80.7
   * - ss, high, 3.6 V, 85 C
     - 150.7
     - 001
     - 212.0
     - 251.8
     - 178.7
     - 28.5
     - 186.5
   * - ff, low, 3.0 V, -40 C
     - 239.6
     - 100
     - 202.5
     - 239.6
     - 171.2
     - 54.7
     - 79.6
   * - ff, low, 3.0 V, 85 C
     - 156.7
     - 010
     - 185.3
     - 219.1
     - 156.7
     - 30.5
     - 173.8
   * - ff, low, 3.6 V, -40 C
     - 327.5
     - 110
     - 197.6
     - 233.8
     - 167.2
     - 67.0
     - 31.6
   * - ss, low, 3.0 V, 85 C
     - 138.9
     - 001
     - 194.2
     - 229.8
     - 164.2
     - 21.7
     - 208.8

Only ss transistors at 3.0 V and 85 C pick an end of the bank (code 000),
with 3.9 % of Gm fall left. The untrimmed cut-off leaves 140 to 280 kHz
there, at ss with low passives at 3.0 V and 85 C, and at ff, 3.6 V, -40 C
(112.4, 138.9 and 327.5 kHz), and so do typical transistors at 3.0 V,
85 C and at 3.6 V, -40 C, because Gm spans 2.25:1 over the crossings
while the vcm window fixes the gate level of the input device (crossing
record, section 7). The trim brings all three crossings of the table
into the window. The untrimmed row holds at the four corners of the
sign-off, not over the whole supply and temperature range. The table
reads the cut-off of each code by log-frequency interpolation, up to
0.09 kHz below the figure of the trim bench's own search (sign-off and
``make crossings``), and picks the same code as that search at every
corner and crossing.

The capacitance of one bank at every code is listed in the next table,
from the extracted trim_cap (bench bank of ``signoff run
signoff/trim_cap.toml``, the top plate at 5/11 of avdd and driven at
200 kHz, without the device and wire load of the node), with the
schematic bank at tt beside it (the same bench with ``signoff sim
--schematic``). Every step lies within 0.14 % of 1.18 at
the three corners (row bank_step, at most 2 %), and the bank rises with
every code (row bank_monotonic). The extracted bank is 4.9 to 8.3 % above
the schematic, mostly from the plate overlap that Magic counts (section
10).

.. list-table::
   :header-rows: 1

   * - Code
     - Schematic, tt (pF)
     - tt (pF)
     - ss_cold (pF)
     - ff_hot (pF)
     - Step at tt
   * - 000
     - 7.89
     - 8.54
     - 9.47
     - 7.65
     -
   * - 001
     - 9.37
     - 10.07
     - 11.19
     - 9.01
     - 1.1801
   * - 010
     - 11.13
     - 11.89
     - 13.22
     - 10.63
     - 1.1801
   * - 011
     - 13.20
     - 14.03
     - 15.61
     - 12.53
     - 1.1802
   * - 100
     - 15.64
     - 16.56
     - 18.44
     - 14.78
     - 1.1802
   * - 101
     - 18.53
     - 19.54
     - 21.77
     - 17.43
     - 1.1800
   * - 110
     - 21.93
     - 23.06
     - 25.70
     - 20.56
     - 1.1804
   * - 111
     - 25.95
     - 27.21
     - 30.32
     - 24.25
     - 1.1797

7 Typical characteristics
=========================

7.1 Frequency response
----------------------

The magnitude of (outp - outn) over the differential input, with the
switch in track, is shown below at every code and the four corners
(bench codes of ``make curves``, extracted core). The picked code is
drawn thick. No code rises more than 0.05 dB above its 1 kHz value.

.. image:: response.png

7.2 Distortion
--------------

The distortion of the held samples is shown below against amplitude at
50 kHz and against frequency at 0.8 Vppd (benches amplitude and frequency
of ``make sweeps``, doc/sweep_thd_amplitude.csv and
doc/sweep_thd_frequency.csv). The curves come from the model, fitted at
every corner on the extracted core, and the transistor points, where the
model must hold, from the extracted core itself. Each point runs at the
code of its own trim search. The sweep decks put a time point every
0.25 ns on the falling clock edge, because with the simulator's default
steps the charge injection of the sampling switch is resolved only to 10
to 70 uV from sample to sample (section 11). Their THD at 0.8 Vppd and
50 kHz therefore differs from that of the thd bench by up to 0.7 dB on
the transistors and from that of the model bench by up to 1.0 dB on the
model, both at ff_hot.

.. image:: sweep_thd_amplitude.png

THD rises about 12 dB per doubling of the amplitude, as third order
does. The model and transistor points are listed in the next table, in
dBc. At tt, ss_cold and ff_hot the transistors lie within 0.9 dB of the
model up to 1.6 Vppd. At ff_high_rc they lie 0.5 and 1.7 dB above it at
0.8 and 1.0 Vppd and leave it by more than 3 dB from 1.2 Vppd, because
the output devices there have the least saturation margin (0.124 V at
full scale), which the model's fits with held outputs cannot show. The
model's curve above 1.0 Vppd at ff_high_rc is therefore optimistic.

.. list-table::
   :header-rows: 1

   * - Vppd
     - tt, model
     - tt, transistors
     - ss_cold, model
     - ss_cold, transistors
     - ff_hot, model
     - ff_hot, transistors
     - ff_high_rc, model
     - ff_high_rc, transistors
   * - 0.4
     - -77.4
     - -77.5
     - -73.2
     -
     - -81.8
     -
     - -78.5
     -
   * - 0.8
     - -65.3
     - -65.3
     - -61.0
     - -61.0
     - -69.7
     - -69.6
     - -64.8
     - -64.3
   * - 1.0
     - -61.3
     -
     - -57.1
     -
     - -65.6
     -
     - -60.2
     - -58.5
   * - 1.2
     - -58.1
     - -58.2
     - -53.8
     -
     - -62.3
     -
     - -56.2
     - -47.3
   * - 1.6
     - -53.0
     - -53.1
     - -48.5
     - -49.3
     - -57.0
     - -57.2
     - -49.4
     - -28.7

.. image:: sweep_thd_frequency.png

Against frequency, THD is highest between 50 and 70 kHz, from -60.9 dBc
(ss_cold) to -69.5 dBc (ff_hot), and falls steeply above 100 kHz, where
the third harmonic lies beyond the cut-off. These records start 1 ms
after the tone. They did so because a slow transient followed the tone's
onset at 85 C until the banks' keepers of section 8.4 removed it.

A coherent record of 16384 held samples (819 cycles, 49.99 kHz, 0.8
Vppd) was run on the model, fitted at each corner on the extracted core
(bench spectrum of ``make sweeps``, doc/sweep_spectrum.csv). Its figures
are listed in the next table, in dBc. The third harmonic sets THD at
every corner. The second lies between -109 and -117 dBc, the fifth
between -92 and -117 dBc and the fourth below -128 dBc. At ff_hot the
second lies above the fifth. The floor lies below -140 dBc at every
corner. One corner took 1221 to 1396 s of CPU in this run, which shared
the cores with other runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - THD
     - HD2
     - HD3
     - HD5
   * - tt
     - -65.3
     - -116.7
     - -65.3
     - -114.3
   * - ss_cold
     - -61.0
     - -117.3
     - -61.0
     - -116.7
   * - ff_hot
     - -69.7
     - -108.7
     - -69.7
     - -113.3
   * - ff_high_rc
     - -64.8
     - -113.8
     - -64.8
     - -92.2

.. image:: sweep_spectrum.png

7.3 Noise
---------

The differential output noise density at the picked code is shown below
at the four corners (bench noise_devices of ``make curves``, extracted
core). The 1/f noise of the transconductors dominates below a few kHz.

.. image:: noise_density.png

The shares of the output noise power from 10 Hz to 1 MHz at the picked
code are listed by block in the next table, from the same .noise runs
(doc/noise_blocks.csv). The per-device contributions add up to the total
within 1e-6. The common-mode blocks add no differential noise.

.. list-table::
   :header-rows: 1

   * - Block
     - tt (%)
     - ss, low passives, 3.0 V, 85 C (%)
   * - gm2 (gm_cell of node 2)
     - 37.7
     - 41.7
   * - gm_damp
     - 22.7
     - 22.5
   * - gm_in
     - 18.2
     - 18.3
   * - gm3 (gm_cell of node 1)
     - 13.6
     - 13.8
   * - out_buffer
     - 7.7
     - 3.7
   * - driver source resistors
     - 0.1
     - 0.1
   * - cmfb, cm_ref, bias_core, trim_cap
     - 0.0
     - 0.0
   * - Total (uVrms)
     - 101.4
     - 153.5

The same runs are split by device role in the next table, summed over the
four transconductors (doc/noise_roles.csv). The degeneration resistors
carry 61 % of the power at tt and 66 % where the resistors are low, which
is why ss transistors with low passives at 3.0 V and 85 C miss the
150 uVrms row.

.. list-table::
   :header-rows: 1

   * - Role
     - tt (%)
     - ss, low passives, 3.0 V, 85 C (%)
   * - sink resistor
     - 22.7
     - 24.6
   * - mirror resistors
     - 19.8
     - 21.2
   * - source resistors
     - 18.3
     - 20.3
   * - input PMOS
     - 14.3
     - 9.9
   * - attenuator follower
     - 7.9
     - 5.3
   * - output sink
     - 3.8
     - 6.8
   * - mirror diode
     - 3.3
     - 5.6
   * - output sources
     - 1.7
     - 2.3
   * - attenuator load
     - 0.3
     - 0.3

The SAR takes samples, so the follower and switch noise into its 2 pF,
whose pole lies at 3 to 8 MHz, folds into the 1 MS/s record. ngspice has
no periodic noise analysis, so the sampled noise is an estimate: the
.noise of the output with the switch in track integrated from 10 Hz to
100 MHz (bench noise_sampled of ``make curves``, extracted core,
doc/noise_sampled.csv). It is listed in the next table beside the 10 Hz
to 1 MHz figure of the noise row. The kit gives a fully-on switch less
than its thermal noise, so both can read slightly low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - 10 Hz to 1 MHz (uVrms)
     - 10 Hz to 100 MHz (uVrms)
     - out_buffer share of the wide band (%)
   * - tt
     - 3
     - 101.4
     - 126.6
     - 39.8
   * - ss_cold
     - 2
     - 86.6
     - 106.9
     - 39.1
   * - ff_hot
     - 3
     - 121.1
     - 149.8
     - 37.4
   * - ff_high_rc
     - 5
     - 65.0
     - 89.1
     - 55.6
   * - ss, low passives, 3.0 V, 85 C
     - 1
     - 153.5
     - 177.0
     - 25.8

SNDR is estimated as the held tone over the sum of the model's harmonics
2 to 9 and the sampled noise of the extracted core (benches amplitude and
sampled_noise of ``make sweeps``, doc/sweep_sndr.csv). The noise bench
gives the same wide-band figures as the table above. The estimate
combines model distortion with a .noise estimate, so it is an estimate
too. The figures at full scale and the peak of the 0.1 to 1.6 Vppd grid
are listed in the next table. Above 1.0 Vppd at ff_high_rc the
distortion term is optimistic, as section 7.2 explains.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR at 0.8 Vppd (dB)
     - Peak SNDR (dB)
     - At (Vppd)
   * - tt
     - 63.0
     - 63.5
     - 0.6
   * - ss_cold
     - 60.3
     - 62.9
     - 0.6
   * - ff_hot
     - 64.1
     - 64.1
     - 0.8
   * - ff_high_rc
     - 63.7
     - 65.8
     - 0.6

.. image:: sweep_sndr.png

7.4 Input common-mode range
---------------------------

The gain follows Gm of gm_in at the input level and falls as the driver's
common mode moves from vcm, while THD stays below -40 dBc over +/-0.3 V.
The driver offsets at which the gain leaves +/-1 dB and the worst THD of
the offsets run are listed in the next table, from benches cm_gain and
cm_thd of ``make curves`` (extracted core, doc/common_mode_range.csv).
The cut-off moves less than 0.5 % over +/-0.3 V.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - vcm (V)
     - Gain within 1 dB, offset from (V)
     - to (V)
     - THD offsets run (V)
     - Worst THD (dBc)
   * - tt
     - 1.496
     - -0.23
     - +0.18
     - -0.3 to +0.3, 7 points
     - -63.2
   * - ss_cold
     - 1.361
     - -0.20
     - +0.11
     - -0.3, -0.2, 0, +0.2
     - -58.1
   * - ff_hot
     - 1.632
     - -0.29
     - +0.23
     - -0.3, 0, +0.3
     - -67.1
   * - ff_high_rc
     - 1.635
     - -0.26
     - +0.22
     - not run
     -
   * - ss, 3.0 V, 85 C
     - 1.359
     - -0.26
     - +0.12
     - not run
     -
   * - ff, 3.0 V, 85 C
     - 1.358
     - -0.21
     - +0.16
     - -0.3, 0, +0.3
     - -63.2
   * - ff, 3.6 V, -40 C
     - 1.634
     - -0.26
     - +0.22
     - not run
     -

.. image:: common_mode.png

7.5 Start-up
------------

The bias currents and both node common modes after a 10 us and a 1 ms
supply ramp at tt are shown below (bench startup of ``make curves``,
extracted core). After the 10 us ramp everything settles within 0.6 us of
avdd reaching 95 %. On the 1 ms ramp the reference current is still 14 %
below its final value at that point, 2.8 times as far from final as avdd,
because it follows avdd by design to hold vcm at 5/11 of avdd, so it
settles 32.5 us later, beyond the 20 us of the start-up row.

.. image:: startup.png

7.6 Offset
----------

The untrimmed input-referred offset of 30 fixed-seed mismatch samples at
tt has a mean of -0.28 mV and a sigma of 7.55 mV (bench offset of ``make
curves``, extracted core, doc/offset_samples.csv), against the 5 mV
stretch row. The sign-off runs the same 30 samples and gives the same
sigma. The offset is set mostly by the degenerated mirrors, whose
current follows their resistors (list of design failures, entry 13).

.. image:: offset.png

8 Power-down
============

With ena low the filter draws only leakage. Every leaf that draws current
has its own enable, driven by ena and by its complement enb, which
bias_core buffers once. The off state of each block is given in the next
table.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Off state
   * - bias_core
     - The mirror gates vp are pulled to avdd and vbn to avss. The
       start-up pull-up has its gates on enb and kick is pulled to avss,
       so the start-up circuit draws nothing and cannot fight the
       pull-downs.
   * - cm_ref
     - Both attenuator loads are opened by series switches, the replica
       and reference gates are pulled to avdd, the 5/11 divider is
       opened at its avss end, RK is opened by a series switch, vbp is
       pulled to avdd and vcm to avss.
   * - gm_in, gm_cell, gm_damp
     - Each attenuator load is opened by a series switch and each
       input-device gate is pulled to avdd, so neither the follower nor
       the input device conducts at any input level. The output sources
       are off through vbp and vcmfb.
   * - cmfb
     - The tails are off through vbn, vcmfb is pulled to avdd, and both
       integrating nodes are pulled to avss, so the off state is the same
       after any sleep.
   * - out_buffer
     - The follower sinks are off through vbn. ena is the second input of
       the clock driver's first gate (a NAND with sample), so hold stays
       high and track low and the sampling switch stays open whatever the
       SAR clock does.
   * - trim_cap
     - Static CMOS, unchanged.

The attenuator switches are 0.63 to 0.69 % of the attenuator diode's 1/gm
at tt, ss_cold, ff_hot and ss, 3.0 V, 85 C (operating point and DC sweep
of one attenuator half with its switch), so the attenuation, THD and vcm are as before. The divider is
opened at its avss end because a switch at the avdd end would lower vcm,
which raises the supply current. The enable devices add no current in
operation: the supply current at tt was 345.7 uA, against 346.3 uA before
power-down was added, and THD and noise moved by 0.3 dB and 0.1 uVrms or
less at every corner except THD at ff_hot (section 8.4).

8.1 Off current
---------------

The off current is the avdd current averaged over the clock period that
ends 100 us after ena falls, from a transient with the 1 MS/s clock
running and the driver holding both inputs at avss, at the old vcm (5/11
of avdd) or at avdd (bench off). The three input levels agree to four
digits, because the inputs see only the gates of gm_in's followers,
whose sources the pull-ups hold at avdd. Every figure comes from the
extracted core, with every leaf drawn.

The off current at every corner and crossing is listed in the next
table, from the sign-off (corners) and ``make crossings`` (crossings).

.. list-table::
   :header-rows: 1

   * - Transistors, passives, supply, temperature
     - Inputs at avss (nA)
     - Inputs at old vcm (nA)
     - Inputs at avdd (nA)
     - Held drift (LSB)
   * - tt, typical, 3.3 V, 27 C (tt)
     - 1.24
     - 1.24
     - 1.24
     - 0.355
   * - ss, high, 3.0 V, -40 C (ss_cold)
     - 0.83
     - 0.83
     - 0.83
     - 0.292
   * - ff, low, 3.6 V, 85 C (ff_hot)
     - 11.2
     - 11.2
     - 11.2
     - 0.432
   * - ff, high, 3.6 V, -40 C (ff_high_rc)
     - 1.20
     - 1.20
     - 1.20
     - 0.334
   * - ss, high, 3.0 V, 85 C
     - 2.34
     - 2.34
     - 2.34
     - 0.297
   * - ss, high, 3.6 V, -40 C
     - 1.09
     - 1.09
     - 1.09
     - 0.315
   * - ss, high, 3.6 V, 85 C
     - 3.03
     - 3.03
     - 3.03
     - 0.316
   * - ff, low, 3.0 V, -40 C
     - 0.88
     - 0.88
     - 0.88
     - 0.396
   * - ff, low, 3.0 V, 85 C
     - 9.37
     - 9.37
     - 9.37
     - 0.406
   * - ff, low, 3.6 V, -40 C
     - 1.20
     - 1.20
     - 1.20
     - 0.424
   * - ss, low, 3.0 V, 85 C
     - 2.35
     - 2.35
     - 2.35
     - 0.375

The per-block split at ff_hot (bench off with the avdd of each block
measured apart, inputs at avss, schematic) is 6.7 nA in the four capacitor banks (decoders,
bottom-plate switches and keepers), 2.4 nA in the four
transconductors, 0.9 nA in cm_ref, 0.7 nA in out_buffer (0.3 nA of it the
clock's charge into the stopped NAND) and 0.3 nA in bias_core. The
off-current row holds 1000 nA at every corner, and the goal of 100 nA is
met everywhere.

The charge on the SAR capacitors stays where the last hold phase left
it. Over the 100 us the held differential voltage moves by 0.29 to
0.43 LSB (0.78 mV) at the four corners and 0.30 to 0.42 LSB at the
crossings, against 0.5 LSB in the project's row. With ena low the
follower outputs float while sample keeps running, and the extracted
wiring of out_switch couples sample to fp and to outp, so the held
voltage reads 0.27 mV lower in each low phase of sample than in its high
phases, and ena's own edge adds 0.13 mV (bench off at ff_hot, list of
design failures, entry 32). With the schematic buffer the drift was
0.045 to 0.058 LSB. A clock driver that ena did not stop would close the
switches onto the capacitors on every track phase. That case, with the
clock driver of the step before power-down, drew 230 nA and moved the
held voltage by 1.46 LSB at tt (bench off, schematic).

8.2 Wake-up
-----------

Wake-up is the time from ena rising until both bias currents are within
5 % of their final values, both node common modes within 50 mV of vcm and
the held differential output within 1 LSB of its settled value, with a DC
input of 0.2 V differential from a driver that takes its common mode from
vcm (bench wake). The bench starts from the operating point with ena low,
which is the state after any sleep, and takes the final values from a
run with ena high throughout. The times are listed in the next table,
from the extracted core (every leaf drawn) in the sign-off (corners) and
``make crossings`` (crossings), with those of the toggle run of section
8.3. The worst is 12.4 us, after a toggle at ss_cold and in both runs
at ss, 3.0 V, 85 C.

.. list-table::
   :header-rows: 1

   * - Transistors, passives, supply, temperature
     - Wake-up (us)
     - After a toggle (us)
   * - tt, typical, 3.3 V, 27 C (tt)
     - 8.4
     - 8.4
   * - ss, high, 3.0 V, -40 C (ss_cold)
     - 11.4
     - 12.4
   * - ff, low, 3.6 V, 85 C (ff_hot)
     - 7.4
     - 7.4
   * - ff, high, 3.6 V, -40 C (ff_high_rc)
     - 11.4
     - 11.4
   * - ss, high, 3.0 V, 85 C
     - 12.4
     - 12.4
   * - ss, high, 3.6 V, -40 C
     - 10.4
     - 8.4
   * - ss, high, 3.6 V, 85 C
     - 9.4
     - 10.4
   * - ff, low, 3.0 V, -40 C
     - 7.4
     - 7.4
   * - ff, low, 3.0 V, 85 C
     - 8.4
     - 9.4
   * - ff, low, 3.6 V, -40 C
     - 6.4
     - 6.4
   * - ss, low, 3.0 V, 85 C
     - 9.4
     - 9.4

The wake-up at tt is shown below (bench wake at tt in ``make curves``,
extracted core). The bias currents settle within 0.6 to 1.2 us at the
four corners (sign-off). The nodes then wait near avss while vcmfb comes
down from avdd, so the common modes are in their band after 2.6 to
3.7 us at tt and ff_hot and after 5.7 to 7.8 us at ss_cold and
ff_high_rc. The 0.2 V step then needs 3.6 to 4.9 us more to settle to
1 LSB. The goal of 10 us is reached at tt, ff_hot, every ff crossing and
with low passives at ss, 3.0 V, 85 C. It is missed at ss_cold and
ff_high_rc, at ss, 3.0 V, 85 C and ss, 3.6 V, -40 C, and after a toggle
at ss, 3.6 V, 85 C, because it needs vcmfb precharged near its
operating level at wake, which the off state (vcmfb at avdd) does not
give. A SAR should not trust a conversion until 20 us after ena rises.

.. image:: wake.png

8.3 Mode changes
----------------

ena may change at any time, with the clock running and a signal present.
When ena falls the sampling switch opens within the clock driver's
delay, whatever the phase of sample, and the SAR capacitors keep their
charge (section 8.1). The node pull-downs take a 26 pF node from 1.7 V
to 10 mV in 0.82 us at ss_cold (one-device run), and vcm is pulled to
avss with them.
When ena rises the chain starts from that state, so a short sleep and a
long one end in the same wake-up. The toggle run holds ena low for 12 us
while a 0.8 Vppd, 50 kHz tone and the clock run, raises it again, and
compares the held samples with those of a run with ena high throughout.
They come back within 1 LSB in the times of the table in section 8.2.

8.4 Bottom plates of the off increments
---------------------------------------

Each switched increment of the capacitor banks has a minimum PMOS keeper
that ties its bottom plate to its top plate while the increment is off.
Without it an off bottom plate floats, follows the 1.5 V move of its node
at wake-up and leaks back over about 1 ms at 85 C, which held the toggle
run's samples 1.8 LSB off for the whole record at ff_hot (list of design
failures, entry 19). The keepers also remove the slow transient after
the onset of a tone at 85 C, so THD at ff_hot in the thd bench went from
-62.5 to -68.0 dBc, while tt, ss_cold and ff_high_rc moved by 0.3 dB or
less (sign-off of the step that added them; -69.0 dBc now, with every
leaf extracted).

9 Behavioural model
===================

The model stands for the transistors in the records that are too long for
CI. It is built from the equations of the design, and its parameters are
fitted by model/fit.py from block sweeps of the same corner, in the model
bench, on the same cells that the transistor runs use.

* Each transconductor (gm_in, gm_cell, gm_damp) is the module gm_fit,
  i = Gm (v + c3 v^3 + c5 v^5), with v the input difference behind one
  pole (the mirror), an output conductance go + go3 u^2 per side, and its
  input and output capacitances. The polynomial is fitted linearly to the
  cell's DC sweep to +/-0.5 V with the outputs held at vcm, and the pole
  and capacitances to an .ac of the same fixture.
* The exponent n of the alpha-power law is fitted from the input PMOS
  alone, over the gate levels that the sweep gives it: I / (dI/dVSG) =
  (VSG - Vt) / n is a straight line, so n and Vt follow from a linear
  fit. Its share of the deviation, (n - 1)(n - 2) x^2 / 6, is printed
  beside that of the cell. The cell's curve is about three times more
  compressive than the input device alone, because the attenuator and
  the mirror add their own, so the model uses the cell's polynomial.
* The follower pair is the module follower_fit, a cubic of its DC
  transfer about vcm with its own output resistance, ahead of the kit's
  sampling switch (out_switch of out_buffer) and the 2 pF SAR capacitors.
* The capacitor banks are trim_cap's own MIM plates and bottom-plate
  switches (trim_array) behind an ideal thermometer decoder, and vcm is a
  fitted level. The model runs its own trim search.

The fitted figures at the four corners are listed in the next table, from
the model bench at the four corners (``signoff sim
signoff/clarion_biquad.toml model``, every leaf extracted, the model's
banks from the extracted trim_array), which is the bench of the
sign-off of section 5. The deviation of the linearity bench comes from
the sign-off. The CPU times come from the model bench run, two corners
at a time beside the crossing runs of ``make -j 6 crossings``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff_high_rc
   * - Exponent n of the input device
     - 1.80
     - 1.82
     - 1.79
     - 1.75
   * - Overdrive of the input device (V)
     - 1.06
     - 0.81
     - 1.31
     - 1.17
   * - Attenuator gain
     - 0.818
     - 0.814
     - 0.822
     - 0.830
   * - Deviation of the input device alone, alpha-power law (%)
     - -0.063
     - -0.099
     - -0.043
     - -0.063
   * - Gm of gm_cell (uS)
     - 16.22
     - 16.80
     - 16.16
     - 25.08
   * - Deviation of gm_cell, fitted polynomial at 0.4 V (%)
     - -0.189
     - -0.327
     - -0.122
     - -0.202
   * - Deviation of gm_cell, linearity bench (%)
     - 0.19
     - 0.33
     - 0.12
     - 0.20
   * - Mirror pole of gm_cell (MHz)
     - 6.0
     - 5.7
     - 6.2
     - 7.4
   * - Output conductance of gm_cell per side (uS)
     - 0.085
     - 0.263
     - 0.098
     - 0.097
   * - Follower gain, cubic term (1/V^2)
     - 0.861, -0.0020
     - 0.859, -0.0025
     - 0.861, -0.0018
     - 0.864, -0.0009
   * - Picked code, model and transistors
     - 3, 3
     - 2, 2
     - 3, 3
     - 5, 5
   * - Cut-off at the picked code, model and transistors (kHz)
     - 188.1, 187.2
     - 204.0, 203.1
     - 209.6, 208.5
     - 187.6, 186.9
   * - THD, model (dBc)
     - -65.33
     - -60.95
     - -68.71
     - -64.83
   * - THD, transistors (dBc)
     - -65.37
     - -61.01
     - -68.97
     - -63.89
   * - THD error (dB)
     - 0.04
     - 0.06
     - 0.26
     - 0.93
   * - CPU time of the THD point, model and transistors (s)
     - 7.8, 105.6
     - 6.9, 101.1
     - 8.2, 104.1
     - 12.1, 112.8

The locked row holds the error within 3 dB at tt, and a row of the
project's holds it at ss_cold, ff_hot and ff_high_rc, since the curves of
section 7.2 come from the model there. At the supply and temperature
crossings the error is 0.13 to 1.53 dB (``make crossings``, every leaf
extracted). At 85 C the
off bottom-plate switches of the banks added distortion that the cells
alone do not explain, so the model keeps the kit's switches, and with
them the keepers of section 8.4. The 0.9 dB left at ff_high_rc, where
the output devices have the least room, comes from what the separable
fits with held outputs cannot show: the interplay of output swing and
transconductance, and the finite gain of the common-mode loops at the
harmonics, since the model holds each node's common mode with an ideal
conductance. The transistor THD there moves with the gain of the cmfb
above its compensation zero, while the model's does not (list of design
failures, entry 33).

In the sweeps' own run at tt, one THD point at 0.8 Vppd and 50 kHz took
9.7 s of CPU on the model against 106.5 s on the extracted core, 10.9
times less, and the block sweeps for the fit 5.5 s once per corner
(bench amplitude of ``make sweeps``, doc/sweep_speed.csv). The times
vary with the load on the machine, and that run shared the cores with
other runs.

A row of the project's on the fitted Gm of gm_cell (9.9 to 31.4 uS, the
range that the trim covers) catches a slip in a fitted cell that moves
the model and the transistors together. The planted fault of the
sign-off halves the sink resistors of gm_cell and is caught there.

10 Layout, area and departures from the plan
============================================

Every leaf is drawn by layout/draw.tcl, one set of tables per leaf read
by one drawing procedure, with Magic's device generators. Each leaf
passes DRC in the kit's KLayout deck and in Magic's full rules, matches
its schematic in LVS and is extracted (capacitance only) in its own
sign-off (signoff/LEAF.toml), where its own row is simulated on the
extracted cell. out_switch and trim_array are cells of their own, placed
as children in out_buffer and trim_cap and judged in their parents'
sign-off. The filter's sign-off simulates all ten cells from their
extractions. The wiring between leaves is not drawn, so integ1, integ2
and the top cell keep their estimated wire loads. The matching that
each leaf is drawn with is listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Leaf
     - Matching
     - Row on the leaf alone
   * - gm_cell, gm_in, gm_damp
     - input pair in a two-by-two common-centroid array with dummies,
       attenuators and mirror units interdigitated, dummies at the row
       ends, guard ring
     - deviation (linearity bench of each cell)
   * - cmfb
     - the two sense pairs interleaved in one row, the tails and the
       output sink side by side between dummies
     - vcmfb_low (project row)
   * - cm_ref
     - replica and reference attenuators interdigitated (A B B A); MP,
       MR and MC in one row; MD, MQ and MS in one row; the eleven
       divider units in one row between two resistor dummies
     - ref_loop_pm (refloop bench)
   * - bias_core
     - MN1a among MN2a to MN2d as B B A B B with dummies; MP1 and MP2
       side by side between dummies, because a split 4 um finger would
       leave its model bin
     - bias_startup on bias_core alone (bias_start bench)
   * - out_buffer, out_switch
     - followers, sinks and both transmission gates mirrored about one
       axis, clock driver on the axis, pins mirrored
     - buffer_rout (buffer bench)
   * - trim_cap, trim_array
     - one bank per side, both sides instances of one cell; each switch
       drain on its plate's bottom riser; the keepers in an n-well of
       their own on top; the decoder in one row pair
     - bank_step and bank_monotonic (project rows, bank bench)

The outlines are listed in the next table (doc/area.csv, generated by
``$PYTHON_EXE -m curves.area_table`` from the GDS files that ``make
layout`` writes). The sum of the leaves placed in the filter is
0.343 mm2. The filter's area is larger by the wiring between leaves,
which is not drawn.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Outline (um)
     - Area (um2)
     - In the filter
     - Area in the filter (um2)
   * - gm_in
     - 98.46 x 207.23
     - 20 403
     - 1
     - 20 403
   * - gm_cell
     - 102.58 x 210.09
     - 21 551
     - 2
     - 43 101
   * - gm_damp
     - 91.46 x 215.69
     - 19 727
     - 1
     - 19 727
   * - cmfb
     - 89.07 x 121.89
     - 10 857
     - 2
     - 21 713
   * - cm_ref
     - 141.27 x 244.13
     - 34 488
     - 1
     - 34 488
   * - bias_core
     - 59.66 x 93.63
     - 5 586
     - 1
     - 5 586
   * - out_buffer, with out_switch (25.94 x 58.70)
     - 32.03 x 89.62
     - 2 871
     - 1
     - 2 871
   * - trim_cap, with trim_array (192.35 x 170.76)
     - 204.50 x 238.33
     - 48 736
     - 4
     - 194 945
   * - Leaves of the filter
     -
     -
     -
     - 342 834

The MIM plates of one bank take 12 878 um2 (25.94 pF with every
increment in), so the four banks hold 51 511 um2 of plate, and trim_cap
is 57 % of the leaf area. The layouts are shown below, the parents with
their children.

.. image:: gm_in_layout.png

.. image:: gm_cell_layout.png

.. image:: gm_damp_layout.png

.. image:: cmfb_layout.png

.. image:: cm_ref_layout.png

.. image:: bias_core_layout.png

.. image:: out_buffer_layout.png

.. image:: trim_cap_layout.png

Magic counts the overlap of each plate's metal4 with its metal3 bottom
plate as a capacitance beside the MIM device, although the capm plate
between them should shield it (list of design failures, entry 31). The
extracted bank is therefore 4.9 to 8.3 % above its schematic, every
figure of the filter carries the extra capacitance, and the cut-off of
each code falls by about as much. The steps keep their 1.18 ratio to
within 0.14 %, so the trim search absorbs the offset.

The specification describes each integrator with 5 pF per side and a Gm
near 6.3 uS. The design departs from this: each node has 8.27 pF x
1.18^code per side (13.6 pF at code 011, up to 26.1 pF at code 111) and
Gm is 16.2 uS at typical. The reason is noise at the hot, low-supply
crossings. After trim the output noise goes as the square root of
kT F / Gm, and at ss and ff transistors with 3.0 V and 85 C the first
sizing gave 170.6 and 172.8 uVrms against 150. More Gm and capacitance
per unit of current (a native mirror at k = 0.8 and 1.22 times the input
current) brought them to 141.8 and 145.8 uVrms within the 350 uA supply
row (design note, sections 1 and 4). The cost is the MIM area of the
banks.

11 Unmet figures
================

Every figure that misses its limit, or a case that stays open, is listed
in the next table with its reason. The same items stand in the project's
pending list, which CI prints.

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - Figure
     - Value
     - Reason
   * - Start-up after a 1 ms supply ramp (limit 20 us)
     - 30.1 to 42.6 us
     - The reference current follows avdd with about three times its
       relative change, so that vcm stays at 5/11 of avdd while the
       input device's source sits at avdd. Four references were tried,
       and their records (doc/attempts) put the row out of reach.
   * - Noise at ss transistors, low passives, 3.0 V, 85 C (limit 150)
     - 153.5 uVrms
     - Every degeneration drop falls by 15 % with the resistors. Three
       sizings gave 161.0, 156.2 and 160.2 uVrms on the core of the
       step before, and the extracted banks now bring it to 153.5 uVrms.
       By a first-order estimate from the breakdown, 150 uVrms needs
       about 22 uA more in gm2, and the supply row leaves 4.2 uA.
   * - Untrimmed cut-off at ss, 3.0 V, 85 C, at ss with low passives,
       3.0 V, 85 C and at ff, 3.6 V, -40 C, and with typical transistors
       at 3.0 V, 85 C and at 3.6 V, -40 C (limit 140 to 280 kHz)
     - 112.4, 139.0 and 327.6 kHz, and outside the window with typical
       transistors
     - Gm spans 2.25:1 over the crossings because the vcm window fixes
       the gate level of the input device, and the extracted banks are
       4.9 to 8.3 % above their schematic (section 10). The trim brings
       the three to 187.3, 194.3 and 197.6 kHz.
   * - Untrimmed offset sigma (stretch 5 mV)
     - 7.55 mV
     - The sink resistors of the mirrors set most of the variance;
       wider ones gave 5.96 mV for 55 % more cell area.
   * - Noise at the worst trim pick
     - 141.1 uVrms at ff, 3.0 V, 85 C, picked at 185.3 kHz
     - Scaled with the square root of the cut-off, a pick at the top of
       the window (217 kHz) would give about 153 uVrms there.
   * - Driver common mode above vcm
     - second dc state from +0.2 V at ss_cold
     - An operating point found without a starting point can put node 2
       near avdd. Power-up and slow sweeps stay regulated, and the range
       of section 4 keeps clear of it.
   * - Source-bias device of cm_ref at the cold, high-supply end
     - in triode at ff_high_rc
     - The cmfb makes up the current; the margins, loops and start-up
       hold there.
   * - Time step of the thd bench
     - model error 0.26 dB at ff_hot (model bench)
     - With the simulator's default steps the sampling switch's charge
       injection is resolved to 10 to 70 uV from sample to sample at
       ff_hot. The sweeps put a time point every 0.25 ns on the falling
       edge; the thd bench and the model bench do not yet.
   * - Wake-up goal (10 us; the rows hold 20 us)
     - 11.4 us at ss_cold and ff_high_rc, 12.4 us at ss, 3.0 V, 85 C
     - The nodes wait near avss while vcmfb slews down from avdd. The
       goal needs vcmfb precharged near its operating level at wake.
   * - Extracted bank capacitance
     - 4.9 to 8.3 % above the schematic
     - Magic counts the overlap of each plate's metal4 with its bottom
       plate beside the MIM device (section 10). Every figure of the
       filter carries it, and the trim absorbs it.
