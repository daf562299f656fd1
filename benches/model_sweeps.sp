* ---------------------------------------------------------------------
* model_sweeps.sp  block sweeps behind the behavioural model's fit
* ---------------------------------------------------------------------
* model.bench adds the models, the cells and the control block. vin is
* the differential input of every block, vod the differential level at
* which the transconductor outputs are held and iload a DC current into
* each follower output.

* ---------------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------------
Vdd   avdd   0 {vdd}
Vsmp  sample 0 {vdd}
Xbias vbn avdd enb avdd 0 bias_core
Xref  vcm vcm vbp avdd enb avdd 0 cm_ref

* ---------------------------------------------------------------------
* stimulus around vcm
* ---------------------------------------------------------------------
Ecm  cmb 0 vcm 0 1
Vin  vin 0 dc 0 ac 1
Einp inp cmb vin 0 0.5
Einn inn cmb vin 0 -0.5
Vod  vod 0 dc 0 ac 0
Eop  hop cmb vod 0 0.5
Eon  hon cmb vod 0 -0.5

* ---------------------------------------------------------------------
* transconductors, outputs held, inputs and outputs through sensors
* ---------------------------------------------------------------------
Vgm_in_ip    gm_in_ip    inp 0
Vgm_in_in    gm_in_in    inn 0
Vgm_in_op    gm_in_op    hop 0
Vgm_in_on    gm_in_on    hon 0
Xgm_in gm_in_ip gm_in_in gm_in_op gm_in_on vbp vbp avdd avdd 0 gm_in

Vgm_cell_ip  gm_cell_ip  inp 0
Vgm_cell_in  gm_cell_in  inn 0
Vgm_cell_op  gm_cell_op  hop 0
Vgm_cell_on  gm_cell_on  hon 0
Xgm_cell gm_cell_ip gm_cell_in gm_cell_op gm_cell_on vbp vbp avdd avdd 0 gm_cell

Vgm_damp_ip  gm_damp_ip  inp 0
Vgm_damp_in  gm_damp_in  inn 0
Vgm_damp_op  gm_damp_op  hop 0
Vgm_damp_on  gm_damp_on  hon 0
Xgm_damp gm_damp_ip gm_damp_in gm_damp_op gm_damp_on vbp vbp avdd avdd 0 gm_damp

* ---------------------------------------------------------------------
* follower pair in track, SAR load
* ---------------------------------------------------------------------
Vbuf_ip buf_ip inp 0
Vbuf_in buf_in inn 0
Xbuf buf_ip buf_in sample outp outn vbn avdd avdd 0 out_buffer
XCsp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCsn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Iload 0 outp dc 0
