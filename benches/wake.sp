* ---------------------------------------------------------------------
* wake.sp  wake-up from power-down, DC step and running tone
* ---------------------------------------------------------------------
* The final values come from runs with ena high throughout and must lie
* near their typical values, so a latched state cannot pass as settled.
* The held output is read 150 to 250 ns into each hold phase and counts
* as settled from the sampling edge after its last sample out of band. A
* violation in the last 20 us of a record (one tone period) gives the
* record length, so a slow or periodic error cannot pass on a few lucky
* samples.

.include filter_open.spice

.param e0=0 toff=1 ton=2 adc=0.2 amp=0

Vdd  avdd 0 {vdd}
Vtb  avdd vddbias 0
Vtr  avdd vddref  0

* enable and clocks
Vena ena    0 pwl(0 {e0*vdd} {toff} {e0*vdd} {toff + 2n} 0 {ton} 0 {ton + 2n} {vdd})
Vsmp sample 0 dc {vdd} pulse(0 {vdd} 0 2n 2n 498n 1u)
Vrd  read   0 pulse(0 1 650n 1n 1n 100n 1u)

* driver, common mode from vcm
Vsig sig  0 dc {adc} sin({adc} {amp} 50k)
Edp  drvp 0 vol='v(vcm) + 0.5*v(sig)'
Edn  drvn 0 vol='v(vcm) - 0.5*v(sig)'
XRsp drvp inp 0 sky130_fd_pr__res_high_po_1p41 l=7
XRsn drvn inn 0 sky130_fd_pr__res_high_po_1p41 l=7

* trim code 011 at avdd level
Et0 tr0 0 avdd 0 1
Et1 tr1 0 avdd 0 1
Et2 tr2 0 avdd 0 0

Xdut inp inn outp outn vcm tr0 tr1 tr2 sample ena cm1 cm1 cm2 cm2 vddbias vddref avdd 0 filter_open

* SAR sampling capacitors, 2 pF per side
XCsp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCsn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vtb#branch vtr#branch v(vcm) v(outp) v(outn) v(read) v(ena) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n)

* typical values at tt, and the bands
let ibias_typ = 14.2e-6
let iref_typ  = 21.3e-6
let lsb       = 0.8/1024
let cm_band   = 0.05
let bias_band = 0.05
let quiet     = 20e-6

* wake-up runs: after a long sleep with a DC input (dc), and ena low for
* 12 us with the tone running (toggle); ena level at the start, its fall
* and rise, DC input, tone amplitude (differential)
compose start values 0     1
compose fall  values 1e-6  10.1e-6
compose rise  values 2.1e-6 22.1e-6
compose dcin  values 0.2   0
compose tone  values 0     0.4
let k = 0

* ---------------------------------------------------------------------
* references, ena high throughout
* ---------------------------------------------------------------------
alterparam e0 = 1
alterparam toff = 1
alterparam ton = 2
alterparam adc = 0.2
alterparam amp = 0
reset
tran 10n 8u 0 10n
linearize
let tail = time ge 5u
let strobe = tail * (v(read) gt 0.5)
let vod = v(outp) - v(outn)
let ib_final = mean(i(Vtb)*tail)/mean(tail)
let ir_final = mean(i(Vtr)*tail)/mean(tail)
let vcm_final = mean(v(vcm)*tail)/mean(tail)
let held_final = mean(vod*strobe)/mean(strobe)
let held_spread = vecmax(vod*strobe - 10*(1 - strobe)) - vecmin(vod*strobe + 10*(1 - strobe))
let ib_final_ua = ib_final*1e6
let ir_final_ua = ir_final*1e6
let held_final_mv = held_final*1e3
echo "ib_final_ua = $&ib_final_ua"
echo "ir_final_ua = $&ir_final_ua"
echo "vcm_final_v = $&vcm_final"
echo "held_final_mv = $&held_final_mv"

