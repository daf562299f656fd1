* ---------------------------------------------------------------------
* linearity_sweep.spice  transconductor deviation sweep, +/-0.4 V
* ---------------------------------------------------------------------
* The deck places the cell under test as Xdut between inp, inn and
* outp, outn, with vcmfb and vbp on vbp, ena on avdd and avss on 0.

* ---------------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------------
Vdd  avdd 0 {vdd}
Ibias avdd vbn 5u
XMB vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref vcm vcm vbp avdd 0 avdd 0 cm_ref

* ---------------------------------------------------------------------
* differential sweep around vcm, outputs held at vcm
* ---------------------------------------------------------------------
Ecm  cmb 0 vcm 0 1
Vin  vin 0 dc 0
Einp inp cmb vin 0 0.5
Einn inn cmb vin 0 -0.5
Vop outp cmb 0
Von outn cmb 0

.control
set num_threads=1

* 5 mV steps, so index 80 is zero input
dc Vin -0.4 0.4 5m
let vd = v(vin)
let id = i(Vop) - i(Von)
let last = length(vd) - 1
if last ne 160
  echo "linearity: sweep has $&last steps, not 160"
  quit 1
end

* slope at zero by central difference
let g0 = (id[81] - id[79])/(vd[81] - vd[79])
if abs(g0) < 1e-9
  echo "linearity: no transconductance at zero input"
  quit 1
end
let gm_us = abs(g0)*1e6

* deviation at each end against the zero-input line
let line_high = g0*vd[160]
let line_low  = g0*vd[0]
let dev_high  = 100*abs((id[160] - id[80] - line_high)/line_high)
let dev_low   = 100*abs((id[0] - id[80] - line_low)/line_low)
let deviation_pct = dev_high
if dev_low > dev_high
  let deviation_pct = dev_low
end

echo "gm_us = $&gm_us"
echo "deviation_high_pct = $&dev_high"
echo "deviation_low_pct = $&dev_low"
echo "deviation_pct = $&deviation_pct"
.endc
