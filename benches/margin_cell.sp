* ---------------------------------------------------------------------
* margin_cell.sp  one gm_cell held at the corners of its swing
* ---------------------------------------------------------------------
* measure.margin adds the models, the cells and the control block. Each
* case sets Vin to +/-0.4 V differential and the held outputs to
* +/-0.234 V per side around vcm.

* ---------------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------------
Vdd   avdd 0 {vdd}
Xref  vcm vcm vbp avdd 0 avdd 0 cm_ref

* ---------------------------------------------------------------------
* stimulus around vcm
* ---------------------------------------------------------------------
* vcm is copied by a buffer so the inputs and the held outputs draw
* nothing from the reference loop
Ecm  cmb 0 vcm 0 1
Vin  vin 0 dc 0
Einp inp cmb vin 0 0.5
Einn inn cmb vin 0 -0.5

* ---------------------------------------------------------------------
* device under test, outputs held
* ---------------------------------------------------------------------
Xdut inp inn outp outn vbp vbp avdd avdd 0 gm_cell
Vop  outp cmb 0
Von  outn cmb 0
