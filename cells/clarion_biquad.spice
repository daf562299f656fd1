* ---------------------------------------------------------------------
* clarion_biquad.spice  top cell, gm-C Butterworth anti-alias filter
* ---------------------------------------------------------------------

.subckt clarion_biquad inp inn outp outn vcm trim0 trim1 trim2 sample ena avdd avss

* bias and common-mode reference
Xbias vbn ena enb avdd avss bias_core
Xref  vcm vcm vbp ena enb avdd avss cm_ref

* two-integrator loop
Xint1 inp inn n2p n2n n1p n1n vcm vbp vbn trim0 trim1 trim2 cm1 cm1 ena enb avdd avss integ1
Xint2 n1p n1n n2p n2n vcm vbp vbn trim0 trim1 trim2 cm2 cm2 ena enb avdd avss integ2

* output follower and sampling switch
Xbuf n2p n2n sample outp outn vbn ena avdd avss out_buffer

* wire load estimates
Cwn1p n1p avss 40f
Cwn1n n1n avss 40f
Cwn2p n2p avss 40f
Cwn2n n2n avss 40f
Cwvcm vcm avss 80f
Cwvbp vbp avss 80f
Cwvbn vbn avss 80f
Cwenb enb avss 80f

.ends
