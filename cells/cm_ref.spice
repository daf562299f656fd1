* ---------------------------------------------------------------------
* cm_ref.spice  input half-circuit replica, vcm and vbp
* ---------------------------------------------------------------------
* The loop finds the input level (sense, joined to vcm in the top cell)
* at which the replica attenuator gives the same gate level as a second
* attenuator fed from 5/11 of avdd. Both attenuators carry the same
* current, so vcm is 5/11 of avdd whatever the native threshold and the
* temperature: 1.36 V at 3.0 V and 1.64 V at 3.6 V. The replica input
* device then carries a third of the input device current of gm_cell,
* which sets vbp for the output sources.

.subckt cm_ref vcm sense vbp ena enb avdd avss

* ---------------------------------------------------------------------
* replica of one input half-circuit
* ---------------------------------------------------------------------
* a third of the input device of gm_cell at its density, one mirror unit.
* Every mirror resistor here is of the 0.69 um type of the diode units.
XMF  avdd sense gr avss sky130_fd_pr__nfet_05v0_nvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMA  gr gr ga avss sky130_fd_pr__nfet_05v0_nvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA  ga ena avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.97 kOhm at ss_cold, below 1 % of the diode's 1/gm; the gm cells' switch, so the replica matches
XMP  dr gr avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=3.733 l=16 ad=1.083 as=1.083 pd=8.047 ps=8.047
XMD  dr dr sd avss sky130_fd_pr__nfet_05v0_nvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRD  sd avss avss sky130_fd_pr__res_high_po_0p69 l=275.6

* ---------------------------------------------------------------------
* source bias
* ---------------------------------------------------------------------
* half a mirror unit feeds two source units, so vbp carries the density
* of every cell's output source
XMK  vbp dr sk avss sky130_fd_pr__nfet_05v0_nvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRK  sk kr avss sky130_fd_pr__res_high_po_0p69 l=550.2
XSK  kr ena avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ MK is native and leaks at zero gate voltage; wide, so vbp moves by 1 mV or less
XMB1 vbp vbp sb1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB1 avdd sb1 avss sky130_fd_pr__res_high_po_0p35 l=600.3
XMB2 vbp vbp sb2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB2 avdd sb2 avss sky130_fd_pr__res_high_po_0p35 l=600.3

* ---------------------------------------------------------------------
* reference level
* ---------------------------------------------------------------------
* 5/11 of avdd through an attenuator copy; the 1 um top segment is
* there to keep the divider regular
XRV0  avdd v0 avss sky130_fd_pr__res_high_po_0p35 l=1
XRV1  v0 v1 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV2  v1 v2 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV3  v2 v3 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV4  v3 v4 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV5  v4 v5 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV6  v5 vt avss sky130_fd_pr__res_high_po_0p35 l=250
XRV7  vt w1 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV8  w1 w2 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV9  w2 w3 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV10 w3 w4 avss sky130_fd_pr__res_high_po_0p35 l=250
XRV11 w4 vd avss sky130_fd_pr__res_high_po_0p35 l=250
XMFR  avdd vt vg avss sky130_fd_pr__nfet_05v0_nvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMAR  vg vg gar avss sky130_fd_pr__nfet_05v0_nvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAR  gar ena avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the same switch as the replica load

* ---------------------------------------------------------------------
* comparison node
* ---------------------------------------------------------------------
* MR and MC are equal devices at the reference and replica gate levels;
* MQ and MS are equal mirror units. vcm settles where the two gate levels
* meet, and rises while the replica gate sits below the reference.
XMR  dq vg avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=3.733 l=16 ad=1.083 as=1.083 pd=8.047 ps=8.047
XMQ  dq dq sq avss sky130_fd_pr__nfet_05v0_nvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRQ  sq avss avss sky130_fd_pr__res_high_po_0p69 l=275.6
XMC  vcm gr avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=3.733 l=16 ad=1.083 as=1.083 pd=8.047 ps=8.047
XMS  vcm dq ss avss sky130_fd_pr__nfet_05v0_nvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRS  ss avss avss sky130_fd_pr__res_high_po_0p69 l=275.6
* dominant pole of the replica loop
XCC  vcm avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------------
* power-down
* ---------------------------------------------------------------------
* The divider is opened at its avss end. A switch at the avdd end would
* lower vcm by about 0.6 mV per kOhm, and the supply current rises as vcm
* falls. The pull-ups and the vcm pull-down only hold nodes whose paths
* are already open, so they are of minimum size.
XSV  vd  ena avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ divider foot, 1 kOhm or less
XEgr gr  ena avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ replica gate to avdd, minimum size
XEvg vg  ena avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reference gate to avdd, minimum size
XEbp vbp ena avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ source bias off, minimum size
XEcm vcm enb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ vcm to avss, minimum size

.ends
