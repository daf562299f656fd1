* ---------------------------------------------------------------------
* gm_damp.spice  pseudo-differential V-I converter, 1.41 times Gm
* ---------------------------------------------------------------------
* As gm_cell, with the output sink and source widened and their resistors
* shortened by a further 1.41, so k is 0.531 and the drops are unchanged.

.subckt gm_damp inp inn outp outn vcmfb vbp avdd avss

* ---------------------------------------------------------------------
* attenuators
* ---------------------------------------------------------------------
* gm/ID 23 at 0.078 uA/um and vgs 0.17, nvt table tt (L=4 row); wide,
* in weak inversion, to keep the gate level high, which sets the input
* device headroom
XMFp avdd inp gp avss sky130_fd_pr__nfet_05v0_nvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFn avdd inn gn avss sky130_fd_pr__nfet_05v0_nvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* gm/ID 1.66 at 3.1 uA/um and vgs 1.15, nvt table tt (L=20 row), long
* for a soft diode load
XMAp gp gp avss avss sky130_fd_pr__nfet_05v0_nvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAn gn gn avss avss sky130_fd_pr__nfet_05v0_nvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------
* input devices
* ---------------------------------------------------------------------
* gm/ID 1.67 at vgs 2.1 and 1.09 uA/um, pfet table tt (L=16 row); the
* large gate area holds down the 1/f noise, and the long channel keeps the
* current near square law for linearity
XMPp dp gp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98
XMPn dn gn avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98

* ---------------------------------------------------------------------
* mirror diodes, three units per side
* ---------------------------------------------------------------------
* gm/ID 12.9 at 0.28 uA/um, nfet table tt (L=3 row, VSB 0; the source
* drop lifts vgs to 1.14 V in place); 0.7 V across each resistor
XMDp1 dp dp sdp1 avss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMDp2 dp dp sdp2 avss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMDp3 dp dp sdp3 avss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRDp1 sdp1 avss avss sky130_fd_pr__res_high_po_0p35 l=170
XRDp2 sdp2 avss avss sky130_fd_pr__res_high_po_0p35 l=170
XRDp3 sdp3 avss avss sky130_fd_pr__res_high_po_0p35 l=170
XMDn1 dn dn sdn1 avss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMDn2 dn dn sdn2 avss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMDn3 dn dn sdn3 avss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRDn1 sdn1 avss avss sky130_fd_pr__res_high_po_0p35 l=170
XRDn2 sdn2 avss avss sky130_fd_pr__res_high_po_0p35 l=170
XRDn3 sdn3 avss avss sky130_fd_pr__res_high_po_0p35 l=170

* ---------------------------------------------------------------------
* output sinks
* ---------------------------------------------------------------------
* 1.59 mirror units, same current density and drop
XMKp outp dp skp avss sky130_fd_pr__nfet_g5v0d10v5 w=25.49 l=3 ad=7.392 as=7.392 pd=51.56 ps=51.56
XRKp skp avss avss sky130_fd_pr__res_high_po_0p35 l=107
XMKn outn dn skn avss sky130_fd_pr__nfet_g5v0d10v5 w=25.49 l=3 ad=7.392 as=7.392 pd=51.56 ps=51.56
XRKn skn avss avss sky130_fd_pr__res_high_po_0p35 l=107

* ---------------------------------------------------------------------
* output sources
* ---------------------------------------------------------------------
* 1.41 times the gm_cell source, same current density and drops
XMSp0 outp vbp ssp0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=6.37 l=2 ad=1.847 as=1.847 pd=13.32 ps=13.32
XRSp0 avdd ssp0 avss sky130_fd_pr__res_high_po_0p35 l=433
XMSp1 outp vcmfb ssp1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=6.37 l=2 ad=1.847 as=1.847 pd=13.32 ps=13.32
XRSp1 avdd ssp1 avss sky130_fd_pr__res_high_po_0p35 l=433
XMSp2 outp vcmfb ssp2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=6.37 l=2 ad=1.847 as=1.847 pd=13.32 ps=13.32
XRSp2 avdd ssp2 avss sky130_fd_pr__res_high_po_0p35 l=433
XMSp3 outp vcmfb ssp3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=6.37 l=2 ad=1.847 as=1.847 pd=13.32 ps=13.32
XRSp3 avdd ssp3 avss sky130_fd_pr__res_high_po_0p35 l=433
XMSn0 outn vbp ssn0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=6.37 l=2 ad=1.847 as=1.847 pd=13.32 ps=13.32
XRSn0 avdd ssn0 avss sky130_fd_pr__res_high_po_0p35 l=433
XMSn1 outn vcmfb ssn1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=6.37 l=2 ad=1.847 as=1.847 pd=13.32 ps=13.32
XRSn1 avdd ssn1 avss sky130_fd_pr__res_high_po_0p35 l=433
XMSn2 outn vcmfb ssn2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=6.37 l=2 ad=1.847 as=1.847 pd=13.32 ps=13.32
XRSn2 avdd ssn2 avss sky130_fd_pr__res_high_po_0p35 l=433
XMSn3 outn vcmfb ssn3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=6.37 l=2 ad=1.847 as=1.847 pd=13.32 ps=13.32
XRSn3 avdd ssn3 avss sky130_fd_pr__res_high_po_0p35 l=433

* ---------------------------------------------------------------------
* wire load estimates
* ---------------------------------------------------------------------
Cwgp gp avss 15f
Cwgn gn avss 15f
Cwdp dp avss 20f
Cwdn dn avss 20f

.ends
