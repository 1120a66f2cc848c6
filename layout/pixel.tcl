# hespix 4T pixel, drawn from the sky130A device generators
# Run from the build folder; writes pixel.mag, the device cells and pixel.gds there.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc device {name type x y args} {
    box values 0 0 0 0
    box position ${x}um ${y}um
    magic::gencell sky130::$type $name {*}$args
}

load pixel -force
cellname delete (UNNAMED)
units microns
snap internal
box values 0 0 0 0

# Coordinates are in um, with the sense-node diffusion centred on the origin. A device is placed by
# the lower-left corner of its bounding box.

# Reset and transfer: one two-finger device, so that both gates share the 0.29 um sense-node diffusion.
# Gate contacts on top only. The sense-node diffusion gets no metal; it leaves at the bottom in li.
device rsttx sky130_fd_pr__nfet_g5v0d10v5 -0.935 -0.34 w 0.42 l 0.5 nf 2 guard 0 topc 1 botc 0 viasrc 0

# select
device sel sky130_fd_pr__nfet_g5v0d10v5 1.235 -0.34 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0

# follower below the sense node, gate contact on top without the generator's metal
device follower sky130_fd_pr__pfet_01v8 -0.72 -2.33 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0 viagate 0

# follower n-well and its tap, on COL
rect nwell -1.28 -2.33 0.72 -1.10
rect nsubdiff -1.1 -2.01 -0.81 -1.59
rect nsubdiffcont -1.04 -1.885 -0.87 -1.715
rect locali -1.04 -1.965 -0.87 -1.635
rect locali -1.04 -1.885 -0.31 -1.715

# substrate tap beside select, tied to its source
rect psubdiff 2.695 -0.21 2.985 0.21
rect psubdiffcont 2.755 -0.085 2.925 0.085
rect locali 2.085 -0.085 2.925 0.085
rect locali 2.755 -0.165 2.925 0.165
rect viali 2.755 -0.085 2.925 0.085
rect metal1 2.71 -1.45 2.97 0.21

# Sense node: diffusion to follower gate in li, then a via stack on the gate contact up to metal4.
# Unrelated metal3 must stay 1.34 um from the MiM, so the metal3 pad sits off-centre, away from it.
rect locali -0.085 -1.28 0.085 -0.2
rect viali -0.085 -1.365 0.085 -1.195
rect metal1 -0.13 -1.44 0.13 -1.12
rect via1 -0.13 -1.41 0.13 -1.15
rect metal2 -0.14 -1.465 0.14 -1.095
rect via2 -0.14 -1.42 0.14 -1.14
rect metal3 -0.325 -1.525 0.165 -1.035
rect via3 -0.16 -1.44 0.16 -1.12
rect metal4 -0.165 -1.445 1.92 -1.115

# 1 x 1 um MiM, painted as the generator does, since it draws nothing under 2 um
# Its contact sits at the edge nearest the sense node.
rect metal3 1.375 -1.92 3.005 -0.64
rect mimcap 1.515 -1.78 2.515 -0.78
rect mimcc 1.595 -1.44 1.915 -1.12

# bottom plate down to the substrate tap
rect via2 2.70 -1.42 2.98 -1.14
rect metal2 2.70 -1.465 2.98 -1.095
rect via1 2.71 -1.41 2.97 -1.15

# follower drain to select drain
rect metal1 0.28 -1.95 1.495 -1.72
rect metal1 1.265 -1.95 1.495 -0.21

# ports, in the schematic's order
pin COL metal1 -0.51 -2.02 -0.28 -1.6
pin SN metal4 0.6 -1.445 0.9 -1.115
pin PD metal1 0.675 -0.21 0.905 0.21
pin RST metal1 -0.625 0.37 -0.165 0.6
pin TX metal1 0.165 0.37 0.625 0.6
pin SEL metal1 1.545 0.37 2.005 0.6
pin VRST metal1 -0.905 -0.21 -0.675 0.21
pin VSS metal1 2.71 -0.21 2.97 0.21

select clear
writeall force
gds write pixel.gds
quit -noprompt
