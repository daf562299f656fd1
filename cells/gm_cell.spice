* ---------------------------------------------------------------------
* gm_cell.spice  pseudo-differential V-I converter, unit Gm
* ---------------------------------------------------------------------
* The output sink is 1.13 mirror units against three in the diode
* (k = 0.377), which sets Gm. The source at each node is one unit on vbp
* and three on vcmfb, each 1.13 times the replica's source unit, so the
* cmfb settles near the vbp level. Every w and l is in um.

.subckt gm_cell inp inn outp outn vcmfb vbp avdd avss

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
* 1.13 mirror units, same current density and drop
XMKp outp dp skp avss sky130_fd_pr__nfet_g5v0d10v5 w=18.08 l=3 ad=5.243 as=5.243 pd=36.74 ps=36.74
XRKp skp avss avss sky130_fd_pr__res_high_po_0p35 l=150
XMKn outn dn skn avss sky130_fd_pr__nfet_g5v0d10v5 w=18.08 l=3 ad=5.243 as=5.243 pd=36.74 ps=36.74
XRKn skn avss avss sky130_fd_pr__res_high_po_0p35 l=150

* ---------------------------------------------------------------------
* output sources
* ---------------------------------------------------------------------
* 1.16 uA per unit at gm/ID 10.7, pfet table tt (L=2 row); 0.65 V drops
XMSp0 outp vbp ssp0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.52 l=2 ad=1.311 as=1.311 pd=9.62 ps=9.62
XRSp0 avdd ssp0 avss sky130_fd_pr__res_high_po_0p35 l=611
XMSp1 outp vcmfb ssp1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.52 l=2 ad=1.311 as=1.311 pd=9.62 ps=9.62
XRSp1 avdd ssp1 avss sky130_fd_pr__res_high_po_0p35 l=611
XMSp2 outp vcmfb ssp2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.52 l=2 ad=1.311 as=1.311 pd=9.62 ps=9.62
XRSp2 avdd ssp2 avss sky130_fd_pr__res_high_po_0p35 l=611
XMSp3 outp vcmfb ssp3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.52 l=2 ad=1.311 as=1.311 pd=9.62 ps=9.62
XRSp3 avdd ssp3 avss sky130_fd_pr__res_high_po_0p35 l=611
XMSn0 outn vbp ssn0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.52 l=2 ad=1.311 as=1.311 pd=9.62 ps=9.62
XRSn0 avdd ssn0 avss sky130_fd_pr__res_high_po_0p35 l=611
XMSn1 outn vcmfb ssn1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.52 l=2 ad=1.311 as=1.311 pd=9.62 ps=9.62
XRSn1 avdd ssn1 avss sky130_fd_pr__res_high_po_0p35 l=611
XMSn2 outn vcmfb ssn2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.52 l=2 ad=1.311 as=1.311 pd=9.62 ps=9.62
XRSn2 avdd ssn2 avss sky130_fd_pr__res_high_po_0p35 l=611
XMSn3 outn vcmfb ssn3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.52 l=2 ad=1.311 as=1.311 pd=9.62 ps=9.62
XRSn3 avdd ssn3 avss sky130_fd_pr__res_high_po_0p35 l=611

.ends
