# hespix column source, drawn from the sky130A device generators
# Run from the build folder; writes colsrc.mag, the device cells and colsrc.gds there.

source [file join [file dirname [info script]] draw.tcl]

# via stack from metal1 up to metal2, 3 or 4
proc stack {x y to {metal1_run v}} {
    via1 $x $y $metal1_run
    for {set level 2} {$level < $to} {incr level} {
        via$level $x $y
    }
}

# Geometry of a generated thick-oxide MOS device with its fixed box at x0: source and drain strip k,
# and gate k. Strips are 0.23 um of metal1 over the whole finger width; the gate pads are 0.23 um of
# metal1 over the gate, 0.205 um beyond the diffusion for a pfet and 0.16 um for an nfet.
proc strip {x0 l k} {
    expr {$x0 + 0.67 + ($l + 0.29) * $k}
}
proc gate {x0 l k} {
    expr {$x0 + 0.815 + $l / 2.0 + ($l + 0.29) * $k}
}

load colsrc -force
cellname delete (UNNAMED)
units microns
snap internal
box values 0 0 0 0

# ---------------------------------------------------------------------------------------------
# Mirror and cascode arrays
# ---------------------------------------------------------------------------------------------
# Two rows in one n-well on VDD33: the cascodes (L 8 um) below, the mirror devices (L 2 um) above,
# each row three generated devices whose tap rings overlap: four output fingers, the reference
# finger, four output fingers. The reference sits at the centre of both rows, on the centroid of the
# eight output fingers, and every finger has the same orientation. A reference finger needs a
# diffusion of its own, since its drain may not be shared with an output finger.
#
# The held gate GF runs between the rows, on the mirror's bottom gate pads and the cascodes' top gate
# pads, with VDD33, OUTM and COL around it. The reference gates meet in the middle of that channel
# (ICOL), which splits GF into a left and a right half, joined in metal3.
#
# Strips:   mirror   VDD OUTM VDD OUTM VDD | VDD REFM | VDD OUTM VDD OUTM VDD
#           cascode  OUTM COL OUTM COL OUTM | ICOL REFM | OUTM COL OUTM COL OUTM
set row_h 3.02
set yc 1.51
set ym 4.53
set xc_left 0.0
set xc_ref 34.5
set xc_right 44.13
set xm_left 27.0
set xm_ref 37.5
set xm_right 41.13
set xmid [gate $xm_ref 2 0]

# Where two rings overlap, only one of them keeps its contacts: two contact rows at different
# offsets give cuts closer than licon.2 allows.
device outc_left pfet_g5v0d10v5 $xc_left 0 w 1 l 8 nf 4 grc 0
device refc pfet_g5v0d10v5 $xc_ref 0 w 1 l 8 nf 1 grc 0
device outc_right pfet_g5v0d10v5 $xc_right 0 w 1 l 8 nf 4
device out_left pfet_g5v0d10v5 $xm_left $row_h w 1 l 2 nf 4 viagt 100 gbc 0 grc 0
device ref pfet_g5v0d10v5 $xm_ref $row_h w 1 l 2 nf 1 viagt 100 gbc 0 grc 0
device out_right pfet_g5v0d10v5 $xm_right $row_h w 1 l 2 nf 4 viagt 100 gbc 0
# the ring's metal on top of the mirror row stops 0.025 um short of each cell's edge
set y_ring [expr {2 * $row_h}]
hwire metal1 $y_ring [expr {$xm_left + 0.1}] [expr {$xm_right + 10.4}] 0.23

# metal2 tracks: 0.3 um above and below each row's centre
set ym_top [expr {$ym + 0.3}]
set ym_bot [expr {$ym - 0.3}]
set yc_top [expr {$yc + 0.3}]
set yc_bot [expr {$yc - 0.3}]

