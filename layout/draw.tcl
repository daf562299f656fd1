# ---------------------------------------------------------------------
# draw.tcl  layouts of the drawn leaf cells (make layout)
# ---------------------------------------------------------------------

# ---------------------------------------------------------------------
# gm_cell sizes
# ---------------------------------------------------------------------
# Total w and l as in the schematic. A device is drawn as slots of nf
# fingers each, so every finger is w / (nf * slots) wide. Keep each
# finger in the model bin of the whole device (w edges at 1, 3, 5, 7,
# 15 and 20 um for the 5 V NMOS, the same without 5 for the 5 V PMOS,
# 1 and 10 um for the native NMOS), or the extracted cell simulates
# differently. XMP is two halves in the schematic too, so the common-
# centroid pair keeps the bin of its 6.83 um fingers.
#   group  type             w      l    nf  slots
set gm_sizes {
    XMF    nfet_05v0_nvt    48.8   1    2   2
    XMA    nfet_05v0_nvt    1.22   20   1   1
    XMP    pfet_g5v0d10v5   13.664 16   1   2
    XMD    nfet_05v0_nvt    19.52  3    1   1
    XMK    nfet_05v0_nvt    46.85  3    2   2
    XMS    pfet_g5v0d10v5   11.71  2    1   1
    XME    nfet_g5v0d10v5   2      0.5  1   1
    XMU    pfet_g5v0d10v5   0.42   0.5  1   1
}
# XRD and XRK are wide because they set the matching of the mirror.
# Every segment adds a contact head in the extracted cell, and the
# deviation from linearity at ff_hot grows with their count.
#   group  model             l      segments
set gm_resistor_sizes {
    XRD    res_high_po_0p69  226.1  4
    XRK    res_high_po_1p41  194.8  4
    XRS    res_high_po_0p35  205.1  4
}

# ---------------------------------------------------------------------
# gm_cell connections and rows
# ---------------------------------------------------------------------
#   instance  group  drain  gate   source
set gm_devices {
    XMFp   XMF   avdd   inp    gp
    XMFn   XMF   avdd   inn    gn
    XMAp   XMA   gp     gp     sap
    XMAn   XMA   gn     gn     san
    XMEp   XME   sap    ena    avss
    XMEn   XME   san    ena    avss
    XMPp   XMP   dp     gp     avdd
    XMPn   XMP   dn     gn     avdd
    XMUp   XMU   gp     ena    avdd
    XMUn   XMU   gn     ena    avdd
    XMDp1  XMD   dp     dp     sdp1
    XMDp2  XMD   dp     dp     sdp2
    XMDp3  XMD   dp     dp     sdp3
    XMDn1  XMD   dn     dn     sdn1
    XMDn2  XMD   dn     dn     sdn2
    XMDn3  XMD   dn     dn     sdn3
    XMKp   XMK   outp   dp     skp
    XMKn   XMK   outn   dn     skn
    XMSp0  XMS   outp   vbp    ssp0
    XMSp1  XMS   outp   vcmfb  ssp1
    XMSp2  XMS   outp   vcmfb  ssp2
    XMSp3  XMS   outp   vcmfb  ssp3
    XMSn0  XMS   outn   vbp    ssn0
    XMSn1  XMS   outn   vcmfb  ssn1
    XMSn2  XMS   outn   vcmfb  ssn2
    XMSn3  XMS   outn   vcmfb  ssn3
}
#   instance  group  first  second
set gm_resistors {
    XRDp1  XRD   sdp1   avss
    XRDp2  XRD   sdp2   avss
    XRDp3  XRD   sdp3   avss
    XRDn1  XRD   sdn1   avss
    XRDn2  XRD   sdn2   avss
    XRDn3  XRD   sdn3   avss
    XRKp   XRK   skp    avss
    XRKn   XRK   skn    avss
    XRSp0  XRS   avdd   ssp0
    XRSp1  XRS   avdd   ssp1
    XRSp2  XRS   avdd   ssp2
    XRSp3  XRS   avdd   ssp3
    XRSn0  XRS   avdd   ssn0
    XRSn1  XRS   avdd   ssn1
    XRSn2  XRS   avdd   ssn2
    XRSn3  XRS   avdd   ssn3
}
# Rows from the top. Each row lists its slots from the left (a group
# name alone is a dummy), then the nets of the channel above it and of
# the channel below it, nearest first. A device with l=0.5 must find its
# drain and source nets on one side and its gate net alone on the other,
# because its gate stub would sit too close to a drain or source stub.
set gm_rows {
    {{XMF XMFp XMFn XMAp XMAn XMFn XMFp XMF XMEp XMEn}
     {avdd inp inn ena} {gp gn sap san avss}}
    {{XMS XMSp0 XMSn0 XMSp1 XMSn1 XMSp2 XMSn2 XMSp3 XMSn3 XMS XMUp XMUn}
     {ssp0 ssn0 ssp1 ssn1 ssp2 ssn2 ssp3 ssn3 avdd gp gn} {outp outn vbp vcmfb ena}}
    {{XMP XMPp XMPn XMP}
     {gp gn} {dp avdd dn}}
    {{XMP XMPn XMPp XMP}
     {dp avdd dn} {gp gn}}
    {{XMD XMDp1 XMDn1 XMKp XMKn XMDp2 XMDn2 XMKn XMKp XMDp3 XMDn3 XMD}
     {dp dn outp outn} {sdp1 sdn1 skp sdp2 sdn2 skn sdp3 sdn3 avss}}
    {{XRDp1 XRDn1 XRKp XRDp2 XRDn2 XRKn XRDp3 XRDn3
      XRSp0 XRSn0 XRSp1 XRSn1 XRSp2 XRSn2 XRSp3 XRSn3}
     {sdp1 sdn1 skp sdp2 sdn2 skn sdp3 sdn3 avss
      ssp0 ssn0 ssp1 ssn1 ssp2 ssn2 ssp3 ssn3 avdd} {}}
}
set gm_ports {inp inn outp outn vcmfb vbp ena avdd avss}

# ---------------------------------------------------------------------
# gm_in and gm_damp
# ---------------------------------------------------------------------
# Devices, resistors and ports as in gm_cell, with the sinks and sources
# resized. The diode resistors stay in four segments as in gm_cell and
# set the height of the resistor row. Every other resistor takes the
# fewest segments that fit that height, so an odd count ends on a track
# below the row.
set gm_in_sizes {
    XMF    nfet_05v0_nvt    48.8   1    2   2
    XMA    nfet_05v0_nvt    1.22   20   1   1
    XMP    pfet_g5v0d10v5   13.664 16   1   2
    XMD    nfet_05v0_nvt    19.52  3    1   1
    XMK    nfet_05v0_nvt    54.81  3    2   2
    XMS    pfet_g5v0d10v5   13.7   2    1   1
    XME    nfet_g5v0d10v5   2      0.5  1   1
    XMU    pfet_g5v0d10v5   0.42   0.5  1   1
}
set gm_in_resistor_sizes {
    XRD    res_high_po_0p69  203.5  4
    XRK    res_high_po_1p41  150.5  3
    XRS    res_high_po_0p35  175.2  4
}
set gm_in_rows [lreplace $gm_rows end end \
    {{XRDp1 XRDn1 XRKp XRDp2 XRDn2 XRKn XRDp3 XRDn3
      XRSp0 XRSn0 XRSp1 XRSn1 XRSp2 XRSn2 XRSp3 XRSn3}
     {sdp1 sdn1 skp sdp2 sdn2 skn sdp3 sdn3 avss
      ssp0 ssn0 ssp1 ssn1 ssp2 ssn2 ssp3 ssn3 avdd} {avss}}]

