* ---------------------------------------------------------------------
* drive.spice  driver, static trim code and SAR load around the filter
* ---------------------------------------------------------------------
* The including deck places the filter on inp inn outp outn vcm and
* tr0 tr1 tr2, and supplies avdd and the differential signal on sig
* (volts, differential). The trim code is set by the parameters b2 b1 b0.

.param b2=0 b1=1 b0=1

* driver, common mode from vcm
Edp drvp 0 vol='v(vcm) + 0.5*v(sig)'
Edn drvn 0 vol='v(vcm) - 0.5*v(sig)'
XRsp drvp inp 0 sky130_fd_pr__res_high_po_1p41 l=7
XRsn drvn inn 0 sky130_fd_pr__res_high_po_1p41 l=7

* static trim code at avdd level
Et2 tr2 0 avdd 0 {b2}
Et1 tr1 0 avdd 0 {b1}
Et0 tr0 0 avdd 0 {b0}

* SAR sampling capacitors, 2 pF per side
XCsp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCsn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
