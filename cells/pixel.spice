* hespix 4T pixel with a thin-oxide PMOS source follower

.subckt pixel COL SN PD RST TX SEL VRST VSS

* reset and transfer
* minimum size to keep overlap off the sense node
* RST and TX share the sense-node diffusion, so each carries half of it
xrst SN RST VRST VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
* The source side gets a token 0.01 um2 because a pinned photodiode ends in the
* buried n well under the gate, not in an n+ diffusion. A real area here would
* be a floating diffusion of its own that fills and empties with every transfer.
xtx SN TX PD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.0609 as=0.01 pd=0.71 ps=0

* The sense node has no capacitor device. Its capacitance is a comb of metal3 and metal4 wiring in the
* layout, about 2.7 fF of the drawn 3.24 fF, which only the extracted pixel carries. The schematic's
* sense node is 0.5 fF of junctions, overlaps and the follower's gate, so its conversion gain is five
* times the drawn pixel's.

* follower and select
* Equation 5 of Noise Reduction Techniques and Scaling Effects towards Photon Counting CMOS
* Image Sensors (Section 3.1) puts the 1/f optimum at 1.5 um for the drawn sense node at tt, but the
* kit's flicker model gives the longer device no less 1/f noise, and a shorter one puts less gate
* capacitance on the column from the 1021 unselected pixels, so the column settles faster. L 0.15 um,
* the kit's shortest and the quietest: with the 3.24 fF drawn node it reads 1.91 e- of read noise at
* tt, where 0.2 um with a 3.4 fF node read 2.17 e-.
xsf FD SN COL COL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, 4 uA drops a few mV across it
xsel FD SEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pixel
