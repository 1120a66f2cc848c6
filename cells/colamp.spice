* colamp: folded-cascode column amplifier with capacitive gain of 16 and auto-zero
.subckt colamp COL OUT_A FB AZ VREF VBP VBPC VBN VBNC VDD18 VSS

* input capacitor, 16 units of the feedback unit for ratio
xcin1  COL INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF unit, kT/C and area against matching
xcin2  COL INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin3  COL INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin4  COL INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin5  COL INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin6  COL INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin7  COL INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin8  COL INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin9  COL INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin10 COL INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin11 COL INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin12 COL INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin13 COL INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin14 COL INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin15 COL INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit
xcin16 COL INN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ same unit

* feedback capacitor and auto-zero switch
xcf INN FB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ one unit, gain of 16
xmaz INN AZ FB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.7 kOhm at ss_cold, little injected charge

* reference sampled during auto-zero and held on the + input
xmref INP AZ VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least injected charge
xchold INP VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF, injection times 17 stays small

* input pair, + side folds into the mirror diode
xmtail TAIL VBP VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ 10 uA, ten reference fingers
xmin1 FOLDL INP TAIL VDD18 sky130_fd_pr__pfet_01v8_lvt w=80 l=0.8 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ weak inversion for gm, L 0.8 um for ro
xmin2 FOLDR INN TAIL VDD18 sky130_fd_pr__pfet_01v8_lvt w=80 l=0.8 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ matched to xmin1

* folding sinks and cascodes
xmsink1 FOLDL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=4 nf=26 ad=7.54 as=7.54 pd=67.08 ps=67.08 $ 6.5 uA, wide for Vdsat at ss_hot, long for ro
xmsink2 FOLDR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=4 nf=26 ad=7.54 as=7.54 pd=67.08 ps=67.08 $ matched to xmsink1
xmnc1 MIRL VBNC FOLDL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ wide for low Vdsat at ss_hot
xmnc2 OUT_A VBNC FOLDR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matched to xmnc1

* low-voltage cascode mirror load
xmpc1 MIRL VBPC TOPL VDD18 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the mirror diode node high at ss_cold
xmpc2 OUT_A VBPC TOPR VDD18 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmpc1
xmtop1 TOPL MIRL VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 2 um for ro, low Vdsat
xmtop2 TOPR MIRL VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmtop1

* load capacitor sets the closed-loop bandwidth
xcl OUT_A VSS sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56 $ 0.7 pF, closed loop near 0.6 MHz with gm 90 uS
.ends colamp
