* hespix readout: four warm-up rows, a long pause, then rows of 0, 50, 250 and 500 e- through the whole channel
.include ../cells/hespix.spice
.include ppd.spice

.param vdd=1.8 vdd33=3.3 vrst=0.23

* row timing
* The first SEL waits for the column and its filtered source to come up after power-up.
.param trow=8.5u tedge=20n rstfall=0.2u twarm=14u nwarm=4 tpause=20u
.param tfirst={twarm + nwarm*trow + tpause}
.param t50={tfirst + trow} t250={tfirst + 2*trow} t500={tfirst + 3*trow} tend={tfirst + 4*trow}

* supplies and bias ramp up together
vdd18 VDD18 0 PWL(0 0 1u {vdd})
vdd33 VDD33 0 PWL(0 0 1u {vdd33})
ibias IBIAS 0 PWL(0 0 1u 1u)
vrsts VRSTS 0 PWL(0 0 1u {vrst})
rrst VRSTS VRST 1k

* pins, each the sum of the warm-up rows and the measured rows, through 1 kOhm
* The warm-up rows bring the charge that TX leaves in the photodiode, and the filtered column-source
* gate, to their steady levels; the last of them is the steady dark row the first row is held to.
vselw SELW 0 PULSE(0 {vdd33} {twarm} {tedge} {tedge} {8u - tedge} {trow} {nwarm})
vsel SELS SELW PULSE(0 {vdd33} {tfirst} {tedge} {tedge} {8u - tedge} {trow})
rsel SELS SEL 1k
* RST falls over 0.2 us to keep its channel charge off the sense node
vrstw RSTW 0 PULSE(0 {vdd33} {twarm + 0.3u} {tedge} {rstfall} {0.5u - tedge - rstfall} {trow} {nwarm})
vrstg RSTS RSTW PULSE(0 {vdd33} {tfirst + 0.3u} {tedge} {rstfall} {0.5u - tedge - rstfall} {trow})
rrstg RSTS RST 1k
vtxw TXW 0 PULSE(0 {vdd33} {twarm + 5u} {tedge} {tedge} {0.25u - 2*tedge} {trow} {nwarm})
vtx TXS TXW PULSE(0 {vdd33} {tfirst + 5u} {tedge} {tedge} {0.25u - 2*tedge} {trow})
rtx TXS TX 1k
vazw AZW 0 PULSE(0 {vdd} {twarm} {tedge} {tedge} {3.4u - tedge} {trow} {nwarm})
vaz AZS AZW PULSE(0 {vdd} {tfirst} {tedge} {tedge} {3.4u - tedge} {trow})
raz AZS AZ 1k
vshrw SHRW 0 PULSE(0 {vdd} {twarm} {tedge} {tedge} {4.8u - tedge} {trow} {nwarm})
vshr SHRS SHRW PULSE(0 {vdd} {tfirst} {tedge} {tedge} {4.8u - tedge} {trow})
rshr SHRS SHR 1k
vshsw SHSW 0 PULSE(0 {vdd} {twarm} {tedge} {tedge} {7.8u - tedge} {trow} {nwarm})
vshs SHSS SHSW PULSE(0 {vdd} {tfirst} {tedge} {tedge} {7.8u - tedge} {trow})
rshs SHSS SHS 1k

* photodiode: Q is the running total of generated charge in ke-, raised while TX is low
xppd PD PPDQ ppd
vq PPDQ 0 PWL(0 0 {t50 + 1u} 0 {t50 + 2u} 0.05 {t250 + 1u} 0.05 {t250 + 2u} 0.3 {t500 + 1u} 0.3 {t500 + 2u} 0.8)

* array leakage during the pause, raised so that 20 us stands for a long exposure at 105 C
ileak COL 0 PWL(0 0 {twarm + nwarm*trow} 0 {twarm + nwarm*trow + 0.1u} 100n {tfirst - 0.1u} 100n {tfirst} 0)

* ADC sampling capacitor
xadc OUT 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

xch VDD33 VDD18 0 IBIAS VRST PD RST TX SEL AZ SHR SHS OUT VCLAMP COL SN OUT_A hespix

