* ---------------------------------------------------------------------
* startup.sp  bias and node common-mode settling, ramps and overload
* ---------------------------------------------------------------------
* Six transients, sampling switch in track, all at trim code 011 but
* one:
*   fast     avdd ramps in 10 us, event at 95 % of avdd
*   small    the same at code 000, the smallest node capacitance
*   slow     avdd ramps in 1 ms, event at 95 % of avdd
*   overload 2 Vppd at 50 kHz for two cycles from an operating point,
*            event at the end of the burst
*   high     the driver holds both inputs at avdd through a 10 us ramp
*            and returns them to vcm at 30 us, the event
*   full     a DC input of 0.4 V differential through a 10 us ramp,
*            event at 95 % of avdd
* Final values are defined apart from the record, so a latched state
* cannot pass as settled: each node common mode against vcm, vcm in its
* window, the bias currents of bias_core and cm_ref against their value
* before the overload (at the end of the record for the other runs) and
* within half to twice their typical value. Every record runs at least
* 50 us past its event.

.include filter_open.spice

.param v0=0 ramp=10u aover=0 adc=0 h0=0 release=30u c0=1 c1=1 c2=0

Vdd  avdd 0 dc {vdd} pwl(0 {v0*vdd} {ramp} {vdd})
Vtb  avdd vddbias 0
Vtr  avdd vddref  0

* driver: burst on sig, inputs held at avdd while hold is 1
Bsig  sig  0 v = {adc} + {aover}*sin(2*pi*50k*(time - 10u))*(time >= 10u)*(time < 50u)
Vhold hold 0 pwl(0 {h0} {release} {h0} {release + 1u} 0)
Bdp drvp 0 v = v(hold)*v(avdd) + (1 - v(hold))*(v(vcm) + 0.5*v(sig))
Bdn drvn 0 v = v(hold)*v(avdd) + (1 - v(hold))*(v(vcm) - 0.5*v(sig))
XRsp drvp inp 0 sky130_fd_pr__res_high_po_1p41 l=7
XRsn drvn inn 0 sky130_fd_pr__res_high_po_1p41 l=7

* trim code at avdd level
Et0 tr0 0 avdd 0 {c0}
Et1 tr1 0 avdd 0 {c1}
Et2 tr2 0 avdd 0 {c2}

Xdut inp inn outp outn vcm tr0 tr1 tr2 avdd avdd cm1 cm1 cm2 cm2 vddbias vddref avdd 0 filter_open
XCsp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCsn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set wr_singlescale

* typical currents at tt
let ibias_typ = 14.2e-6
let iref_typ = 21.3e-6

* per run: supply start (share of vdd), ramp, burst, DC input, hold,
* code bit 0, time step, stop, and the instant of the reference currents
compose start   values 0       0       0         1      0       0
compose ramp    values 10e-6   10e-6   1e-3      1e-6   10e-6   10e-6
compose burst   values 0       0       0         1      0       0
compose dcin    values 0       0       0         0      0       0.4
compose held    values 0       0       0         0      1       0
compose bits    values 1       0       1         1      1       1
compose tstep   values 5e-9    5e-9    50e-9     5e-9   5e-9    5e-9
compose tstop   values 60e-6   60e-6   1.05e-3   100e-6 80e-6   60e-6
compose tref    values 59.9e-6 59.9e-6 1.0499e-3 9e-6   79.9e-6 59.9e-6

let k = 0
foreach run fast small slow overload high full
  let value = start[k]
  alterparam v0 = $&value
  let value = ramp[k]
  alterparam ramp = $&value
  let value = burst[k]
  alterparam aover = $&value
  let value = dcin[k]
  alterparam adc = $&value
  let value = held[k]
  alterparam h0 = $&value
  let value = bits[k]
  alterparam c0 = $&value
  alterparam c1 = $&value
  reset
  let step = tstep[k]
  let stop = tstop[k]
  let tmax = 10*step
  tran $&step $&stop 0 $&tmax
  let at = tref[k]
  meas tran ib_ref find i(Vtb) at=$&at
  meas tran ir_ref find i(Vtr) at=$&at
  let cm1_err = 0.5*(v(xdut.n1p) + v(xdut.n1n)) - v(vcm)
  let cm2_err = 0.5*(v(xdut.n2p) + v(xdut.n2n)) - v(vcm)
  let ib_rel = i(Vtb)/ib_ref - 1
  let ir_rel = i(Vtr)/ir_ref - 1
  let ib_typ = i(Vtb)/ibias_typ
  let ir_typ = i(Vtr)/iref_typ
  wrdata startup_{$run}.txt cm1_err cm2_err v(vcm) ib_rel ir_rel ib_typ ir_typ
  destroy
  let k = k + 1
end
.endc
.end