# XMS keeps one 16.51 um finger, since two would leave its bin.
set gm_damp_sizes {
    XMF    nfet_05v0_nvt    48.8   1    2   2
    XMA    nfet_05v0_nvt    1.22   20   1   1
    XMP    pfet_g5v0d10v5   13.664 16   1   2
    XMD    nfet_05v0_nvt    19.52  3    1   1
    XMK    nfet_05v0_nvt    66.06  3    2   2
    XMS    pfet_g5v0d10v5   16.51  2    1   1
    XME    nfet_g5v0d10v5   2      0.5  1   1
    XMU    pfet_g5v0d10v5   0.42   0.5  1   1
}
set gm_damp_resistor_sizes {
    XRD    res_high_po_0p69  226.1  4
    XRK    res_high_po_1p41  139.0  3
    XRS    res_high_po_0p35  145.4  3
}
# The source resistors start from avdd, so avdd has its track below
# this row alone and their three segments end on the ss tracks above.
set gm_damp_rows [lreplace $gm_rows end end \
    {{XRDp1 XRDn1 XRKp XRDp2 XRDn2 XRKn XRDp3 XRDn3
      XRSp0 XRSn0 XRSp1 XRSn1 XRSp2 XRSn2 XRSp3 XRSn3}
     {sdp1 sdn1 skp sdp2 sdn2 skn sdp3 sdn3 avss
      ssp0 ssn0 ssp1 ssn1 ssp2 ssn2 ssp3 ssn3} {avss avdd}}]

# ---------------------------------------------------------------------
# cmfb (sizes frozen)
# ---------------------------------------------------------------------
set cmfb_sizes {
    XMA    nfet_05v0_nvt    2      2    1   1
    XMT    nfet_g5v0d10v5   2      4    1   1
    XMP    pfet_g5v0d10v5   10     1    1   1
    XMU    pfet_g5v0d10v5   0.42   0.5  1   1
    XML    nfet_g5v0d10v5   0.42   0.5  1   1
}
set cmfb_resistor_sizes {
    XRA    res_high_po_0p35  67     2
    XRZ    res_high_po_0p35  105    2
}
set cmfb_devices {
    XMTa   XMT   taila  vbn    avss
    XMTb   XMT   tailb  vbn    avss
    XMNo   XMT   vcmfb  vbn    avss
    XMA1   XMA   nx     outp   sa1
    XMA2   XMA   ny     vcm    sa2
    XMB1   XMA   nx     outn   sb1
    XMB2   XMA   ny     vcm    sb2
    XMPy   XMP   ny     ny     avdd
    XMPx   XMP   nx     ny     avdd
    XMPo   XMP   vcmfb  nx     avdd
    XMUo   XMU   vcmfb  ena    avdd
    XMLp   XML   outp   enb    avss
    XMLn   XML   outn   enb    avss
}
set cmfb_resistors {
    XRA1   XRA   sa1    taila
    XRA2   XRA   sa2    taila
    XRB1   XRA   sb1    tailb
    XRB2   XRA   sb2    tailb
    XRZa   XRZ   nx     nz1
    XRZb   XRZ   nz1    nz2
    XRZc   XRZ   nz2    nz3
    XRZd   XRZ   nz3    nz4
}
set cmfb_rows {
    {{XMP XMPo XMPx XMPy XMP XMUo}
     {avdd vcmfb} {nx ny ena}}
    {{XMA XMA1 XMB2 XMA2 XMB1 XMA XMLp XMLn}
     {nx ny enb} {outp outn vcm sa1 sb2 sa2 sb1 avss}}
    {{XMT XMTa XMNo XMTb XMT}
     {taila tailb vcmfb} {vbn avss}}
    {{XRA1 XRA2 XRB1 XRB2 XRZa XRZb XRZc XRZd}
     {sa1 sa2 sb1 sb2 taila tailb nx nz1 nz2 nz3 nz4} {}}
}
# MIM capacitor right of the rows, since it is in no row
#   instance  w   l   top   bottom
set cmfb_caps {
    XCC    45  45  nz4   vcmfb
}
set cmfb_ports {outp outn vcm vcmfb vbn ena enb avdd avss}

# ---------------------------------------------------------------------
# cm_ref sizes (frozen)
# ---------------------------------------------------------------------
# The followers keep their 20 um fingers in the wide native bin, and
# every 16 um mirror unit and 3.733 um PMOS is one finger for the same
# reason.
set cm_ref_sizes {
    XF     nfet_05v0_nvt    40     1    1   2
    XA     nfet_05v0_nvt    1      20   1   1
    XW     nfet_g5v0d10v5   2      0.5  1   1
    XWK    nfet_g5v0d10v5   8      0.5  1   1
    XL     nfet_g5v0d10v5   0.42   0.5  1   1
    XP     pfet_g5v0d10v5   3.733  16   1   1
    XD     nfet_05v0_nvt    16     3    1   1
    XK     nfet_05v0_nvt    8      3    1   1
    XB     pfet_g5v0d10v5   4      2    1   1
    XU     pfet_g5v0d10v5   0.42   0.5  1   1
}
# Segments near 90 um keep the resistor row about as tall as the
# transistor rows are wide. Odd counts put the two ends of a unit on
# opposite channels, so the divider taps alternate above and below.
set cm_ref_resistor_sizes {
    XRU    res_high_po_0p69  275.6  3
    XRH    res_high_po_0p69  550.2  6
    XRB    res_high_po_0p35  600.3  7
    XRV    res_high_po_0p35  250    3
    XRT    res_high_po_0p35  1      1
}

# ---------------------------------------------------------------------
# cm_ref connections and rows
# ---------------------------------------------------------------------
set cm_ref_devices {
    XMF    XF    avdd   sense  gr
    XMFR   XF    avdd   vt     vg
    XMA    XA    gr     gr     ga
    XMAR   XA    vg     vg     gar
    XSA    XW    ga     ena    avss
    XSAR   XW    gar    ena    avss
    XSV    XW    vd     ena    avss
    XSK    XWK   kr     ena    avss
    XEcm   XL    vcm    enb    avss
    XMP    XP    dr     gr     avdd
    XMR    XP    dq     vg     avdd
    XMC    XP    vcm    gr     avdd
    XMD    XD    dr     dr     sd
    XMQ    XD    dq     dq     sq
    XMS    XD    vcm    dq     ss
    XMK    XK    vbp    dr     sk
    XMB1   XB    vbp    vbp    sb1
    XMB2   XB    vbp    vbp    sb2
    XEgr   XU    gr     ena    avdd
    XEvg   XU    vg     ena    avdd
    XEbp   XU    vbp    ena    avdd
}
set cm_ref_resistors {
    XRD    XRU   sd     avss
    XRQ    XRU   sq     avss
    XRS    XRU   ss     avss
    XRK    XRH   sk     kr
    XRB1   XRB   sb1    avdd
    XRB2   XRB   sb2    avdd
    XRV0   XRT   avdd   v0
    XRV1   XRV   v0     v1
    XRV2   XRV   v1     v2
    XRV3   XRV   v2     v3
    XRV4   XRV   v3     v4
    XRV5   XRV   v4     v5
    XRV6   XRV   v5     vt
    XRV7   XRV   vt     w1
    XRV8   XRV   w1     w2
    XRV9   XRV   w2     w3
    XRV10  XRV   w3     w4
    XRV11  XRV   w4     vd
}
# The divider's ratio is vcm, so its units sit in one row between two
# dummies. That row is placed on top, so that the nets of the replica
# loop do not run past it. Each capacitor plate is tied to the lowest
# track of its net, and a plate tied in the n-well would cross the well
# ring, so the last row holds vcm and avss.
set cm_ref_rows {
    {{XRK XRD XRQ XRS XRB1 XRB2 XRV0 XRV XRV1 XRV2 XRV3 XRV4 XRV5 XRV6
      XRV7 XRV8 XRV9 XRV10 XRV11 XRV}
     {avss avdd v1 v3 v5 w1 w3 vd}
     {sd sq ss sk kr sb1 sb2 v0 v2 v4 vt w2 w4 avss}}
    {{XP XMP XMR XMC XP}
     {gr vg} {dr dq vcm avdd}}
    {{XB XMB1 XMB2 XB XEgr XEvg XEbp}
     {ena} {vbp sb1 sb2 gr vg avdd}}
    {{XF XMF XMFR XMA XMAR XMFR XMF XF XSA XSAR XSV XSK XEcm}
     {avdd sense vt ena enb} {gr vg ga gar vd kr vcm avss}}
    {{XD XMK XMD XMQ XMS XD}
     {dr dq vbp} {vcm sd sq ss sk avss}}
}
# MIM capacitor right of the rows, the dominant pole of the replica loop
#   instance  w   l   top   bottom
set cm_ref_caps {
    XCC    30  30  vcm   avss
}
set cm_ref_ports {vcm sense vbp ena enb avdd avss}