* The TX fall splits its channel charge between SN and the stiff PD node within
* a few ns. At the default trtol and reltol the trapezoid rule misplaces up to
* 30 e- of it from row to row (100 e- at ff_cold), so the step is held tighter.
* The default gmin of 1e-12 S across the TX source junction at 0.1 V puts 7 to 12 e-
* of false dark charge into the photodiode over the pause, so gmin is lowered.
.options trtol=1 reltol=1e-4 gmin=1e-15
.tran 5n {tend}

* samples at the clamp (SHR falling) and signal (SHS falling) instants of each row
* the last warm-up row is a steady dark row, read before the pause
.meas tran col_shr_warm find v(col) at={twarm + (nwarm - 1)*trow + 4.8u}
.meas tran col_shs_warm find v(col) at={twarm + (nwarm - 1)*trow + 7.8u}
.meas tran col_shr_r0 find v(col) at={tfirst + 4.8u}
.meas tran col_shs_r0 find v(col) at={tfirst + 7.8u}
.meas tran outa_shr_r0 find v(out_a) at={tfirst + 4.8u}
.meas tran outa_shs_r0 find v(out_a) at={tfirst + 7.8u}
.meas tran out_hold_r0 find v(out) at={tfirst + 7.95u}
.meas tran col_shr_r50 find v(col) at={t50 + 4.8u}
.meas tran col_shs_r50 find v(col) at={t50 + 7.8u}
.meas tran outa_shr_r50 find v(out_a) at={t50 + 4.8u}
.meas tran outa_shs_r50 find v(out_a) at={t50 + 7.8u}
.meas tran out_hold_r50 find v(out) at={t50 + 7.95u}
.meas tran col_shr_r250 find v(col) at={t250 + 4.8u}
.meas tran col_shs_r250 find v(col) at={t250 + 7.8u}
.meas tran outa_shr_r250 find v(out_a) at={t250 + 4.8u}
.meas tran outa_shs_r250 find v(out_a) at={t250 + 7.8u}
.meas tran out_hold_r250 find v(out) at={t250 + 7.95u}
.meas tran col_shr_r500 find v(col) at={t500 + 4.8u}
.meas tran col_shs_r500 find v(col) at={t500 + 7.8u}
.meas tran outa_shr_r500 find v(out_a) at={t500 + 4.8u}
.meas tran outa_shs_r500 find v(out_a) at={t500 + 7.8u}
.meas tran out_hold_r500 find v(out) at={t500 + 7.95u}
.meas tran vclamp_v find v(vclamp) at={tfirst + 7.95u}

* follower terminal pairs over the whole run, power-up and SEL edges included
.meas tran pair_sel_gs_min min par('v(sn)-v(col)')
.meas tran pair_sel_gs_max max par('v(sn)-v(col)')
.meas tran pair_sel_gd_min min par('v(sn)-v(xch.xcore.xpix.fd)')
.meas tran pair_sel_gd_max max par('v(sn)-v(xch.xcore.xpix.fd)')
.meas tran pair_sel_sd_min min par('v(col)-v(xch.xcore.xpix.fd)')
.meas tran pair_sel_sd_max max par('v(col)-v(xch.xcore.xpix.fd)')
.meas tran pair_off_gs_min min par('-v(col)')
.meas tran pair_off_gs_max max par('-v(col)')
.meas tran pair_off_gd_min min par('-v(xch.xcore.xoff.fd)')
.meas tran pair_off_gd_max max par('-v(xch.xcore.xoff.fd)')
.meas tran pair_off_sd_min min par('v(col)-v(xch.xcore.xoff.fd)')
.meas tran pair_off_sd_max max par('v(col)-v(xch.xcore.xoff.fd)')

* sense node after the packets
.meas tran sn_min_v min v(sn) from={tfirst} to={tend}

* mean power of the four measured rows
.meas tran i33_avg avg i(vdd33) from={tfirst} to={tend}
.meas tran i18_avg avg i(vdd18) from={tfirst} to={tend}
.meas tran p33_w param='-i33_avg*vdd33'
.meas tran p18_w param='-i18_avg*vdd'

.end
