* hespix stability: loop gain broken at the amplifier output, amplify and auto-zero configurations, Tian's method
.include ../cells/hespix.spice

.param vdd=1.8 vdd33=3.3 vrst=0.23
* configuration and probe selectors, changed by alterparam below
.param autozero=0 vinj=1 iinj=0 azhold=0.6

* supplies and bias
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}
ibias IBIAS 0 1u
vrsts VRSTS 0 {vrst}
rrst VRSTS VRST 1k

* pixel selected and held in reset, so the sense node has a defined level and COL sits at its reset value
vsels SELS 0 {vdd33}
rsel SELS SEL 1k
vrstg RSTS 0 {vdd33}
rrstg RSTS RST 1k
vtxs TXS 0 0
rtx TXS TX 1k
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
xch VDD33 VDD18 0 IBIAS VRST PD RST TX SEL AZ SHR SHS OUT VCLAMP COL SN OUTA FB hespix_core
vprobe FB OUTA dc 0 ac {vinj}
iprobe 0 FB dc 0 ac {iinj}

* A DC solution can't see the charge that AZ leaves on the inputs, and gmin across the switch
* junctions pulls them towards ground. In amplify AZ therefore sits at 0.6 V, below the switch
* threshold, and gmin is lowered, so the switches set the inputs' DC levels through a high
* resistance whose corner lies well below the loop's crossover.
.options gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* amplify
alterparam autozero=0
alterparam vinj=1
alterparam iinj=0
reset
op
echo outa_amplify_v = $&v(outa)
ac dec 20 1 1g
wrdata loop_amplify_voltage.dat v(outa) v(fb) i(vprobe)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 1 1g
wrdata loop_amplify_current.dat v(outa) v(fb) i(vprobe)

* auto-zero
alterparam autozero=1
alterparam vinj=1
alterparam iinj=0
reset
op
echo outa_autozero_v = $&v(outa)
ac dec 20 1 1g
wrdata loop_autozero_voltage.dat v(outa) v(fb) i(vprobe)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 1 1g
wrdata loop_autozero_current.dat v(outa) v(fb) i(vprobe)
.endc

.end
