# Clarion-biquad

Clarion-biquad is a continuous-time anti-alias filter for the 10-bit SAR
ADC of a mixed-signal microcontroller. It is a second-order gm-C
Butterworth low-pass with a 200 kHz cut-off, built in SKY130 from the
g5v0d10v5 devices, the native nfet_05v0_nvt, cap_mim_m3_1 and res_high_po,
on a 3.0 to 3.6 V analog supply from -40 to 85 C.

Each transconductor is an open-loop pseudo-differential V-I converter. A
native source follower attenuates each input onto the gate of a PMOS whose
source is at avdd, and a degenerated native NMOS mirror carries the PMOS
drain current to the integrating node. The pair has no tail, so its error
follows the alpha-power law of the input device instead of the limited
linear range of a differential pair. The reference for both common-mode
loops comes from a replica of one input half-circuit, which holds vcm at
5/11 of avdd.

## 1 Block diagram

Four transconductors and two integrating nodes form the loop. Node 1 carries
the band-pass response and node 2 the low-pass output.

```
                 +---------------- gm3 (unit, crossed) <------------------+
                 v                                                        |
 inp/inn ---> gm_in ---> node 1 ---> gm_cell ---> node 2 -----------------+---> out_buffer ---> outp/outn
              (1.17)     trim_cap    (gm2)        trim_cap                      follower,         2 pF SAR
                 ^       cmfb                     cmfb                          switch            load
                 +-- gm_damp (1.41, crossed, node 1 to node 1)
 cm_ref ---> vcm (5/11 avdd, reference of both cmfb, pin), vbp (sources)
 bias_core ---> vbn (cmfb, follower sinks)                         sample ---> clock driver ---> switch
```

The pins of the top cell clarion_biquad are listed in the next table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| avdd, avss | supply | 3.0 to 3.6 V | analog supply and ground |
| inp, inn | input | vcm +/-0.2 V per side | differential input, 0.8 Vppd full scale |
| vcm | output | 1.35 to 1.65 V | common-mode reference for the driver, gate loads only |
| trim0, trim1, trim2 | input | avdd logic | static capacitor code, picked at the supply and temperature of use (011 nominal) |
| sample | input | avdd logic | 1 MS/s track clock, high = track |
| ena | input | avdd logic | enable, high = on, low = power-down |
| outp, outn | output | | to the SAR sampling capacitors, 2 pF per side |

Each integrating node has a geometric capacitor bank of 8.27 pF times 1.18
to the power of the code per side, which covers Gm from 0.61 to 1.94 times
nominal (16.2 uS). Three of the four source units of every transconductor are driven
by the node's common-mode amplifier, so that the loops can pull both nodes
down from avdd.

## 2 Results

The datasheet (doc/datasheet.rst) is the user's document, with the
electrical characteristics over the corners, the trim table, the main
curves, the layouts and every unmet figure. The figures below come from
the CI run of 2026-12-26 on a clean clone with an empty HOME (`.ci/run`,
25 min 17 s on 8 cores, beside the runs of `make curves` and `make
sweeps`), whose tree has the cells, benches, layouts and tests of the
final tree. Its `signoff run signoff/clarion_biquad.toml` (spec check
924 s, faults check 301 s) ended SIGNOFF OPEN with bias_startup, out of
reach, as its only open row and the three planted faults of the filter
caught, and every leaf configuration ended SIGNOFF PASS, with the planted
layout faults of gm_cell and gm_damp caught. Every leaf is simulated from its extracted layout (capacitance
only), and only the wiring between leaves keeps its estimated loads, so
every row below comes from the extracted core except model_thd_error and
model_gm_cell, which come from the model bench: it fits the behavioural
model from block sweeps of the same cells at the same corner and compares
it with the transistors. The supply current is specified at typical only,
and the alias rejection is judged at typical because the untrimmed
corners move the cut-off.

