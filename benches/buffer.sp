* ---------------------------------------------------------------------
* buffer.sp  out_buffer output resistance and follower gain
* ---------------------------------------------------------------------

* bias cells, in case the configuration lists out_buffer alone
.include ../cells/bias_core.spice
.include ../cells/cm_ref.spice

* ---------------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------------
Vdd     avdd   0 {vdd}
Vsample sample 0 {vdd}
Xbias vbn avdd enb avdd 0 bias_core
Xref  vcm vcm vbp avdd enb avdd 0 cm_ref

* ---------------------------------------------------------------------
* inputs around vcm, through kit resistors
* ---------------------------------------------------------------------
Ecm  cmb  0   vcm 0 1
Vd   vd   0   dc 0 ac 0
Einp drvp cmb vd 0 0.5
Einn drvn cmb vd 0 -0.5
XRsp drvp inp 0 sky130_fd_pr__res_high_po_1p41 l=7
XRsn drvn inn 0 sky130_fd_pr__res_high_po_1p41 l=7

* ---------------------------------------------------------------------
* device under test, SAR load
* ---------------------------------------------------------------------
Xdut inp inn sample outp outn vbn avdd avdd 0 out_buffer
XCsp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCsn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Ip   0 outp dc 0 ac 0
In   0 outn dc 0 ac 0

.control
set num_threads=1
save v(outp) v(outn)

setplot const
let rworst = 0
let gcenter = 0
let gmin = 10
let gmax = 0
let found = 0

* Five differential levels take each side across +/-0.234 V about vcm.
* Every value is reset before its analysis and counted only when it
* comes back, because a failed analysis leaves the previous vectors.
foreach level -0.468 -0.234 0 0.234 0.468
  alter vd dc = $level

  set gain_text = none
  alter @vd[acmag] = 1
  alter @ip[acmag] = 0
  alter @in[acmag] = 0
  ac lin 1 1k 1k
  let gain_now = real(v(outp) - v(outn))
  set gain_text = "$&gain_now"

  set zp_text = none
  alter @vd[acmag] = 0
  alter @ip[acmag] = 1
  ac lin 1 1k 1k
  let zp_now = real(v(outp))
  set zp_text = "$&zp_now"

  set zn_text = none
  alter @ip[acmag] = 0
  alter @in[acmag] = 1
  ac lin 1 1k 1k
  let zn_now = real(v(outn))
  set zn_text = "$&zn_now"

  setplot const
  if $gain_text > 0
    let found = found + 1
    let gmin = min(gmin, $gain_text)
    let gmax = max(gmax, $gain_text)
    if $level = 0
      let gcenter = $gain_text
    end
  end
  if $zp_text > 0
    let found = found + 1
    let rworst = max(rworst, $zp_text)
  end
  if $zn_text > 0
    let found = found + 1
    let rworst = max(rworst, $zn_text)
  end
  echo "level $level: gain $gain_text  zp $zp_text  zn $zn_text"
end

setplot const
if found = 15
  let rout_kohm = rworst/1e3
  echo "rout_kohm = $&rout_kohm"
  echo "gain_vv = $&gcenter"
  echo "gain_min_vv = $&gmin"
  echo "gain_max_vv = $&gmax"
else
  echo "buffer: only $&found of 15 values came back, no figure printed"
end
.endc
.end
