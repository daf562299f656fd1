* ---------------------------------------------------------------------
* cm_thd.sp  held-sample THD, driver common mode offset
* ---------------------------------------------------------------------
* The transient of benches/thd.sp, 0.8 Vppd at 50 kHz at the picked
* code, read by the same post line.

.include offset_chain.spice
.include ../../benches/trim_search.spice

.param cmoff=0

Vdd    avdd   0 {vdd}
Vsig   sig    0 dc 0 ac 1 sin(0 0.4 50k)
Vcmoff cmoff  0 dc {cmoff}
Vsmp   sample 0 dc {vdd} pulse(0 {vdd} 0 2n 2n 498n 1u)

* keep the solver off the second dc state, as in cm_gain.sp
.nodeset v(vcm)={5*vdd/11}
.nodeset v(xdut.n1p)={5*vdd/11} v(xdut.n1n)={5*vdd/11}
.nodeset v(xdut.n2p)={5*vdd/11} v(xdut.n2n)={5*vdd/11}

.control
tran 2n 120.8u 0 10n
let vod = v(outp) - v(outn)
set wr_singlescale
wrdata thd.txt vod
echo "code = $&code"
.endc
.end
