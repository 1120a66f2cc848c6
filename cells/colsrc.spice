* hespix column source: cascode PMOS mirror with a park clamp switched by SEL

.subckt colsrc COL SEL ICOL VDD33 VSS

* SEL inverter
* minimum size, it drives one switch gate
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

* gate filter
* The reference chain's noise current is mirrored four times into the column and read as
* signal, so the output gates sit behind an RC whose corner, about 25 to 100 kHz over the corners,
* lies below the CDS band. The resistor is two long thick-oxide PMOS in triode, each in a well
* of its own tied to its source side: with the wells on VDD33 the body effect raised it to
* hundreds of MOhm at ss_cold, and the column current was still settling 50 us after power-up.
xrf1 ICOL VSS GF1 ICOL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same section, 2.3 MOhm in all at tt and 7 MOhm at ss_cold
xrf2 GF1 VSS GF GF1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 pF to the supply, so the output starts off at power-up
xcf GF VDD33 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* 2 uA output, four fingers of the reference
xout OUTM GF VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* four fingers of the reference cascode
xoutc COL GF OUTM VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* park clamp, on while SEL is low
* The column current never stops: while SEL is low a pixel-type follower with its gate
* on VSS takes it and parks COL one gate-source voltage up, at the level a dark row
* leaves, so the first row after a pause starts where every other row does. The column
* does not settle within the reset, and any step it still has to make couples into the
* sense node and shifts its reset level. Keeping the output on also keeps its drains
* from swinging at each SEL edge and kicking the filtered gate.
* the pixel follower's width, L 1.25 um puts the park level at the dark-row level
xclamp CLAMPD VSS COL COL sky130_fd_pr__pfet_01v8 w=0.42 l=1.25 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, as the pixel's select switch
xclampsw CLAMPD SELB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends colsrc
