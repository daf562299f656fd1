* ---------------------------------------------------------------------
* cmloop.sp  common-mode loop gain and margin of both integrators
* ---------------------------------------------------------------------
* The trim search first picks the code, with both loops closed, and each
* loop is then taken at that code. Each cmfb output is broken from the
* gates it drives, one loop at a time while the other stays closed,
* by Middlebrook's voltage and current injection, which keeps the gate
* load of the sources and the output resistance of the cmfb:
*   Tv = -v(cmo)/v(cmi), Ti = 1/i_load - 1, T = (Tv Ti - 1)/(Tv + Ti + 2)
* Positive T at DC is negative feedback. The plant (node common mode over
* the source gate line) is written too, since its sign at DC shows the
* right-half-plane pole of the crossed transconductors.

.include filter_open.spice
.include drive.spice
.include trim_search.spice

.param v1=0 i1=0 v2=0 i2=0 asig=1

Vdd  avdd   0 {vdd}
Vsmp sample 0 {vdd}
* the signal is on for the trim search alone
Vsig sig    0 dc 0 ac {asig}

Xdut inp inn outp outn vcm tr0 tr1 tr2 sample avdd cmo1 cmi1 cmo2 cmi2 avdd avdd avdd 0 filter_open

* ---------------------------------------------------------------------
* loop breaks
* ---------------------------------------------------------------------
Vinj1 cmi1 cmo1 dc 0 ac {v1}
Iinj1 0 cmo1 dc 0 ac {i1}
Vinj2 cmi2 cmo2 dc 0 ac {v2}
Iinj2 0 cmo2 dc 0 ac {i2}

.control
set wr_singlescale
echo "code = $&code"
alterparam asig = 0

* first integrator, voltage then current injection
alterparam v1 = 1
reset
ac dec 20 0.1 100meg
let tv = -v(cmo1)/v(cmi1)
let plant = 0.5*(v(xdut.n1p) + v(xdut.n1n))/v(cmi1)
set injected = $curplot
alterparam v1 = 0
alterparam i1 = 1
reset
ac dec 20 0.1 100meg
let ti = 1/(-i(Vinj1)) - 1
let tv = {$injected}.tv
let plant = {$injected}.plant
let loop = (tv*ti - 1)/(tv + ti + 2)
wrdata cmloop1.txt loop plant
alterparam i1 = 0

* second integrator
alterparam v2 = 1
reset
ac dec 20 0.1 100meg
let tv = -v(cmo2)/v(cmi2)
let plant = 0.5*(v(xdut.n2p) + v(xdut.n2n))/v(cmi2)
set injected = $curplot
alterparam v2 = 0
alterparam i2 = 1
reset
ac dec 20 0.1 100meg
let ti = 1/(-i(Vinj2)) - 1
let tv = {$injected}.tv
let plant = {$injected}.plant
let loop = (tv*ti - 1)/(tv + ti + 2)
wrdata cmloop2.txt loop plant
.endc
.end
