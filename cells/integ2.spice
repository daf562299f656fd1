* ---------------------------------------------------------------------
* integ2.spice  second integrator, low-pass node
* ---------------------------------------------------------------------
* cmo and cmi as in integ1: joined in the top cell, broken by cmloop.

.subckt integ2 inp inn outp outn vcm vbp vbn t0 t1 t2 cmo cmi ena enb avdd avss

* transconductor
Xgm2 inp inn outp outn cmi vbp ena avdd avss gm_cell

* common-mode loop
Xcmfb outp outn vcm cmo vbn ena enb avdd avss cmfb

* capacitor banks
Xcapp outp t0 t1 t2 avdd avss trim_cap
Xcapn outn t0 t1 t2 avdd avss trim_cap

* wire load estimates
Cwop outp avss 50f
Cwon outn avss 50f
Cwcm cmi  avss 20f

.ends
