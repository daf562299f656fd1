=======================
Design failures met
=======================

Each entry gives what failed, its cause and the fix. Figures are from the
schematic, in ``signoff sim`` runs of the named bench and corner made while
designing. The final figures of entries 2 and 5 at tt, ss_cold and ff_hot
are those of the CI run of 2026-12-24 (``.ci/run``), as is the resized
cell of entry 1. Entries 7 to 13 come from runs made while designing the
second step, on the schematic unless they name the extracted core, and
entries 19 to 22 from runs made while adding power-down.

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
148 to 162 uVrms, so it was not kept. Fixed in the second step (entries 7
and 8): vcm is now 5/11 of avdd, 1.634 V at ff, 3.6 V, -40 C, and the
deviation there is 0.18 %.

7 Reference loop dead at 3.6 V and -40 C
========================================

The first crossing runs of every bench (``make crossings``) found the
whole chain dead at ss, 3.6 V, -40 C, at ff with high resistors and
capacitors at the same point, and at tt, 3.6 V, -40 C: vcm near 1.04 V,
the replica loop gain 0.002 and the Gm of one cell 0.02 uS. The replica
input device in cm_ref was in triode (vds 0.59 V against vdsat 1.42 V),
because the g5v0d10v5 mirror diode and its cold, high resistor took
3.0 V. An early version of the mended reference failed the same way
through its comparison device, a source copy on vbp, which fell into
triode at ss, 3.6 V, -40 C. The mirror is now native (0.32 V of vgs
instead of 1.14 V), and the comparison node uses two equal PMOS devices
at the replica and reference gate levels.

8 Noise at the hot, low-supply crossings
========================================

At ss and ff, 3.0 V, 85 C the first cut gave 170.6 and 172.8 uVrms
against 150, with F / Gm near 0.69 per uS. The spread of the input
device current is fixed by the vcm window (the design note, section 3),
so the cure was more Gm per unit of current and more capacitance: a
native mirror at k = 0.8, 1.22 times the input current and a trim bank
2.68 times larger. Four sizings were run before the one kept (noise bench
at ff, 3.0 V, 85 C): k = 0.8 alone 151.7 uVrms, with the followers at
L = 1 um 158.3 (at lower current), with 1.15 times the current 147.7, and
the final sizing 145.4.

9 Passives against transistors
==============================

ff transistors with high resistors and capacitors at 3.6 V, -40 C gave a
least saturation margin of -0.007 V (sink of gm3, margin bench). The
mirror drops were cut to 0.9 of the first sizing and the input current
raised to 1.22 times, which gives 0.116 V there, and the case became the
project corner ff_high_rc.

ss transistors with low resistors and capacitors at 3.0 V, 85 C give
more than 150 uVrms, because every resistor drop falls by 15 % and the
resistors carry two thirds of the noise power. Three sizings were run
(noise bench, worst pick of the trim): 161.0 uVrms with 1.15 times the
input current, 156.2 uVrms with 1.22 times, and 160.2 uVrms with 1.22
times and the shorter mirror resistors kept for the previous case.
Recovering the 8 % of noise power needs about 25 uA more at typical,
which the 350 uA supply row does not allow. The case is listed as
unmet.

10 Common-mode limit cycle at ff, 3.6 V, -40 C with high passives
=================================================================

A fresh review of the changed plan found that, with the bias unit at
2.8 uA (cold, high resistors), both node common modes oscillated by 0.8 to 1.2 V with a
22 us period after the 10 us ramp. The startup bench confirmed it (the
fast ramp, the held-high inputs and the full-scale input never settled
within 50 us). The larger transconductors load the cmfb output with 2.9
times the source gate area, and the cmfb, which was not resized, is the
likely limit; that was not simulated apart. The bias core resistor was cut from 34 to 30 um (6.7 uA per unit
at typical), which settles the same runs in 9.4 to 12.2 us. A 28 um
resistor settled them in 7.0 to 9.6 us, but by arithmetic its larger
unit current would take the supply past 350 uA at typical. The startup
bench now also runs the fast ramp at code 000, where the review saw the
oscillation first.

