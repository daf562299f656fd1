* ---------------------------------------------------------------------
* margin.sp  whole chain at full scale for the saturation margin
* ---------------------------------------------------------------------
* measure.margin adds the models, the cells and the control block, and
* reads every signal device it finds in the cells.

.include chain.spice

.param amp=0.4 freq=50k

Vdd  avdd   0 {vdd}
Vsig sig    0 dc 0 sin(0 {amp} {freq})
Vsmp sample 0 dc {vdd} pulse(0 {vdd} 0 2n 2n 498n 1u)