# ---------------------------------------------------------------------
# bias_core sizes (frozen)
# ---------------------------------------------------------------------
# A 4 um PMOS finger cut in two would leave its model bin, so MP1 and
# MP2 are one finger each, side by side between dummies.
set bias_core_sizes {
    XN     nfet_g5v0d10v5   2      4    1   1
    XNK    nfet_g5v0d10v5   2      1    1   1
    XNE    nfet_g5v0d10v5   0.42   0.5  1   1
    XNI    nfet_g5v0d10v5   1      0.5  1   1
    XP     pfet_g5v0d10v5   4      4    1   1
    XPW    pfet_g5v0d10v5   0.42   20   1   1
    XPE    pfet_g5v0d10v5   0.42   0.5  1   1
    XPI    pfet_g5v0d10v5   2      0.5  1   1
}
set bias_core_resistor_sizes {
    XR     res_high_po_0p35  30     1
}

# ---------------------------------------------------------------------
# bias_core connections and rows
# ---------------------------------------------------------------------
set bias_core_devices {
    XMN1a  XN    vbn    vbn    avss
    XMN2a  XN    vp     vbn    nsrc
    XMN2b  XN    vp     vbn    nsrc
    XMN2c  XN    vp     vbn    nsrc
    XMN2d  XN    vp     vbn    nsrc
    XMNS   XN    kick   vbn    avss
    XMNK   XNK   vp     kick   avss
    XMEn   XNE   vbn    enb    avss
    XMEk   XNE   kick   enb    avss
    XIEn   XNI   enb    ena    avss
    XMP1   XP    vbn    vp     avdd
    XMP2   XP    vp     vp     avdd
    XMPWa  XPW   kick   enb    nwk
    XMPWb  XPW   nwk    enb    avdd
    XMEp   XPE   vp     ena    avdd
    XIEp   XPI   enb    ena    avdd
}
set bias_core_resistors {
    XRS    XR    nsrc   avss
}
# The 1:4 ratio sets the current, so the diode sits in the middle of
# its four copies.
set bias_core_rows {
    {{XP XMP1 XMP2 XP}
     {vp} {vbn avdd}}
    {{XMPWa XMPWb XMEp XIEp}
     {ena} {kick enb nwk vp avdd}}
    {{XN XMN2a XMN2b XMN1a XMN2c XMN2d XN XIEn}
     {vp vbn ena} {nsrc avss enb}}
    {{XMNS XMNK XMEn XMEk}
     {enb} {kick vbn vp avss}}
    {{XR XRS XR}
     {nsrc avss} {avss}}
}
set bias_core_ports {vbn ena enb avdd avss}

# ---------------------------------------------------------------------
# out_switch (sizes frozen)
# ---------------------------------------------------------------------
# Every device is one finger, so each keeps its own model bin.
set switch_sizes {
    XSN    nfet_g5v0d10v5   3      0.5  1   1
    XSP    pfet_g5v0d10v5   6      0.5  1   1
    XIN1   nfet_g5v0d10v5   1.5    0.5  1   1
    XIP1   pfet_g5v0d10v5   2.1    0.5  1   1
    XIE2   pfet_g5v0d10v5   0.42   0.5  1   1
    XIN2   nfet_g5v0d10v5   2      0.5  1   1
    XIP2   pfet_g5v0d10v5   4      0.5  1   1
}
# The n side of each switch is listed source first, so that it draws as
# the mirror image of the p side.
set switch_devices {
    XSNp   XSN    fp     track  outp
    XSNn   XSN    outn   track  fn
    XSPp   XSP    fp     hold   outp
    XSPn   XSP    outn   hold   fn
    XIN1   XIN1   hold   sample nstack
    XIE1   XIN1   nstack ena    avss
    XIP1   XIP1   hold   sample avdd
    XIE2   XIE2   hold   ena    avdd
    XIN2   XIN2   track  hold   avss
    XIP2   XIP2   track  hold   avdd
}
# The switches are mirrored about x = 6.8, with the clock driver in the
# middle rows. Both switch rows face a channel of the four signal nets
# alone, so each transmission gate joins there and no clock track runs
# beside one side only. The pins are mirrored too, with each input and
# a supply between its output and the clock pins.
set switch_rows {
    {{4.38 XIP1 XIE2 XIP2}
     {hold avdd track} {sample ena hold}}
    {{XSPp 10.64 XSPn}
     {} {fp fn outp outn}}
    {{XSNp 10.64 XSNn}
     {} {track hold nstack avss}}
    {{4.38 XIN1 XIE1 XIN2}
     {} {sample ena hold}}
}
#   port    pin x
set switch_ports {
    {fp     2.2}
    {fn     11.4}
    {sample 3.8}
    {ena    9.8}
    {outp   1.4}
    {outn   12.2}
    {avdd   3.0}
    {avss   10.6}
}

# ---------------------------------------------------------------------
# out_buffer (sizes frozen)
# ---------------------------------------------------------------------
set buffer_sizes {
    XMF    nfet_05v0_nvt    10     1    1   1
    XMK    nfet_g5v0d10v5   2      4    1   1
}
set buffer_devices {
    XMFp   XMF    avdd   inp    fp
    XMFn   XMF    fn     inn    avdd
    XMKp1  XMK    fp     vbn    avss
    XMKn1  XMK    avss   vbn    fn
}
# Followers and sinks are mirrored about x = 7.36, and out_switch is
# placed with its own axis there.
set buffer_rows {
    {{XMKp1 XMFp XMFn XMKn1}
     {avdd inp inn vbn} {fp fn avss sample ena outp outn avdd}}
    {{Xsw}
     {} {}}
}
#   instance  cell        x     joins
set buffer_children {
    Xsw    out_switch  0.56  {fp fp fn fn sample sample ena ena outp outp outn outn avdd avdd avss avss}
}
set buffer_ports {inp inn sample outp outn vbn ena avdd avss}