# mirror: VDD33 on the top track
foreach {x0 ks} [list $xm_left {0 2 4} $xm_ref {0} $xm_right {0 2 4}] {
    foreach k $ks {
        via1 [strip $x0 2 $k] $ym_top v h
    }
}
hwire metal2 $ym_top [expr {[strip $xm_left 2 0] - 0.16}] 53.65
# mirror: OUTM and REFM on the bottom track
foreach x0 [list $xm_left $xm_right] {
    foreach k {1 3} {
        via1 [strip $x0 2 $k] $ym_bot v h
    }
    hwire metal2 $ym_bot [expr {[strip $x0 2 1] - 0.16}] [expr {[strip $x0 2 3] + 0.16}]
}
set x_refm [strip $xm_ref 2 1]
via1 $x_refm $ym_bot

# cascodes: OUTM and REFM on the top track
foreach x0 [list $xc_left $xc_right] {
    foreach k {0 2 4} {
        via1 [strip $x0 8 $k] $yc_top v h
    }
    hwire metal2 $yc_top [expr {[strip $x0 8 0] - 0.16}] [expr {[strip $x0 8 4] + 0.16}]
}
set x_refcm [strip $xc_ref 8 1]
via1 $x_refcm $yc_top v h
hwire metal2 $yc_top [expr {$x_refm - 0.13}] [expr {$x_refcm + 0.16}]
# cascodes: COL on the bottom track, each strip with its own drop to the column bus; a bar along
# the track would lie over the held gates and add 1.3 fF between GF and COL
foreach x0 [list $xc_left $xc_right] {
    foreach k {1 3} {
        via1 [strip $x0 8 $k] $yc_bot v h
    }
}

# OUTM and REFM down from the mirror to the cascodes
foreach x [list [strip $xm_left 2 1] [strip $xm_right 2 3] $x_refm] {
    vwire metal2 $x $yc_top $ym_bot
}
# the two OUTM halves joined over the reference cascode
set x_outm_left [strip $xc_left 8 4]
set x_outm_right [strip $xc_right 8 0]
via2 $x_outm_left $yc_top
via2 $x_outm_right $yc_top
hwire metal3 $yc_top $x_outm_left $x_outm_right 0.5

# GF: the cascodes' top gate pads and the mirror's bottom gate pads, in two halves
set pad_c_lo [expr {$yc + 0.705}]
set pad_c_hi [expr {$yc + 0.935}]
set pad_m_lo [expr {$ym - 0.935}]
set pad_m_hi [expr {$ym - 0.705}]
set gf_left_x1 [expr {[gate $xm_left 2 0] - 0.98}]
set gf_left_x2 [expr {[gate $xc_left 8 3] + 3.98}]
set gf_right_x1 [expr {[gate $xc_right 8 0] - 3.98}]
set gf_right_x2 [expr {[gate $xm_right 2 3] + 0.98}]
rect metal1 [expr {[gate $xc_left 8 0] - 3.98}] $pad_c_lo $gf_left_x2 $pad_c_hi
rect metal1 $gf_right_x1 $pad_c_lo [expr {[gate $xc_right 8 3] + 3.98}] $pad_c_hi
rect metal1 $gf_left_x1 $pad_m_lo [expr {[gate $xm_left 2 3] + 0.98}] $pad_m_hi
rect metal1 [expr {[gate $xm_right 2 0] - 0.98}] $pad_m_lo $gf_right_x2 $pad_m_hi
rect metal1 $gf_left_x1 $pad_c_lo $gf_left_x2 $pad_m_hi
rect metal1 $gf_right_x1 $pad_c_lo $gf_right_x2 $pad_m_hi
# halves joined in metal3, which runs on to the hold capacitor
set y_gap [expr {($pad_c_hi + $pad_m_lo) / 2.0}]
set x_gf_left 32.0
set x_gf_right 46.5
set x_gf_cap 52.4
stack $x_gf_left $y_gap 3 h
stack $x_gf_right $y_gap 3 h
hwire metal3 $y_gap [expr {$x_gf_left - 0.25}] [expr {$x_gf_cap + 0.25}] 0.3
via3 $x_gf_cap $y_gap

