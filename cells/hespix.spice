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

* Estimated loads of what is not drawn. They are parasitics, not devices, so they stay plain capacitors.
* The drawn blocks bring their own wiring from extraction, the pixel's into every one of the 1021 array copies.
* column line: about 5 mm of met1 across the array, 2.5 pF less the 0.5 pF that the array's drawn pixels
* already put on COL (0.50 fF each)
ccol COL VSS 2.0p
* the unselected pixels' photodiode sides
coffpd OFF_PD VSS 0.1f
carraypd ARRAY_PD VSS 0.1f
* wiring between blocks across the column pitch: amplifier to CDS, CDS to the ADC, bias to the column source
* and to the amplifier
couta OUT_A VSS 10f
cout OUT VSS 15f
cicol ICOL VSS 20f
cvref VREF VSS 10f
.ends hespix_core

.subckt hespix VDD33 VDD18 VSS IBIAS VRST TXL PD RST TX SEL TRACK AZ SHR SHS OUT VCLAMP COL SN OUT_A SN_OFF
xcore VDD33 VDD18 VSS IBIAS VRST TXL PD RST TX SEL TRACK AZ SHR SHS OUT VCLAMP COL SN OUT_A OUT_A SN_OFF
+ hespix_core
.ends hespix
