* ---------------------------------------------------------------------
* switch_noise.sp  thermal noise of a fully-on nfet and TG
* ---------------------------------------------------------------------
* The test copies this deck and replaces $PDK_ROOT with the kit path.
* Each switch is driven by its own noiseless ac current source, so its
* output noise must equal 4kT*Ron with Ron read in the same deck.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option scale=1e-6
.temp 27

* supplies
Vdd vdd 0 3.3
Vmid mid 0 1.65

* nfet switch to ground
Inmos 0 out_nmos dc 0 ac 1
XMN1 out_nmos vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* transmission gate at mid-rail
Itg 0 out_tg dc 0 ac 1
XMN2 out_tg vdd mid 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 out_tg 0 mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
set sqrnoise

* on resistance
ac dec 10 1k 100k
meas ac ron_nmos_ohm find vm(out_nmos) at=10k
meas ac ron_tg_ohm find vm(out_tg) at=10k

* noise density of each switch
noise v(out_nmos) Inmos dec 10 1k 100k
setplot noise1
let vn2 = onoise_spectrum[10]
let noise_freq = frequency[10]
echo "noise_freq_hz = $&noise_freq"
echo "vn2_nmos_v2_per_hz = $&vn2"

noise v(out_tg) Itg dec 10 1k 100k
setplot noise3
let vn2 = onoise_spectrum[10]
echo "vn2_tg_v2_per_hz = $&vn2"
echo "temp_c = 27"
.endc
.end
