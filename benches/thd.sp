* ---------------------------------------------------------------------
* thd.sp  THD of the held samples, 0.8 Vppd at 50 kHz
* ---------------------------------------------------------------------
* The SAR takes its sample at the falling edge of the track clock, so
* the record is read 250 ns into each hold phase. 100 samples from
* 20 us on hold exactly five tone periods.

.include chain.spice
.include trim_search.spice

Vdd  avdd   0 {vdd}
Vsig sig    0 dc 0 ac 1 sin(0 0.4 50k)
Vsmp sample 0 dc {vdd} pulse(0 {vdd} 0 2n 2n 498n 1u)

.control
tran 2n 120.8u 0 10n
let vod = v(outp) - v(outn)
set wr_singlescale
wrdata thd.txt vod
echo "code = $&code"
.endc
.end
