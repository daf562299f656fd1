* ---------------------------------------------------------------------
* noise_devices.sp  output noise by device at the picked code
* ---------------------------------------------------------------------
* The noise of benches/noise.sp, with sqrnoise set so that every figure
* is a power. The integrated contribution of each generator goes to
* noise_devices.txt (V^2, 10 Hz to 1 MHz) and the differential output
* density to noise_density.txt (V^2/Hz). A summary interval of one
* point keeps the per-device vectors.

.include ../../benches/chain.spice
.include ../../benches/trim_search.spice

Vdd  avdd   0 {vdd}
Vsig sig    0 dc 0 ac 1
Vsmp sample 0 {vdd}

.control
set sqrnoise
noise v(outp,outn) Vsig dec 20 10 1meg 1

* output density
setplot noise1
wrdata noise_density.txt onoise_spectrum

* integrated contributions
setplot noise2
print all > noise_devices.txt
let vn_uvrms = sqrt(onoise_total)*1e6
let f3db_khz = code_f3db/1e3
echo "code = $&code"
echo "f3db_khz = $&f3db_khz"
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