The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, resistors and
capacitors high), ff_hot (3.6 V, 85 C, low) and ff_high_rc, the project's
own corner of ff transistors with high resistors and capacitors at 3.6 V
and -40 C, where the mirror and source drops are largest. THD, noise and
the common-mode margins are taken at the code that each bench's own trim
search picks. The rows of the specification and the project's own rows
are listed in the next table.

| Row | Limit | tt | ss_cold | ff_hot | ff_high_rc | Status |
|---|---|---|---|---|---|---|
| thd (dBc) | at most -40 | -65.4 | -61.0 | -69.0 | -63.9 | met |
| thd_mismatch (dBc) | at most -40 | -66.4 to -64.0, 10 samples | | | | met |
| deviation (%) | at most 2.0 | 0.19 | 0.33 | 0.12 | 0.20 | met |
| f3db_untrimmed (kHz) | 140 to 280 | 187.2 | 171.3 | 208.5 | 262.6 | met |
| f3db_trimmed (kHz) | 180 to 220 | 187.2 | 203.1 | 208.5 | 186.9 | met |
| noise (uVrms) | at most 150 | 101.4 | 86.6 | 121.1 | 65.0 | met |
| cm_pm_int1 (deg, picked code) | at least 55 | 74.8 | 73.5 | 73.8 | 74.5 | met |
| cm_pm_int2 (deg, picked code) | at least 55 | 82.4 | 83.2 | 82.1 | 79.9 | met |
| supply_current (uA) | at most 350 | 345.8 | | | | met |
| model_thd_error (dB) | at most 3 | 0.04 | 0.06 | 0.26 | 0.93 | met (locked at tt, a project row at the others) |
| buffer_rout (kOhm) | at most 27 | 7.19 | 8.48 | 5.96 | 8.78 | met |
| passband_gain (dB) | -1.0 to 1.0 | 0.01 | -0.16 | 0.02 | 0.05 | met |
| alias_rejection (dB) | at least 20 | 26.8 | | | | met |
| cm_loopgain_int1 (V/V) | at least 5 | 7783 | 13889 | 4349 | 8763 | met |
| cm_loopgain_int2 (V/V) | at least 5 | 5.7e5 | 3.4e5 | 2.8e5 | 8.1e5 | met |
| ref_loop_pm (deg) | at least 45 | 89.0 | 89.0 | 89.0 | 88.7 | met |
| bias_startup (us) | at most 20 | 32.5 | 42.6 | 30.1 | 31.8 | missed, out of reach after four recorded attempts |
| thd_stretch (dBc) | at most -50 | -65.4 | | | | met (stretch) |
| offset_sigma (mV) | at most 5 | 7.55, sigma of 30 samples | | | | missed (stretch) |
| startup_inputs_high (us) | at most 20 | 0 | 0 | 1.14 | 2.31 | met |
| startup_full_scale (us) | at most 20 | 0.57 | 3.00 | 0.20 | 3.12 | met |
| sat_margin (V) | at least 0.1 | 0.493 | 0.470 | 0.471 | 0.124 | met |
| model_gm_cell (uS) | 9.9 to 31.4 | 16.22 | 16.80 | 16.16 | 25.08 | met |
| off_current (nA) | at most 1000 | 1.24 | 0.83 | 11.2 | 1.20 | met |
| off_hold_drift (LSB) | at most 0.5 | 0.355 | 0.292 | 0.432 | 0.334 | met |
| wake_up (us) | at most 20 | 8.4 | 11.4 | 7.4 | 11.4 | met (goal 10 us) |
| wake_toggle (us) | at most 20 | 8.4 | 12.4 | 7.4 | 11.4 | met |
| SNDR at 0.8 Vppd, estimate (dB) | | 63.0 | 60.3 | 64.1 | 63.7 | no row; model distortion with .noise to 100 MHz, `make sweeps` |

The project's rows at the crossings of the supply and temperature ranges
are listed in the next table, from the same run. ss and ff name the
transistors, with the passives of ss_cold and ff_hot.

