* ---------------------------------------------------------------------
* noise_hierarchy.sp  chain hierarchy around the renumbered gm_cell
* ---------------------------------------------------------------------
* The levels of the whole-chain testbench with one transconductor per
* integrator and a cut-down out_buffer. The device powers that go with
* it are in noise_hierarchy.txt.

.include noise_gm_cell_extracted.spice

.subckt out_buffer inp inn sample outp outn vbn avdd avss
XMFp avdd inp fp avss sky130_fd_pr__nfet_05v0_nvt w=10 l=1
XMFn avdd inn fn avss sky130_fd_pr__nfet_05v0_nvt w=10 l=1
XMKp1 fp vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMKn1 fn vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XSNp fp track outp avss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
XIN2 track hold avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends

.subckt integ1 inp inn fbp fbn outp outn vcm vbp vbn t0 t1 t2 cmo cmi avdd avss
Xgm3 fbn fbp outp outn cmi vbp avdd avss gm_cell
.ends

.subckt integ2 inp inn outp outn vcm vbp vbn t0 t1 t2 cmo cmi avdd avss
Xgm2 inp inn outp outn cmi vbp avdd avss gm_cell
.ends

.subckt clarion_biquad inp inn outp outn vcm trim0 trim1 trim2 sample avdd avss
Xint1 inp inn n2p n2n n1p n1n vcm vbp vbn trim0 trim1 trim2 cm1 cm1 avdd avss integ1
Xint2 n1p n1n n2p n2n vcm vbp vbn trim0 trim1 trim2 cm2 cm2 avdd avss integ2
Xbuf n2p n2n sample outp outn vbn avdd avss out_buffer
.ends

Edp drvp 0 vol='v(vcm) + 0.5*v(sig)'
XRsp drvp inp 0 sky130_fd_pr__res_high_po_1p41 l=7
Xdut inp inn outp outn vcm tr0 tr1 tr2 sample avdd 0 clarion_biquad

.control
let code = 3
noise v(outp,outn) Vsig dec 20 10 1meg 1
.endc
.end
