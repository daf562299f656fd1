* ---------------------------------------------------------------------
* filter_open.spice  top cell with cm loops and bias supplies brought out
* ---------------------------------------------------------------------
* The same blocks and nets as clarion_biquad, except that each cmfb
* output (cmo1, cmo2) is a pin apart from the source gates it drives
* (cmi1, cmi2), and bias_core and cm_ref take avdd through their own
* pins so that testbenches can measure their currents. The test
* test_filter_open.py compares the two netlists.

.include ../cells/integ1.spice
.include ../cells/integ2.spice

.subckt filter_open inp inn outp outn vcm trim0 trim1 trim2 sample ena cmo1 cmi1 cmo2 cmi2 vddbias vddref avdd avss

* bias and common-mode reference
Xbias vbn ena enb vddbias avss bias_core
Xref  vcm vcm vbp ena enb vddref avss cm_ref

* two-integrator loop
Xint1 inp inn n2p n2n n1p n1n vcm vbp vbn trim0 trim1 trim2 cmo1 cmi1 ena enb avdd avss integ1
Xint2 n1p n1n n2p n2n vcm vbp vbn trim0 trim1 trim2 cmo2 cmi2 ena enb avdd avss integ2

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