# ICOL: the reference gates joined across the channel; the reference cascode's drain to its gate
rect metal1 [expr {$xmid - 0.7}] [expr {$pad_c_lo + 0.1}] [expr {$xmid + 0.7}] [expr {$pad_m_hi - 0.1}]
set x_icol_c [strip $xc_ref 8 0]
rect metal1 [expr {$x_icol_c - 0.115}] [expr {$yc + 0.4}] [expr {$x_icol_c + 0.43}] $pad_c_hi
# and up from the reference's top gate pad
set y_ref_top [expr {$ym + 0.82}]
stack $xmid $y_ref_top 3 h

# COL down from the cascodes to the column bus
set y_col -1.0
foreach x0 [list $xc_left $xc_right] {
    foreach k {1 3} {
        vwire metal2 [strip $x0 8 $k] $y_col $yc_bot
    }
}

# well tap ring to VDD33: from the top track up to the ring's metal on top of the mirror row
foreach x [list [strip $xm_left 2 2] [strip $xm_right 2 2]] {
    vwire metal2 $x $ym_top $y_ring
    via1 $x $y_ring h h
}

# ---------------------------------------------------------------------------------------------
# Hold capacitor and sampling switch
# ---------------------------------------------------------------------------------------------
# The 1 pF MiM sits right of the mirror, over the right part of the cascode row, which has only
# metal1 and metal2 there. Its bottom plate (metal3) is on VDD33 and shields the top plate (metal4,
# GF) from the devices below; GF's metal3 keeps 1.34 um from it (capm.11). The sampling switch is at
# its upper left; its gate (SEL) comes in from above and nothing else that switches comes near.
set cap_x 54.0
set cap_y -0.5
device hold cap_mim_m3_1 $cap_x $cap_y w 22.2 l 22.2
# GF into the top plate from the channel
hwire metal4 $y_gap [expr {$x_gf_cap - 0.25}] [expr {$cap_x + 1.0}] 0.5
# VDD33 from the mirror's top track to the bottom plate
via2 53.5 $ym_top
rect metal3 53.25 [expr {$ym_top - 0.25}] [expr {$cap_x + 0.05}] [expr {$ym_top + 0.25}]

# sampling switch: ICOL source and well on the left, GF drain on the right
set xs 49.0
set ys 15.0
device sample pfet_g5v0d10v5 $xs $ys w 1 l 0.5 nf 1
set ys_mid [expr {$ys + 1.51}]
set xs_source [strip $xs 0.5 0]
set xs_drain [strip $xs 0.5 1]
set xs_gate [gate $xs 0.5 0]
# well tap to the source in li
rect locali $xs [expr {$ys_mid - 0.1}] $xs_source [expr {$ys_mid + 0.3}]
via1 $xs_source [expr {$ys_mid + 0.21}]
hwire metal2 [expr {$ys_mid + 0.21}] 48.36 [expr {$xs_source + 0.13}]
via2 48.5 [expr {$ys_mid + 0.21}]
# drain to the top plate in metal4, from the strip's lower end, away from the SEL via
stack $xs_drain [expr {$ys_mid - 0.21}] 4
hwire metal4 [expr {$ys_mid - 0.21}] [expr {$xs_drain - 0.25}] [expr {$cap_x + 1.0}] 0.5
# gate from the SEL line above
set y_sel 20.8
via1 $xs_gate [expr {$ys_mid + 0.92}] h v
vwire metal2 $xs_gate [expr {$ys_mid + 0.76}] [expr {$y_sel + 0.15}]

# ICOL up from the reference to the switch and the port
vwire metal3 $xmid [expr {$y_ref_top - 0.25}] 24.0 0.4
hwire metal3 [expr {$ys_mid + 0.21}] [expr {$xmid - 0.2}] 48.75 0.5

# ---------------------------------------------------------------------------------------------
# Replica sense node and column clamp
# ---------------------------------------------------------------------------------------------
# Left of the mirror, above the cascodes: the replica reset switch, its MiM and the clamp, close
# together so that REP stays short, then the clamp's two switches. The clamp is a thin-oxide pfet in
# an n-well on COL, kept 2 um from every thick-oxide device.
device rep nfet_g5v0d10v5 0.5 10.5 w 4.2 l 0.5 nf 1 viagt 100
device repcap cap_mim_m3_1 4.0 11.5 w 3.5 l 3.5
# the pixel follower's length
set clamp_l 0.15
device clamp pfet_01v8 5.3 6.6 w 0.42 l $clamp_l nf 1 viagb 100
device clampsw nfet_g5v0d10v5 9.9 6.4 w 0.42 l 0.5 nf 2 viagl 100 viagr 100