# ---------------------------------------------------------------------
# trim_array (sizes frozen)
# ---------------------------------------------------------------------
set array_sizes {
    XS     nfet_g5v0d10v5   3      0.5  1   1
    XK     pfet_g5v0d10v5   0.42   0.5  1   1
}
set array_devices {
    XS1    XS     b1     s1     avss
    XS2    XS     b2     s2     avss
    XS3    XS     b3     s3     avss
    XS4    XS     b4     s4     avss
    XS5    XS     b5     s5     avss
    XS6    XS     b6     s6     avss
    XS7    XS     b7     s7     avss
    XK1    XK     b1     s1     top
    XK2    XK     b2     s2     top
    XK3    XK     b3     s3     top
    XK4    XK     b4     s4     top
    XK5    XK     b5     s5     top
    XK6    XK     b6     s6     top
    XK7    XK     b7     s7     top
}
#   instance  w      l      top   bottom
set array_caps {
    XC0    62.58  62.58  top   avss
    XC1    27.13  27.13  top   b1
    XC2    29.48  29.48  top   b2
    XC3    32.04  32.04  top   b3
    XC4    34.82  34.82  top   b4
    XC5    37.84  37.84  top   b5
    XC6    41.11  41.11  top   b6
    XC7    44.67  44.67  top   b7
}
# The plates sit in two rows with their switches outside and the
# keepers between them. The keepers of both rows share one small n-well
# on top at the right end, since a wide well would load the node, and
# the plates run largest first from the left, so the longest keeper
# lines go to the largest plates of each row. The gaps in a switch row
# put each switch's drain right at its plate's bottom riser (0.455 um
# right of the plate's left edge), and the pins rise left of the upper
# plates.
set array_rows {
    {{72.695 XS7 46.05 XS6}
     {s7 s6} {b7 b6 avss}}
    {{6.4 {XC0 up} {XC7 up} {XC6 up}}
     {} {b7 b6 top}}
    {{166.0 XK7 XK6}
     {} {s7 s6 s5 s4 s3 s2 s1} top}
    {{166.0 XK5 XK4 XK3 XK2 XK1}
     {} {top b5 b4 b3 b2 b1} top}
    {{1.6 XC5 XC4 XC3 XC2 XC1}
     {} {b5 b4 b3 b2 b1 avss}}
    {{2.055 XS5 39.22 XS4 36.2 XS3 33.42 XS2 30.86 XS1}
     {} {s5 s4 s3 s2 s1}}
}
#   port   pin x
set array_ports {
    {top    1.6}
    {s1     2.4}
    {s2     3.2}
    {s3     4.0}
    {s4     4.8}
    {s5     5.6}
    {s6     6.4}
    {s7     7.2}
    {avss   0.8}
}

# ---------------------------------------------------------------------
# trim_cap (sizes frozen)
# ---------------------------------------------------------------------
set trim_sizes {
    XAP    pfet_g5v0d10v5   2      0.5  1   1
    XAN    nfet_g5v0d10v5   1      0.5  1   1
}
set trim_devices {
    XA1p1  XAP    a1x    t0     avdd
    XA1p2  XAP    a1y    t1     a1x
    XA1p3  XAP    nth1   t2     a1y
    XA1n1  XAN    nth1   t0     avss
    XA1n2  XAN    nth1   t1     avss
    XA1n3  XAN    nth1   t2     avss
    XI1p   XAP    th1    nth1   avdd
    XI1n   XAN    th1    nth1   avss
    XA2p1  XAP    a2x    t1     avdd
    XA2p2  XAP    nth2   t2     a2x
    XA2n1  XAN    nth2   t1     avss
    XA2n2  XAN    nth2   t2     avss
    XI2p   XAP    th2    nth2   avdd
    XI2n   XAN    th2    nth2   avss
    XA3p1  XAP    a3x    t1     avdd
    XA3p2  XAP    a3x    t0     avdd
    XA3p3  XAP    nth3   t2     a3x
    XA3n1  XAN    nth3   t1     a3y
    XA3n2  XAN    a3y    t0     avss
    XA3n3  XAN    nth3   t2     avss
    XI3p   XAP    th3    nth3   avdd
    XI3n   XAN    th3    nth3   avss
    XA5p1  XAP    nth5   t1     a5x
    XA5p2  XAP    a5x    t0     avdd
    XA5p3  XAP    nth5   t2     avdd
    XA5n1  XAN    a5y    t1     avss
    XA5n2  XAN    a5y    t0     avss
    XA5n3  XAN    nth5   t2     a5y
    XI5p   XAP    th5    nth5   avdd
    XI5n   XAN    th5    nth5   avss
    XA6p1  XAP    nth6   t2     avdd
    XA6p2  XAP    nth6   t1     avdd
    XA6n1  XAN    nth6   t2     a6x
    XA6n2  XAN    a6x    t1     avss
    XI6p   XAP    th6    nth6   avdd
    XI6n   XAN    th6    nth6   avss
    XA7p1  XAP    nth7   t2     avdd
    XA7p2  XAP    nth7   t1     avdd
    XA7p3  XAP    nth7   t0     avdd
    XA7n1  XAN    nth7   t2     a7x
    XA7n2  XAN    a7x    t1     a7y
    XA7n3  XAN    a7y    t0     avss
    XI7p   XAP    th7    nth7   avdd
    XI7n   XAN    th7    nth7   avss
}
# The decoder is one PMOS and one NMOS row facing one channel, gate by
# gate. The NMOS row is set 0.94 um right, so that no drain or source
# stub coming up runs within 0.5 um of a gate stub coming down.
set trim_rows {
    {{XA1p1 XA1p2 XA1p3 XI1p XA2p1 XA2p2 XI2p XA3p1 XA3p2 XA3p3 XI3p
      XA5p1 XA5p2 XA5p3 XI5p XA6p1 XA6p2 XI6p XA7p1 XA7p2 XA7p3 XI7p}
     {avdd a1x a1y a2x a3x a5x nth1 nth2 nth3 nth5 nth6 nth7
      th1 th2 th3 th5 th6 th7}
     {t0 t1 t2 nth1 nth2 nth3 nth5 nth6 nth7
      th1 th2 th3 th5 th6 th7 a3y a5y a6x a7x a7y avss}}
    {{0.94 XA1n1 XA1n2 XA1n3 XI1n XA2n1 XA2n2 XI2n XA3n1 XA3n2 XA3n3 XI3n
      XA5n1 XA5n2 XA5n3 XI5n XA6n1 XA6n2 XI6n XA7n1 XA7n2 XA7n3 XI7n}
     {} {t0 t1 nth1 nth2 nth3 nth5 nth6 nth7 t2 th1 th2 th3 th5 th6 th7 top avss}}
    {{Xarray}
     {} {}}
}
#   instance  cell        x     joins
set trim_children {
    Xarray trim_array  0     {top top s1 th1 s2 th2 s3 th3 s4 t2 s5 th5 s6 th6 s7 th7 avss avss}
}
set trim_ports {top t0 t1 t2 avdd avss}

# ---------------------------------------------------------------------
# Drawing rules
# ---------------------------------------------------------------------
set track_pitch   0.8
set track_width   0.3
set slot_gap      0.8
set segment_gap   0.65
set trunk_pitch   0.8
set contact_pitch 0.29
set row_clear     0.5
set well_gap      3.0
set tap_space     1.6
set well_space    2.0
set plate_gap     1.4
set plate_clear   0.5
set pin_rise      0.6

# ---------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------
proc on_grid {x} {return [expr {round($x * 200.0) / 200.0}]}

