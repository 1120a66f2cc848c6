* hespix column source: cascode PMOS mirror with a column clamp switched by SEL and TX

.subckt colsrc COL SEL RST TX VRST ICOL VDD33 VSS

* SEL inverter
* minimum size, it drives one switch gate
xinvp SELB SEL VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, as the pull-up
xinvn SELB SEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference stack, always on
* Both gates sit on ICOL. The cascode is a quarter as strong, so no separate
* cascode bias is needed. The lower device runs in deep triode (V_SD 52 mV at tt,
* 47 mV at ss_cold), and so does the output's lower device.
* L 2 um for output resistance and matching
xref REFM ICOL VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 8 um makes it a quarter as strong as the mirror device
xrefc ICOL ICOL REFM VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* output gate, sampled while SEL is low and held while the row is read
* The reference chain's noise current is mirrored eight times into the column, where the follower reads
* it as signal. The switch opens as SEL rises, so the noise that the gate held at that instant stays the same
* until SEL falls and cancels in CDS like the rest of the row's DC level; within the row only the output
* devices' own noise reaches the column. Its well is tied to the reference side, which the held node
* follows to within the frozen noise, so the held node's junction has no bias across it and does not
* drain the held level at 105 C.
* W/L 2; the reference diode's gm, not the switch, sets the pace, about half the way to ICOL in the
* 0.5 us between rows at ss_cold and ff_hot
xsample GF SEL ICOL ICOL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 pF to the supply holds the gate and keeps the output off at power-up
xcf GF VDD33 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* 4 uA output, eight fingers of the reference
* The column settles with the follower's gm against about 6.5 pF, and at 2 uA it was still moving
* 3 mV at OUT_A in the last 200 ns before SHS.
xout OUTM GF VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=8
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
* eight fingers of the reference cascode
* Its gate shares the held node: on the reference diode it carried the bias chain's noise into the column
* (2.8 e- from each of the sink devices at tt).
xoutc COL GF OUTM VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=8
+ ad=2.32 as=2.32 pd=17.16 ps=17.16

* replica sense node
* It is reset with the pixel's RST and takes the same charge kick when RST falls (30 to 60 mV over the
* corners), so it holds the level that a dark sense node holds after reset. The switch and the capacitor
* are ten times the pixel's, which keeps the kick's ratio but makes the node stiff against the clamp's
* drain, which swings by over a volt when the clamp switches. It has no transfer gate, because an off gate
* at 0 V leaks the node away at 105 C, so its kick comes out a few mV larger than the pixel's.
* ten pixel reset switches
xrep REP RST VRST VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=0.5 nf=1
+ ad=1.218 as=1.218 pd=9.24 ps=9.24
* about 27 fF; with its wiring and the switch's junction the node is about ten times the pixel's
* drawn sense node of 3.24 fF, whose own capacitance is wiring
xrepcap REP VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* column clamp, on while SEL is low and while TX is high
* The column current never stops: while SEL is low the clamp takes it and parks COL where the selected
* pixel puts it while RST is high, so the first row after a pause starts as every other row does. While
* TX is high the clamp holds COL at the dark level: the transfer lifts the sense node by about 0.4 V and
* turns the pixel follower off, and without the clamp the column current lifts COL by up to 0.2 V, which
* takes most of the CDS interval to settle back. The clamp is a replica of the pixel follower on the
* replica sense node, so it tracks the dark level over the corners, and when TX falls COL only has the
* signal step left to settle.
* the pixel follower's size
xclamp CLAMPD REP COL COL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, as the pixel's select switch
xclampsel CLAMPD SELB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same, on the TX phase
xclamptx CLAMPD TX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends colsrc