# replica reset switch: VRST source on the left, REP drain on the right
set rep_mid 13.565
set x_vrst [strip 0.5 0.5 0]
set x_rep [strip 0.5 0.5 1]
stack $x_rep $rep_mid 4
hwire metal4 $rep_mid [expr {$x_rep - 0.25}] 4.8 0.5
hwire metal1 $rep_mid -1.5 [expr {$x_vrst + 0.115}] 0.23
# RST on the bottom gate pad
set y_rst [expr {$rep_mid - 2.375}]
hwire metal1 $y_rst -1.5 [expr {[gate 0.5 0.5 0] + 0.23}] 0.23

# clamp: COL source and well on the left, CLAMPD drain on the right, REP gate from the MiM above
set clamp_mid 7.64
set x_clamp_s [expr {5.3 + 0.57}]
set x_clamp_d [expr {5.3 + 0.86 + $clamp_l}]
set x_clamp_g [expr {5.3 + 0.715 + $clamp_l / 2.0}]
rect locali 5.3 [expr {$clamp_mid - 0.09}] $x_clamp_s [expr {$clamp_mid + 0.09}]
stack $x_clamp_g [expr {$clamp_mid + 0.53}] 4 h
# The generator's metal1 on the lower gate contact, which a 0.15 um gate left under the minimum area (met1.6)
rect metal1 [expr {$x_clamp_g - 0.17}] [expr {$clamp_mid - 0.66}] [expr {$x_clamp_g + 0.17}] [expr {$clamp_mid - 0.40}]
vwire metal4 $x_clamp_g [expr {$clamp_mid + 0.28}] 12.2 0.5
# COL from the column bus up to the well tap ring
stack $x_clamp_g 6.6 3 h
vwire metal3 $x_clamp_g $y_col 6.6 0.5
via2 $x_clamp_g $y_col

# clamp switches: VSS outer strips to the ring, CLAMPD in the middle, SELB and TX gates
set sw_mid 7.575
set x_sw_d [strip 9.9 0.5 1]
set x_sel_gate [gate 9.9 0.5 0]
set x_tx_gate [gate 9.9 0.5 1]
hwire metal1 $sw_mid 9.9 [strip 9.9 0.5 0] 0.23
hwire metal1 $sw_mid [strip 9.9 0.5 2] 12.82 0.23
via1 $x_clamp_d $clamp_mid
via1 $x_sw_d $sw_mid
hwire metal2 $sw_mid $x_clamp_d [expr {$x_sw_d + 0.16}]
# TX on the bottom gate pad, from the left edge
set y_tx 5.8
via1 $x_tx_gate [expr {$sw_mid - 0.575}]
vwire metal2 $x_tx_gate $y_tx [expr {$sw_mid - 0.575}]
hwire metal2 $y_tx -1.5 [expr {$x_tx_gate + 0.13}]
# SELB on the top gate pad, from the inverter above
via1 $x_sel_gate [expr {$sw_mid + 0.575}]
vwire metal2 $x_sel_gate [expr {$sw_mid + 0.575}] 9.73

