* ---------------------------------------------------------------------
* out_switch.spice  transmission gates and their clock driver
* ---------------------------------------------------------------------
* A cell of its own, drawn apart and placed as a child in out_buffer, so
* that the behavioural model can drive the same switch from its fitted
* follower.

.subckt out_switch fp fn sample ena outp outn avdd avss

* switches
XSNp fp track outp avss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSPp fp hold outp avdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSNn fn track outn avss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSPn fn hold outn avdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* clock driver, first stage a NAND with ena
* ena low holds hold high and track low whatever sample does, so both
* halves of every switch stay open. The NAND is sized so that the
* sampling edge lands within 5 ps of the old inverter's at every corner.
XIN1 hold   sample nstack avss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.435  as=0.435  pd=3.58 ps=3.58
XIE1 nstack ena    avss   avss sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=0.5 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ w=1.5: in series with XIN1, keeps the pull-down of the old w=1 inverter
XIP1 hold   sample avdd   avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.1  l=0.5 ad=0.609  as=0.609  pd=4.78 ps=4.78
XIE2 hold   ena    avdd   avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ w=0.42: static pull-up of hold, least load on the clock edge
XIN2 track hold avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP2 track hold avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
