* ---------------------------------------------------------------------
* cm_ref.spice  input half-circuit replica, vcm and vbp
* ---------------------------------------------------------------------
* The reference current comes from a PMOS of the input type whose gate
* sits at 0.354 of avdd, so it follows avdd, the PMOS threshold and the
* mobility exactly as the replica does. vcm is then the input level that
* puts the replica gate at that same fraction, near 1.58 V at typical.
* vbn is not used by this version.

.subckt cm_ref vcm vbp vbn avdd avss

* ---------------------------------------------------------------------
* replica of one input half-circuit
* ---------------------------------------------------------------------
XMF  avdd vcm gr avss sky130_fd_pr__nfet_05v0_nvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMA  gr gr avss avss sky130_fd_pr__nfet_05v0_nvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP  dr gr avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98
XMD1 dr dr sd1 avss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMD2 dr dr sd2 avss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMD3 dr dr sd3 avss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRD1 sd1 avss avss sky130_fd_pr__res_high_po_0p35 l=170
XRD2 sd2 avss avss sky130_fd_pr__res_high_po_0p35 l=170
XRD3 sd3 avss avss sky130_fd_pr__res_high_po_0p35 l=170

* ---------------------------------------------------------------------
* source bias
* ---------------------------------------------------------------------
* half a mirror unit feeds two source units, so vbp carries the density
* of every cell's output source
XMK  vbp dr sk avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRK  sk avss avss sky130_fd_pr__res_high_po_0p35 l=340
XMB1 vbp vbp sb1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB1 avdd sb1 avss sky130_fd_pr__res_high_po_0p35 l=690
XMB2 vbp vbp sb2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB2 avdd sb2 avss sky130_fd_pr__res_high_po_0p35 l=690

* ---------------------------------------------------------------------
* reference current
* ---------------------------------------------------------------------
* The short top resistor trims the fraction from 5/14. It holds vcm
* near 1.64 V at ff, 3.6 V, 85 C, below the 1.65 V limit of its window,
* where the input devices still need every millivolt of gate level.
XRV0  avdd v0 avss sky130_fd_pr__res_high_po_0p35 l=30
XRV1  v0 v1 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV2  v1 v2 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV3  v2 v3 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV4  v3 v4 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV5  v4 v5 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV6  v5 v6 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV7  v6 v7 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV8  v7 v8 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV9  v8 vg avss sky130_fd_pr__res_high_po_0p35 l=250
XRV10 vg v10 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV11 v10 v11 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV12 v11 v12 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV13 v12 v13 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV14 v13 avss avss sky130_fd_pr__res_high_po_0p35 l=250
* a third of the input PMOS, so it carries one mirror unit
XMR  dq vg avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=3.73 l=16 ad=1.082 as=1.082 pd=8.04 ps=8.04
XMQ  dq dq sq avss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRQ  sq avss avss sky130_fd_pr__res_high_po_0p35 l=170

* ---------------------------------------------------------------------
* comparison node
* ---------------------------------------------------------------------
* vcm rises while the replica carries more than three reference currents
XMC  vcm vbp sc avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC  avdd sc avss sky130_fd_pr__res_high_po_0p35 l=690
XMS  vcm dq ss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS  ss avss avss sky130_fd_pr__res_high_po_0p35 l=680
* dominant pole of the replica loop
XCC  vcm avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------------
* wire load estimates
* ---------------------------------------------------------------------
Cwgr gr  avss 10f
Cwdr dr  avss 15f
Cwdq dq  avss 10f
Cwvg vg  avss 10f
Cwbp vbp avss 20f

.ends
