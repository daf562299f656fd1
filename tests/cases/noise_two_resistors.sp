* ---------------------------------------------------------------------
* noise_two_resistors.sp  two known 4kTR contributions, one nested
* ---------------------------------------------------------------------
* A noiseless ac current source drives rtop in parallel with rsub, the
* second inside a subcircuit. Each resistor's integrated contribution is
* 4kT/R (R1 R2 / (R1 + R2))^2 over the 1 kHz to 100 kHz band.

.param rtop=1k rsub=3k
.temp 27

Iin 0 out dc 0 ac 1
Rtop out 0 {rtop}
Xpair out pair

.subckt pair a
Rsub a 0 {rsub}
.ends

.control
set num_threads=1
set sqrnoise
noise v(out) Iin dec 10 1k 100k 1
setplot noise2
print all > noise2.txt
.endc
.end
