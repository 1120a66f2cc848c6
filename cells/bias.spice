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
xmbn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ unit of the folding sinks
xmgn VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion, FOLDR near 0.2 V so the cascode keeps Vds at ss_hot
xmbp VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 0.5 uA
xmgp VBPC VBPC VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, one Vdsat below the cascode Vsg

* references
xmvr VREF VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ moderate inversion, VREF 0.52 to 0.6 V over corners, so OUT_A stays off the low rail
xmvk VCLAMP VCLAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same density at 1 uA

* column-source reference sink, thick-oxide device takes the 3.3 V side
* Its current noise is mirrored four times into the column and read as signal, so the sink has a
* branch of its own with long, low-gm devices instead of a copy of VBN.
xmpi VICOL VBP VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA
xmid VICOL VICOL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Vov near 0.3 V, low gm and 1/f
xmic NIC VICOL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of xmid, 0.5 uA
xmicc ICOL VDD18 NIC VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds NIC near 1 V
.ends bias
