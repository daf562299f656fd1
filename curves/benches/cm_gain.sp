* ---------------------------------------------------------------------
* cm_gain.sp  gain at the picked code, driver common mode offset
* ---------------------------------------------------------------------

.include offset_chain.spice
.include ../../benches/trim_search.spice

.param cmoff=0

Vdd    avdd   0 {vdd}
Vsig   sig    0 dc 0 ac 1
Vcmoff cmoff  0 dc {cmoff}
Vsmp   sample 0 {vdd}

* Once the offset is large, the dc solution has a second state with
* node 1 about 1 V above vcm and node 2 near avdd. The solver starts
* from the reference level to stay off it.
.nodeset v(vcm)={5*vdd/11}
.nodeset v(xdut.n1p)={5*vdd/11} v(xdut.n1n)={5*vdd/11}
.nodeset v(xdut.n2p)={5*vdd/11} v(xdut.n2n)={5*vdd/11}

.control
op
let vcm_v = v(vcm)
let cm_in_v = (v(inp) + v(inn))/2
let cm_node1_v = (v(xdut.n1p) + v(xdut.n1n))/2
let cm_node2_v = (v(xdut.n2p) + v(xdut.n2n))/2
echo "vcm_v = $&vcm_v"
echo "cm_in_v = $&cm_in_v"
echo "cm_node1_v = $&cm_node1_v"
echo "cm_node2_v = $&cm_node2_v"
destroy

ac dec 40 1k 3meg
let vod = v(outp) - v(outn)
let gdb = db(vod)
let target = gdb[0] - 3
meas ac f3db when gdb=target fall=1
meas ac gain_50k_db find gdb at=50e3
let f3db_khz = f3db/1e3
let gain_dc_db = gdb[0]
echo "code = $&code"
echo "f3db_khz = $&f3db_khz"
echo "gain_dc_db = $&gain_dc_db"
echo "gain_50k_db = $&gain_50k_db"
.endc
.end
