* middlebrook.sp  double injection on a loop of known return ratio
* A transconductor of 1 mS drives 10 kOhm at cmo1 and returns through the
* break into 10 kOhm and 1 nF at cmi1. Its return ratio is 1 mS times
* 5 kOhm = 5 at DC with one pole at 31.8 kHz, so the margin is 101.5
* degrees. Injecting the voltage alone would read 11 at DC. The control
* lines are those of the cmloop testbench.

.param v1=0 i1=0

Gfb  cmo1 0 cmi1 0 1m
Ro   cmo1 0 10k
RL   cmi1 0 10k
CL   cmi1 0 1n

Vinj1 cmi1 cmo1 dc 0 ac {v1}
Iinj1 0 cmo1 dc 0 ac {i1}

.control
set wr_singlescale
alterparam v1 = 1
reset
ac dec 20 0.1 100meg
let tv = -v(cmo1)/v(cmi1)
set injected = $curplot
alterparam v1 = 0
alterparam i1 = 1
reset
ac dec 20 0.1 100meg
let ti = 1/(-i(Vinj1)) - 1
let tv = {$injected}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
wrdata $output loop
.endc
.end
