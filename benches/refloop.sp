* ---------------------------------------------------------------------
* refloop.sp  cm_ref replica loop gain and phase margin
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------------
Vdd   avdd 0 {vdd}
Ibias avdd vbn 5u
XMB vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------
* closed loop, operating point
* ---------------------------------------------------------------------
* vbp drives the output sources of eight half circuits and vcm the
* cmfb gates, estimated as lumped loads
Xref vcm vbp vbn avdd 0 cm_ref
Clbp vbp 0 200f
Clcm vcm 0 100f

* ---------------------------------------------------------------------
* forward half, vcm forced
* ---------------------------------------------------------------------
* Each copy is held at the closed-loop operating point by a buffer of
* the first one, so the break does not move any bias.
Ecm1  cmf  0 vcm 0 1
Vinj1 vcm1 cmf dc 0 ac 1
Xfwd  vcm1 vbp1 vbn avdd 0 cm_ref
Clbp1 vbp1 0 200f

* ---------------------------------------------------------------------
* return half, vbp forced
* ---------------------------------------------------------------------
* The inductor closes vcm at DC only. It must stay far above the
* gigaohm node impedance down to the lowest frequency of the sweep.
Ebp2  bpf  0 vbp 0 1
Vinj2 vbp2 bpf dc 0 ac 1
Ecm2  cmh  0 vcm 0 1
Lbrk  cmh  vcm2 1e12
Xret  vcm2 vbp2 vbn avdd 0 cm_ref
Clcm2 vcm2 0 100f

.control
set num_threads=1

op
let vcm_v = v(vcm)
let vbp_v = v(vbp)
echo "vcm_v = $&vcm_v"
echo "vbp_v = $&vbp_v"

ac dec 20 10m 100meg
* vcm to vbp, times vbp to vcm, signed positive for negative feedback
let tloop = -v(vbp1)*v(vcm2)
let tre = real(tloop)
let tim = imag(tloop)
wrdata refloop.dat tre tim
.endc
.end
