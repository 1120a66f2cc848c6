* colamp: folded-cascode column amplifier with capacitive gain of 16 and auto-zero
.subckt colamp COL OUT_A FB AZ TRACK VREF VBP VBPC VBN VBNC VDD18 VSS

* input hold switch, open while TX is high
* The transfer pulse lifts the sense node by 0.4 V and the column follows it at the slew rate, far more than
* the 10 to 20 mV that the amplifier can take before its output leaves the linear range. While the switch is
* open the input capacitors hold the column's reset level. Each open and close returns the same charge, so it
* leaves no pedestal once COL drives CIN again. A thick-oxide device takes the 3.3 V gate; W 1 um gives about
* 20 kOhm at ss_cold with COL at 1.6 V, 30 ns against Cin.
xmtrack COL TRACK CIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input capacitor, 16 units of the feedback unit for ratio
xcin1  CIN INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF unit, kT/C and area against matching
xcin2  CIN INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin3  CIN INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin4  CIN INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin5  CIN INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin6  CIN INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin7  CIN INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin8  CIN INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin9  CIN INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin10 CIN INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin11 CIN INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin12 CIN INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin13 CIN INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin14 CIN INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin15 CIN INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin16 CIN INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit

* feedback capacitor and auto-zero switch
xcf INN FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ one unit, gain of 16
xmaz INN AZ FB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.7 kOhm at ss_cold, little injected charge

* reference sampled during auto-zero and held on the + input
xmref INP AZ VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least injected charge
xchold INP VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF, injection times 17 stays small

* input pair, + side folds into the mirror diode
xmtail TAIL VBP VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96 $ 12 uA, twelve reference fingers; 40 mV over Vdsat at ss_cold
xmin1 FOLDL INP TAIL VDD18 sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ weak inversion for gm, L 1.5 um: gds a third of 0.8 um's for A0
xmin2 FOLDR INN TAIL VDD18 sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ matched to xmin1

* folding sinks and cascodes
* The sinks carry the most current in the amplifier, so their noise current sets most of its noise. One
* lvt finger of 1 um at 1 uA runs with a Vdsat of 0.13 to 0.21 V over the corners, which keeps its gm low,
* and the lvt device has about a fifth of the standard device's flicker noise current. The fold nodes sit
* about 70 mV above that Vdsat at every corner.
xmsink1 FOLDL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ 8 uA, leaves 2 uA in each cascode
xmsink2 FOLDR VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ matched to xmsink1
xmnc1 MIRL VBNC FOLDL VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ L 4 um for ro, wide for low Vdsat: A0 over 64 dB down to 0.47 V at every corner
xmnc2 OUT_A VBNC FOLDR VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ matched to xmnc1

* low-voltage cascode mirror load
xmpc1 MIRL VBPC TOPL VDD18 sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ wide for low Vdsat, A0 holds 70 dB up to 1.18 V at ss_cold
xmpc2 OUT_A VBPC TOPR VDD18 sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ matched to xmpc1
xmtop1 TOPL MIRL VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ L 2 um for ro, wide for low Vdsat at 1.62 V
xmtop2 TOPR MIRL VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ matched to xmtop1

* load capacitor sets the closed-loop bandwidth
* The column settles with a time constant near 0.5 us at the hot corners, and a loop as slow as that
* doubles the tail left at SHS. 0.5 pF puts the loop near 0.2 us (0.73 to 1.1 MHz over the corners);
* a smaller one adds noise bandwidth for little settling.
xcl OUT_A VSS sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF
.ends colamp