11 Fault not caught through a dead loop
=======================================

With the cmfb sense and reference inputs exchanged, node 1 latches and
the cmloop bench reads a loop gain near 1e-11 with no defined phase.
measure.loop refused the reading, the run gave no value, and a run with
no value is no catch. measure.loop now reports a loop below unity at DC
by its magnitude, and prints no margin when ``|T|`` never crosses 1, so the
row cm_loopgain_int1 reads 1.2e-11 under the fault.

12 Layout against schematic
===========================

The kit picks a model by finger width. Splitting each 12.88 um input
device in two for the common-centroid pair moved it to another bin, so
the schematic now has the same two halves. Each resistor segment adds a
contact head of about 2 kOhm; ten segments on the mirror resistors took
the deviation at ff_hot to 2.5 %, so the mirror resistors keep few
segments. Extraction moves the mirror pole down by about 22 % (5.2 MHz
at tt), mostly from the dp and dn wiring.

13 Offset of the untrimmed chain
================================

With the native mirror the offset sigma rose to 13.2 mV at tt (30
samples). A one-device-at-a-time sensitivity run gave 69 % of the
variance to the sink resistors: the degenerated mirror's current follows
its resistor almost one for one, and the 0.35 um sink resistor was only
15 um2. The sinks now use res_high_po_1p41 and the diodes 0p69 at the
same resistance, which gives 6.35 mV against the 5 mV stretch row.
res_high_po_2p85 sinks gave 5.96 mV for 55 % more cell area and moved
the trim pick at ss_cold, so they were not kept.

14 Exponent fit through an exchanged finger
===========================================

The first model bench read the gate drive of the input device from each
finger's ``vgs``. In the extracted gm_cell one of the two fingers of each
input device has its drain and source exchanged, so its ``vgs`` was the
gate-to-drain voltage and the fit of the alpha-power exponent refused the
sweep (the current did not rise with the gate drive). The schematic cells
also report ``vgs`` of the PMOS with a positive sign. The bench now takes
the gate drive as avdd less the gate net of the input device, and the
currents of all fingers of one side, which holds however extraction
orients them.

15 Model without the hot distortion of the trim banks
=====================================================

With the bottom-plate switches of the capacitor banks ideal, the model
gave -66.4 dBc at ff_hot against -62.5 dBc on transistors (3.9 dB, model
bench, gm_cell and cmfb extracted), while tt and ss_cold stayed within
0.6 dB. Substituting one block at a time located the missing distortion
in the banks. With trim_cap's own plates and bottom-plate switches kept
in the model and only the decoder ideal, ff_hot gives -61.4 dBc (1.0 dB).
The bottom plate of an increment that is switched off follows its top
plate (plus or minus 63 mV at ff_hot, 0.8 Vppd, 50 kHz), so the off
switch sees that swing across its channel and drain junction, whose
conduction at 85 C is nonlinear. tt moves by 0.15 dB between the two
banks, since the leakage is small there. The model now keeps the plates
and switches (trim_array of trim_cap) and replaces only the thermometer
decoder, which costs 2.4 s of CPU per THD point against 1.3 s with ideal
switches and 60 s on transistors.

16 Second dc state at a raised input common mode
================================================

While the input common-mode range was characterised, a gain run with the
driver's common mode 0.2 V above vcm at ss_cold picked code 000 and gave
-46 dB. Without a starting point the operating point landed in a second
dc state, with node 1 about 1 V above vcm and node 2 near avdd, from
+0.2 V at ss_cold and +0.3 V at tt (none up to +0.3 V at ff_hot and
ff_high_rc). The chain stays there while the offset is held and returns
to regulation within 0.2 mV once the driver is back at vcm. A power-up
with the offset applied, and a slow sweep of the offset to +/-0.3 V and
back, stay regulated within 0.7 mV at all four corners. The
characterisation benches now set a .nodeset at 5/11 of avdd on vcm and
the four integrating nodes, and the gain table refuses a run whose nodes
sit more than 50 mV off vcm. The datasheet limits the driver's common
mode to vcm - 0.20 V to vcm + 0.11 V, where the gain also stays within
1 dB. No project bench runs an operating point with a raised driver
common mode.

