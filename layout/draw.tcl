# ---------------------------------------------------------------------
# draw.tcl  gm_cell and cmfb layouts (make layout)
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
    XRZa   res_high_po_0p35  105    2
    XRZb   res_high_po_0p35  105    2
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
    XRZa   XRZa  nx     nz1
    XRZb   XRZb  nz1    nz2
}
set cmfb_rows {
    {{XMP XMPo XMPx XMPy XMP XMUo}
     {avdd vcmfb} {nx ny ena}}
    {{XMA XMA1 XMB2 XMA2 XMB1 XMA XMLp XMLn}
     {nx ny enb} {outp outn vcm sa1 sb2 sa2 sb1 avss}}
    {{XMT XMTa XMNo XMTb XMT}
     {taila tailb vcmfb} {vbn avss}}
    {{XRA1 XRA2 XRB1 XRB2 XRZa XRZb}
     {sa1 sa2 sb1 sb2 taila tailb nx nz1 nz2} {}}
}
# MIM capacitor right of the rows: w, l, top plate net, bottom plate net
set cmfb_cap {45 45 nz2 vcmfb}
set cmfb_ports {outp outn vcm vcmfb vbn ena enb avdd avss}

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

# One subcell per distinct device, centred on its origin
proc generated_cell {name model params} {
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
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
proc draw_block {top sizes resistor_sizes devices resistors rows ports {cap {}}} {
    global track_pitch track_width slot_gap segment_gap trunk_pitch
    global contact_pitch row_clear well_gap tap_space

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
    if {$cap ne {}} {
        lassign $cap cap_w cap_l cap_top cap_bottom
        set capcell [cap_cell $cap_w $cap_l]
    }

    load $top
    set tracks {}
    set ytop 0.0
    set xmax 0.0
    set xwell 0.0
    set tap_lines {}

    foreach row $rows {
        lassign $row slots above below

        # slots from the left
        set items {}
        set x 0.0
        set half 0.0
        set is_pmos 0
        foreach slot $slots {
            if {[dict exists $resistor $slot]} {
                lassign [dict get $resistor $slot] group a b
                lassign [dict get $resistor_size $group] l segments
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
        if {$is_pmos} {set xwell [expr {max($xwell, $x)}]}

        # row position, with tap lines above and below MOS rows
        set top_h [expr {[llength $above] * $track_pitch + $row_clear}]
        set bottom_h [expr {[llength $below] * $track_pitch + $row_clear}]
        set has_mos [expr {[lsearch -exact [lmap item $items {lindex $item 0}] mos] >= 0}]
        set tap [expr {$has_mos ? $tap_space : 0.0}]
        set top_h [expr {$top_h + $tap}]
        set bottom_h [expr {$bottom_h + $tap}]
        if {[info exists was_pmos] && $is_pmos != $was_pmos} {
            set ytop [expr {$ytop - $well_gap}]
        }
        set was_pmos $is_pmos
        if {$is_pmos} {
            lappend well_rows [list $ytop [expr {$ytop - $top_h - 2 * $half - $bottom_h}]]
        }
        set yc [expr {$ytop - $top_h - $half}]
        set ytop [expr {$yc - $half - $bottom_h}]
        if {$has_mos} {
            lappend tap_lines [list $is_pmos [expr {$yc - $half - $tap / 2.0}]]
            lappend tap_lines [list $is_pmos [expr {$yc + $half + $tap / 2.0}]]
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

        # devices and terminal vias
        set stubs {}
        foreach item $items {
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
            lassign $stub sx sy side net
            if {![dict exists $track_y $side $net]} {
                error "$top: net $net has no track $side its row"
            }
            set ty [dict get $track_y $side $net]
            via1 $sx $sy
            via1 $sx $ty
            m2_line $sx $sy $ty
            dict lappend track_x "$side $net" $sx
        }
        foreach side {above below} {
            if {![dict exists $track_y $side]} {continue}
            dict for {net y} [dict get $track_y $side] {
                if {![dict exists $track_x "$side $net"]} {continue}
                set xs [dict get $track_x "$side $net"]
                lappend tracks [list $net $y [tcl::mathfunc::min {*}$xs] \
                    [tcl::mathfunc::max {*}$xs]]
            }
        }
        set track_y {}
        set track_x {}
    }
    set ybottom $ytop

    # capacitor right of the rows, both plates brought out on its left
    # edge to the lowest track of their nets, top edge just above them
    if {$cap ne {}} {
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

    # well ring around the PMOS rows, metal1 on all sides but the left
    if {[info exists well_rows]} {
        set wt [expr {[lindex $well_rows 0 0] + 0.3}]
        set wb [expr {[lindex $well_rows end 1] - 0.3}]
        set wl -1.2
        set wr [expr {$xwell + 0.5}]
        paint_rect nwell [expr {$wl - 0.6}] [expr {$wb - 0.6}] [expr {$wr + 0.6}] [expr {$wt + 0.6}]
        tap_ring $wl $wb $wr $wt mvnsc mvnsd
        foreach {x1 y1 x2 y2} [list $wl $wb $wr $wb $wl $wt $wr $wt $wr $wb $wr $wt] {
            rect [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
            sky130::mcon_draw
        }
    }

    # tap lines, joined to the rings on local interconnect
    foreach line $tap_lines {
        lassign $line pmos y
        if {$pmos} {
            tap_line $wl $wr $y mvnsc mvnsd
        } else {
            tap_line $ring_l $ring_r $y mvpsc mvpsd
        }
    }

    # tracks, joined to trunks and rings
    set merged {}
    foreach t $tracks {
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
        if {$net eq "avdd" && [info exists well_rows] && $y < $wt && $y > $wb} {
            set x2 $wr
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
    array unset labelled

    save $top
    gds write $top.gds
    puts [format "%s: %.2f x %.2f um" $top [expr {$ring_r - $ring_l}] [expr {$ring_t - $ring_b}]]
}

# ---------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------
# Magic ends with status 0 after a script error, so errors are caught here.
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag *.gds]
if {[catch {
    draw_block cmfb $cmfb_sizes $cmfb_resistor_sizes $cmfb_devices $cmfb_resistors \
        $cmfb_rows $cmfb_ports $cmfb_cap
    draw_block gm_cell $gm_sizes $gm_resistor_sizes $gm_devices $gm_resistors \
        $gm_rows $gm_ports
} message]} {
    puts stderr "draw.tcl: $message"
    exit 1
}
quit -noprompt
