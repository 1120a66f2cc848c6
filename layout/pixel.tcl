# hespix 4T pixel, drawn from the sky130A device generators
# Run from the build folder; writes pixel.mag, the device cells and pixel.gds there.

source [file join [file dirname [info script]] draw.tcl]

load pixel -force
cellname delete (UNNAMED)
units microns
snap internal
box values 0 0 0 0

# Coordinates are in um, with the sense-node diffusion centred on the origin. A device is placed by
# the lower-left corner of its bounding box.

# Reset and transfer: one two-finger device, so that both gates share the 0.29 um sense-node diffusion.
# Gate contacts on top only. The sense-node diffusion gets no metal; it leaves at the bottom in li.
device rsttx nfet_g5v0d10v5 -0.935 -0.34 w 0.42 l 0.5 nf 2 guard 0 topc 1 botc 0 viasrc 0

# select
device sel nfet_g5v0d10v5 1.235 -0.34 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0

# Follower under the sense node, drawn by hand: the generator's n-well reaches 0.5 um above the
# diffusion and would meet the sense-node wiring. The well stays 0.825 um below the 5 V diffusions
# (hvi.5 and nsd.5). The gate leaves upwards in a 0.27 um neck.
# Source (COL) on the left, drain on the right. The source side is 0.305 um long, since the butted
# n-well tap must keep 0.3 um from the gate (poly.6). The contacts, tap and well follow the
# schematic's length sf_l.
set sf_l 0.15
set gate_edge [expr {$sf_l / 2.0}]
set source_x [expr {-$gate_edge - 0.14}]
set drain_x [expr {$gate_edge + 0.14}]
set tap_x [expr {$source_x - 0.345}]
rect nwell [expr {-$gate_edge - 0.81}] -2.21 0.72 -1.37
rect nwell -0.23 -1.37 0.72 -1.035
rect pdiff [expr {-$gate_edge - 0.305}] -1.97 [expr {$gate_edge + 0.285}] -1.55
rect poly -$gate_edge -2.10 $gate_edge -1.42
rect poly -0.135 -1.42 0.135 -1.05
rect polycont -0.085 -1.30 0.085 -1.13
rect nsubdiff [expr {-$gate_edge - 0.63}] -1.97 [expr {-$gate_edge - 0.305}] -1.55
rect nsubdiffcont [expr {$tap_x - 0.085}] -1.845 [expr {$tap_x + 0.085}] -1.675
rect locali [expr {$tap_x - 0.085}] -1.925 [expr {$tap_x + 0.085}] -1.595
foreach x [list $source_x $drain_x] {
    rect pdiffc [expr {$x - 0.085}] -1.845 [expr {$x + 0.085}] -1.675
    rect locali [expr {$x - 0.085}] -1.925 [expr {$x + 0.085}] -1.595
    rect viali [expr {$x - 0.085}] -1.845 [expr {$x + 0.085}] -1.675
}

# n-well tap, butted to the source, strapped to it in li
rect locali [expr {$tap_x + 0.085}] -1.845 [expr {$source_x - 0.085}] -1.675

# substrate tap under the select's source, with metal1 up to the via stack of the comb's VSS. It lies
# outside the select's hvi, whose lower edge is at -0.42, and keeps 0.18 um from it (hvdifftap.23).
rect psubdiff 2.025 -1.02 2.315 -0.60
rect psubdiffcont 2.085 -0.895 2.255 -0.725
rect locali 2.085 -0.975 2.255 -0.2
rect viali 2.085 -0.895 2.255 -0.725
rect metal1 2.04 -1.01 2.30 -0.425

# Sense node: diffusion to follower gate in li, and a via stack on the gate contact up to metal2,
# which runs left into the comb's bus
rect locali -0.085 -1.38 0.085 -0.2
rect viali -0.085 -1.30 0.085 -1.13
rect metal1 -0.13 -1.375 0.13 -1.055
rect via1 -0.13 -1.345 0.13 -1.085

