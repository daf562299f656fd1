* ---------------------------------------------------------------------
* integ1.spice  first integrator, band-pass node
* ---------------------------------------------------------------------
* cmo is the cmfb output and cmi the gate line of the output sources it
* controls; the top cell joins them, and the cmloop testbench breaks them.

.subckt integ1 inp inn fbp fbn outp outn vcm vbp vbn t0 t1 t2 cmo cmi ena enb avdd avss

* transconductors
Xgm1 inp inn outp outn cmi vbp ena avdd avss gm_in
Xgm3 fbn fbp outp outn cmi vbp ena avdd avss gm_cell
Xgm4 outn outp outp outn cmi vbp ena avdd avss gm_damp

* common-mode loop
Xcmfb outp outn vcm cmo vbn ena enb avdd avss cmfb

* capacitor banks
Xcapp outp t0 t1 t2 avdd avss trim_cap
Xcapn outn t0 t1 t2 avdd avss trim_cap

* wire load estimates
Cwop outp avss 60f
Cwon outn avss 60f
Cwcm cmi  avss 30f

.ends
