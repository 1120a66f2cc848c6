* colamp closed-loop gain: auto-zero, then a 20 mV step down on COL, OUT_A read 2 us later against a run without the step
.include ../cells/bias.spice
.include ../cells/cds.spice

.param vdd=1.8 vdd33=3.3 vcol=1.6 step=-0.02
* row timing as in the readout bench: AZ high to 3.4 us, SHR to 4.8 us; the step comes at 5 us
.param taz=3.4u tshr=4.8u tstep=5u tedge=20n

* supplies and bias
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}
ibias IBIAS 0 1u
* no column source here, so the bias block's ICOL output sinks its 0.5 uA from VDD33
xbias IBIAS VREF VCLAMP VDD33 VBP VBPC VBN VBNC VDD18 0 bias

* column at its reset level, then the signal step, as a 500 e- row gives
vcol COLS 0 PWL(0 {vcol} {tstep} {vcol} {tstep + 50n} {vcol + step})
rcol COLS COL 1k

* TRACK closed at its 3.3 V level; AZ and SHR as in a row, SHS high throughout
vtracks TRACKS 0 {vdd33}
rtrack TRACKS TRACK 1k
vazs AZS 0 PULSE({vdd} 0 {taz} {tedge} {tedge} 1 2)
raz AZS AZ 1k
vshrs SHRS 0 PULSE({vdd} 0 {tshr} {tedge} {tedge} 1 2)
rshr SHRS SHR 1k
vshss SHSS 0 {vdd}
rshs SHSS SHS 1k

* amplifier with its feedback return on OUT_A, loaded by the CDS stage and the ADC sampling capacitor
xamp COL OUT_A OUT_A AZ TRACK VREF VBP VBPC VBN VBNC VDD18 0 colamp
xcds OUT_A OUT SHR SHS VCLAMP VDD18 0 cds
xadc OUT 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.options reltol=1e-4
.tran 2n 7.1u

.control
* The AZ and SHR edges leave OUT_A settling for a while, so the step's effect is the difference from a
* second run without it, at the same instant.
run
meas tran outa_step find v(out_a) at=7u
meas tran col_step find v(col) at=7u
set outa_step = "$&outa_step"
set col_step = "$&col_step"
alterparam step = 0
reset
run
meas tran outa_flat find v(out_a) at=7u
meas tran col_flat find v(col) at=7u
meas tran outa_rest find v(out_a) at=4.99u
let gain = -($outa_step - outa_flat)/($col_step - col_flat)
let gain_error_pct = abs(gain/16 - 1)*100
echo gain = $&gain
echo gain_error_pct = $&gain_error_pct
echo outa_rest_v = $&outa_rest
quit
.endc
.end
