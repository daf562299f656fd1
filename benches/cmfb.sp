* ---------------------------------------------------------------------
* cmfb.sp  cmfb output level against the sensed common mode
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------------
Vdd  avdd 0 {vdd}
Ibias avdd vbn 5u
XMB vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vcm  vcm 0 1.5

* ---------------------------------------------------------------------
* both sensed outputs moved together around vcm
* ---------------------------------------------------------------------
Vop  outp vcm dc 0
Von  outn outp 0

Xdut outp outn vcm vcmfb vbn avdd 0 avdd 0 cmfb

.control
set num_threads=1

* 10 mV steps, so index 50 is balance
dc Vop -0.5 0.5 10m
let last = length(v(vcmfb)) - 1
if last ne 100
  echo "cmfb: sweep has $&last steps, not 100"
  quit 1
end

* A node latched low after power-up needs vcmfb near ground, where the
* output sources of its cells are fully on.
let vcmfb_low_v  = v(vcmfb)[0]
let vcmfb_mid_v  = v(vcmfb)[50]
let vcmfb_high_v = v(vcmfb)[100]
echo "vcmfb_low_v = $&vcmfb_low_v"
echo "vcmfb_mid_v = $&vcmfb_mid_v"
echo "vcmfb_high_v = $&vcmfb_high_v"
.endc
.end
