* ---------------------------------------------------------------------
* chain.spice  whole-chain testbench fixture: driver, filter, SAR load
* ---------------------------------------------------------------------
* The deck supplies avdd, the differential signal on sig (volts,
* differential) and the track clock on sample. The trim code is set by
* the parameters b2 b1 b0.

.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/clarion_biquad.spice
.include drive.spice

Xdut inp inn outp outn vcm tr0 tr1 tr2 sample avdd avdd 0 clarion_biquad
