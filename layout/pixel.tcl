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
# diffusion and would meet the MiM. The well stays 0.825 um below the 5 V diffusions (hvi.5 and
# nsd.5), lower still beside the MiM. The gate leaves upwards in a 0.27 um neck.
# Source (COL) on the left, drain on the right.
rect nwell -1.055 -2.21 0.72 -1.37
rect nwell -0.23 -1.37 0.72 -1.035
rect pdiff -0.55 -1.97 0.54 -1.55
rect poly -0.25 -2.10 0.25 -1.42
rect poly -0.135 -1.42 0.135 -1.05
rect polycont -0.085 -1.30 0.085 -1.13
rect pdiffc -0.475 -1.845 -0.305 -1.675
rect pdiffc 0.31 -1.845 0.48 -1.675
rect nsubdiff -0.875 -1.97 -0.55 -1.55
rect nsubdiffcont -0.815 -1.845 -0.645 -1.675
rect locali -0.815 -1.925 -0.645 -1.595
rect locali -0.475 -1.925 -0.305 -1.595
rect viali -0.475 -1.845 -0.305 -1.675
rect locali 0.31 -1.925 0.48 -1.595
rect viali 0.31 -1.845 0.48 -1.675

# n-well tap, butted to the source, strapped to it in li
rect locali -0.645 -1.845 -0.475 -1.675

# substrate tap under the select's source
rect psubdiff 2.025 -1.01 2.315 -0.59
rect psubdiffcont 2.085 -0.885 2.255 -0.715
rect locali 2.085 -0.965 2.255 -0.2
rect viali 2.085 -0.885 2.255 -0.715
rect metal1 2.04 -1.01 2.30 -0.59

# Sense node: diffusion to follower gate in li, and a via stack on the gate contact up to metal3,
# which is the MiM's bottom plate. On the shared diffusion the stack came out about 0.1 fF heavier.
rect locali -0.085 -1.38 0.085 -0.2
rect viali -0.085 -1.30 0.085 -1.13
rect metal1 -0.13 -1.375 0.13 -1.055
rect via1 -0.13 -1.345 0.13 -1.085
rect metal2 -0.14 -1.40 0.14 -1.03
rect via2 -0.14 -1.355 0.14 -1.075
rect metal3 -0.165 -1.38 0.165 -1.05

# 1 x 1 um MiM, painted as the generator does, since it draws nothing under 2 um. Its bottom plate
# (metal3) is the sense node and takes the via stack at its lower right corner; the top plate is on
# VSS. Clear of the n-well and of the poly and li around it (capm.10).
rect metal3 -1.38 -1.50 -0.10 -0.22
rect mimcap -1.24 -1.36 -0.24 -0.36
rect mimcc -0.90 -0.76 -0.58 -0.44

# Top plate to VSS in metal4, over the top row to a stack on the substrate tap. Metal3 there must
# keep 1.34 um from the MiM (capm.11).
rect metal4 -0.905 -0.765 -0.575 -0.435
rect metal4 -0.89 -0.435 -0.59 0.65
rect metal4 -0.89 0.35 2.335 0.65
rect metal4 2.005 -0.965 2.335 0.65
rect via1 2.04 -0.93 2.30 -0.67
rect metal2 2.03 -0.985 2.31 -0.615
rect via2 2.03 -0.94 2.31 -0.66
rect metal3 1.925 -1.045 2.415 -0.555
rect via3 2.01 -0.96 2.33 -0.64

# follower drain to select drain
rect metal1 0.275 -1.97 0.515 -1.55
rect metal1 0.275 -1.97 1.495 -1.74
rect metal1 1.265 -1.97 1.495 -0.21

# ports, in the schematic's order
pin COL metal1 -0.505 -1.97 -0.275 -1.55
pin SN metal3 -0.165 -1.38 0.165 -1.05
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
