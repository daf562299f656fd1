* ---------------------------------------------------------------------
* thd_point.sp  held-sample record at one amplitude and frequency
* ---------------------------------------------------------------------
* The thd bench with the amplitude (Vppd), the tone and the end of the
* transient as parameters. Only the two outputs are saved, and nothing
* before tstart, so that a 16 ms record fits in memory. The sweep
* commands set the values and swap the fixture.

.include chain.spice
.include trim_search.spice

.param amp=0.8 freq=50k
.csparam tstop=120.8u
.csparam tstart=20u
.save v(outp) v(outn)

Vdd  avdd   0 {vdd}
Vsig sig    0 dc 0 ac 1 sin(0 {amp/2} {freq})
Vsmp sample 0 dc {vdd} pulse(0 {vdd} 0 2n 2n 498n 1u)

* breakpoints on the falling clock edge
* The two loose sources put a time point every 0.25 ns from 500.125 to
* 501.875 ns, where the sampling switch opens. Without them the step of
* its charge injection is resolved only to 10 to 70 uV from sample to
* sample, and in a record that repeats with the tone that error lands
* on the harmonic bins (-66 dBc at 0.1 Vppd on the model at ff_hot).
* They stay clear of the clock's own corners, because two breakpoints a
* rounding error apart stop a long transient (timestep too small).
Vedge1 edge1 0 pulse(0 1 500.125n 0.5n 0.5n 0.5n 1u)
Vedge2 edge2 0 pulse(0 1 500.375n 0.5n 0.5n 0.5n 1u)
Redge1 edge1 0 1k
Redge2 edge2 0 1k

.control
tran 2n $&tstop $&tstart 10n
let vod = v(outp) - v(outn)
set wr_singlescale
* 15 digits, since 10 print two time points near a breakpoint alike
set numdgt=15
wrdata thd.txt vod
echo "code = $&code"
echo "pick_f3db = $&code_f3db"
.endc
.end
