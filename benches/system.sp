* ---------------------------------------------------------------------
* system.sp  whole chain from a supply ramp, gain and alias rejection
* ---------------------------------------------------------------------
* Two transients at the picked trim code: a 50 kHz tone, then an 850 kHz
* tone that the 1 MS/s sampler folds to 150 kHz. Both are 0.4 V peak
* differential. Samples are read 250 ns into each hold phase, 100 of
* them from 40.75 us, so the record holds 5 and 85 whole cycles.

.include chain.spice
.include trim_search.spice

.param a50=0.4 a850=0

* avdd ramps from 0 in 10 us for the transients, dc for the trim search
Vdd  avdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vs50  sig  s850 dc 0 ac 1 sin(0 {a50} 50k)
Vs850 s850 0    dc 0 sin(0 {a850} 850k)
Vsmp sample 0 dc {vdd} pulse(0 {vdd} 0 2n 2n 498n 1u)

.control
set wr_singlescale
echo "code = $&code"

* in band
alterparam a50 = 0.4
alterparam a850 = 0
reset
tran 2n 140.8u 0 10n
let vod = v(outp) - v(outn)
wrdata system50.txt vod
destroy

* folded
alterparam a50 = 0
alterparam a850 = 0.4
reset
tran 2n 140.8u 0 10n
let vod = v(outp) - v(outn)
wrdata system850.txt vod
.endc
.end
