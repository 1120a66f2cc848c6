* hespix column source: switched cascode PMOS mirror with a park clamp

.subckt colsrc COL SEL ICOL VDD33 VSS

* SEL inverter
* minimum size, it drives two switch gates
xinvp SELB SEL VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, as the pull-up
xinvn SELB SEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference stack, always on
* Both gates sit on ICOL. The cascode is a quarter as strong, so the lower
* device runs at the edge of saturation and no separate cascode bias is needed.
* L 2 um for output resistance and matching
xref REFM ICOL VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 8 um makes it a quarter as strong as the mirror device
xrefc ICOL ICOL REFM VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* 2 uA output, four fingers of the reference
xout OUTM ICOL VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* four fingers of the reference cascode
xoutc OUTD ICOL OUTM VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum size, it only has to pass 2 uA
xsw COL SELB OUTD VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* park clamp, on while SEL is low
* A pixel-type follower with its gate on VSS, fed by 0.5 uA, parks COL one
* gate-source voltage up, so the park level tracks the selected pixel over corners.
* Its longer L parks COL about 0.07 V below the readout level.
* one reference unit, 0.5 uA
xpark PARKM ICOL VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* one reference cascode unit
xparkc PARKD ICOL PARKM VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, it only has to pass 0.5 uA
xparksw COL SEL PARKD VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the pixel follower's width, L 4 um parks COL just below the readout level
xclamp CLAMPD VSS COL COL sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, as the pixel's select switch
xclampsw CLAMPD SELB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends colsrc
