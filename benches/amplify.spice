* hespix channel held in the amplify configuration of the CDS interval, shared by the noise bench and the model
* The deck that includes it sets vdd and vdd33, includes cells/hespix.spice and ppd.spice, and names its
* channel instance xch.

.include row.spice
.param azhold=0 snhold=0 rhold=1e18

* supplies and references
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}
ibias IBIAS 0 1u
vrsts VRSTS 0 {vrst}
rrst VRSTS VRST 1k
vtxls TXLS 0 {txlow}
rtxl TXLS TXL 1k

* pins held in the amplify configuration of the CDS interval: SEL and TRACK high, AZ and SHR open, SHS closed
* In a transient the other pins run the readout's row from SEL rising, TX with its step and ramp.
vsel SELS 0 {vdd33}
vrstg RSTS 0 dc {rstlow} pwl(0 {vdd33} {trst} {vdd33} {trst + rstfall} {rstlow})
vtx TXS 0 dc {txlow} pwl(0 {txlow} {ttx} {txlow} {ttx + tedge} {vdd33} {ttx + tedge + txwidth} {vdd33}
+ {ttx + 2*tedge + txwidth} {txramptop} {ttx + 2*tedge + txwidth + txramp} {txrampbottom}
+ {ttx + 3*tedge + txwidth + txramp} {txlow})
vtrack TRACKS 0 dc {vdd33} pwl(0 {vdd33} {trackoff} {vdd33} {trackoff + tedge} 0 {trackon} 0
+ {trackon + tedge} {vdd33})
rtrack TRACKS TRACK 1k
vazs AZS 0 dc {azhold} pwl(0 {vdd} {taz} {vdd} {taz + tedge} 0)
vshr SHRS 0 dc 0 pwl(0 {vdd} {tshr} {vdd} {tshr + tedge} 0)
vshs SHSS 0 dc {vdd} pwl(0 {vdd} {tshs} {vdd} {tshs + tedge} 0)
rsel SELS SEL 1k
rrstg RSTS RST 1k
rtx TXS TX 1k
raz AZS AZ 1k
rshr SHRS SHR 1k
rshs SHSS SHS 1k

* empty photodiode
xppd PD PPDQ ppd
vq PPDQ 0 0

* ADC sampling capacitor
xadc OUT 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

xch VDD33 VDD18 0 IBIAS VRST TXL PD RST TX SEL TRACK AZ SHR SHS OUT VCLAMP COL SN OUT_A OUT_A SN_OFF hespix_core

* charge into the sense node, for the charge gain
iq 0 SN dc 0 ac 1 pulse(0 0 1u 1n 1n 99n 1)

* sense node held at its level after reset
* With only the off RST and TX gates on it, the sense node settles wherever their leakage puts it (0.04 V
* at tt), not at the 0.13 to 0.17 V that the readout's sense node holds after RST falls. A noiseless resistor
* holds it at the level found by the transient below. At 100 GOhm its pole lies near 450 Hz, where the
* CDS weight is below 1e-4; it is held open (1e18) during that transient.
vsnhold SNHOLD 0 {snhold}
rsnhold SN SNHOLD {rhold} noisy=0

* AZ switch probe, read by az_hold.spice: no current except while it measures
iazsw OUT_A xch.xamp.inn dc 0

* The amplifier's inputs float in this configuration, held only by the charge that AZ left, which a
* DC solution can't see. AZ is therefore held just below threshold, at the lowest level that keeps both
* inputs within 20 mV of VREF and the switch at 100 GOhm or less, found by the bisection that the
* stability bench shares. The subthreshold switches then add their own noise, so the estimate errs high.
* The column source's held gate floats too; the junction of its open switch, whose well sits on ICOL,
* gives it ICOL's level, as sampling does in the row. gmin is lowered so that it does not pull the
* floating nodes.
.options gmin=1e-15
