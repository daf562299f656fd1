* ---------------------------------------------------------------------
* bias_start.sp  bias_core start-up on supply ramps and enable
* ---------------------------------------------------------------------
* The final value comes from a run with avdd and ena at their final
* levels throughout. Each record must also end within half to twice the
* typical current of a copy, so a collapsed bias cannot pass as settled,
* and runs at least 50 us past its event.

.include ../cells/bias_core.spice

* The trapezoidal rule leaves a point-to-point ringing of about 3 % on
* the current of the held drains after the ena edge, which gear damps.
.option method=gear

.param v0=0 ramp=10u e0=1 tena=1

* ---------------------------------------------------------------------
* supply and enable
* ---------------------------------------------------------------------
* ena follows avdd while eon is 1, and rises with a 2 ns edge at tena
* when the run starts with eon at 0
Vdd  avdd 0 dc {vdd} pwl(0 {v0*vdd} {ramp} {vdd})
Veon eon  0 pwl(0 {e0} {tena} {e0} {tena + 2n} 1)
Bena ena  0 v = v(avdd)*v(eon)

Xdut vbn ena enb avdd 0 bias_core

* ---------------------------------------------------------------------
* loads of the filter
* ---------------------------------------------------------------------
* vbn drives eight unit copies (three in each cmfb, one per side in
* out_buffer), here with their drains held at 1 V, and the wire between
* the leaves; enb drives about 0.3 pF of gates.
Vout dout 0 1
XMC1 dout vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 dout vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 dout vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 dout vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC5 dout vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC6 dout vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC7 dout vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC8 dout vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cvbn vbn 0 80f
Cenb enb 0 300f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout#branch avdd ena

* typical current of one copy at tt
let iunit_typ = 6.7e-6

* per run: supply start (share of vdd), ramp, ena start, ena rise, stop
* and maximum step
compose start values 0      0       1
compose ramps values 10e-6  1e-3    1e-6
compose enas  values 1      1       0
compose rise  values 1      1       20e-6
compose stops values 60e-6  1.05e-3 70e-6
compose steps values 20e-9  200e-9  20e-9
let k = 0

* ---------------------------------------------------------------------
* final value, avdd and ena steady from the start
* ---------------------------------------------------------------------
alterparam v0 = 1
alterparam e0 = 1
reset
tran 10n 50u 0 20n
linearize
let tail = time ge 40u
let iunit = -i(Vout)/8
let ifinal = mean(iunit*tail)/mean(tail)
let ifinal_ua = ifinal*1e6
echo "ifinal_ua = $&ifinal_ua"
set steady = $curplot

* ---------------------------------------------------------------------
* ramps of 10 us and 1 ms, and ena rising at 20 us with avdd present
* ---------------------------------------------------------------------
foreach run fast slow enable
  let value = start[k]
  alterparam v0 = $&value
  let value = ramps[k]
  alterparam ramp = $&value
  let value = enas[k]
  alterparam e0 = $&value
  let value = rise[k]
  alterparam tena = $&value
  reset
  let stop = stops[k]
  let tmax = steps[k]
  tran 5n $&stop 0 $&tmax
  let iunit = -i(Vout)/8
  let iout_rel = iunit/{$steady}.ifinal - 1
  let iout_typ = iunit/iunit_typ
  wrdata bias_start_{$run}.txt iout_rel iout_typ v(avdd) v(ena)
  destroy
  let k = k + 1
end
.endc
.end