17 Charge injection resolved to tens of microvolts
==================================================

The model's amplitude sweep gave -66 dBc at 0.1 Vppd at ff_hot, where a
third-order law gives about -100 dBc. With the simulator's default time
steps the charge-injection step of the sampling switch was resolved only
to 10 to 70 uV from sample to sample, and in a record that repeats with
the tone that error lands on the harmonic bins. A tighter reltol (1e-4)
moved the floor without removing it. The sweep decks now add two pulse
sources whose corners put a time point every 0.25 ns across the falling
clock edge, placed clear of the clock's own corners, since breakpoints on
them stopped the 16 ms spectrum with "Timestep too small". This costs
about 20 % more CPU. With it the model's THD error at ff_hot, 0.8 Vppd,
is 0.07 dB against 1.05 dB in the model bench. The thd bench and the
model bench keep the default steps, and the case is listed.

18 Settling of the banks after the tone's onset at 85 C
=======================================================

The frequency sweep at ff_hot was irregular (-64 to -62 dBc from 5 to
30 kHz) while its records started 20 us after the tone. A probe at 10 kHz
showed THD improving window by window from -61.6 dBc in the first 100 us
to -78.1 dBc at 0.92 ms, and still improving. A slow transient of about
a millisecond follows the onset of the tone at 85 C, which matches the
off bottom-plate switches of the banks (entry 15) settling. The
frequency sweep and the spectrum now start their records 1 ms after the
tone. The amplitude sweep keeps the thd bench's start, so that it stays
comparable with the THD row, and the THD row at ff_hot (-62.5 dBc) is
therefore conservative. Records that start 1 ms in give -68.7 to
-68.9 dBc on the model at 50 kHz.

19 Floating bottom plates after a wake-up
=========================================

The first wake-up runs met the common-mode and bias conditions within
8 us at every corner, but the toggle run at ff_hot (ena low for 12 us
under a 0.8 Vppd, 50 kHz tone) never came back: the held samples stayed
about 1.4 mV (1.8 LSB) from those of a run with ena high throughout for
the whole 40 us record, and the same held at ff, 3.0 V, 85 C (wake
bench, schematic). The off increments of each bank (codes 4 to 7 at
011) had floating bottom plates. In steady operation the leakage of the
off switch holds them near avss, but the 1.5 V move of the node at
wake-up lifts them with it, and at 85 C they leak back over about 1 ms,
during which the plates' junctions and so the cut-off differ from steady
operation. Each increment now has a minimum PMOS keeper that ties its
bottom plate to its top plate while its switch is off, with its n-well on
the top plate, so an off plate holds no charge and sits at the same level
before and after any move of the node. The toggle figure at ff_hot is
now 8.4 us, with 0.17 mV left after 30 us. The keepers also remove the
slow transient after the tone's onset of entry 18: THD at ff_hot on the
schematic went from -62.3 to -68.8 dBc, while tt and ss_cold moved by
0.1 dB or less.

20 Settled output judged from its last sample
=============================================

The first version of the wake bench took the held output as settled
when the last sample of the record was within 1 LSB. A held output that
swung periodically around its settled value passed on a lucky last
sample, and gave 36.4 us at ff_hot and 37.4 us at ff, 3.0 V, 85 C for
waveforms that had not settled (wake bench, schematic). The bench now
counts the output as settled from the sampling edge after its last
sample outside the band, and any sample outside the band in the last
20 us of a record gives the record length, so the same waveforms read
40 us.

21 Source-bias switch moved vbp
===============================

The switch in series with RK of cm_ref, first drawn at w=2 l=0.5 like the
attenuator switches, moved vbp by +3.2 mV at tt (refloop bench,
schematic), because RK carries the whole source-bias current. It is now
w=8, and vbp moves by 1.9 mV at tt and 0.6 to 2.3 mV at the other
corners, with vcm 0.5 to 0.9 mV higher through the divider switch at the
avss end.

