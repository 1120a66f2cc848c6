* hespix readout channel: pixel, column source, column amplifier, CDS and bias with estimated loads

* core with the amplifier's feedback return FB brought out, so that a bench can break the loop
.subckt hespix_core VDD33 VDD18 VSS IBIAS VRST PD RST TX SEL AZ SHR SHS OUT VCLAMP COL SN OUT_A FB

* selected pixel and one unselected pixel whose sense node has fallen to 0 V
xpix COL SN PD RST TX SEL VRST VSS pixel
xoff COL VSS OFF_PD VSS VSS VSS VRST VSS pixel

xsrc COL SEL ICOL VDD33 VSS colsrc
xamp COL OUT_A FB AZ VREF VBP VBPC VBN VBNC VDD18 VSS colamp
xcds OUT_A OUT SHR SHS VCLAMP VDD18 VSS cds
xbias IBIAS VREF VCLAMP ICOL VBP VBPC VBN VBNC VDD18 VSS bias

* estimated wire and array loads: these are parasitics, not devices, so they stay plain capacitors
* column line: 1022 more unselected pixels' junctions and overlaps plus about 5 mm of met1
ccol COL VSS 2.5p
* sense node routing inside the pixel
csn SN VSS 0.15f
* the unselected pixel's floating photodiode side
coffpd OFF_PD VSS 0.1f
* amplifier output and CDS wiring across the column pitch
couta OUT_A VSS 20f
cout OUT VSS 15f
cicol ICOL VSS 30f
cvref VREF VSS 20f
.ends hespix_core

.subckt hespix VDD33 VDD18 VSS IBIAS VRST PD RST TX SEL AZ SHR SHS OUT VCLAMP COL SN OUT_A
xcore VDD33 VDD18 VSS IBIAS VRST PD RST TX SEL AZ SHR SHS OUT VCLAMP COL SN OUT_A OUT_A hespix_core
.ends hespix
