* hespix read noise estimate: .noise at the amplifier output in the amplify configuration
.include ../cells/hespix.spice
.include ppd.spice

.param vdd=1.8 vdd33=3.3 vrst=0.36 txlow=-1.75 azhold=0

* supplies and references
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}
ibias IBIAS 0 1u
vrsts VRSTS 0 {vrst}
rrst VRSTS VRST 1k
vtxls TXLS 0 {txlow}
rtxl TXLS TXL 1k

* pins held in the amplify configuration of the CDS interval: SEL and TRACK high, AZ and SHR open, SHS closed
vsel SELS 0 {vdd33}
vrstg RSTS 0 {txlow}
vtx TXS 0 {txlow}
vtrack TRACKS 0 {vdd33}
rtrack TRACKS TRACK 1k
vazs AZS 0 {azhold}
vshr SHRS 0 0
vshs SHSS 0 {vdd}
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
iq 0 SN dc 0 ac 1

* The amplifier's inputs float in this configuration, held only by the charge that AZ left, which a
* DC solution can't see. AZ is therefore held just below threshold, at the lowest level that keeps both
* inputs within 20 mV of VREF and the switch at 100 GOhm or less, as in the stability bench. The
* subthreshold switches then add their own noise, so the estimate errs high. The sense node takes
* its level from the off RST and TX gates, and gmin is lowered so that it does not pull the floating
* nodes.
.options gmin=1e-15

.control
set wr_singlescale
set wr_vecnames

* AZ hold level by bisection
set low = 0
set high = 1.5
let count = 0
while count < 16
  let level = ($low + $high)/2
  set level = "$&level"
  alter vazs dc = $level
  op
  let resistance = 1/@m.xch.xamp.xmaz.msky130_fd_pr__nfet_01v8[gds]
  let astray = max(abs(v(xch.xamp.inn) - v(xch.vref)), abs(v(xch.xamp.inp) - v(xch.vref)))
  if resistance > 1e11 | astray > 0.02
    set low = $level
  else
    set high = $level
  end
  let count = count + 1
end
alter vazs dc = $high
op
echo az_hold_v = $high
echo outa_op_v = $&v(out_a)
echo sn_op_v = $&v(sn)
echo col_op_v = $&v(col)

* charge gain and closed-loop bandwidth from a current into the sense node
* 30 kHz lies within 1% of the plateau at every corner, also at ss_hot, where the AZ hold level leaves
* the switch at 0.6 GOhm and the response rolls off below about 3 kHz.
ac dec 20 100 100meg
let charge_response = mag(v(out_a)) * frequency
meas ac f_charge_hz find frequency at=30k
meas ac outa_per_amp find vm(out_a) at=30k
meas ac plateau find charge_response at=30k
let corner_level = plateau * 0.7071
meas ac f3db_hz when charge_response=$&corner_level fall=last

* output noise, dense enough for the CDS weighting above 1/T
noise v(out_a) iq dec 100 1 100meg
* the spectrum is the plot made just before the integrated noise
setplot previous
wrdata noise_outa.dat onoise_spectrum
.endc
.end
