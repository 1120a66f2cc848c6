* cds: clamp-and-sample correlated double sampling onto the ADC capacitor

.subckt cds OUT_A OUT SHR SHS VCLAMP VDD18 VSS

* clamp and hold capacitors
* 1 pF clamp with a 0.1 pF hold: k = Cc/(Cc + hold + ADC) about 0.76. OUT_A drives the clamp from AZ falling
* to SHR falling, and with 1 pF its time constant is 0.42 to 0.70 us, so the charge frozen at AZ settles within
* that interval; with 3.5 pF (k 0.92) it was up to 1.2 us. The lighter sense node's conversion gain pays for
* the lower k.
xcc X OUT_A sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF, top plate on the floating clamp node
* 0.1 pF hold, one amplifier unit: its kT/C with the 200 fF ADC is 0.23 e- at tt
xch OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; top plate on OUT

* clamp switch to VCLAMP
* lvt pair conducts over 0.45 to 0.9 V at ss_cold with 1.62 V gates
xnr X SHR VCLAMP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um for the 1.3 pF clamp node in 50 ns
xpr X SHRB VCLAMP VDD18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; shortest lvt pfet

* sample switch to OUT
xns OUT SHS X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the clamp switch
xps OUT SHSB X VDD18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the clamp switch

* phase inverters
xinr SHRB SHR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives two gates
xipr SHRB SHR VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for even edges
xins SHSB SHS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives two gates
xips SHSB SHS VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for even edges
.ends cds
