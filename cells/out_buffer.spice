* ---------------------------------------------------------------------
* out_buffer.spice  native follower and sampling switch
* ---------------------------------------------------------------------

.subckt out_buffer inp inn sample outp outn vbn ena avdd avss

* ---------------------------------------------------------------------
* followers
* ---------------------------------------------------------------------
* body at avss, so the gain is set by the body effect near 0.86
XMFp avdd inp fp avss sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0.67 uA/um, gm/ID 21 at L=1, nvt table tt
XMFn avdd inn fn avss sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sinks, one unit copy per side
XMKp1 fp vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKn1 fn vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampling switches and clock driver
Xsw fp fn sample ena outp outn avdd avss out_switch   $ cells/out_switch.spice, a cell of its own

.ends
