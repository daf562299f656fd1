* ---------------------------------------------------------------------
* trim_array.spice  MIM plates and bottom-plate switches of one bank
* ---------------------------------------------------------------------
* A cell of its own, drawn apart and placed as a child in trim_cap, so
* that the behavioural model drives the same plates and switches from
* its own decoder. s1 to s7 are the switch gates of the increments.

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

.ends