proc rect {x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

proc paint_rect {layer x1 y1 x2 y2} {
    rect $x1 $y1 $x2 $y2
    paint $layer
}

# A centre off the grid can round the cut to 0.255 um, which via1_draw
# drops with only a warning, so the centre is snapped first.
proc via1 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc m2_line {x y1 y2} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    paint_rect m2 [expr {$x - 0.13}] [expr {$y1 - 0.13}] [expr {$x + 0.13}] [expr {$y2 + 0.13}]
}

# Gate poly contact centre sits this far out from the diffusion edge
proc gate_offset {type} {
    if {[string match pfet* $type]} {return 0.32}
    return 0.275
}

# One subcell per distinct device, centred on its origin. A cell that an
# earlier leaf wrote to GDS is reloaded before reuse, because Magic
# writes it a second time without the resistor implant (RPM).
proc generated_cell {name model params} {
    if {[lsearch [cellname list allcells] $name] >= 0} {
        flush $name
        return $name
    }
    load $name
    box values 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${model}_defaults]
    sky130::sky130_fd_pr__${model}_draw [dict merge $defaults $params]
    save $name
    return $name
}

proc device_cell {type w l nf} {
    generated_cell [string map {. p} "${type}_w${w}_l${l}_f${nf}"] $type \
        [dict create w $w l $l nf $nf guard 0 topc 1 botc 1]
}

proc resistor_cell {model l} {
    generated_cell [string map {. p} "${model}_l${l}"] $model \
        [dict create l $l nx 1 guard 0]
}

# The generator caps the MIM at 30 um a side, so it is drawn directly.
proc cap_cell {w l} {
    set name [string map {. p} "cap_mim_m3_1_w${w}_l${l}"]
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    load $name
    box values 0 0 0 0
    set defaults [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge $defaults \
        [dict create w $w l $l]]
    save $name
    return $name
}

