* ---------------------------------------------------------------------
* resistor_noise.sp  thermal noise of one res_high_po resistor
* ---------------------------------------------------------------------
* The test copies this deck and replaces $PDK_ROOT with the kit path.
* A noiseless ac current source drives the resistor, so the output noise
* is the resistor's own and must equal 4kTR with R read in the same deck.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option scale=1e-6
.temp 27

Iin 0 out dc 0 ac 1
XR1 out 0 0 sky130_fd_pr__res_high_po_1p41 l=20

.control
set num_threads=1
set sqrnoise

* resistance
ac dec 10 1k 100k
meas ac r_ohm find vm(out) at=10k

* noise density
noise v(out) Iin dec 10 1k 100k
setplot noise1
let vn2 = onoise_spectrum[10]
let noise_freq = frequency[10]
echo "noise_freq_hz = $&noise_freq"
echo "vn2_v2_per_hz = $&vn2"
echo "temp_c = 27"
.endc
.end
