* ---------------------------------------------------------------------
* supply.sp  supply current and least saturation margin
* ---------------------------------------------------------------------
* The current is averaged over ten clock periods of a transient with the
* sampling clock running and no input. The saturation margin |vds| -
* |vdsat| is then tracked through two transients at full scale, 0.8 Vppd
* at 50 kHz (node 2 at its largest swing) and at 200 kHz (node 1 at its
* peak), over every device that carries signal: the attenuators, input
* devices, output sinks and sources of the four transconductors, and the
* followers and sinks of the output buffer. Trim code 011.

.include chain.spice

.param amp=0 freq=50k

Vdd  avdd   0 {vdd}
Vsig sig    0 dc 0 sin(0 {amp} {freq})
Vsmp sample 0 dc {vdd} pulse(0 {vdd} 0 2n 2n 498n 1u)

.control
* idle current
tran 2n 20u 0 10n
meas tran iavdd avg i(Vdd) from=10u to=20u
let iavdd_ua = -iavdd*1e6
echo "iavdd_ua = $&iavdd_ua"
destroy

* device lists by model
set pfets = ( xint1.xgm1 xint1.xgm3 xint1.xgm4 xint2.xgm2 )
set pdevs = ( xmpp xmpn xmsp0 xmsp1 xmsp2 xmsp3 xmsn0 xmsn1 xmsn2 xmsn3 )
set ndevs = ( xmkp xmkn )
set vdevs = ( xmfp xmfn )
set pmodel = msky130_fd_pr__pfet_g5v0d10v5
set nmodel = msky130_fd_pr__nfet_g5v0d10v5
set vmodel = msky130_fd_pr__nfet_05v0_nvt

* margins at full scale
let least = 10
foreach tone 50k 200k
  alterparam amp = 0.4
  alterparam freq = $tone
  reset
  save none
  foreach cell $pfets
    foreach dev $pdevs
      save @m.xdut.{$cell}.{$dev}.{$pmodel}[vds] @m.xdut.{$cell}.{$dev}.{$pmodel}[vdsat]
    end
    foreach dev $ndevs
      save @m.xdut.{$cell}.{$dev}.{$nmodel}[vds] @m.xdut.{$cell}.{$dev}.{$nmodel}[vdsat]
    end
    foreach dev $vdevs
      save @m.xdut.{$cell}.{$dev}.{$vmodel}[vds] @m.xdut.{$cell}.{$dev}.{$vmodel}[vdsat]
    end
  end
  foreach dev xmkp1 xmkp2 xmkp3 xmkn1 xmkn2 xmkn3
    save @m.xdut.xbuf.{$dev}.{$nmodel}[vds] @m.xdut.xbuf.{$dev}.{$nmodel}[vdsat]
  end
  foreach dev xmfp xmfn
    save @m.xdut.xbuf.{$dev}.{$vmodel}[vds] @m.xdut.xbuf.{$dev}.{$vmodel}[vdsat]
  end
  tran 5n 30u 10u 20n
  let count = 0
  foreach cell $pfets
    foreach dev $pdevs
      let margin = abs(@m.xdut.{$cell}.{$dev}.{$pmodel}[vds]) - abs(@m.xdut.{$cell}.{$dev}.{$pmodel}[vdsat])
      let worst = vecmin(margin)
      let count = count + 1
      if worst < least
        let least = worst
        set least_device = {$cell}.{$dev}
      end
    end
    foreach dev $ndevs
      let margin = @m.xdut.{$cell}.{$dev}.{$nmodel}[vds] - @m.xdut.{$cell}.{$dev}.{$nmodel}[vdsat]
      let worst = vecmin(margin)
      let count = count + 1
      if worst < least
        let least = worst
        set least_device = {$cell}.{$dev}
      end
    end
    foreach dev $vdevs
      let margin = @m.xdut.{$cell}.{$dev}.{$vmodel}[vds] - @m.xdut.{$cell}.{$dev}.{$vmodel}[vdsat]
      let worst = vecmin(margin)
      let count = count + 1
      if worst < least
        let least = worst
        set least_device = {$cell}.{$dev}
      end
    end
  end
  foreach dev xmkp1 xmkp2 xmkp3 xmkn1 xmkn2 xmkn3
    let margin = @m.xdut.xbuf.{$dev}.{$nmodel}[vds] - @m.xdut.xbuf.{$dev}.{$nmodel}[vdsat]
    let worst = vecmin(margin)
    let count = count + 1
    if worst < least
      let least = worst
      set least_device = xbuf.{$dev}
    end
  end
  foreach dev xmfp xmfn
    let margin = @m.xdut.xbuf.{$dev}.{$vmodel}[vds] - @m.xdut.xbuf.{$dev}.{$vmodel}[vdsat]
    let worst = vecmin(margin)
    let count = count + 1
    if worst < least
      let least = worst
      set least_device = xbuf.{$dev}
    end
  end
  echo "margins read at $tone: $&count devices"
  if count < 64
    echo "error: only $&count device margins read"
    quit 1
  end
  setplot const
  let least = least
  destroy all
end
echo "least device: $least_device"
echo "sat_margin_v = $&least"
.endc
.end
