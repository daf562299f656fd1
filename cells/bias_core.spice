* ---------------------------------------------------------------------
* bias_core.spice  constant-gm beta multiplier with start-up
* ---------------------------------------------------------------------

.subckt bias_core vbn ena enb avdd avss

* reference diode, one unit device at 6.7 uA
XMN1a vbn vbn  avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 3.35 uA/um, gm/ID 3.6 at L=4, nfet table tt

* degenerated side, four times the diode
XMN2a vp  vbn  nsrc avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.84 uA/um, gm/ID 7 at L=4, nfet table tt
XMN2b vp  vbn  nsrc avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2c vp  vbn  nsrc avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2d vp  vbn  nsrc avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS   nsrc avss avss sky130_fd_pr__res_high_po_0p35 l=30                                        $ dVGS near 0.24 V at 6.7 uA

* PMOS mirror, 1:1
XMP1  vbn vp   avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1.7 uA/um, VSG 1.65 at L=4, pfet table tt
XMP2  vp  vp   avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* The pull-up is kept below 1.5 uA, so the sense device (one unit copy)
* holds kick near avss and the kick device stays off in normal operation.
* Its gates sit on enb, so it draws nothing in power-down.
XMPWa kick enb  nwk  avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, about 1 uA
XMPWb nwk  enb  avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNS  kick vbn  avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ unit copy, sinks up to 6.7 uA
XMNK  vp   kick avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ pulls vp low until vbn rises

* power-down
* Minimum devices: once the loop has collapsed, each only holds its node
* against leakage, and the start-up pull-up is off while they conduct.
XMEp  vp   ena  avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror gates to avdd, minimum size
XMEn  vbn  enb  avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ vbn to avss, minimum size
XMEk  kick enb  avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ kick device held off, minimum size

* enable complement for every leaf, the one buffer of ena
XIEp enb ena avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 0.3 pF of gates on enb, edges near 10 ns
XIEn enb ena avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
