* ---------------------------------------------------------------------
* linearity_gm_in.sp  gm_in deviation from linearity, +/-0.4 V
* ---------------------------------------------------------------------

.include ../cells/cm_ref.spice
.include ../cells/gm_in.spice
.include linearity_sweep.spice

Xdut inp inn outp outn vbp vbp avdd avdd 0 gm_in

.end
