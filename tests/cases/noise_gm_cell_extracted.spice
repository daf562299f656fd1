* ---------------------------------------------------------------------
* noise_gm_cell_extracted.spice  one gm_cell side, renumbered
* ---------------------------------------------------------------------
* As an extraction leaves it: devices renumbered, drain and source
* exchanged on some, resistors cut into segments with unnamed inner
* nets, a continuation line and a dummy. The n side is one device per
* role.

.subckt gm_cell inp inn outp outn vcmfb vbp avdd avss
X0 gp inp avdd avss sky130_fd_pr__nfet_05v0_nvt w=48.8 l=1
X1 avss gp gp avss sky130_fd_pr__nfet_05v0_nvt w=1.22 l=20
X2 avdd gp dp avdd sky130_fd_pr__pfet_g5v0d10v5 w=6.83 l=16
X3 sd1 dp dp avss sky130_fd_pr__nfet_05v0_nvt w=19.52 l=3
X4 sd1 net_1 avss sky130_fd_pr__res_high_po_0p69 l=56.5
X5 net_1 avss avss sky130_fd_pr__res_high_po_0p69 l=56.5
X6 outp dp sk avss sky130_fd_pr__nfet_05v0_nvt
+ w=46.85 l=3
X7 sk net_2 avss sky130_fd_pr__res_high_po_1p41 l=48.7
X8 net_2 avss avss sky130_fd_pr__res_high_po_1p41 l=48.7
X9 ss0 vbp outp avdd sky130_fd_pr__pfet_g5v0d10v5 w=11.71 l=2
X10 avdd net_3 avss sky130_fd_pr__res_high_po_0p35 l=51.3
X11 net_3 ss0 avss sky130_fd_pr__res_high_po_0p35 l=51.3
X12 avss avss avss avss sky130_fd_pr__nfet_05v0_nvt w=19.52 l=3
X13 avdd inn gn avss sky130_fd_pr__nfet_05v0_nvt w=48.8 l=1
X14 gn gn avss avss sky130_fd_pr__nfet_05v0_nvt w=1.22 l=20
X15 dn gn avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=6.83 l=16
X16 dn dn sd2 avss sky130_fd_pr__nfet_05v0_nvt w=19.52 l=3
X17 sd2 avss avss sky130_fd_pr__res_high_po_0p69 l=113
X18 skn dn outn avss sky130_fd_pr__nfet_05v0_nvt w=46.85 l=3
X19 skn avss avss sky130_fd_pr__res_high_po_1p41 l=97.4
X20 outn vcmfb ss1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=11.71 l=2
X21 ss1 avdd avss sky130_fd_pr__res_high_po_0p35 l=102.6
C0 outp avss 1f
.ends gm_cell
