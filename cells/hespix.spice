* hespix readout channel: pixel, column source, column amplifier, CDS and bias with estimated loads

* core with the amplifier's feedback return FB brought out, so that a bench can break the loop
.subckt hespix_core VDD33 VDD18 VSS IBIAS VRST TXL PD RST TX SEL TRACK AZ SHR SHS OUT VCLAMP COL SN OUT_A FB
+ SN_OFF

* selected pixel, one unselected pixel and the rest of the column
* Unselected rows hold RST high and TX at its low level TXL, so an idle sense node sits at VRST and drains
* any overflow. SN_OFF is brought out so that a bench can put a photodiode's overflow current on it.
* The other 1021 unselected followers are on, with their source and floating drain at COL, so their whole
* gate capacitance loads the column; one instance with m carries it at each corner's operating point.
xpix COL SN PD RST TX SEL VRST VSS pixel
xoff COL SN_OFF OFF_PD VDD33 TXL VSS VRST VSS pixel
xarray COL ARRAY_SN ARRAY_PD VDD33 TXL VSS VRST VSS pixel m=1021

xsrc COL SEL RST TX VRST ICOL VDD33 VSS colsrc
xamp COL OUT_A FB AZ TRACK VREF VBP VBPC VBN VBNC VDD18 VSS colamp
xcds OUT_A OUT SHR SHS VCLAMP VDD18 VSS cds
xbias IBIAS VREF VCLAMP ICOL VBP VBPC VBN VBNC VDD18 VSS bias

* estimated wire and array loads: these are parasitics, not devices, so they stay plain capacitors
* column line: the unselected pixels' junctions and overlaps plus about 5 mm of met1
ccol COL VSS 2.5p
* the unselected pixels' photodiode sides
coffpd OFF_PD VSS 0.1f
carraypd ARRAY_PD VSS 0.1f
* sense-node wiring of the drawn pixel: 0.71 fF extracted, less the 0.10 fF to COL, which follows SN
csn SN VSS 0.6f
* amplifier output and CDS wiring across the column pitch
couta OUT_A VSS 20f
cout OUT VSS 15f
cicol ICOL VSS 30f
cvref VREF VSS 20f
.ends hespix_core

.subckt hespix VDD33 VDD18 VSS IBIAS VRST TXL PD RST TX SEL TRACK AZ SHR SHS OUT VCLAMP COL SN OUT_A SN_OFF
xcore VDD33 VDD18 VSS IBIAS VRST TXL PD RST TX SEL TRACK AZ SHR SHS OUT VCLAMP COL SN OUT_A OUT_A SN_OFF
+ hespix_core
.ends hespix
