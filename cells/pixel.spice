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

* sense node capacitor, smallest MiM square that passes capm.1 (1 um)
* The bottom plate on SN keeps the drawn sense node light.
xcsn VSS SN sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* follower and select
* Equation 5 of Noise Reduction Techniques and Scaling Effects towards Photon Counting CMOS
* Image Sensors (Section 3.1) puts the 1/f optimum at L = (Cp + 2 Ce W)/(2/3 Cox W) = 1.45 um for
* Cp 3.23 fF, Ce 0.074 fF/um and Cox 8.2 fF/um2 at W 0.42 um. We use L 0.5 um. At 1.45 um and 4 uA the
* kit's flicker model gave no less 1/f noise and the lower gm more thermal noise (3.06 against 2.74 e- at
* tt), the column settled far too slowly for the CDS interval, and the follower's pairs reached 1.91 V.
xsf FD SN COL COL sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, 4 uA drops a few mV across it
xsel FD SEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pixel
