* colsrc output current: gate sampled while SEL is low, then held with SEL high and COL at three levels
.include ../cells/bias.spice

.param vdd=1.8 vdd33=3.3 vrst=0.36 rstlow=-0.2 txlow=-1.75 vcol=1.45
* SEL rises at 2 us and stays high for a row of 8 us
.param tsel=2u tedge=20n trow=8u

* supplies and bias
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}
ibias IBIAS 0 1u
xbias IBIAS VREF VCLAMP ICOL VBP VBPC VBN VBNC VDD18 0 bias

* pins through 1 kOhm
vsels SELS 0 PWL(0 0 {tsel} 0 {tsel + tedge} {vdd33})
rsel SELS SEL 1k
vrsts RSTS 0 {rstlow}
rrst RSTS RST 1k
vtxs TXS 0 {txlow}
rtx TXS TX 1k
vvrst VRSTS 0 {vrst}
rvrst VRSTS VRST 1k

* column held at its level; the current into COL flows into vcol's positive terminal
vcol COL 0 {vcol}

xsrc COL SEL RST TX VRST ICOL VDD33 0 colsrc

.options reltol=1e-4
* the run goes on 0.1 us past the row, so that no figure is read at its last point
.tran 5n {tsel + trow + 0.1u}

.control
* one run for each COL level, each with its own sampling of the gate
run
meas tran icol_mid avg i(vcol) from=2.5u to=10u
meas tran gf_sampled find v(xsrc.gf) at=1.99u
meas tran gf_held find v(xsrc.gf) at=10u
set icol_mid = "$&icol_mid"
set gf_sampled = "$&gf_sampled"
set gf_held = "$&gf_held"
alterparam vcol = 1.25
reset
run
meas tran icol_low avg i(vcol) from=2.5u to=10u
set icol_low = "$&icol_low"
alterparam vcol = 1.7
reset
run
meas tran icol_high avg i(vcol) from=2.5u to=10u
let icol_ua = $icol_mid*1e6
let icol_low_ua = $icol_low*1e6
let icol_high_ua = icol_high*1e6
let icol_change_na = ($icol_low - icol_high)*1e9
let icol_change_pct = ($icol_low - icol_high)/$icol_mid*100
* the step that SEL's rising edge leaves on the held gate, at 1.45 V
let gf_kick_mv = ($gf_held - $gf_sampled)*1e3
echo icol_ua = $&icol_ua
echo icol_low_ua = $&icol_low_ua
echo icol_high_ua = $&icol_high_ua
echo icol_change_na = $&icol_change_na
echo icol_change_pct = $&icol_change_pct
echo gf_kick_mv = $&gf_kick_mv
quit
.endc
.end
