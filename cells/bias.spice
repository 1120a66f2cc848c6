* bias: OTA bias voltages, column-source reference sink, VREF and VCLAMP
.subckt bias IBIAS VREF VCLAMP ICOL VBP VBPC VBN VBNC VDD18 VSS

* reference diode on the bench current
xmref IBIAS VBP VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the tail mirror
xrlink IBIAS VBP VSS sky130_fd_pr__res_high_po w=0.69 l=5 $ closes the diode, filters VBP

* pmos mirrors
xmpn VBN VBP VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
xmpg VBNC VBP VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA
xmpr VREF VBP VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA
xmpk VCLAMP VBP VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, lower source impedance

* sink diode and the cascode gate levels
xmbn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger of the folding sinks at 1 uA
xmgn VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion, fold nodes 0.2 to 0.3 V, rising with the sinks' Vdsat when hot
xmbp VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.55 uA, a sink finger made twice as long
xmgp VBPC VBPC VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 nf=1 ad=0.203 as=0.203 pd=2.98 ps=2.98 $ load top devices 80 to 130 mV over Vdsat, so A0 holds to rest plus 0.55 V at 1.62 V

* references
xmvr VREF VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ moderate inversion, VREF 0.52 (ff_hot) to 0.63 V (ss_cold), OUT_A rests there
xmvk VCLAMP VCLAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same density at 1 uA

* column-source reference sink, thick-oxide device takes the 3.3 V side
* Its current noise is mirrored four times into the column and read as signal, so the sink has a
* branch of its own with long, low-gm devices instead of a copy of VBN.
xmpi VICOL VBP VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA
xmid VICOL VICOL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Vov near 0.3 V, low gm and 1/f
xmic NIC VICOL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of xmid, 0.5 uA
xmicc ICOL VDD18 NIC VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds NIC near 1 V
.ends bias
