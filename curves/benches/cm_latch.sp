* ---------------------------------------------------------------------
* cm_latch.sp  second dc state at an offset, held and released
* ---------------------------------------------------------------------
* No nodeset, so the solver may land on the second state. The transient
* starts from that operating point, holds the offset for 50 us and then
* returns the driver to vcm in 10 us.

.include offset_chain.spice

.param cmoff=0.3

Vdd    avdd   0 {vdd}
Vsig   sig    0 dc 0
Vcmoff cmoff  0 dc {cmoff} pwl(0 {cmoff} 50u {cmoff} 60u 0)
Vsmp   sample 0 {vdd}

.control
op
let op_cm1_err_v = (v(xdut.n1p) + v(xdut.n1n))/2 - v(vcm)
let op_cm2_err_v = (v(xdut.n2p) + v(xdut.n2n))/2 - v(vcm)
echo "op_cm1_err_v = $&op_cm1_err_v"
echo "op_cm2_err_v = $&op_cm2_err_v"
destroy

tran 20n 120u 0 50n
let cm1_err = (v(xdut.n1p) + v(xdut.n1n))/2 - v(vcm)
let cm2_err = (v(xdut.n2p) + v(xdut.n2n))/2 - v(vcm)
set wr_singlescale
wrdata cm_latch.txt v(cmoff) cm1_err cm2_err
meas tran held_cm1_err_v avg cm1_err from=40u to=50u
meas tran held_cm2_err_v avg cm2_err from=40u to=50u
meas tran released_cm1_err_v avg cm1_err from=110u to=120u
meas tran released_cm2_err_v avg cm2_err from=110u to=120u
.endc
.end