# ---------------------------------------------------------------------------------------------
# SEL inverter
# ---------------------------------------------------------------------------------------------
# right of the replica MiM, whose bottom-plate strip (VSS) lies between REP and SELB; SEL comes down
# from the SEL line
set xinvp 11.5
set xinvn 16.0
device invp pfet_g5v0d10v5 $xinvp 12.28 w 0.42 l 0.5 nf 1 viagl 100
device invn nfet_g5v0d10v5 $xinvn 12.325 w 0.42 l 0.5 nf 1 viagr 100
set inv_mid 13.5
# sources to the rings
hwire metal1 $inv_mid $xinvp [strip $xinvp 0.5 0] 0.23
hwire metal1 $inv_mid [strip $xinvn 0.5 1] [expr {$xinvn + 2.13}] 0.23
# SELB: the drains joined, then down to the clamp switch
hwire metal1 $inv_mid [strip $xinvp 0.5 1] [strip $xinvn 0.5 0] 0.23
via1 14.9 $inv_mid h v
vwire metal2 14.9 9.6 $inv_mid
hwire metal2 9.6 [expr {$x_sel_gate - 0.13}] 15.03
# SEL: the top gate pads joined, up to the SEL line
rect metal1 [expr {[gate $xinvp 0.5 0] - 0.23}] 13.87 [expr {[gate $xinvn 0.5 0] + 0.23}] 14.145
vwire metal1 14.4 13.87 [expr {$y_sel + 0.16}] 0.3
via1 14.4 $y_sel
hwire metal2 $y_sel -1.5 [expr {$xs_gate + 0.13}] 0.3

# ---------------------------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------------------------
# VDD33: a rail along the top, to the inverter, the mirror and the hold capacitor
set y_vdd 23.3
hwire metal1 $y_vdd 11.0 52.9 0.5
vwire metal1 $xinvp 14.5 $y_vdd 0.3
vwire metal2 52.6 [expr {$ym_top - 0.13}] $y_vdd
via1 52.6 $y_vdd

# VSS: a substrate tap rail along the bottom, and metal3 from it to the replica MiM's bottom plate,
# which the nfets' tap rings join
set y_vss -2.3
rect psubdiff -1.0 [expr {$y_vss - 0.3}] 79.0 [expr {$y_vss + 0.3}]
rect psubdiffcont -0.8 [expr {$y_vss - 0.085}] 78.8 [expr {$y_vss + 0.085}]
rect locali -0.9 [expr {$y_vss - 0.17}] 78.9 [expr {$y_vss + 0.17}]
rect viali -0.8 [expr {$y_vss - 0.085}] 78.8 [expr {$y_vss + 0.085}]
hwire metal1 $y_vss -1.0 79.0 0.4
stack 3.0 $y_vss 3 h
vwire metal3 3.0 [expr {$y_vss - 0.25}] 12.0 0.5
rect metal3 2.75 11.5 4.2 12.0
# replica switch ring
stack [gate 0.5 0.5 0] 16.63 3 h
rect metal3 1.3 16.4 4.5 16.9
rect metal3 4.0 15.3 4.5 16.9
# clamp switch ring
stack 9.9 6.75 3
vwire metal3 9.9 6.5 12.0 0.5
# inverter nfet ring
stack [expr {$xinvn + 2.13}] 12.75 3
vwire metal3 [expr {$xinvn + 2.13}] 11.5 13.0 0.5
rect metal3 9.0 11.5 [expr {$xinvn + 2.38}] 12.0

# column bus
hwire metal2 $y_col [expr {$x_clamp_g - 0.2}] [expr {[strip $xc_right 8 3] + 0.13}] 0.4

# ---------------------------------------------------------------------------------------------
# Ports, in the schematic's order
# ---------------------------------------------------------------------------------------------
pin COL metal2 30.0 [expr {$y_col - 0.2}] 31.0 [expr {$y_col + 0.2}]
pin SEL metal2 -1.5 [expr {$y_sel - 0.15}] -0.9 [expr {$y_sel + 0.15}]
pin RST metal1 -1.5 [expr {$y_rst - 0.115}] -0.9 [expr {$y_rst + 0.115}]
pin TX metal2 -1.5 [expr {$y_tx - 0.13}] -0.9 [expr {$y_tx + 0.13}]
pin VRST metal1 -1.5 [expr {$rep_mid - 0.115}] -0.9 [expr {$rep_mid + 0.115}]
pin ICOL metal3 [expr {$xmid - 0.2}] 23.6 [expr {$xmid + 0.2}] 24.0
pin VDD33 metal1 20.0 [expr {$y_vdd - 0.25}] 21.0 [expr {$y_vdd + 0.25}]
pin VSS metal1 10.0 [expr {$y_vss - 0.2}] 11.0 [expr {$y_vss + 0.2}]

select clear
writeall force
gds write colsrc.gds
quit -noprompt
