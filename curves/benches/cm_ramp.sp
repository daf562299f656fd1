* ---------------------------------------------------------------------
* cm_ramp.sp  node common modes against a driver common-mode offset
* ---------------------------------------------------------------------
* Two transients at the picked code, no signal, switch in track:
*   powerup  avdd ramps in 10 us with the driver at v(vcm) + cmoff
*   sweep    from an operating point at zero offset, the driver common
*            mode moves to v(vcm) + cmoff and back, 150 us each way
* Once the offset is large, the dc operating point can land on a second
* state with node 1 about 1 V above vcm and node 2 near avdd, so the
* offset is approached in time here instead.

.include offset_chain.spice
.include ../../benches/trim_search.spice

.param cmoff=0.45 sweep=0

Vdd    avdd   0 dc {vdd} pwl(0 {sweep*vdd} 10u {vdd})
Vsig   sig    0 dc 0 ac 1
Vcmoff cmoff  0 dc 0 pwl(0 {(1 - sweep)*cmoff} 20u {(1 - sweep)*cmoff} 170u {cmoff} 320u {(1 - sweep)*cmoff})
Vsmp   sample 0 {vdd}

.control
set wr_singlescale

* power-up with the offset present
alterparam sweep = 0
reset
tran 10n 80u 0 50n
let cm1_err = (v(xdut.n1p) + v(xdut.n1n))/2 - v(vcm)
let cm2_err = (v(xdut.n2p) + v(xdut.n2n))/2 - v(vcm)
let cm_in = (v(inp) + v(inn))/2
wrdata cm_powerup.txt v(cmoff) cm1_err cm2_err cm_in v(vcm)
meas tran powerup_cm1_err_v avg cm1_err from=70u to=80u
meas tran powerup_cm2_err_v avg cm2_err from=70u to=80u
destroy

* slow sweep from zero offset
alterparam sweep = 1
reset
tran 20n 320u 0 50n
let cm1_err = (v(xdut.n1p) + v(xdut.n1n))/2 - v(vcm)
let cm2_err = (v(xdut.n2p) + v(xdut.n2n))/2 - v(vcm)
let cm_in = (v(inp) + v(inn))/2
wrdata cm_sweep.txt v(cmoff) cm1_err cm2_err cm_in v(vcm)
let cm_err = max(abs(cm1_err), abs(cm2_err))
meas tran sweep_cm_err_max_v max cm_err
echo "code = $&code"
.endc
.end