| Row | Limit | ss, 3.0 V, 85 C | ff, 3.0 V, 85 C | ff, 3.6 V, -40 C | Status |
|---|---|---|---|---|---|
| noise_hot_low (uVrms) | at most 150 | 137.5 | 141.1 | | met |
| f3db_trimmed_hot_low (kHz) | 180 to 220 | 187.3 | 185.3 | | met |
| sat_margin_hot_low (V) | at least 0.1 | 0.320 | 0.251 | | met |
| startup_quick_hot_low (us) | at most 20 | 1.90 | 1.44 | | met |
| f3db_trimmed_cold_high (kHz) | 180 to 220 | | | 197.6 | met |
| sat_margin_cold_high (V) | at least 0.1 | | | 0.437 | met |
| deviation_cold_high (%) | at most 2.0 | | | 0.17 | met |
| thd_cold_high (dBc) | at most -40 | | | -66.5 | met |
| startup_quick_cold_high (us) | at most 20 | | | 1.42 | met |
| cm_pm_int1_cold_high (deg, picked code) | at least 55 | | | 75.4 | met |
| cm_pm_int2_cold_high (deg, picked code) | at least 55 | | | 79.0 | met |

The off-current and wake-up benches also ran at all eight crossings in
`make crossings` (crossing record, every leaf extracted): the off current
is 0.88 to 9.37 nA, the held output moves by 0.30 to 0.42 LSB and the
wake-up takes 6.4 to 12.4 us (also after a toggle) there, with every
input level and the toggle run inside their rows' limits.

The cell benches give the figures that no row judges, listed in the next
table. They come from `signoff sim` runs of the cell, cell_margin and
refloop benches on the same tree, with every cell extracted.

| Figure | tt | ss_cold | ff_hot | ff_high_rc |
|---|---|---|---|---|
| Gm (uS) | 16.22 | 16.80 | 16.16 | 25.08 |
| excess noise factor F | 4.14 | 3.77 | 4.56 | 2.82 |
| 1/f corner (kHz) | 2.54 | 2.58 | 2.59 | 5.12 |
| mirror pole (MHz) | 5.38 | 5.21 | 5.68 | 6.77 |
| vcm (V) | 1.496 | 1.361 | 1.632 | 1.635 |
| current, both halves (uA) | 59.8 | 46.7 | 73.4 | 99.3 |
| least cell margin at the swing extremes (V) | 0.417 | 0.373 | 0.482 | -0.061 |

The cell margin pairs the extreme input with the extreme output in all
four ways, which the integrators never do, since the node lags the cell
current by 90 degrees. The margin rows judge the whole chain at full scale
through transients at 50 and 200 kHz. The plan's budget of F below 2.2 no
longer applies as written, because Gm per microampere is 1.7 times the
first cut's; the noise rows constrain F / Gm. The noise of the sampler's
clocked switching is not simulated, because ngspice has no periodic noise
analysis, so the noise row is the continuous-time path into the SAR
capacitors with the switch in track.

Every leaf is drawn by `layout/draw.tcl` with Magic's device
generators, one set of tables per leaf read by one drawing procedure,
with the matching that each needs (common-centroid input pairs,
interdigitated mirrors and attenuators, dummies, a guard ring, the
divider of cm_ref between resistor dummies, the buffer and its switches
mirrored about one axis). out_switch and trim_array are cells of their
own, placed as children in out_buffer and trim_cap. Every leaf ends
SIGNOFF PASS in its own configuration (signoff/LEAF.toml): DRC in the
kit's KLayout deck and in Magic's full rules, LVS, extraction and the
leaf's own row on the extracted cell. The leaves placed in the filter
cover 0.343 mm2, of which the four capacitor banks take 57 %; the wiring
between leaves is not drawn (datasheet, section 10). The bank and the
transconductor are shown below.

![trim_cap layout](doc/trim_cap_layout.png)

![gm_cell layout](doc/gm_cell_layout.png)

