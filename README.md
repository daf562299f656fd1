# Clarion-biquad

Clarion-biquad is a continuous-time anti-alias filter for the 10-bit SAR
ADC of a mixed-signal microcontroller. It is a second-order gm-C
Butterworth low-pass with a 200 kHz cut-off, built in SKY130 from the
g5v0d10v5 devices, the native nfet_05v0_nvt, cap_mim_m3_1 and res_high_po,
on a 3.0 to 3.6 V analog supply from -40 to 85 C.

Each transconductor is an open-loop pseudo-differential V-I converter. A
native source follower attenuates each input onto the gate of a PMOS whose
source is at avdd, and a degenerated NMOS mirror carries the PMOS drain
current to the integrating node. The pair has no tail, so its error follows
the alpha-power law of the input device instead of the limited linear range
of a differential pair. The reference for both common-mode loops comes from
a replica of one input half-circuit.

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
 bias_core ---> cm_ref ---> vcm (reference of both cmfb, pin)     sample ---> clock driver ---> switch
```

The pins of the top cell clarion_biquad are listed in the next table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| avdd, avss | supply | 3.0 to 3.6 V | analog supply and ground |
| inp, inn | input | vcm +/-0.2 V per side | differential input, 0.8 Vppd full scale |
| vcm | output | 1.35 to 1.65 V | common-mode reference for the driver, gate loads only |
| trim0, trim1, trim2 | input | avdd logic | capacitor code, 011 nominal |
| sample | input | avdd logic | 1 MS/s track clock, high = track |
| outp, outn | output | | to the SAR sampling capacitors, 2 pF per side |

Each integrating node has a geometric capacitor bank of 3.04 pF times 1.18
to the power of the code per side, which covers Gm from 0.61 to 1.94 times
nominal. Three of the four source units of every transconductor are driven
by the node's common-mode amplifier, so that the loops can pull both nodes
down from avdd.

## 2 Results

The figures below come from the schematic, with junction areas and
estimated wire loads, in the CI run (`.ci/run`) of 2026-12-24, which ran
`signoff run signoff/clarion_biquad.toml` in 4 min 38 s on 8 cores and
ended SIGNOFF OPEN. No block is drawn yet. The supply
current is specified at typical only, and the alias rejection is judged at
typical because the untrimmed corners move the cut-off.

The rows of the specification and the project's own rows are listed in
the next table. Crossing rows run at ss and ff at 3.0 V, 85 C and at ff at
3.6 V, -40 C, and their figures stand in the column of the corner whose
transistors they use.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| thd (dBc) | at most -40 | -52.0 | -57.2 | -44.7 | met |
| thd_mismatch (dBc) | at most -40 | -53.8 to -46.5, 10 samples | | | met |
| deviation (%) | at most 2.0 | 0.65 | 0.43 | 1.61 | met |
| f3db_untrimmed (kHz) | 140 to 280 | 212.4 | 182.4 | 244.5 | met |
| f3db_trimmed (kHz) | 180 to 220 | 212.4 | 217.1 | 205.9 | met |
| noise (uVrms) | at most 150 | 133.5 | 116.4 | 147.7 | met |
| cm_pm_int1 (deg) | at least 55 | 73.2 | 72.6 | 73.4 | met |
| cm_pm_int2 (deg) | at least 55 | 68.5 | 67.4 | 69.0 | met |
| supply_current (uA) | at most 350 | 272.3 | | | met |
| model_thd_error (dB) | at most 3 | | | | pending, no model yet |
| buffer_rout (kOhm) | at most 27 | 4.74 | 5.39 | 4.15 | met |
| passband_gain (dB) | -1.0 to 1.0 | -0.01 | -0.11 | -0.01 | met |
| alias_rejection (dB) | at least 20 | 24.8 | | | met |
| cm_loopgain_int1 (V/V) | at least 5 | 9515 | 16677 | 5564 | met |
| cm_loopgain_int2 (V/V) | at least 5 | 6.8e5 | 5.7e5 | 3.2e5 | met |
| ref_loop_pm (deg) | at least 45 | 84.6 | 85.5 | 84.5 | met |
| bias_startup (us) | at most 20 | 33.8 | 37.2 | 31.1 | missed, pending |
| thd_stretch (dBc) | at most -50 | -52.0 | | | met (stretch) |
| offset_sigma (mV) | at most 5 | 10.8, sigma of 30 samples | | | missed (stretch) |
| startup_inputs_high (us) | at most 20 | 1.75 | 1.83 | 1.61 | met |
| startup_full_scale (us) | at most 20 | 4.18 | 6.60 | 2.27 | met |
| f3db_trimmed_hot_low (kHz) | 180 to 220 | | 187.5 | 188.1 | met |
| f3db_trimmed_cold_high (kHz) | 180 to 220 | | | 217.0 | met |

The cell and supply benches of the same CI run give the figures that no row
judges, listed in the next table.

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| Gm (uS) | 6.37 | 6.20 | 6.51 | 6.3 |
| excess noise factor F | 2.72 | 2.58 | 2.92 | below 2.2 at 85 C |
| 1/f corner (kHz) | 2.59 | 2.25 | 2.96 | below 1 |
| mirror pole (MHz) | 4.44 | 4.19 | 4.71 | above 4 |
| vcm (V) | 1.577 | 1.510 | 1.640 | 1.35 to 1.65 |
| current, both halves (uA) | 40.6 | 28.1 | 53.6 | |
| least saturation margin in the chain at full scale (V) | 0.065 | 0.240 | -0.048 | 0.15 to spare |

The last line comes from the supply bench, which tracks |vds| - |vdsat| of
every signal device through full-scale transients at 50 and 200 kHz. The
noise of the sampler's clocked switching is not simulated, because ngspice
has no periodic noise analysis, so the noise row is the continuous-time
path into the SAR capacitors with the switch in track.

Every open item, with its measured figure and its reason, is listed in
`signoff/pending`, which CI prints. The main ones are the start-up row,
which the 1 ms supply ramp misses because the reference current follows
avdd by design, the behavioural model, the layout of gm_cell and cmfb, and
the runs at the supply and temperature crossings.

## 3 Set-up

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with
NumPy, and `signoff`, the project's sign-off command. The last line that
`signoff run` prints is its verdict, and only SIGNOFF PASS is signed off.

The main job runs the whole chain at typical, from a supply ramp, and prints
the passband gain and the alias rejection:

    make main

The tests of the measurement code and of the kit's noise models are run by:

    python3 -m pip install pytest && make test

`make BENCH CORNER=ss_cold` runs one testbench at one corner, `make tables`
regenerates the gm/ID tables, and `make signoff` runs the whole sign-off.

## 4 Contents

The design files are arranged as shown in the next table.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the two integrators and the top cell |
| benches/ | one ngspice testbench per row, the chain fixture and the trim search |
| measure/ | Python measurements that a deck cannot make (held-sample tones, loop margin, settling) |
| tables/ | gm/ID tables, generated by tools/gmid_tables.py |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| doc/ | design review and design failures |
| tests/ | tests of the measurement code and of the kit's noise models |
