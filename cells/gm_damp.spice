* ---------------------------------------------------------------------
* gm_damp.spice  pseudo-differential V-I converter, 1.41 times Gm
* ---------------------------------------------------------------------
* As gm_cell, with the output sink and source widened and their resistors
* shortened by 1.41, so k is 0.47 and the drops are unchanged.

.subckt gm_damp inp inn outp outn vcmfb vbp avdd avss

* ---------------------------------------------------------------------
* attenuators
* ---------------------------------------------------------------------
* gm/ID 12 at L=1, nvt table tt, wide for a high follower gm
XMFp avdd inp gp avss sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFn avdd inn gn avss sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gm/ID 1.4 at L=8 and vgs 1.2, nvt table tt, long for a soft diode load
XMAp gp gp avss avss sky130_fd_pr__nfet_05v0_nvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAn gn gn avss avss sky130_fd_pr__nfet_05v0_nvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------
* input devices
* ---------------------------------------------------------------------
* gm/ID 1.7 at L=4 and vgs 2.1, pfet table tt, 13.7 uA
XMPp dp gp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=4 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMPn dn gn avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=4 ad=0.812 as=0.812 pd=6.18 ps=6.18

* ---------------------------------------------------------------------
* mirror diodes, three units per side
* ---------------------------------------------------------------------
* gm/ID 4.6 at L=4 and vgs 1.2, nfet table tt; 0.8 V across each resistor
XMDp1 dp dp sdp1 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDp2 dp dp sdp2 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDp3 dp dp sdp3 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRDp1 sdp1 avss avss sky130_fd_pr__res_high_po_0p35 l=170
XRDp2 sdp2 avss avss sky130_fd_pr__res_high_po_0p35 l=170
XRDp3 sdp3 avss avss sky130_fd_pr__res_high_po_0p35 l=170
XMDn1 dn dn sdn1 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDn2 dn dn sdn2 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDn3 dn dn sdn3 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRDn1 sdn1 avss avss sky130_fd_pr__res_high_po_0p35 l=170
XRDn2 sdn2 avss avss sky130_fd_pr__res_high_po_0p35 l=170
XRDn3 sdn3 avss avss sky130_fd_pr__res_high_po_0p35 l=170

* ---------------------------------------------------------------------
* output sinks
* ---------------------------------------------------------------------
* one mirror unit at 1.41 times width and conductance
XMKp outp dp skp avss sky130_fd_pr__nfet_g5v0d10v5 w=5.64 l=2 ad=1.636 as=1.636 pd=11.86 ps=11.86
XRKp skp avss avss sky130_fd_pr__res_high_po_0p35 l=121
XMKn outn dn skn avss sky130_fd_pr__nfet_g5v0d10v5 w=5.64 l=2 ad=1.636 as=1.636 pd=11.86 ps=11.86
XRKn skn avss avss sky130_fd_pr__res_high_po_0p35 l=121

* ---------------------------------------------------------------------
* output sources
* ---------------------------------------------------------------------
* 1.41 times the unit-cell source, same current density and drops
XMSp0 outp vbp ssp0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=5.64 l=2 ad=1.636 as=1.636 pd=11.86 ps=11.86
XRSp0 avdd ssp0 avss sky130_fd_pr__res_high_po_0p35 l=489
XMSp1 outp vcmfb ssp1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=5.64 l=2 ad=1.636 as=1.636 pd=11.86 ps=11.86
XRSp1 avdd ssp1 avss sky130_fd_pr__res_high_po_0p35 l=489
XMSp2 outp vcmfb ssp2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=5.64 l=2 ad=1.636 as=1.636 pd=11.86 ps=11.86
XRSp2 avdd ssp2 avss sky130_fd_pr__res_high_po_0p35 l=489
XMSp3 outp vcmfb ssp3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=5.64 l=2 ad=1.636 as=1.636 pd=11.86 ps=11.86
XRSp3 avdd ssp3 avss sky130_fd_pr__res_high_po_0p35 l=489
XMSn0 outn vbp ssn0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=5.64 l=2 ad=1.636 as=1.636 pd=11.86 ps=11.86
XRSn0 avdd ssn0 avss sky130_fd_pr__res_high_po_0p35 l=489
XMSn1 outn vcmfb ssn1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=5.64 l=2 ad=1.636 as=1.636 pd=11.86 ps=11.86
XRSn1 avdd ssn1 avss sky130_fd_pr__res_high_po_0p35 l=489
XMSn2 outn vcmfb ssn2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=5.64 l=2 ad=1.636 as=1.636 pd=11.86 ps=11.86
XRSn2 avdd ssn2 avss sky130_fd_pr__res_high_po_0p35 l=489
XMSn3 outn vcmfb ssn3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=5.64 l=2 ad=1.636 as=1.636 pd=11.86 ps=11.86
XRSn3 avdd ssn3 avss sky130_fd_pr__res_high_po_0p35 l=489

* ---------------------------------------------------------------------
* wire load estimates
* ---------------------------------------------------------------------
Cwgp gp avss 10f
Cwgn gn avss 10f
Cwdp dp avss 15f
Cwdn dn avss 15f

.ends
