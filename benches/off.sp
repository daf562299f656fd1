* ---------------------------------------------------------------------
* off.sp  avdd current and held output with ena low
* ---------------------------------------------------------------------
* The filter runs from its operating point with 0.4 V differential at
* its input, and ena falls in the middle of a hold phase. From then on
* the driver holds both inputs at one level (avss, the old vcm at 5/11
* of avdd, or avdd) while the sampling clock keeps running. The current
* is averaged over the clock period that ends 100 us after ena falls,
* so each clock edge is counted once. Only the filter's avdd runs
* through Vdd, because the driver, clock, trim and ena have sources of
* their own.

.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/clarion_biquad.spice

.param level=0

* ---------------------------------------------------------------------
* supply, clock and enable
* ---------------------------------------------------------------------
Vdd  avdd   0 {vdd}
Vsmp sample 0 dc {vdd} pulse(0 {vdd} 0 2n 2n 498n 1u)
Vena ena    0 pwl(0 {vdd} 10.75u {vdd} 10.752u 0)

* ---------------------------------------------------------------------
* driver: common mode from vcm while on, held at the level when off
* ---------------------------------------------------------------------
Bdp drvp 0 v = v(ena)/{vdd}*(v(vcm) + 0.2) + (1 - v(ena)/{vdd})*{level*vdd}
Bdn drvn 0 v = v(ena)/{vdd}*(v(vcm) - 0.2) + (1 - v(ena)/{vdd})*{level*vdd}
XRsp drvp inp 0 sky130_fd_pr__res_high_po_1p41 l=7
XRsn drvn inn 0 sky130_fd_pr__res_high_po_1p41 l=7

* trim code 011 at avdd level
Et2 tr2 0 avdd 0 0
Et1 tr1 0 avdd 0 1
Et0 tr0 0 avdd 0 1

Xdut inp inn outp outn vcm tr0 tr1 tr2 sample ena avdd 0 clarion_biquad

* SAR sampling capacitors, 2 pF per side
XCsp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCsn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1
save i(vdd) v(outp) v(outn)

* one LSB of 0.8 Vppd over 10 bits
let lsb = 0.8/1024
let ioff_worst = -1
let drift_worst = -1
let found = 0

* input level while off, as a share of avdd
compose levels values 0 0.4545454545 1

* Each measure is read into text behind a letter, so a failed one leaves
* the letter alone and cannot pass on the value of the run before. An
* average over a window past the end of a run reads zero without an
* error, so a run must also reach its end.
let k = 0
foreach run low mid high
  setplot const
  let value = levels[k]
  alterparam level = $&value
  let k = k + 1
  reset
  tran 2n 110.75u 0 20n

  meas tran iavg avg i(vdd) from=109.75u to=110.75u
  let vod = v(outp) - v(outn)
  meas tran held_before find vod at=10.74u
  meas tran held_after find vod at=110.75u
  set iavg_text = "v$&iavg"
  set before_text = "v$&held_before"
  set after_text = "v$&held_after"
  strcmp iavg_missing $iavg_text v
  strcmp before_missing $before_text v
  strcmp after_missing $after_text v

  let usable = time[length(time) - 1] > 110.74e-6
  if $iavg_missing = 0
    let usable = 0
  end
  if $before_missing = 0
    let usable = 0
  end
  if $after_missing = 0
    let usable = 0
  end

  if usable = 0
    echo "off: run $run stopped early or lost a measure"
  else
    let ioff_now = -1e9*iavg
    let held_now = held_before
    let drift_now = abs(held_after - held_before)/lsb
    echo "ioff_{$run}_na = $&ioff_now"
    echo "held_{$run}_v = $&held_now"
    echo "hold_drift_{$run}_lsb = $&drift_now"
    set ioff_text = "$&ioff_now"
    set drift_text = "$&drift_now"
    setplot const
    let found = found + 1
    let ioff_worst = max(ioff_worst, $ioff_text)
    let drift_worst = max(drift_worst, $drift_text)
  end
  destroy all
end

setplot const
if found = 3
  echo "ioff_na = $&ioff_worst"
  echo "hold_drift_lsb = $&drift_worst"
else
  echo "off: only $&found of 3 runs came back, no figure printed"
end
.endc
.end
