* hespix pixel conversion gain: a 500 e- charge step on the sense node after reset, read at COL

.param vdd33=3.3 vrst=0.36 rstlow=-0.2 txlow=-1.75 vpin=0.1

* supply, column source and column load
vdd33 VDD33 0 {vdd33}
icol VDD33 COL 4u
ccol COL 0 6p

* pins through 1 kOhm, PD at the pinned level of the bench photodiode
vrsts VRSTS 0 {vrst}
rvrst VRSTS VRST 1k
vsels SELS 0 {vdd33}
rsel SELS SEL 1k
vtxs TXS 0 {txlow}
rtx TXS TX 1k
vpds PDS 0 {vpin}
rpd PDS PD 1k

* reset from 0.1 us; RST falls over 0.2 us, as in the readout bench
vrstg RSTS 0 PULSE({rstlow} {vdd33} 0.1u 20n 0.2u 0.9u 10u)
rrstg RSTS RST 1k

* 500 e- drawn out of the sense node as a 100 ns pulse of 0.801 nA at 3 us, 1.8 us after RST has fallen
iq SN 0 PULSE(0 0.801n 3u 1n 1n 99n 10u)

* Probe for the sense-node admittance. It is left at 1e15 Ohm during the transient and is
* brought down to 1 Ohm to hold the sense node at its reset level for the .ac run.
vprobe PROBE 0 dc 0 ac 0
rprobe PROBE SN 1e15

xpix COL SN PD RST TX SEL VRST 0 pixel

.options reltol=1e-4 gmin=1e-15
.tran 2n 6u

.control
* The column is still settling from the RST fall when the charge arrives, with a time constant near
* 0.4 us, so each figure is the difference from a second run without the charge.
run
meas tran sn_signal_v find v(sn) at=6u
meas tran col_signal_v find v(col) at=6u
set sn_signal = "$&sn_signal_v"
set col_signal = "$&col_signal_v"
alter @iq[pulse] = [ 0 0 3u 1n 1n 99n 10u ]
run
meas tran sn_reset_v find v(sn) at=2.99u
meas tran sn_dark_v find v(sn) at=6u
meas tran col_dark_v find v(col) at=6u
let cg_uv_per_e = (col_dark_v - $col_signal)/500*1e6
let csn_step_ff = 500*1.602e-19/(sn_dark_v - $sn_signal)*1e15
let follower_gain = (col_dark_v - $col_signal)/(sn_dark_v - $sn_signal)
echo cg_uv_per_e = $&cg_uv_per_e
echo csn_step_ff = $&csn_step_ff
echo follower_gain = $&follower_gain

* sense-node capacitance from the imaginary part of its admittance at the reset level, RST and TX off
alter rprobe = 1
alter vprobe dc = $&sn_reset_v
alter vprobe ac = 1
op
ac lin 1 10k 10k
let csn_ff = -imag(i(vprobe))/(2*pi*10e3)*1e15
echo csn_ff = $&csn_ff
quit
.endc
.end