22 Short gates too close to their stubs
=======================================

The l=0.5 enable devices in gm_cell and cmfb could not be drawn like the
long devices of the cells, with drain, source and gate stubs leaving on
the same side, because a 0.5 um gate puts its gate contact too close to
the source and drain stubs. Every l=0.5 device is now drawn with its drain and
source stubs on one side and its gate alone on the other, which put the
drain stub of XMPo in cmfb on a vcmfb track above its row.

23 Reused resistor segment lost its implant
===========================================

The first drawn gm_damp failed LVS with its diode resistors extracted as
res_generic_po. Its segment cell has the same width and length as
gm_cell's, so the layout script reused the cell already in memory, and
the second GDS write of one Magic session dropped that cell's resistor
implant layer (86/20). Every generated cell is now reloaded from disk
before it is reused, and each GDS file matches the one written in a fresh
Magic session.

24 vcm track through the n-well ring of cm_ref
==============================================

The first drawn cm_ref failed LVS with vcm shorted to avdd. The MIM
capacitor joins the lowest track of each of its nets, and that vcm track
lay in the PMOS rows, so its extension to the plate crossed the metal1
of the well ring. The rows are now ordered so that the lowest vcm and
avss tracks lie in the last NMOS row, below the well.

25 Wiring on the replica loop of cm_ref
=======================================

In the first floorplan of cm_ref the nets gr, vg, dr and dq ran past the
280 um resistor row, and gr carried 96 fF of wiring against the 10 fF
that the schematic had estimated. With the resistor row moved to the top
of the cell gr carries 63 fF, and ref_loop_pm went from 88.8 to 89.0
degrees at tt (refloop bench on cm_ref alone, extracted).

26 Numerical ringing in the bias_start deck
===========================================

With the default trapezoidal integration, the current of the held copies
rang point to point by about 3 % for the whole record after the ena
edge. It stayed inside the 5 % band, so it would have hidden real
margin. The deck now uses gear integration, and the ringing is gone.

27 avss track through the avdd well ring of trim_cap
====================================================

The decoder's NMOS row of trim_cap is shifted by 0.94 um against its
PMOS row so that no stubs clash, and the first draw ran its avss track
through the metal1 on the right side of the avdd well ring, which shorted
avdd to avss. The right side of every well ring is now placed beyond the
end of any track of another net.

28 MIM plates too close together
================================

The first trim_array had the plates 1.0 um from each other's metal3,
against the 1.34 um of rule capm.11. The gap between plates is now
1.4 um. Landing pads on the plate risers also left metal3 notches
0.275 um from the plate edge (met3.2 and met3.3d), so the risers are as
wide as the via2 pad and tracks stay at least 1 um from plate edges.

29 A shared channel changed cmfb
================================

The first version of the shared channel (a row with no nets above shares
the channel below the row before it) dropped duplicate track entries,
and with them the zero-length trunk that joins cmfb's capacitor to its
nz2 track. A shared track is now counted once when it is entered, and
cmfb draws as before.

30 Clock lines beside one output of out_switch
==============================================

In the first out_switch the track line ran beside outp only (0.61 fF
against 0.13 fF to outn) and the sample pin sat next to outp (0.42 fF),
so the hold edge would kick the two held outputs unequally. The clock
inverter moved into the driver rows and the pins were reordered to
mirror each other. hold now couples 0.84 fF to outp and 0.53 fF to outn,
and track 0.20 and 0.13 fF, about 0.4 mV of differential step at the
hold edge by estimate (extraction of out_switch).

31 Metal4 over the MIM plates counted twice
===========================================

