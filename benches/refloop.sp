* ---------------------------------------------------------------------
* refloop.sp  cm_ref replica loop gain and phase margin
* ---------------------------------------------------------------------
* The loop is broken where vcm meets the replica attenuator gate. A gate
* loads the break with nothing, so the voltage ratio across the injection
* source is the loop gain, and the source carries no DC, so the loop
* keeps its operating point.

.include ../cells/cm_ref.spice

Vdd avdd 0 {vdd}

* vbp drives the output sources of eight half circuits and vcm the
* cmfb gates, estimated as lumped loads
Xref vcm sense vbp avdd 0 avdd 0 cm_ref
Clbp vbp 0 400f
Clcm vcm 0 100f

Vinj sense vcm dc 0 ac 1

.control
set num_threads=1

op
let vcm_v = v(vcm)
let vbp_v = v(vbp)
echo "vcm_v = $&vcm_v"
echo "vbp_v = $&vbp_v"

* signed positive for negative feedback
ac dec 20 10m 100meg
let tloop = -v(vcm)/v(sense)
let tre = real(tloop)
let tim = imag(tloop)
wrdata refloop.dat tre tim
.endc
.end
