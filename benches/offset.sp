* ---------------------------------------------------------------------
* offset.sp  input-referred differential offset, untrimmed
* ---------------------------------------------------------------------
* Three DC points of the whole chain at code 011 with the sampling switch
* in track. The output at zero input is referred to the input by the
* slope between -10 and +10 mV.

.include chain.spice

Vdd  avdd   0 {vdd}
Vsig sig    0 dc 0
Vsmp sample 0 {vdd}

.control
dc Vsig -10m 10m 10m
let vod = v(outp) - v(outn)
let slope = (vod[2] - vod[0])/20m
if slope < 0.5
  echo "error: DC gain $&slope is too low to refer the offset"
  quit 1
end
let vos_mv = vod[1]/slope*1e3
echo "gain_dc = $&slope"
echo "vos_mv = $&vos_mv"
.endc
.end