The extracted trim_array carries a coupling from every increment's
bottom plate to top of about 90 aF/um2 of plate (66.6 fF on the 27 um
plate of XC1), beside the MIM device itself. Magic counts the overlap of
the top plate's metal4 with the metal3 bottom plate, although the capm
plate between them should shield it. The extracted bank is therefore
8.3 % above the schematic at code 000 and 4.9 % above at code 111 at tt
(bank bench, trim_cap sign-off against ``signoff sim --schematic``), against the 0.5 to 1 % that the plate
edges and wiring were expected to add. The steps stay within 0.14 % of
1.18, and the trim search absorbs the offset. The layout keeps the kit's
plate with metal4 over the whole top plate, and every figure of the
filter carries the extra capacitance.

32 Held output moved by the clock in power-down
===============================================

With out_switch and out_buffer extracted, the held output moved by 0.29
to 0.43 LSB over the 100 us after ena fell, against 0.05 LSB with their
schematics (off_hold_drift, sign-off). With ena low the followers are
off and fp and fn float, while sample keeps toggling the first gate of
the clock driver. The extracted wiring couples sample to fp (0.48 fF)
and to outp, and fp to outp across the open switch (3.7 fF), so the
held differential voltage reads 0.27 mV lower in every low phase of
sample than in its high phases, and ena's own edge adds 0.13 mV (off
bench at ff_hot, extracted, waveforms of fp, fn and the held output).
Two other pin orders of out_switch were tried in the same bench. With
fp next to sample, fp swung by 0.19 V and the drift read 0.44 LSB. With
fp outermost, fp swung by 0.07 V and the drift still read 0.43 LSB,
because the coupling of sample to outp remained. The row holds with
0.07 LSB to spare at ff_hot, and the layout keeps its first pin order,
with each input pin and a supply pin between its output pin and the
clock pins.

33 Common-mode margin of node 2 at the codes in use
===================================================

The cmloop bench broke both loops at code 000, the smallest bank, which
is the worst case for node 1's right-half-plane pole. For node 2 it is
the best case, and the sign-off and the crossing runs read 64 to 71
degrees there. At the code that the trim search picks, node 2 had 53.5
degrees at ff_high_rc (code 101) and 54.2 degrees at ff, 3.6 V, -40 C
(code 110), against 55, and 48.9 degrees at code 111 at ff_high_rc
(cmloop bench, every leaf extracted). Node 2's common mode is
driven through the sources of gm2 alone, so its loop crosses over lowest.
Its two low-frequency poles (the Miller pole of the cmfb output and the
integrating node) leave the phase near -170 degrees until the
compensation zero, which sat near 200 kHz, and a larger bank pulled the
crossover down from 0.57 MHz at code 000 to 0.23 MHz at code 111
(ff_high_rc).

The cmloop bench now runs the trim search first and breaks each loop at
the picked code. The zero resistor of cmfb went from two to four 105 um
segments of res_high_po_0p35 (211 to 422 kOhm at tt, with 4.1 pF of
XCC), which moves the zero from near 200 kHz to near 95 kHz and doubles
the gain above it, so the crossover rises as the zero falls. Both
integrators use the same cmfb cell, so node 1's loop moved too. In
scratch decks with a schematic cmfb on node 2 at ff_high_rc, code 111,
three segments gave 64.4 degrees and a compensation capacitor of twice
the area 61.5 degrees, against 48.0 degrees before. With four segments,
at the picked code, node 1 has 70.9 to 75.4 degrees and node 2 79.0 to
84.4 degrees at the four corners and the eight crossings (cmloop bench,
``signoff sim`` and ``make crossings``). At fixed codes on the four
corners, node 2 keeps 77.2 to 77.6 degrees at code 111 and node 1 65.6
to 67.8 degrees at code 000. The change also took THD at ff_high_rc from
-62.5 to -63.9 dBc, and wake-up at tt from 10.4 to 8.4 us. The drawn
cmfb grew from 10 714 to 10 857 um2. The new segments carry no DC
current, but they take mismatch draws of their own, so the fixed-seed
samples of every device after them draw anew. The offset of the 30
samples at tt moved from a sigma of 7.65 to 7.55 mV (mean -0.76 to -0.28
mV, offset bench of ``make curves``), within the 13 % standard error of
a sigma from 30 samples.