The design of the second step (native mirror, k = 0.8, the reference at
5/11 of avdd) is described in the design note, the crossing runs in the
crossing record, the review cases in the design review and the failures
met in the list of design failures, all under doc/. Every open item, with its measured
figure and its reason, is listed in `signoff/pending`, which CI prints.
The main ones are the start-up row, which the 1 ms supply ramp misses
because the reference current follows avdd by design and which the
locked limits carry as out of reach after four recorded attempts
(doc/attempts, remade by `make attempts`), and ss transistors with low
passives at 3.0 V and 85 C, where the noise is above 150 uVrms. The
untrimmed cut-off leaves its 140 to 280 kHz window at ss and at typical
transistors at 3.0 V and 85 C, at ff and at typical transistors at 3.6 V
and -40 C, and at ss with low passives at 3.0 V and 85 C. The locked
row holds at the four corners of the sign-off, not over the supply and
temperature range. The trim search brings the cut-off within 180 to
220 kHz at every corner and crossing that the sign-off and the crossing
runs hold, with the code picked at the supply and temperature of use.

With ena low the filter draws 0.83 to 11.2 nA at the corners and keeps
the charge on the SAR capacitors within 0.43 LSB, and it wakes up in
7.4 to 12.4 us at the corners (datasheet, section 8). `signoff run
--release` in the clone of the CI run (19 min 16 s on 8 cores, beside
the model's sweeps) reports bias_startup as unmet and recorded as out of
reach, holds nothing else open, and ends SIGNOFF OPEN.
The behavioural model is described in the datasheet, section 9.

## 3 Set-up

The project needs ngspice, Magic, OpenVAF (for the behavioural model),
the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy (matplotlib for the
curves), `$PYTHON_EXE` with the klayout module (for the layout pictures),
and `signoff`, the project's sign-off command. The last line that
`signoff run` prints is its verdict, and only SIGNOFF PASS is signed off.

The main job runs the whole chain at typical, from a supply ramp, and prints
the passband gain and the alias rejection. It draws the layouts that it
reads first:

    make main

The tests of the measurement code, of the model's fit and of the kit's
noise models are run by:

    python3 -m pip install pytest matplotlib && make test

Every target that simulates has what it reads as a prerequisite: `make
layout` draws every leaf into build/layout, and `make model`
compiles the Verilog-A modules of the behavioural model into
build/model. `make BENCH CORNER=ss_cold` runs one testbench at one
corner, `make model_bench CORNER=ff_hot` the model bench, `make tables`
regenerates the gm/ID tables, `make signoff` runs the whole sign-off, and
`make -j 8 crossings` runs each block's shortest bench and the model
bench at every crossing (7131 s of CPU, 21 minutes with -j 6 beside
one other run, not part of CI).
`make curves` and `make sweeps` regenerate the datasheet's curves and
tables from the transistors and from the model, and `make attempts`
remakes the start-up records of the reference attempts from their
commits (none of the three is part of CI).

## 4 Contents

The design files are arranged as shown in the next table.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per leaf (out_switch and trim_array included), and the two integrators and the top cell |
| benches/ | one ngspice testbench per row, the chain fixtures and the trim search |
| measure/ | Python measurements that a deck cannot make (held-sample tones, loop margin, settling) |
| model/ | the Verilog-A modules of the behavioural model, its filter netlist, the fit and the model bench |
| tables/ | gm/ID tables, generated by tools/gmid_tables.py |
| layout/ | the Magic script that draws every leaf, and the picture script |
| crossings/ | the configuration of the passives crossing that CI does not run |
| curves/ | generators of the datasheet's curves and tables from the transistors |
| sweeps/ | the model's long sweeps (THD against amplitude and frequency, spectrum, SNDR) |
| signoff/ | the sign-off configurations, the copies of the locked limits and the pending list |
| doc/ | datasheet, design note, crossing runs, design review, design failures, generated tables and pictures; doc/attempts holds the start-up records of the reference attempts |
| tools/ | the gm/ID table generator and the generator of the attempt records |
| tests/ | tests of the measurement code, of the model and of the kit's noise models; tests/faults holds the planted faults |
