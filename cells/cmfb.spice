* ---------------------------------------------------------------------
* cmfb.spice  differential difference common-mode amplifier
* ---------------------------------------------------------------------

.subckt cmfb outp outn vcm vcmfb vbn ena enb avdd avss

* ---------------------------------------------------------------------
* input stage
* ---------------------------------------------------------------------
* tails, one unit copy per pair
XMTa  taila vbn  avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit copy, 6.7 uA at typical
XMTb  tailb vbn  avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Native pairs keep the tails in saturation at vcm 1.35 V, and the source
* resistors widen the linear range past the 0.25 V swing of each side.
XMA1  nx outp sa1 avss sky130_fd_pr__nfet_05v0_nvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1.25 uA/um, gm/ID 13 at L=2, nvt table tt
XMA2  ny vcm  sa2 avss sky130_fd_pr__nfet_05v0_nvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1  nx outn sb1 avss sky130_fd_pr__nfet_05v0_nvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2  ny vcm  sb2 avss sky130_fd_pr__nfet_05v0_nvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRA1  sa1 taila avss sky130_fd_pr__res_high_po_0p35 l=67                                  $ 70 kOhm, gm R near 2.3
XRA2  sa2 taila avss sky130_fd_pr__res_high_po_0p35 l=67
XRB1  sb1 tailb avss sky130_fd_pr__res_high_po_0p35 l=67
XRB2  sb2 tailb avss sky130_fd_pr__res_high_po_0p35 l=67

* PMOS mirror load, diode on the reference side
XMPy  ny ny avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0.5 uA/um, gm/ID 12 at L=1, pfet table tt
XMPx  nx ny avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------------
* output stage
* ---------------------------------------------------------------------
XMPo  vcmfb nx  avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ copy of the load, 5 uA at balance
XMNo  vcmfb vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ unit copy

* ---------------------------------------------------------------------
* power-down
* ---------------------------------------------------------------------
* The tails and XMNo turn off through vbn. The node pull-downs give the
* integrating nodes the same off state after any sleep.
XMUo  vcmfb ena avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ least width; turns the sources off and fights only leakage
XMLp  outp  enb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ least width; 26 pF from 1.7 V to 1 mV in 1.1 us at ss_cold, 0.12 nA off at ff_hot
XMLn  outn  enb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMLp

* lead-lag compensation
* The zero sits near 95 kHz (4 x 105.4 kOhm at tt with XCC's 4.08 pF).
* integ2's loop drives one cell's sources and crosses over lowest, and a
* zero near 200 kHz left it under 55 degrees at codes 101 to 111.
XRZa  nx  nz1 avss sky130_fd_pr__res_high_po_0p35 l=105  $ four equal segments, 422 kOhm
XRZb  nz1 nz2 avss sky130_fd_pr__res_high_po_0p35 l=105
XRZc  nz2 nz3 avss sky130_fd_pr__res_high_po_0p35 l=105
XRZd  nz3 nz4 avss sky130_fd_pr__res_high_po_0p35 l=105
XCC   nz4 vcmfb sky130_fd_pr__cap_mim_m3_1 w=45 l=45

.ends
