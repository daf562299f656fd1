* ---------------------------------------------------------------------
* gm_cm.sp  gm_cell transconductance against its common mode
* ---------------------------------------------------------------------
* Two copies of the cell share the swept common mode and take +1 mV and
* -1 mV differential, so one dc sweep gives Gm by central difference.

* ---------------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------------
Vdd  avdd 0 {vdd}
Vdut avdd cell_vdd 0
Xref vcm vcm vbp avdd 0 avdd 0 cm_ref

* ---------------------------------------------------------------------
* swept common mode
* ---------------------------------------------------------------------
Vcm   cmb 0 dc 1.5
Vinh  vinh 0 dc 1m ac 1
Vinl  vinl 0 dc -1m
Einph inph cmb vinh 0 0.5
Einnh innh cmb vinh 0 -0.5
Einpl inpl cmb vinl 0 0.5
Einnl innl cmb vinl 0 -0.5

* ---------------------------------------------------------------------
* devices under test, outputs held at the input common mode
* ---------------------------------------------------------------------
Xduth inph innh outph outnh vbp vbp avdd cell_vdd 0 gm_cell
Voph  outph cmb 0
Vonh  outnh cmb 0
Xdutl inpl innl outpl outnl vbp vbp avdd avdd 0 gm_cell
Vopl  outpl cmb 0
Vonl  outnl cmb 0

.control
set num_threads=1
set wr_singlescale

* reference level, and Gm there as the cell bench takes it
op
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
alter Vcm dc = $&vcm_v
ac lin 1 1k 1k
let gm_vcm_us = mag(i(Voph) - i(Vonh))*1e6
echo "gm_vcm_us = $&gm_vcm_us"

* 10 mV steps from 0.9 to 2.1 V
dc Vcm 0.9 2.1 10m
let cm = v(cmb)
let last = length(cm) - 1
if last ne 120
  echo "gm_cm: sweep has $&last steps, not 120"
  quit 1
end
let gm_us = ((i(Voph) - i(Vonh)) - (i(Vopl) - i(Vonl)))/2m*1e6
let current_ua = i(Vdut)*1e6
wrdata gm_cm.txt gm_us current_ua
let gm_low_us = gm_us[0]
let gm_high_us = gm_us[120]
echo "gm_low_us = $&gm_low_us"
echo "gm_high_us = $&gm_high_us"
.endc
.end