# Sense-node capacitor: a comb of metal3 and metal4 rows, 0.33 um wide at 0.3 um spacing, which
# extraction sees as wiring capacitance to VSS. The kit's smallest capacitor, a 1 um MiM, is about
# as large as the whole sense node should be. Below the top row, each sense-node row has VSS beside
# it and above or below it. The sense node's rows join in a bus at the left, VSS's at the right.
# The top row and the metal3 of the row below it are VSS over the whole width, so that the sense
# node is screened from RST and TX: each 0.01 fF from RST to the sense node lowers its reset level
# by about 10 mV, and 20 mV lower added 1.4 e- of lag at ss_hot. The length over which the two
# nets' rows run side by side, from comb_vss_x to comb_sn_x, sets the capacitance, about 0.7 fF/um.
set comb_rows 4
set comb_left -1.88
set comb_right 2.415
set comb_vss_x [expr {$comb_left + 0.7}]
# 3.24 fF at tt: a lighter node reads less noise, but the lag at ff_hot grows as the node gets
# lighter (4.7 e- here, 4.8 e- at 3.03 fF against 5 e-)
set comb_sn_x 1.25
proc row {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
}
set x_sn_bus [expr {$comb_left + 0.2}]
set x_vss_bus [expr {$comb_right - 0.2}]
for {set k 0} {$k < $comb_rows} {incr k} {
    set y [expr {0.045 - 0.63 * $k}]
    if {$k < 2} {
        row metal3 $y $comb_left $comb_right
    } elseif {$k % 2 == 0} {
        row metal3 $y $comb_left $comb_sn_x
    } else {
        row metal3 $y $comb_vss_x $comb_right
    }
    if {$k == 0} {
        row metal4 $y $comb_left $comb_right
    } elseif {$k % 2 == 1} {
        row metal4 $y $comb_left $comb_sn_x
    } else {
        row metal4 $y $comb_vss_x $comb_right
    }
    if {$k >= 2} {
        rect via3 [expr {$x_sn_bus - 0.16}] [expr {$y - 0.16}] [expr {$x_sn_bus + 0.16}] [expr {$y + 0.16}]
    }
    rect via3 [expr {$x_vss_bus - 0.16}] [expr {$y - 0.16}] [expr {$x_vss_bus + 0.16}] [expr {$y + 0.16}]
}
set y_low [expr {0.045 - 0.63 * ($comb_rows - 1) - 0.165}]
rect metal3 $comb_left -0.42 $comb_right -0.12
rect metal3 $comb_left $y_low [expr {$comb_left + 0.4}] -1.05
rect metal4 $comb_left $y_low [expr {$comb_left + 0.4}] -0.42
rect metal3 [expr {$comb_right - 0.4}] $y_low $comb_right 0.21
rect metal4 [expr {$comb_right - 0.4}] $y_low $comb_right 0.21
# the sense node's via stack joins the bus in metal2
rect metal2 [expr {$comb_left + 0.05}] -1.40 0.14 -1.03
rect via2 [expr {$x_sn_bus - 0.14}] -1.355 [expr {$x_sn_bus + 0.14}] -1.075
# VSS stack on the substrate tap's metal1, into the comb's VSS bus
rect via1 2.04 -0.715 2.30 -0.455
rect metal2 2.03 -0.77 2.31 -0.40
rect via2 2.03 -0.725 2.31 -0.445

# follower drain to select drain
rect metal1 [expr {$drain_x - 0.12}] -1.97 [expr {$drain_x + 0.12}] -1.55
rect metal1 [expr {$drain_x - 0.12}] -1.97 1.495 -1.74
rect metal1 1.265 -1.97 1.495 -0.21

# ports, in the schematic's order
pin COL metal1 [expr {$source_x - 0.115}] -1.97 [expr {$source_x + 0.115}] -1.55
pin SN metal2 -0.14 -1.40 0.14 -1.03
pin PD metal1 0.675 -0.21 0.905 0.21
pin RST metal1 -0.625 0.37 -0.165 0.6
pin TX metal1 0.165 0.37 0.625 0.6
pin SEL metal1 1.545 0.37 2.005 0.6
pin VRST metal1 -0.905 -0.21 -0.675 0.21
pin VSS metal1 2.04 -1.01 2.30 -0.59

select clear
writeall force
gds write pixel.gds
quit -noprompt
