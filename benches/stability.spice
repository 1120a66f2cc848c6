* hespix stability: loop gain broken at the amplifier output, amplify and auto-zero configurations, Tian's method
.include ../cells/hespix.spice

.param vdd=1.8 vdd33=3.3 vrst=0.36 txlow=-1.75
* configuration and probe selectors, changed by alterparam below
.param autozero=0 vinj=1 iinj=0 azhold=0 shift=0

* supplies and bias
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}
ibias IBIAS 0 1u
vrsts VRSTS 0 {vrst}
rrst VRSTS VRST 1k
vtxls TXLS 0 {txlow}
rtxl TXLS TXL 1k

* pixel selected and held in reset, so the sense node has a defined level and COL sits at its reset value
vsels SELS 0 {vdd33}
rsel SELS SEL 1k
vrstg RSTS 0 {vdd33}
rrstg RSTS RST 1k
vtxs TXS 0 {txlow}
rtx TXS TX 1k
vtracks TRACKS 0 {vdd33}
rtrack TRACKS TRACK 1k
* empty photodiode at its pinning level
vpds PDS 0 0.1
rpd PDS PD 1k

* AZ and SHR high together in auto-zero, as in the row; SHS high in both
vazs AZS 0 {autozero*vdd + (1 - autozero)*azhold}
raz AZS AZ 1k
vshrs SHRS 0 {autozero*vdd}
rshr SHRS SHR 1k
vshss SHSS 0 {vdd}
rshs SHSS SHS 1k

* ADC sampling capacitor
xadc OUT 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* loop probe between the amplifier output and its feedback return
* A DC shift in the probe moves OUT_A by -shift while the inputs stay at VREF, so the
* auto-zero loop can be measured across the signal swing.
xch VDD33 VDD18 0 IBIAS VRST TXL PD RST TX SEL TRACK AZ SHR SHS OUT VCLAMP COL SN OUTA FB SN_OFF hespix_core
vprobe FB OUTA dc {shift} ac {vinj}
iprobe 0 FB dc 0 ac {iinj}

* AZ switch probe, read by az_hold.spice: no current except while it measures
iazsw FB xch.xamp.inn dc 0

* In amplify the inputs float and only the charge left by AZ sets their level, which a DC solution
* can't see, so AZ is held just below threshold, at the lowest level that keeps both inputs within
* 20 mV of VREF against junction leakage, and never lower than needed for a 100 GOhm switch (60 times
* the 1.6 GOhm of Cf at 1 kHz). The run prints that ratio, because hot junction leakage can force it down.
* gmin is lowered so that junction gmin does not pull the inputs either.
.options gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
set azfeedback = fb
.endc

* AZ hold level
.include az_hold.spice

.control
alterparam azhold = $high

* amplify
alterparam autozero=0
alterparam vinj=1
alterparam iinj=0
reset
op
let ratio = resistance*2*pi*1e3*100e-15
echo az_switch_ohm = $&resistance
echo az_switch_over_cf_at_1khz = $&ratio
echo vref_v = $&v(xch.vref)
echo inp_amplify_v = $&v(xch.xamp.inp)
echo inn_amplify_v = $&v(xch.xamp.inn)
echo outa_amplify_v = $&v(outa)
ac dec 20 1 1g
wrdata loop_amplify_voltage.dat v(outa) v(fb) i(vprobe)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 1 1g
wrdata loop_amplify_current.dat v(outa) v(fb) i(vprobe)
* auto-zero at rest: phase margin
alterparam autozero=1
alterparam shift=0
alterparam vinj=1
alterparam iinj=0
reset
op
echo outa_autozero_rest_v = $&v(outa)
ac dec 20 1 1g
wrdata loop_autozero_rest_voltage.dat v(outa) v(fb) i(vprobe)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 1 1g
wrdata loop_autozero_rest_current.dat v(outa) v(fb) i(vprobe)

* A0 with OUT_A moved above rest, over the signal swing and on until the output cascode runs out of
* headroom, and below rest to find where it gives out
* Only the low-frequency loop gain is needed here, so each level gets a short sweep.
foreach millivolts 50 100 150 200 250 300 350 400 450 500 550 600 650 700 750 800 850 900 950 1000
  let offset = -$millivolts/1000
  set offset = "$&offset"
  alterparam shift = $offset
  alterparam vinj=1
  alterparam iinj=0
  reset
  op
  echo outa_autozero_above{$millivolts}_v = $&v(outa)
  ac dec 2 1 10
  wrdata loop_autozero_above{$millivolts}_voltage.dat v(outa) v(fb) i(vprobe)
  alterparam vinj=0
  alterparam iinj=1
  reset
  ac dec 2 1 10
  wrdata loop_autozero_above{$millivolts}_current.dat v(outa) v(fb) i(vprobe)
end
foreach millivolts 25 50 75 100 125 150 175 200 225 250 275 300
  let offset = $millivolts/1000
  set offset = "$&offset"
  alterparam shift = $offset
  alterparam vinj=1
  alterparam iinj=0
  reset
  op
  echo outa_autozero_below{$millivolts}_v = $&v(outa)
  ac dec 2 1 10
  wrdata loop_autozero_below{$millivolts}_voltage.dat v(outa) v(fb) i(vprobe)
  alterparam vinj=0
  alterparam iinj=1
  reset
  ac dec 2 1 10
  wrdata loop_autozero_below{$millivolts}_current.dat v(outa) v(fb) i(vprobe)
end
.endc

.end
