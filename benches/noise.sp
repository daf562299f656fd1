* ---------------------------------------------------------------------
* noise.sp  output noise at the picked trim code
* ---------------------------------------------------------------------
* Sampling switch held in track, so the noise is that of the
* continuous-time path into the SAR capacitors. The clocked noise of
* the sampler is not simulated. The kit gives the fully-on trim and
* sampling switches less than their thermal noise (test_noise_models.py),
* so the figure reads slightly low. onoise_total is in volts rms, since
* sqrnoise is not set.

.include chain.spice
.include trim_search.spice

Vdd  avdd   0 {vdd}
Vsig sig    0 dc 0 ac 1
Vsmp sample 0 {vdd}

.control
noise v(outp,outn) Vsig dec 20 10 1meg
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "code = $&code"
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
