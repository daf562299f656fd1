* ---------------------------------------------------------------------
* cell.sp  gm_cell transconductance, noise, bias and current
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------------
Vdd  avdd 0 {vdd}
Vdut avdd cell_vdd 0
Xref vcm vcm vbp avdd 0 avdd 0 cm_ref

* ---------------------------------------------------------------------
* stimulus around vcm
* ---------------------------------------------------------------------
* vcm is copied by a buffer so the inputs and the held outputs draw
* nothing from the reference loop
Ecm  cmb 0 vcm 0 1
Vin  vin 0 dc 0 ac 1
Einp inp cmb vin 0 0.5
Einn inn cmb vin 0 -0.5

* ---------------------------------------------------------------------
* device under test, outputs held at vcm
* ---------------------------------------------------------------------
Xdut inp inn outp outn vbp vbp avdd cell_vdd 0 gm_cell
Vop outp cmb 0
Von outn cmb 0
* half the differential output current, as a voltage
Hp  hp 0  Vop 0.5
Hd  hd hp Von -0.5

* ---------------------------------------------------------------------
* kT probe
* ---------------------------------------------------------------------
* an ideal 1 MOhm resistor gives 4kT at the bench temperature
Rkt kt 0 1meg

.control
set num_threads=1

* idle current, from a transient
tran 10n 4u
meas tran idd avg i(Vdut) from=3u to=4u
meas tran vcmq avg v(vcm) from=3u to=4u
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"
echo "vcm_v = $&vcmq"

* transconductance and its phase
ac dec 40 1k 100meg
let gd = 2*v(hd)
let gm_us = mag(gd[0])*1e6
let ph = 180/pi*cph(gd)
meas ac fpole when ph=-45 fall=1
let mirror_pole_mhz = fpole/1e6
echo "gm_us = $&gm_us"
echo "mirror_pole_mhz = $&mirror_pole_mhz"
set gm_value = $&gm_us

* kT at the bench temperature
noise v(kt) Vin lin 2 1k 2k
setplot previous
let fourkt = onoise_spectrum[0]^2/1e6
set fourkt_value = $&fourkt

* output current noise, half circuit
noise v(hd) Vin dec 20 1 10meg
setplot previous
let sd = onoise_spectrum^2

* white level at 100 kHz (index 100), above the 1/f region and far below
* the poles
let swhite = sd[100]
let target = 2*swhite
let k = 100
let below = 1
repeat 100
  if below > 0
    let k = k - 1
    if sd[k] >= target
      let below = 0
    end
  end
end
* a corner below the sweep is reported as the sweep start, an upper bound
if below > 0
  let fcorner_khz = frequency[0]/1e3
else
  let ratio = ln(sd[k]/target)/ln(sd[k]/sd[k+1])
  let fcorner_khz = frequency[k]*(frequency[k+1]/frequency[k])^ratio/1e3
end
echo "fcorner_khz = $&fcorner_khz"

* one half circuit carries twice the differential density
let f_excess = 2*swhite/($fourkt_value*$gm_value*1e-6)
echo "f_excess = $&f_excess"
.endc
.end
