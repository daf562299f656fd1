* ---------------------------------------------------------------------
* supply.sp  idle supply current of the whole chain
* ---------------------------------------------------------------------
* The current is averaged over ten clock periods of a transient with the
* sampling clock running and no input. Trim code 011.

.include chain.spice

Vdd  avdd   0 {vdd}
Vsig sig    0 dc 0
Vsmp sample 0 dc {vdd} pulse(0 {vdd} 0 2n 2n 498n 1u)

.control
set num_threads=1
save vdd#branch
tran 2n 20u 0 10n
meas tran iavdd avg i(Vdd) from=10u to=20u
let iavdd_ua = -iavdd*1e6
echo "iavdd_ua = $&iavdd_ua"
.endc
.end