# Plate riser on metal3 (bottom) or metal4 (top), with the via stack
# down to a metal1 track at its far end
proc plate_riser {layer x y1 y2} {
    if {$layer eq "m4"} {
        paint_rect m4 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] \
            [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
        rect [expr {$x - 0.2}] [expr {$y2 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
        sky130::via3_draw
        paint_rect m3 [expr {$x - 0.4}] [expr {$y2 - 0.4}] [expr {$x + 0.4}] [expr {$y2 + 0.4}]
    } else {
        paint_rect m3 [expr {$x - 0.25}] [expr {min($y1, $y2) - 0.2}] \
            [expr {$x + 0.25}] [expr {max($y1, $y2) + 0.2}]
    }
    rect [expr {$x - 0.2}] [expr {$y2 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    sky130::via2_draw
    via1 $x $y2
}

# Tap diffusion is drawn 0.29 um wide so that its thick-oxide layer
# meets the 0.6 um minimum width.
proc tap_line {x1 x2 y contact diffusion} {
    paint_rect $diffusion [expr {$x1 - 0.145}] [expr {$y - 0.145}] \
        [expr {$x2 + 0.145}] [expr {$y + 0.145}]
    paint_rect li [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    paint_rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] \
        [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

proc tap_column {x y1 y2 contact diffusion} {
    paint_rect $diffusion [expr {$x - 0.145}] [expr {$y1 - 0.145}] \
        [expr {$x + 0.145}] [expr {$y2 + 0.145}]
    paint_rect li [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
    paint_rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.3}] \
        [expr {$x + 0.085}] [expr {$y2 - 0.3}]
}

proc tap_ring {x1 y1 x2 y2 contact diffusion} {
    tech unlock *
    tap_line $x1 $x2 $y1 $contact $diffusion
    tap_line $x1 $x2 $y2 $contact $diffusion
    tap_column $x1 $y1 $y2 $contact $diffusion
    tap_column $x2 $y1 $y2 $contact $diffusion
    tech revert
}

proc place {cell x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# ---------------------------------------------------------------------
# Block drawing
# ---------------------------------------------------------------------
# Every terminal is brought up or down on metal2 to a metal1 track of
# its net in the channel next to its row. Tracks of one net in several
# channels meet on a metal2 trunk left of the rows; avss tracks end on
# the substrate ring instead.
#
# A row may name its well net after its channels (avdd if left out),
# and one with no nets above shares the channel below the row before
# it. A number in a row is an empty space in um. A capacitor sits on the
# row's lower edge, or on its upper edge when given as {name up}, and
# each plate reaches every track of its net next to the row. A child
# brings its pins up to the channel above, and a port given with an x
# gets such a pin on the top edge.
proc draw_block {top sizes resistor_sizes devices resistors rows ports {caps {}} {children {}}} {
    global track_pitch track_width slot_gap segment_gap trunk_pitch
    global contact_pitch row_clear well_gap tap_space well_space pin_rise drawn
    global plate_gap plate_clear

    set device {}
    set resistor {}
    set resistor_size {}
    set capacitor {}
    set child {}
    set pins {}
    foreach port $ports {
        if {[llength $port] > 1} {dict set pins {*}$port}
    }
    set ports [lmap port $ports {lindex $port 0}]
    foreach {name w l upper lower} $caps {
        dict set capacitor $name [list $w $l $upper $lower]
    }
    foreach {name cell x joins} $children {
        if {![dict exists $drawn $cell]} {error "$top: child $cell is not drawn yet"}
        dict set child $name [list $cell $x $joins]
    }

    foreach {group type w l nf slots} $sizes {
        dict set size $group [list $type $w $l $nf $slots]
    }
    foreach {group model l segments} $resistor_sizes {
        dict set resistor_size $group [list $l $segments]
    }
    foreach {name group d g s} $devices {
        dict set device $name [list $group $d $g $s]
    }
    foreach {name group a b} $resistors {
        dict set resistor $name [list $group $a $b]
    }

    # subcells, before the top cell is opened
    foreach {group type w l nf slots} $sizes {
        set finger_w [expr {$w / double($nf * $slots)}]
        set finger_w [expr {round($finger_w * 100.0) / 100.0}]
        dict set cell_of $group [device_cell $type $finger_w $l $nf]
        dict set cell_of dummy_$group [device_cell $type $finger_w $l 1]
        dict set finger_width $group $finger_w
    }
    foreach {group model l segments} $resistor_sizes {
        set seg_l [on_grid [expr {$l / double($segments)}]]
        dict set cell_of $group [resistor_cell $model $seg_l]
        dict set segment_length $group $seg_l
        set body_w [dict get [sky130::sky130_fd_pr__${model}_defaults] w]
        dict set segment_pitch $group [expr {$body_w + $segment_gap}]
    }

    # one capacitor in no row sits right of the rows, as in cmfb
    set in_rows [lmap slot [concat {*}[lmap row $rows {lindex $row 0}]] {lindex $slot 0}]
    dict for {name plate} $capacitor {
        lassign $plate w l
        dict set cap_cell_of $name [cap_cell $w $l]
        if {[lsearch -exact $in_rows $name] < 0} {
            if {[info exists capcell]} {error "$top: more than one capacitor outside the rows"}
            lassign $plate cap_w cap_l cap_top cap_bottom
            set capcell [dict get $cap_cell_of $name]
        }
    }

    load $top
    set tracks {}
    set ytop 0.0
    set xmax 0.0
    set tap_lines {}
    set well_rows {}
    set well_left {}
    set well_right {}
    set track_y {}
    set track_x {}
    set track_seen {}
    set extra_tracks {}
    set plate_reach {}
    set child_left {}
    set count [expr {[dict size $device] + [dict size $resistor] + [dict size $capacitor]}]

    foreach row $rows {
        lassign $row slots above below well
        if {$well eq ""} {set well avdd}

        # slots from the left
        set items {}
        set x 0.0
        set half 0.0
        set is_pmos 0
        foreach slot $slots {
            if {[string is double -strict $slot]} {
                set x [expr {$x + $slot}]
                continue
            }
            set edge -1
            if {[lindex $slot 1] eq "up"} {
                set edge 1
                set slot [lindex $slot 0]
            }
            if {[dict exists $capacitor $slot]} {
                lassign [dict get $capacitor $slot] w l
                set half [expr {max($half, $l / 2.0 + 0.2 + $plate_clear)}]
                lappend items [list cap $slot $x $edge]
                set x [expr {$x + $w + 1.86 + $plate_gap}]
                continue
            }
            if {[dict exists $child $slot]} {
                lassign [dict get $child $slot] cell ox
                lassign [dict get $drawn $cell bbox] bx1 by1 bx2 by2
                set half [expr {max($half, ($by2 - $by1) / 2.0)}]
                lappend items [list child $slot]
                lappend child_left [expr {$ox + $bx1}]
                set x [expr {max($x, $ox + $bx2 + $slot_gap)}]
                continue
            }
            if {[dict exists $resistor $slot] || [dict exists $resistor_size $slot]} {
                if {[dict exists $resistor $slot]} {
                    lassign [dict get $resistor $slot] group a b
                    lassign [dict get $resistor_size $group] l segments
                } else {
                    # a group alone is a dummy of one segment with both
                    # ends on avss, since a floating one fails LVS
                    lassign [list $slot avss avss 1] group a b segments
                }
                set seg_l [dict get $segment_length $group]
                set pitch [dict get $segment_pitch $group]
                set ends [expr {$seg_l / 2.0 + 2.1}]
                set half [expr {max($half, $ends + 0.1)}]
                lappend items [list res $group $x $a $b $segments $seg_l $pitch]
                set x [expr {$x + $segments * $pitch}]
            } else {
                if {[dict exists $device $slot]} {
                    lassign [dict get $device $slot] group d g s
                    set nf [lindex [dict get $size $group] 3]
                    set cell [dict get $cell_of $group]
                } else {
                    set group $slot
                    set type [lindex [dict get $size $group] 0]
                    set rail [expr {[string match pfet* $type] ? "avdd" : "avss"}]
                    lassign [list $rail $rail $rail] d g s
                    set nf 1
                    set cell [dict get $cell_of dummy_$group]
                }
                lassign [dict get $size $group] type w l
                if {[string match pfet* $type]} {set is_pmos 1}
                set finger_w [dict get $finger_width $group]
                set pitch [expr {$l + $contact_pitch}]
                set width [expr {$nf * $pitch + 0.29}]
                set gate_y [expr {$finger_w / 2.0 + [gate_offset $type]}]
                set half [expr {max($half, $gate_y + 0.3)}]
                lappend items [list mos $cell [expr {$x + $width / 2.0}] \
                    $x $nf $pitch $finger_w $l $gate_y $d $g $s]
                set x [expr {$x + $width + $slot_gap}]
            }
        }
        set xmax [expr {max($xmax, $x)}]
        set well_net [expr {$is_pmos ? $well : ""}]
        if {$is_pmos} {
            set mos_x [lmap item $items {
                if {[lindex $item 0] ne "mos"} {continue}
                lindex $item 3
            }]
            set left [tcl::mathfunc::min {*}$mos_x]
            set right $x
            if {[dict exists $well_left $well]} {
                set left [expr {min($left, [dict get $well_left $well])}]
                set right [expr {max($right, [dict get $well_right $well])}]
            }
            dict set well_left $well $left
            dict set well_right $well $right
        }

        # row position, with tap lines above and below MOS rows
        set top_h [expr {[llength $above] * $track_pitch + $row_clear}]
        set bottom_h [expr {[llength $below] * $track_pitch + $row_clear}]
        set has_mos [expr {[lsearch -exact [lmap item $items {lindex $item 0}] mos] >= 0}]
        set tap [expr {$has_mos ? $tap_space : 0.0}]
        set top_h [expr {$top_h + $tap}]
        set bottom_h [expr {$bottom_h + $tap}]
        if {[info exists was_well] && $well_net ne $was_well} {
            if {$well_net ne "" && [dict exists $well_rows $well_net]} {
                error "$top: rows of the $well_net well are not together"
            }
            # each well reaches 0.9 um past its rows
            if {$well_net ne "" && $was_well ne ""} {
                set ytop [expr {$ytop - $well_space - 1.8}]
            } else {
                set ytop [expr {$ytop - $well_gap}]
            }
        }
        set was_well $well_net
        if {$is_pmos} {
            dict lappend well_rows $well [list $ytop [expr {$ytop - $top_h - 2 * $half - $bottom_h}]]
        }
        set yc [expr {$ytop - $top_h - $half}]
        set ytop [expr {$yc - $half - $bottom_h}]
        if {$has_mos} {
            lappend tap_lines [list $well_net [expr {$yc - $half - $tap / 2.0}]]
            lappend tap_lines [list $well_net [expr {$yc + $half + $tap / 2.0}]]
        }
        set i 0
        foreach net $above {
            set y [expr {$yc + $half + $tap + $row_clear + $i * $track_pitch}]
            dict set track_y above $net $y
            incr i
        }
        set i 0
        foreach net $below {
            set y [expr {$yc - $half - $tap - $row_clear - $i * $track_pitch}]
            dict set track_y below $net $y
            incr i
        }
        if {$above eq {} && [info exists shared]} {
            dict set track_y above $shared
        }

        # devices and terminal vias
        set stubs {}
        foreach item $items {
            if {[lindex $item 0] eq "cap"} {
                lassign $item kind name x0 edge
                lassign [dict get $capacitor $name] w l upper lower
                set cx [on_grid [expr {$x0 + $w / 2.0 + 0.93}]]
                set cy [on_grid [expr {$yc + $edge * ($half - $l / 2.0 - 0.2 - $plate_clear)}]]
                place [dict get $cap_cell_of $name] $cx $cy

                # bottom plate near its left edge, top plate at its middle
                foreach net [list $lower $upper] px [list [expr {$x0 + 0.6}] $cx] layer {m3 m4} {
                    set reached {}
                    foreach side {above below} sign {1 -1} {
                        if {![dict exists $track_y $side $net]} {continue}
                        set ty [dict get $track_y $side $net]
                        plate_riser $layer $px [expr {$cy + $sign * ($l / 2.0 - 0.5)}] $ty
                        dict lappend track_x "$side $net" $px
                        lappend reached $ty
                    }
                    if {$reached eq {}} {error "$top: $name plate $net has no track next to its row"}
                    dict lappend plate_reach $net [lsort -real $reached]
                }
                continue
            }
            if {[lindex $item 0] eq "child"} {
                lassign $item kind name
                lassign [dict get $child $name] cell ox joins
                lassign [dict get $drawn $cell bbox] bx1 by1 bx2 by2
                set ox [on_grid $ox]
                set oy [on_grid [expr {$yc - ($by1 + $by2) / 2.0}]]
                place $cell $ox $oy
                set pin_y [expr {$oy + [dict get $drawn $cell pin_top]}]
                dict for {port px} [dict get $drawn $cell pins] {
                    if {![dict exists $joins $port]} {error "$top: port $port of $name is not joined"}
                    lappend stubs [list [expr {$ox + $px}] $pin_y above [dict get $joins $port] pin]
                }
                incr count [dict get $drawn $cell devices]
                continue
            }
            if {[lindex $item 0] eq "mos"} {
                lassign $item kind cell xc x0 nf pitch finger_w l gate_y d g s
                place $cell $xc $yc
                for {set k 0} {$k <= $nf} {incr k} {
                    set net [expr {$k % 2 == 0 ? $d : $s}]
                    set cx [expr {$x0 + 0.145 + $k * $pitch}]
                    if {[dict exists $track_y above $net]} {
                        set vy [expr {$yc + $finger_w / 2.0 - 0.13}]
                        lappend stubs [list $cx $vy above $net]
                    } else {
                        set vy [expr {$yc - $finger_w / 2.0 + 0.13}]
                        lappend stubs [list $cx $vy below $net]
                    }
                }
                set g0 [expr {$x0 + 0.145 + $pitch / 2.0}]
                set g1 [expr {$g0 + ($nf - 1) * $pitch}]
                foreach sign {1 -1} {
                    if {$nf > 1} {
                        set gy [expr {$yc + $sign * $gate_y}]
                        paint_rect m1 [expr {$g0 - $l / 2.0 + 0.02}] [expr {$gy - 0.115}] \
                            [expr {$g1 + $l / 2.0 - 0.02}] [expr {$gy + 0.115}]
                    }
                }
                set gx [expr {$g0 + ($nf / 2) * $pitch}]
                if {[dict exists $track_y below $g]} {
                    lappend stubs [list $gx [expr {$yc - $gate_y}] below $g]
                } else {
                    lappend stubs [list $gx [expr {$yc + $gate_y}] above $g]
                }
            } else {
                lassign $item kind group x0 a b segments seg_l pitch
                set cell [dict get $cell_of $group]
                # end pads reach 2.05 um past the body ends
                set pad [expr {$seg_l / 2.0 + 1.0}]
                set strap [expr {$seg_l / 2.0 + 1.8}]
                set side [expr {[dict exists $track_y above $a] ? 1 : -1}]
                for {set j 0} {$j < $segments} {incr j} {
                    set sx [expr {$x0 + ($j + 0.5) * $pitch}]
                    place $cell $sx $yc
                    if {$j == 0} {
                        lappend stubs [list $sx [expr {$yc + $side * $pad}] \
                            [expr {$side > 0 ? "above" : "below"}] $a]
                    }
                    if {$j == $segments - 1} {
                        set end [expr {$segments % 2 == 0 ? $side : -$side}]
                        lappend stubs [list $sx [expr {$yc + $end * $pad}] \
                            [expr {$end > 0 ? "above" : "below"}] $b]
                    } else {
                        set end [expr {$j % 2 == 0 ? -$side : $side}]
                        set sy [expr {$yc + $end * $strap}]
                        paint_rect m1 [expr {$sx - 0.125}] [expr {$sy - 0.25}] \
                            [expr {$sx + $pitch + 0.125}] [expr {$sy + 0.25}]
                    }
                }
            }
        }

        # metal2 stubs to the tracks
        foreach stub $stubs {
            lassign $stub sx sy side net kind
            if {![dict exists $track_y $side $net]} {
                error "$top: net $net has no track $side its row"
            }
            set ty [dict get $track_y $side $net]
            if {$kind ne "pin"} {via1 $sx $sy}
            via1 $sx $ty
            m2_line $sx $sy $ty
            dict lappend track_x "$side $net" $sx
        }
        foreach side {above below} {
            if {![dict exists $track_y $side]} {continue}
            dict for {net y} [dict get $track_y $side] {
                if {![dict exists $track_x "$side $net"]} {continue}
                set xs [dict get $track_x "$side $net"]
                set entry [list $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]

                # a shared channel's track is counted once
                if {[dict exists $track_seen "$net $y"]} {
                    lappend extra_tracks $entry
                } else {
                    dict set track_seen "$net $y" 1
                    lappend tracks $entry
                }
            }
        }
        set shared [expr {[dict exists $track_y below] ? [dict get $track_y below] : {}}]
        set track_y {}
        set track_x {}
    }
    set ybottom $ytop

    # capacitor right of the rows, both plates brought out on its left
    # edge to the lowest track of their nets, top edge just above them
    if {[info exists capcell]} {
        foreach t $tracks {
            lassign $t net y
            if {$net eq $cap_top} {set y_top $y}
            if {$net eq $cap_bottom} {set y_bottom $y}
        }
        if {abs($y_top - $y_bottom) < 2.0} {error "$top: capacitor tracks too close"}
        set plate_left [expr {$xmax + 2.5}]
        set cx [expr {$plate_left + $cap_w / 2.0 + 0.93}]
        set cy [expr {max($y_top, $y_bottom) + 1.5 - $cap_l / 2.0}]
        if {min($y_top, $y_bottom) < $cy - $cap_l / 2.0 + 1.5} {
            error "$top: capacitor tracks too far apart"
        }
        place $capcell $cx $cy
        set px [expr {$plate_left - 2.5}]

        # top plate: metal4 tab over the bottom plate edge, down to metal1
        paint_rect m4 [expr {$px - 0.4}] [expr {$y_top - 0.4}] \
            [expr {$plate_left + 1.0}] [expr {$y_top + 0.4}]
        rect [expr {$px - 0.2}] [expr {$y_top - 0.2}] [expr {$px + 0.2}] [expr {$y_top + 0.2}]
        sky130::via3_draw
        paint_rect m3 [expr {$px - 0.4}] [expr {$y_top - 0.4}] \
            [expr {$px + 0.4}] [expr {$y_top + 0.4}]

        # bottom plate: metal3 tab
        paint_rect m3 [expr {$px - 0.4}] [expr {$y_bottom - 0.4}] \
            [expr {$plate_left + 0.5}] [expr {$y_bottom + 0.4}]

        foreach y [list $y_top $y_bottom] net [list $cap_top $cap_bottom] {
            rect [expr {$px - 0.2}] [expr {$y - 0.2}] [expr {$px + 0.2}] [expr {$y + 0.2}]
            sky130::via2_draw
            via1 $px $y
            lappend tracks [list $net $y $px $px]
        }
        set cap_right [expr {$cx + $cap_w / 2.0 + 1.0}]
        set ybottom [expr {min($ybottom, $cy - $cap_l / 2.0 - 1.0)}]
        set cap_high [expr {$cy + $cap_l / 2.0 + 1.0}]
    }

    # trunks, packed left of the rows where their spans do not overlap
    foreach t $tracks {
        lassign $t net y
        if {$net eq "avss"} {continue}
        dict lappend span $net $y
    }
    set lanes {}
    set trunk_x {}
    dict for {net ys} $span {
        if {[llength $ys] < 2 && $net ne "avdd"} {continue}

        # a plate that reaches every track of its net joins them itself
        if {[dict exists $plate_reach $net]
                && [lsearch -exact [dict get $plate_reach $net] [lsort -real $ys]] >= 0} {
            continue
        }
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        set lane 0
        while {1} {
            set free 1
            foreach used [expr {[dict exists $lanes $lane] ? [dict get $lanes $lane] : {}}] {
                lassign $used ulo uhi
                if {$lo < $uhi + 1.0 && $hi > $ulo - 1.0} {set free 0}
            }
            if {$free} {break}
            incr lane
        }
        dict lappend lanes $lane [list $lo $hi]
        set tx [expr {-2.0 - $lane * $trunk_pitch}]
        dict set trunk_x $net $tx
        m2_line $tx $lo $hi
    }

    # substrate ring with metal1 on it, tied to avss
    set ring_l [expr {-3.5 - [dict size $lanes] * $trunk_pitch}]
    foreach left $child_left {
        set ring_l [expr {min($ring_l, $left - 1.0)}]
    }
    set ring_r [expr {[info exists cap_right] ? $cap_right + 2.0 : $xmax + 4.0}]
    set ring_t [expr {[info exists cap_high] ? max($row_clear, $cap_high) + 2.0 : $row_clear + 2.0}]
    set ring_b [expr {$ybottom - 2.0}]
    tap_ring $ring_l $ring_b $ring_r $ring_t mvpsc mvpsd
    foreach {x1 y1 x2 y2} [list $ring_l $ring_b $ring_r $ring_b \
                                $ring_l $ring_t $ring_r $ring_t \
                                $ring_l $ring_b $ring_l $ring_t \
                                $ring_r $ring_b $ring_r $ring_t] {
        rect [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        sky130::mcon_draw
    }

    # pins up to the top edge, each from the highest track of its net
    set pin_top [expr {$ring_t + $pin_rise}]
    dict for {net px} $pins {
        set ys [lmap t $tracks {
            if {[lindex $t 0] ne $net} {continue}
            lindex $t 1
        }]
        if {$ys eq {}} {error "$top: pin $net has no track"}
        set y [tcl::mathfunc::max {*}$ys]
        via1 $px $y
        m2_line $px $y [expr {$pin_top - 0.13}]
        lappend tracks [list $net $y $px $px]
    }

    # right end of every track
    set reach {}
    foreach t [concat $tracks $extra_tracks] {
        lassign $t net y x1 x2
        if {[dict exists $reach "$net $y"]} {
            set x2 [expr {max($x2, [dict get $reach "$net $y"])}]
        }
        dict set reach "$net $y" $x2
    }

    # one n-well and ring per well net, metal1 on all sides but the left
    set well_box {}
    dict for {net spans} $well_rows {
        set wt [expr {[lindex $spans 0 0] + 0.3}]
        set wb [expr {[lindex $spans end 1] - 0.3}]
        set wl [expr {[dict get $well_left $net] - 1.2}]
        set wr [expr {[dict get $well_right $net] + 0.5}]

        # the right side clears every other net's track that ends beyond it
        dict for {key x2} $reach {
            lassign $key other y
            if {$other ne $net && $y < $wt && $y > $wb} {
                set wr [expr {max($wr, $x2 + 1.2)}]
            }
        }
        paint_rect nwell [expr {$wl - 0.6}] [expr {$wb - 0.6}] [expr {$wr + 0.6}] [expr {$wt + 0.6}]
        tap_ring $wl $wb $wr $wt mvnsc mvnsd
        foreach {x1 y1 x2 y2} [list $wl $wb $wr $wb $wl $wt $wr $wt $wr $wb $wr $wt] {
            rect [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
            sky130::mcon_draw
        }
        dict set well_box $net [list $wl $wb $wr $wt]
    }

    # tap lines, joined to the rings on local interconnect
    foreach line $tap_lines {
        lassign $line net y
        if {$net ne ""} {
            lassign [dict get $well_box $net] wl wb wr wt
            tap_line $wl $wr $y mvnsc mvnsd
        } else {
            tap_line $ring_l $ring_r $y mvpsc mvpsd
        }
    }

    # tracks, joined to trunks and rings
    set merged {}
    set tied {}
    foreach t [concat $tracks $extra_tracks] {
        lassign $t net y x1 x2
        if {[dict exists $merged "$net $y"]} {
            lassign [dict get $merged "$net $y"] a b
            set x1 [expr {min($x1, $a)}]
            set x2 [expr {max($x2, $b)}]
        }
        dict set merged "$net $y" [list $x1 $x2]
    }
    dict for {key xs} $merged {
        lassign $key net y
        lassign $xs x1 x2
        if {$net eq "avss"} {
            set x1 $ring_l
        } elseif {[dict exists $trunk_x $net]} {
            set x1 [expr {min($x1, [dict get $trunk_x $net])}]
            via1 [dict get $trunk_x $net] $y
        }
        if {[dict exists $well_box $net]} {
            lassign [dict get $well_box $net] wl wb wr wt
            if {$y < $wt && $y > $wb} {
                set x2 [expr {max($x2, $wr)}]
                dict set tied $net 1
            }
        }
        # a stub ends on each track end, so the label sits just beyond
        set label_x [expr {$x2 + 0.45}]
        set x2 [expr {max($x2, $label_x + 0.2)}]
        paint_rect m1 [expr {$x1 - 0.13}] [expr {$y - $track_width / 2.0}] \
            [expr {$x2 + 0.13}] [expr {$y + $track_width / 2.0}]
        if {![info exists labelled($net)]} {
            set labelled($net) 1
            rect [expr {$label_x - 0.1}] [expr {$y - 0.1}] [expr {$label_x + 0.1}] [expr {$y + 0.1}]
            label $net c metal1
            if {[lsearch $ports $net] >= 0} {port make}
        }
    }
    foreach net $ports {
        if {![info exists labelled($net)]} {error "$top: port $net has no track"}
    }
    foreach net [dict keys $well_box] {
        if {![dict exists $tied $net]} {error "$top: the $net well has no $net track to tie it"}
    }
    array unset labelled

    save $top
    gds write $top.gds

    # outline and pins, for a parent to place this cell
    select top cell
    set bbox [lmap value [box values] {magic::i2u $value}]
    select clear
    dict set drawn $top [dict create bbox $bbox pins $pins pin_top $pin_top devices $count]
    puts [format "%s: %.2f x %.2f um, %d devices" $top [expr {$ring_r - $ring_l}] \
        [expr {$ring_t - $ring_b}] $count]
}

# ---------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------
# Magic ends with status 0 after a script error, so errors are caught here.
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag *.gds]
set drawn {}
if {[catch {
    draw_block cmfb $cmfb_sizes $cmfb_resistor_sizes $cmfb_devices $cmfb_resistors \
        $cmfb_rows $cmfb_ports $cmfb_caps
    draw_block gm_cell $gm_sizes $gm_resistor_sizes $gm_devices $gm_resistors \
        $gm_rows $gm_ports
    draw_block gm_in $gm_in_sizes $gm_in_resistor_sizes $gm_devices $gm_resistors \
        $gm_in_rows $gm_ports
    draw_block gm_damp $gm_damp_sizes $gm_damp_resistor_sizes $gm_devices $gm_resistors \
        $gm_damp_rows $gm_ports
    draw_block cm_ref $cm_ref_sizes $cm_ref_resistor_sizes $cm_ref_devices \
        $cm_ref_resistors $cm_ref_rows $cm_ref_ports $cm_ref_caps
    draw_block bias_core $bias_core_sizes $bias_core_resistor_sizes $bias_core_devices \
        $bias_core_resistors $bias_core_rows $bias_core_ports
    draw_block out_switch $switch_sizes {} $switch_devices {} $switch_rows $switch_ports
    draw_block out_buffer $buffer_sizes {} $buffer_devices {} $buffer_rows $buffer_ports \
        {} $buffer_children
    draw_block trim_array $array_sizes {} $array_devices {} $array_rows $array_ports \
        $array_caps
    draw_block trim_cap $trim_sizes {} $trim_devices {} $trim_rows $trim_ports \
        {} $trim_children
} message]} {
    puts stderr "draw.tcl: $message"
    exit 1
}
quit -noprompt
