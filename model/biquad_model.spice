* ---------------------------------------------------------------------
* biquad_model.spice  behavioural filter from the fitted modules
* ---------------------------------------------------------------------
* Pins as clarion_biquad. The four transconductors, the follower pair and
* vcm are Verilog-A modules whose .model cards come from the fit at the
* same corner. The banks keep the MIM plates and bottom-plate switches
* of trim_cap behind an ideal decoder, and the sampling switch is the
* kit's transistors, as in the transistor chain.

.subckt biquad_model inp inn outp outn vcm trim0 trim1 trim2 sample ena avdd avss

* common-mode reference
Nref vcm avss vcm_model

* two-integrator loop
Ngm1 inp inn n1p n1n vcm gm_in_model
Ngm3 n2n n2p n1p n1n vcm gm_cell_model
Ngm4 n1n n1p n1p n1n vcm gm_damp_model
Ngm2 n1p n1n n2p n2n vcm gm_cell_model

* capacitor banks
Xc1p n1p trim0 trim1 trim2 avdd avss bank_model
Xc1n n1n trim0 trim1 trim2 avdd avss bank_model
Xc2p n2p trim0 trim1 trim2 avdd avss bank_model
Xc2n n2n trim0 trim1 trim2 avdd avss bank_model

* output follower and sampling switch
Nbuf n2p n2n fp fn vcm follower_model
Xsw  fp fn sample ena outp outn avdd avss out_switch

* wire load estimates of integ1, integ2 and the top cell, whose wiring
* between leaves is not drawn; the leaves' own loads come from their
* extracted layouts in the transistor chain
Cwn1p n1p avss 100f
Cwn1n n1n avss 100f
Cwn2p n2p avss 90f
Cwn2n n2n avss 90f

.ends

* ---------------------------------------------------------------------
* bank_model  trim_cap's plates and switches behind an ideal decoder
* ---------------------------------------------------------------------
.model bank_model_decoder thermometer

.subckt bank_model top t0 t1 t2 avdd avss
Xarray top s1 s2 s3 s4 s5 s6 s7 avss trim_array
Ndec   s1 s2 s3 s4 s5 s6 s7 t0 t1 t2 avdd avss bank_model_decoder
.ends
