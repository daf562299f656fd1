* ---------------------------------------------------------------------
* sampled_noise.sp  output noise to 100 MHz, switch in track
* ---------------------------------------------------------------------
* The follower and the sampling switch into the 2 pF SAR capacitor
* have their pole at several MHz, and all of that noise folds into the
* 1 MS/s samples, so the wide run is integrated to 100 MHz. The narrow
* run repeats the noise bench's band as a cross-check. ngspice has no
* periodic noise analysis, so this is an estimate from .noise.

.include chain.spice
.include trim_search.spice

Vdd  avdd   0 {vdd}
Vsig sig    0 dc 0 ac 1
Vsmp sample 0 {vdd}

.control
set sqrnoise

* band of the noise bench
noise v(outp,outn) Vsig dec 20 10 1meg
setplot noise2
let vn_band = sqrt(onoise_total)
echo "vn_band_v = $&vn_band"

* wide band
noise v(outp,outn) Vsig dec 20 10 100meg
setplot noise4
let vn_wide = sqrt(onoise_total)
echo "vn_wide_v = $&vn_wide"

echo "code = $&code"
echo "pick_f3db = $&code_f3db"
.endc
.end
