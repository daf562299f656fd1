* ---------------------------------------------------------------------
* noise_sampled.sp  output noise up to 100 MHz, switch in track
* ---------------------------------------------------------------------
* The follower and the sampling switch into the 2 pF SAR capacitor have
* their pole at 3 to 8 MHz, and every bit of that noise folds into the
* 1 MS/s samples. ngspice has no periodic noise analysis, so the sampled
* noise is estimated from two .noise runs of the chain in track, the
* row's band (10 Hz to 1 MHz) and 10 Hz to 100 MHz. The contributions
* of the wide run go to noise_sampled_devices.txt (V^2).

.include ../../benches/chain.spice
.include ../../benches/trim_search.spice

Vdd  avdd   0 {vdd}
Vsig sig    0 dc 0 ac 1
Vsmp sample 0 {vdd}

.control
set sqrnoise

* row band
noise v(outp,outn) Vsig dec 20 10 1meg
setplot noise2
let vn_uvrms = sqrt(onoise_total)*1e6
echo "vn_uvrms = $&vn_uvrms"

* wide band, per-device vectors kept
noise v(outp,outn) Vsig dec 20 10 100meg 1
setplot noise4
print all > noise_sampled_devices.txt
let vn_sampled_uvrms = sqrt(onoise_total)*1e6
let f3db_khz = code_f3db/1e3
echo "code = $&code"
echo "f3db_khz = $&f3db_khz"
echo "vn_sampled_uvrms = $&vn_sampled_uvrms"
.endc
.end
