* ---------------------------------------------------------------------
* gm_damp.spice  pseudo-differential V-I converter, 1.41 times Gm
* ---------------------------------------------------------------------
* As gm_cell, with the output sink and source widened and their
* resistors shortened by 1.41, so k is 1.13 and the drops are unchanged.

.subckt gm_damp inp inn outp outn vcmfb vbp ena avdd avss

* ---------------------------------------------------------------------
* attenuators
* ---------------------------------------------------------------------
* gm/ID 26 at 0.08 uA/um, nvt table tt (L=1 row); deep in weak inversion
* so the gate level sits only 0.29 V below the input
XMFp avdd inp gp avss sky130_fd_pr__nfet_05v0_nvt w=48.8 l=1 ad=14.15 as=14.15 pd=98.18 ps=98.18
XMFn avdd inn gn avss sky130_fd_pr__nfet_05v0_nvt w=48.8 l=1 ad=14.15 as=14.15 pd=98.18 ps=98.18
* gm/ID 1.65 at 3.2 uA/um and vgs 1.21, nvt table tt (L=20 row), long
* for a soft diode load
XMAp gp gp sap avss sky130_fd_pr__nfet_05v0_nvt w=1.22 l=20 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMAn gn gn san avss sky130_fd_pr__nfet_05v0_nvt w=1.22 l=20 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
* series switches open the diode loads when ena is low
XMEp sap ena avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.97 kOhm at ss_cold, under 1 % of the diode's 1/gm; the replica in cm_ref has the same
XMEn san ena avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMEp

* ---------------------------------------------------------------------
* input devices
* ---------------------------------------------------------------------
* gm/ID 1.71 at vsg 2.09 and 1.08 uA/um, pfet table tt (L=16 row); the
* gate area holds down the 1/f noise, and the long channel keeps the
* current near square law for linearity. Two halves per side, so the
* common-centroid pair keeps the model bin of its 6.44 um fingers and
* the one of the replica in cm_ref.
XMPp1 dp gp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=6.832 l=16 ad=1.981 as=1.981 pd=14.24 ps=14.24
XMPp2 dp gp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=6.832 l=16 ad=1.981 as=1.981 pd=14.24 ps=14.24
XMPn1 dn gn avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=6.832 l=16 ad=1.981 as=1.981 pd=14.24 ps=14.24
XMPn2 dn gn avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=6.832 l=16 ad=1.981 as=1.981 pd=14.24 ps=14.24
* gate pull-ups, off while ena is high
XMUp gp ena avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ least width, 18 kOhm at ss_cold; holds only leakage once the diode is open
XMUn gn ena avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMUp

* ---------------------------------------------------------------------
* mirror diodes, three units per side
* ---------------------------------------------------------------------
* gm/ID 20 at 0.25 uA/um, nvt table tt (L=3 row, VSB 0; the source drop
* lifts vgs to 0.32 V in place); 0.53 V across each resistor at typical.
* The resistors set the matching of the mirror, so they are of the
* 0.69 um wide type.
XMDp1 dp dp sdp1 avss sky130_fd_pr__nfet_05v0_nvt w=19.52 l=3 ad=5.661 as=5.661 pd=39.62 ps=39.62
XMDp2 dp dp sdp2 avss sky130_fd_pr__nfet_05v0_nvt w=19.52 l=3 ad=5.661 as=5.661 pd=39.62 ps=39.62
XMDp3 dp dp sdp3 avss sky130_fd_pr__nfet_05v0_nvt w=19.52 l=3 ad=5.661 as=5.661 pd=39.62 ps=39.62
XRDp1 sdp1 avss avss sky130_fd_pr__res_high_po_0p69 l=226.1
XRDp2 sdp2 avss avss sky130_fd_pr__res_high_po_0p69 l=226.1
XRDp3 sdp3 avss avss sky130_fd_pr__res_high_po_0p69 l=226.1
XMDn1 dn dn sdn1 avss sky130_fd_pr__nfet_05v0_nvt w=19.52 l=3 ad=5.661 as=5.661 pd=39.62 ps=39.62
XMDn2 dn dn sdn2 avss sky130_fd_pr__nfet_05v0_nvt w=19.52 l=3 ad=5.661 as=5.661 pd=39.62 ps=39.62
XMDn3 dn dn sdn3 avss sky130_fd_pr__nfet_05v0_nvt w=19.52 l=3 ad=5.661 as=5.661 pd=39.62 ps=39.62
XRDn1 sdn1 avss avss sky130_fd_pr__res_high_po_0p69 l=226.1
XRDn2 sdn2 avss avss sky130_fd_pr__res_high_po_0p69 l=226.1
XRDn3 sdn3 avss avss sky130_fd_pr__res_high_po_0p69 l=226.1

* ---------------------------------------------------------------------
* output sinks
* ---------------------------------------------------------------------
* 3.38 mirror units, same current density and drop. The sink current
* follows its resistor almost one for one, so the resistor is of the
* 1.41 um wide type for matching.
XMKp outp dp skp avss sky130_fd_pr__nfet_05v0_nvt w=66.06 l=3 ad=19.16 as=19.16 pd=132.7 ps=132.7
XRKp skp avss avss sky130_fd_pr__res_high_po_1p41 l=139.0
XMKn outn dn skn avss sky130_fd_pr__nfet_05v0_nvt w=66.06 l=3 ad=19.16 as=19.16 pd=132.7 ps=132.7
XRKn skn avss avss sky130_fd_pr__res_high_po_1p41 l=139.0

* ---------------------------------------------------------------------
* output sources
* ---------------------------------------------------------------------
* 1.41 times the gm_cell source, same current density and drops
XMSp0 outp vbp ssp0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=16.51 l=2 ad=4.789 as=4.789 pd=33.61 ps=33.61
XRSp0 avdd ssp0 avss sky130_fd_pr__res_high_po_0p35 l=145.4
XMSp1 outp vcmfb ssp1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=16.51 l=2 ad=4.789 as=4.789 pd=33.61 ps=33.61
XRSp1 avdd ssp1 avss sky130_fd_pr__res_high_po_0p35 l=145.4
XMSp2 outp vcmfb ssp2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=16.51 l=2 ad=4.789 as=4.789 pd=33.61 ps=33.61
XRSp2 avdd ssp2 avss sky130_fd_pr__res_high_po_0p35 l=145.4
XMSp3 outp vcmfb ssp3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=16.51 l=2 ad=4.789 as=4.789 pd=33.61 ps=33.61
XRSp3 avdd ssp3 avss sky130_fd_pr__res_high_po_0p35 l=145.4
XMSn0 outn vbp ssn0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=16.51 l=2 ad=4.789 as=4.789 pd=33.61 ps=33.61
XRSn0 avdd ssn0 avss sky130_fd_pr__res_high_po_0p35 l=145.4
XMSn1 outn vcmfb ssn1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=16.51 l=2 ad=4.789 as=4.789 pd=33.61 ps=33.61
XRSn1 avdd ssn1 avss sky130_fd_pr__res_high_po_0p35 l=145.4
XMSn2 outn vcmfb ssn2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=16.51 l=2 ad=4.789 as=4.789 pd=33.61 ps=33.61
XRSn2 avdd ssn2 avss sky130_fd_pr__res_high_po_0p35 l=145.4
XMSn3 outn vcmfb ssn3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=16.51 l=2 ad=4.789 as=4.789 pd=33.61 ps=33.61
XRSn3 avdd ssn3 avss sky130_fd_pr__res_high_po_0p35 l=145.4

.ends