* final values outside their typical window void both figures
let sane = (ib_final/ibias_typ gt 0.5) and (ib_final/ibias_typ lt 2)
let sane = sane and (ir_final/iref_typ gt 0.5) and (ir_final/iref_typ lt 2)
let sane = sane and (vcm_final gt 1.35) and (vcm_final lt 1.65)
let sane = sane and (held_final gt 0.18) and (held_final lt 0.22)
let sane = sane and (held_spread lt lsb/4)
if sane eq 0
  echo "wake_unsettled: final values outside their typical window"
end
set settled = $curplot

alterparam adc = 0
alterparam amp = 0.4
reset
tran 10n 62.1u 0 10n
linearize
let vod = v(outp) - v(outn)
set toneplot = $curplot

* ---------------------------------------------------------------------
* wake-up after a long sleep, and the toggle with the tone
* ---------------------------------------------------------------------
foreach run dc toggle
  let value = start[k]
  alterparam e0 = $&value
  let value = fall[k]
  alterparam toff = $&value
  let value = rise[k]
  alterparam ton = $&value
  let value = dcin[k]
  alterparam adc = $&value
  let value = tone[k]
  alterparam amp = $&value
  reset
  let stop = rise[k] + 40e-6
  tran 10n $&stop 0 10n
  linearize

  let t_on = rise[k]
  let after = time ge t_on
  let strobe = after * (v(read) gt 0.5)
  let vod = v(outp) - v(outn)
  let ib_rel = i(Vtb)/{$settled}.ib_final - 1
  let ir_rel = i(Vtr)/{$settled}.ir_final - 1
  let cm1_err = 0.5*(v(xdut.n1p) + v(xdut.n1n)) - v(vcm)
  let cm2_err = 0.5*(v(xdut.n2p) + v(xdut.n2n)) - v(vcm)
  let grid = 1
  strcmp dc $run dc
  if $dc eq 0
    let held_err = vod - {$settled}.held_final
    set name = wake
  else
    let grid = length(time) eq length({$toneplot}.vod)
    let held_err = vod - {$toneplot}.vod
    set name = wake_toggle
  end
  wrdata wake_{$run}.txt ib_rel ir_rel cm1_err cm2_err v(vcm) held_err v(ena) v(read)

  * last violation of each group; the held output settles at the
  * sampling edge of the period after its last bad sample
  let bad_bias = after * ((abs(ib_rel) gt bias_band) or (abs(ir_rel) gt bias_band))
  let bad_cm = after * ((abs(cm1_err) gt cm_band) or (abs(cm2_err) gt cm_band) or (v(vcm) lt 1.35) or (v(vcm) gt 1.65))
  let bad_held = strobe * (abs(held_err) gt lsb)
  let last_bias = vecmax(bad_bias*time)
  let last_cm = vecmax(bad_cm*time)
  let last_held = vecmax(bad_held*time)
  let held_done = (floor(last_held/1u) + 1)*1u + 501n
  let held_done = held_done*(last_held gt 0) + t_on*(last_held eq 0)
  let bias_us = (last_bias - t_on)*1e6*(last_bias gt 0)
  let cm_us = (last_cm - t_on)*1e6*(last_cm gt 0)
  let held_us = (held_done - t_on)*1e6
  let wake_us = bias_us
  if cm_us gt wake_us
    let wake_us = cm_us
  end
  if held_us gt wake_us
    let wake_us = held_us
  end
  let record = time[length(time) - 1]
  let open = (last_bias gt record - quiet) or (last_cm gt record - quiet) or (last_held gt record - quiet) or ({$settled}.sane eq 0) or (grid eq 0)
  if open eq 1
    echo "{$name}_unsettled: a condition is out of band in the last $&quiet s of the record"
    let wake_us = (record - t_on)*1e6
  end
  echo "{$name}_bias_us = $&bias_us"
  echo "{$name}_cm_us = $&cm_us"
  echo "{$name}_held_us = $&held_us"
  echo "{$name}_us = $&wake_us"
  let k = k + 1
end
.endc
.end
