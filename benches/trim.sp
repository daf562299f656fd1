* ---------------------------------------------------------------------
* trim.sp  -3 dB frequency at the trim code the search picks
* ---------------------------------------------------------------------

.include chain.spice
.include trim_search.spice

Vdd  avdd   0 {vdd}
Vsig sig    0 dc 0 ac 1
Vsmp sample 0 {vdd}

.control
ac dec 40 1k 3meg
let vod = v(outp) - v(outn)
let gdb = db(vod)
let target = gdb[0] - 3
meas ac f3db when gdb=target fall=1
let f3db_khz = f3db/1e3
echo "code = $&code"
echo "f3db_khz = $&f3db_khz"
.endc
.end
