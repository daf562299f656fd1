* ---------------------------------------------------------------------
* trim_cap.spice  3-bit geometric capacitor bank, one side
* ---------------------------------------------------------------------
* The node capacitance is 8.27 pF x 1.18^code, so each code moves the
* cut-off by the same ratio. It is made of 7.87 pF of fixed MIM, an
* estimated 0.4 pF of device and wire load at the node, and seven
* increments of 8.27 pF x (1.18^k - 1.18^(k-1)). A thermometer decoder
* switches the increments in, which keeps the steps monotonic whatever the
* mismatch of the plates.
* MIM side s for C: C = 2 fF/um2 (s + 0.15)^2.

.subckt trim_cap top t0 t1 t2 avdd avss

* ---------------------------------------------------------------------
* plates and bottom-plate switches
* ---------------------------------------------------------------------
Xarray top th1 th2 th3 t2 th5 th6 th7 avss trim_array   $ cells/trim_array.spice, a cell of its own

* ---------------------------------------------------------------------
* thermometer decoder
* ---------------------------------------------------------------------
* Static CMOS at minimum useful size; the code only changes at trim.

* th1 = t0 + t1 + t2
XA1p1 a1x t0  avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1p2 a1y t1  a1x  avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1p3 nth1 t2 a1y  avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1n1 nth1 t0 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1n2 nth1 t1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1n3 nth1 t2 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1p  th1 nth1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1n  th1 nth1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* th2 = t1 + t2
XA2p1 a2x t1  avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2p2 nth2 t2 a2x  avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2n1 nth2 t1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2n2 nth2 t2 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2p  th2 nth2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2n  th2 nth2 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* th3 = t2 + t1 t0
XA3p1 a3x t1  avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3p2 a3x t0  avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3p3 nth3 t2 a3x  avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3n1 nth3 t1 a3y  avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA3n2 a3y  t0 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA3n3 nth3 t2 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3p  th3 nth3 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3n  th3 nth3 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* th5 = t2 (t1 + t0)
XA5p1 nth5 t1 a5x  avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA5p2 a5x  t0 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA5p3 nth5 t2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA5n1 a5y  t1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA5n2 a5y  t0 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA5n3 nth5 t2 a5y  avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI5p  th5 nth5 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI5n  th5 nth5 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* th6 = t2 t1
XA6p1 nth6 t2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA6p2 nth6 t1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA6n1 nth6 t2 a6x  avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA6n2 a6x  t1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI6p  th6 nth6 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI6n  th6 nth6 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* th7 = t2 t1 t0
XA7p1 nth7 t2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA7p2 nth7 t1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA7p3 nth7 t0 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA7n1 nth7 t2 a7x  avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA7n2 a7x  t1 a7y  avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA7n3 a7y  t0 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI7p  th7 nth7 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI7n  th7 nth7 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
