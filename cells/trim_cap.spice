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
Xarray top th1 th2 th3 t2 th5 th6 th7 avss trim_array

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

* ---------------------------------------------------------------------
* wire load estimates
* ---------------------------------------------------------------------
Cwtop top avss 30f

.ends

* ---------------------------------------------------------------------
* trim_array  MIM plates and bottom-plate switches of one bank
* ---------------------------------------------------------------------
* A subcircuit of its own, so the behavioural model drives the same
* plates and switches from its own decoder. s1 to s7 are the switch
* gates of the increments.

.subckt trim_array top s1 s2 s3 s4 s5 s6 s7 avss

* fixed part and increments
XC0 top avss sky130_fd_pr__cap_mim_m3_1 w=62.58 l=62.58    $ 7.87 pF
XC1 top b1   sky130_fd_pr__cap_mim_m3_1 w=27.13 l=27.13    $ 1.49 pF, code 1
XC2 top b2   sky130_fd_pr__cap_mim_m3_1 w=29.48 l=29.48    $ 1.76 pF
XC3 top b3   sky130_fd_pr__cap_mim_m3_1 w=32.04 l=32.04    $ 2.07 pF
XC4 top b4   sky130_fd_pr__cap_mim_m3_1 w=34.82 l=34.82    $ 2.45 pF
XC5 top b5   sky130_fd_pr__cap_mim_m3_1 w=37.84 l=37.84    $ 2.89 pF
XC6 top b6   sky130_fd_pr__cap_mim_m3_1 w=41.11 l=41.11    $ 3.41 pF
XC7 top b7   sky130_fd_pr__cap_mim_m3_1 w=44.67 l=44.67    $ 4.02 pF

* bottom-plate switches
* about 700 Ohm at 3.0 V of gate drive, so the largest increment settles
* with a 2.8 ns time constant and the switch adds less than 0.1 degree at
* 200 kHz
XS1 b1 s1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2 b2 s2 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS3 b3 s3 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS4 b4 s4 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS5 b5 s5 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS6 b6 s6 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS7 b7 s7 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bottom-plate keepers
* An off increment's bottom plate is tied to the top plate, so it neither
* loads the node nor holds charge. Left floating, it follows every large
* move of the node (1.5 V at wake-up) and leaks back over about 1 ms at
* 85 C, which moves the cut-off for that long. The keepers share one
* n-well on top, since this cell has no avdd pin.
XK1 b1 s1 top top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, only outruns the switch's leakage
XK2 b2 s2 top top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3 b3 s3 top top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4 b4 s4 top top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5 b5 s5 top top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6 b6 s6 top top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7 b7 s7 top top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimate of the shared n-well against the substrate
Cwwell top avss 15f

.ends
