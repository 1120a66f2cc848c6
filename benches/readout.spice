* hespix readout: four warm-up rows, a long pause, then rows of 0, 50, 250, 500 and 0 e- through the whole channel
.include ../cells/hespix.spice
.include ppd.spice

.param vdd=1.8 vdd33=3.3
.include row.spice

* row timing
* The first SEL waits 60 us for the column and its filtered source to come up after power-up: with 14 us the
* filtered gate was still settling at ss_cold in the warm-up rows, and the steady dark row was not steady.
* The pause stands for a short exposure with SEL low, long enough that the first dark row shows what the
* photodiode's store gains at 105 C: 0.03 e- per us, found in the bench photodiode, read 6.5 e- over 200 us.
.param twarm=60u nwarm=4 tpause=200u
.param tfirst={twarm + nwarm*trow + tpause}
.param t50={tfirst + trow} t250={tfirst + 2*trow} t500={tfirst + 3*trow} tlag={tfirst + 4*trow}
.param tend={tfirst + 5*trow}

* supplies and bias ramp up together
vdd18 VDD18 0 PWL(0 0 1u {vdd})
vdd33 VDD33 0 PWL(0 0 1u {vdd33})
ibias IBIAS 0 PWL(0 0 1u 1u)
vrsts VRSTS 0 PWL(0 0 1u {vrst})
rrst VRSTS VRST 1k
vtxls TXLS 0 {txlow}
rtxl TXLS TXL 1k

* pins, each the sum of the warm-up rows and the measured rows, through 1 kOhm
* The warm-up rows bring the charge that TX leaves in the photodiode, and the filtered column-source
* gate, to their steady levels; the last of them is the steady dark row that the others are held to.
vselw SELW 0 PULSE(0 {vdd33} {twarm} {tedge} {tedge} {tsel - tedge} {trow} {nwarm})
vsel SELS SELW PULSE(0 {vdd33} {tfirst} {tedge} {tedge} {tsel - tedge} {trow} 5)
rsel SELS SEL 1k

* RST is high whenever SEL is low, and falls over 0.2 us to keep its channel charge off the sense node.
* It falls below ground: at 0 V the off switch passed a few pA from VRST into the sense node at 105 C,
* and COL crept by 0.5 mV/us; at -0.2 V the dark rows at ff_hot move no more than they did at -0.5 V.
vrsth RSTH 0 PWL(0 0 1u {vdd33})
vrstw RSTW RSTH PULSE(0 {rstlow - vdd33} {twarm + trst} {rstfall} {tedge} {trstrise - trst - rstfall} {trow} {nwarm})
vrstg RSTS RSTW PULSE(0 {rstlow - vdd33} {tfirst + trst} {rstfall} {tedge} {trstrise - trst - rstfall} {trow} 5)
rrstg RSTS RST 1k

* TX is the sum of three pulses that rise together: the base up to txrampbottom, the ramp from there to
* txramptop, and the top from there to vdd33; each has a source for the warm-up rows and one for the rest
vtxbasew TXBW TXLS PULSE(0 {txrampbottom - txlow} {twarm + ttx} {tedge} {tedge} {txwidth + tedge + txramp}
+ {trow} {nwarm})
vtxbase TXB TXBW PULSE(0 {txrampbottom - txlow} {tfirst + ttx} {tedge} {tedge} {txwidth + tedge + txramp} {trow} 5)
vtxrampw TXRW TXB PULSE(0 {txramptop - txrampbottom} {twarm + ttx} {tedge} {txramp} {txwidth + tedge} {trow} {nwarm})
vtxramp TXR TXRW PULSE(0 {txramptop - txrampbottom} {tfirst + ttx} {tedge} {txramp} {txwidth + tedge} {trow} 5)
vtxtopw TXTW TXR PULSE(0 {vdd33 - txramptop} {twarm + ttx} {tedge} {tedge} {txwidth} {trow} {nwarm})
vtx TXS TXTW PULSE(0 {vdd33 - txramptop} {tfirst + ttx} {tedge} {tedge} {txwidth} {trow} 5)
rtx TXS TX 1k
* the bench photodiode's copies of the transfer gate and of the nets beside its terminal that move
vphotodiode photodiode_gate TX 0
vphotodiode_sense photodiode_sense SN 0
vphotodiode_drain photodiode_drain xch.xcore.xpix.fd 0
vphotodiode_reset photodiode_reset RST 0
vphotodiode_level photodiode_level VRST 0

* TRACK is also low while SEL is low, so that the parked column does not drive OUT_A to a rail between rows
vtrackselw TRACKSW 0 PULSE(0 {vdd33} {twarm} {tedge} {tedge} {tsel - tedge} {trow} {nwarm})
vtracksel TRACKH TRACKSW PULSE(0 {vdd33} {tfirst} {tedge} {tedge} {tsel - tedge} {trow} 5)
vtrackw TRACKW TRACKH PULSE(0 {-vdd33} {twarm + trackoff} {tedge} {tedge} {trackon - trackoff - tedge} {trow} {nwarm})
vtrack TRACKS TRACKW PULSE(0 {-vdd33} {tfirst + trackoff} {tedge} {tedge} {trackon - trackoff - tedge} {trow} 5)
rtrack TRACKS TRACK 1k

vazw AZW 0 PULSE(0 {vdd} {twarm} {tedge} {tedge} {taz - tedge} {trow} {nwarm})
vaz AZS AZW PULSE(0 {vdd} {tfirst} {tedge} {tedge} {taz - tedge} {trow} 5)
raz AZS AZ 1k
vshrw SHRW 0 PULSE(0 {vdd} {twarm} {tedge} {tedge} {tshr - tedge} {trow} {nwarm})
vshr SHRS SHRW PULSE(0 {vdd} {tfirst} {tedge} {tedge} {tshr - tedge} {trow} 5)
rshr SHRS SHR 1k
vshsw SHSW 0 PULSE(0 {vdd} {twarm} {tedge} {tedge} {tshs - tedge} {trow} {nwarm})
vshs SHSS SHSW PULSE(0 {vdd} {tfirst} {tedge} {tedge} {tshs - tedge} {trow} 5)
rshs SHSS SHS 1k

* photodiode: Q is the running total of generated charge in ke-, raised while TX is low
* Each packet is generated just after the previous row's transfer, so the off TX holds it for a whole row.
.param tgen={ttx + 0.8u}
xppd PD PPDQ ppd
vq PPDQ 0 PWL(0 0 {tfirst + tgen} 0 {tfirst + tgen + 0.2u} 0.05 {t50 + tgen} 0.05 {t50 + tgen + 0.2u} 0.3
+ {t250 + tgen} 0.3 {t250 + tgen + 0.2u} 0.8)

* array leakage during the pause, far above what the array's junctions draw at 105 C, which the column clamp
* must hold against while SEL is low; COL settles on it within 3 us, so the pause's length does not change it
ileak COL 0 PWL(0 0 {twarm + nwarm*trow} 0 {twarm + nwarm*trow + 0.1u} 100n {tfirst - 0.1u} 100n {tfirst} 0)

* an unselected pixel's photodiode overflowing into its sense node
iover SN_OFF 0 PWL(0 0 1u 0 2u 1n)

* ADC sampling capacitor
xadc OUT 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

xch VDD33 VDD18 0 IBIAS VRST TXL PD RST TX SEL TRACK AZ SHR SHS OUT VCLAMP COL SN OUT_A SN_OFF hespix

* The TX fall splits its channel charge between SN and the stiff PD node within
* a few ns. At the default trtol and reltol the trapezoid rule misplaces up to
* 30 e- of it from row to row (100 e- at ff_cold), so the step is held tighter.
* The default gmin of 1e-12 S across the TX source junction at 0.1 V puts 7 to 12 e-
* of false dark charge into the photodiode over the pause, so gmin is lowered.
.options trtol=1 reltol=1e-4 gmin=1e-15
.tran 5n {tend}

* capacitance and leakage at PD for the bench photodiode, channel off, at PD's rest and 0.5, 1 and 0.25 V above it
* The photodiode's store must count only the channel's electrons, so the bench photodiode supplies the TX gate's
* overlap and the rest of PD's own capacitance and leakage apart. The overlap is fitted to the kit's fixed and
* lightly doped overlap from the first two levels, and the third checks it. The rest, the current into PD for 1 V
* of AC on PD less the overlap and the couplings to the other nets beside it, is its capacitance to ground, fitted
* to the model's graded form from the first three levels; the fourth checks it. Each coupling is the current into
* PD for AC on its own net. The probes hold those nets still, except the one driven.
.control
let grading = 0.7
let vpin = 0.1
let omega = 2*pi*1e6
alter c.xppd.chold = 1n
alter c.xppd.csense_probe = 1n
alter c.xppd.cdrain_probe = 1n
alter c.xppd.creset_probe = 1n
alter c.xppd.clevel_probe = 1n
alter @vtx[acmag] = 1
foreach shift 0 0.5 1 0.25
  alter v.xppd.vsense dc = $shift
  op
  let level = v(photodiode_gate) - v(pd)
  set level$shift = "$&level"
  let lift = v(pd) - const.vpin
  set lift$shift = "$&lift"
  ac lin 1 1e6 1e6
  let overlap = imag(i(v.xppd.vsense))/const.omega
  set overlap$shift = "$&overlap"
  alter @vtx[acmag] = 0
  alter @v.xppd.vsense[acmag] = 1
  ac lin 1 1e6 1e6
  let node = -imag(i(v.xppd.vsense))/const.omega
  set node$shift = "$&node"
  alter @v.xppd.vsense[acmag] = 0
  alter @vtx[acmag] = 1
end
alter @vtx[acmag] = 0
* DC current at PD at the pinned level and 10 and 20 mV above it, and 5 mV above it to check the fit: PD is the
* reservoir's level plus the shift
alter v.xppd.vsense dc = 0
op
let pinning = const.vpin - v(xppd.reservoir)
set pinning = "$&pinning"
foreach above 0 0.01 0.02 0.005
  let shift = $pinning + $above
  alter v.xppd.vsense dc = $&shift
  op
  let leakage = i(v.xppd.vsense)
  set leakage$above = "$&leakage"
  let lift = v(pd) - const.vpin
  set leakage_lift$above = "$&lift"
end
alter v.xppd.vsense dc = 0
op
foreach net sense drain reset level
  alter @v.xppd.v{$net}_probe[acmag] = 1
  ac lin 1 1e6 1e6
  let coupling = imag(i(v.xppd.vsense)/v(photodiode_{$net}))/const.omega
  set coupling_$net = "$&coupling"
  alter @v.xppd.v{$net}_probe[acmag] = 0
end
alter c.xppd.chold = 0
alter c.xppd.csense_probe = 0
alter c.xppd.cdrain_probe = 0
alter c.xppd.creset_probe = 0
alter c.xppd.clevel_probe = 0
setplot const
let level = vector(3)
let level[0] = $level0
let level[1] = $level0.5
let level[2] = $level1
let lifted = level + 0.02
let depleted = 0.5*(lifted - sqrt(lifted*lifted + 0.08))
let slope = 1 - 0.5*(1 - lifted/sqrt(lifted*lifted + 0.08))*(1 - 1/sqrt(1 - 4*depleted/0.6))
let doped = ($overlap0 - $overlap0.5)/(slope[0] - slope[1])
let fixed = $overlap0 - doped*slope[0]
let check = $overlap1 - fixed - doped*slope[2]
alter v.xppd.vfixed dc = fixed*1e15
alter v.xppd.vdoped dc = doped*1e15
let overlap_fixed_ff = fixed*1e15
let overlap_doped_ff = doped*1e15
let overlap_check_af = check*1e18
echo overlap_fixed_ff = $&overlap_fixed_ff
echo overlap_doped_ff = $&overlap_doped_ff
echo overlap_check_af = $&overlap_check_af
* own capacitance to ground: a + b*u + c*u*u, with u from each level's PD
let moving = ($coupling_sense) + ($coupling_drain) + ($coupling_reset) + ($coupling_level)
let own = vector(4)
let own[0] = $node0 - $overlap0 - moving
let own[1] = $node0.5 - $overlap0.5 - moving
let own[2] = $node1 - $overlap1 - moving
let own[3] = $node0.25 - $overlap0.25 - moving
let lift = vector(4)
let lift[0] = $lift0
let lift[1] = $lift0.5
let lift[2] = $lift1
let lift[3] = $lift0.25
let u = 1/sqrt(1 + lift/grading)
let first = (own[1] - own[0])/(u[1] - u[0])
let second = ((own[2] - own[1])/(u[2] - u[1]) - first)/(u[2] - u[0])
let own_b = first - second*(u[0] + u[1])
let own_a = own[0] - own_b*u[0] - second*u[0]*u[0]
let own_check = own[3] - own_a - own_b*u[3] - second*u[3]*u[3]
* PD keeps 35 aF of it, a little more than the schematic's token junction has at any corner (23 to 33 aF at the
* pinned level). The model then supplies nothing on the schematic, the drawn pixel keeps what the schematic has,
* and an empty photodiode's node stays a capacitor (Design failures, "Photodiode node left without capacitance").
* The rest is supplied from the pinned level up to where the fit falls to 35 aF, found by bisection within 3 V.
let kept = 35e-18
let excess = own_a + own_b + second - kept
let low = 0
let high = 3
let count = 0
while count < 40
  let middle = 0.5*(low + high)
  let um = 1/sqrt(1 + middle/grading)
  let excess_middle = own_a + own_b*um + second*um*um - kept
  if excess_middle gt 0
    let low = middle
  else
    let high = middle
  end
  let count = count + 1
end
let own_supplied_ff = 0
if excess gt 0
  alter v.xppd.vfixeda dc = (own_a - kept)*1e15
  alter v.xppd.vfixedb dc = own_b*1e15
  alter v.xppd.vfixedc dc = second*1e15
  alter v.xppd.vcrossing dc = low
  let own_supplied_ff = excess*1e15
end
* leakage a + b*u + c*u*u through the three levels, u the lift above the pinned level
let raised = vector(4)
let raised[0] = $leakage_lift0
let raised[1] = $leakage_lift0.01
let raised[2] = $leakage_lift0.02
let raised[3] = $leakage_lift0.005
let leak = vector(4)
let leak[0] = $leakage0
let leak[1] = $leakage0.01
let leak[2] = $leakage0.02
let leak[3] = $leakage0.005
let leak_first = (leak[1] - leak[0])/(raised[1] - raised[0])
let leakage_c = ((leak[2] - leak[1])/(raised[2] - raised[1]) - leak_first)/(raised[2] - raised[0])
let leakage_b = leak_first - leakage_c*(raised[0] + raised[1])
let leakage_a = leak[0] - leakage_b*raised[0] - leakage_c*raised[0]*raised[0]
let leakage_check = leak[3] - leakage_a - leakage_b*raised[3] - leakage_c*raised[3]*raised[3]
alter v.xppd.vleakagea dc = leakage_a*1e15
alter v.xppd.vleakageb dc = leakage_b*1e15
alter v.xppd.vleakagec dc = leakage_c*1e15
alter v.xppd.vleakagerange dc = raised[2]
alter c.xppd.csense_pin = -($coupling_sense)
alter c.xppd.cdrain_pin = -($coupling_drain)
alter c.xppd.creset_pin = -($coupling_reset)
alter c.xppd.clevel_pin = -($coupling_level)
alter c.xppd.csense_ground = $coupling_sense
alter c.xppd.cdrain_ground = $coupling_drain
alter c.xppd.creset_ground = $coupling_reset
alter c.xppd.clevel_ground = $coupling_level
let own_pinned_ff = (own_a + own_b + second)*1e15
let own_check_af = own_check*1e18
let coupling_sense_ff = $coupling_sense*1e15
let coupling_drain_ff = $coupling_drain*1e15
let coupling_reset_ff = $coupling_reset*1e15
let coupling_level_ff = $coupling_level*1e15
echo own_pinned_ff = $&own_pinned_ff
echo own_check_af = $&own_check_af
echo own_supplied_ff = $&own_supplied_ff
let leakage_fa = leakage_a*1e15
let leakage_slope_fa_per_mv = leakage_b*1e12
let leakage_check_fa = leakage_check*1e15
echo leakage_fa = $&leakage_fa
echo leakage_slope_fa_per_mv = $&leakage_slope_fa_per_mv
echo leakage_check_fa = $&leakage_check_fa
echo coupling_sense_ff = $&coupling_sense_ff
echo coupling_drain_ff = $&coupling_drain_ff
echo coupling_reset_ff = $&coupling_reset_ff
echo coupling_level_ff = $&coupling_level_ff
run
* the .meas lines have run with the transient; quit before they run again
quit
.endc

* OUT_A's approach to the clamp: three samples ttail apart before SHR falls and one at it, the first 0.2 us after
* AZ falls, once the amplifier's fast step after AZ has passed
.param ttail={(tshr - taz - 0.2u)/3}
.meas tran tail_spacing_s param='ttail'

* samples at the clamp (SHR falling) and signal (SHS falling) instants of each row
* the last warm-up row is the steady dark row, read before the pause; the row after 500 e- is dark
.meas tran col_shr_warm find v(col) at={twarm + (nwarm - 1)*trow + tshr}
.meas tran col_shs_warm find v(col) at={twarm + (nwarm - 1)*trow + tshs}
.meas tran outa_tail1_warm find v(out_a) at={twarm + (nwarm - 1)*trow + tshr - 3*ttail}
.meas tran outa_tail2_warm find v(out_a) at={twarm + (nwarm - 1)*trow + tshr - 2*ttail}
.meas tran outa_tail3_warm find v(out_a) at={twarm + (nwarm - 1)*trow + tshr - 1*ttail}
.meas tran outa_shr_warm find v(out_a) at={twarm + (nwarm - 1)*trow + tshr}
.meas tran outa_shs_warm find v(out_a) at={twarm + (nwarm - 1)*trow + tshs}
.meas tran out_hold_warm find v(out) at={twarm + (nwarm - 1)*trow + thold}
.meas tran outa_min_warm min v(out_a) from={twarm + (nwarm - 1)*trow + taz + 0.05u} to={twarm + (nwarm - 1)*trow + tshs}
.meas tran outa_late_max_warm max v(out_a) from={twarm + (nwarm - 1)*trow + tlate} to={twarm + (nwarm - 1)*trow + tshs}
.meas tran outa_late_min_warm min v(out_a) from={twarm + (nwarm - 1)*trow + tlate} to={twarm + (nwarm - 1)*trow + tshs}
.meas tran col_shr_r0 find v(col) at={tfirst + tshr}
.meas tran col_shs_r0 find v(col) at={tfirst + tshs}
.meas tran outa_tail1_r0 find v(out_a) at={tfirst + tshr - 3*ttail}
.meas tran outa_tail2_r0 find v(out_a) at={tfirst + tshr - 2*ttail}
.meas tran outa_tail3_r0 find v(out_a) at={tfirst + tshr - 1*ttail}
.meas tran outa_shr_r0 find v(out_a) at={tfirst + tshr}
.meas tran outa_shs_r0 find v(out_a) at={tfirst + tshs}
.meas tran out_hold_r0 find v(out) at={tfirst + thold}
.meas tran outa_min_r0 min v(out_a) from={tfirst + taz + 0.05u} to={tfirst + tshs}
.meas tran outa_late_max_r0 max v(out_a) from={tfirst + tlate} to={tfirst + tshs}
.meas tran outa_late_min_r0 min v(out_a) from={tfirst + tlate} to={tfirst + tshs}
.meas tran col_shr_r50 find v(col) at={t50 + tshr}
.meas tran col_shs_r50 find v(col) at={t50 + tshs}
.meas tran outa_tail1_r50 find v(out_a) at={t50 + tshr - 3*ttail}
.meas tran outa_tail2_r50 find v(out_a) at={t50 + tshr - 2*ttail}
.meas tran outa_tail3_r50 find v(out_a) at={t50 + tshr - 1*ttail}
.meas tran outa_shr_r50 find v(out_a) at={t50 + tshr}
.meas tran outa_shs_r50 find v(out_a) at={t50 + tshs}
.meas tran out_hold_r50 find v(out) at={t50 + thold}
.meas tran outa_min_r50 min v(out_a) from={t50 + taz + 0.05u} to={t50 + tshs}
.meas tran outa_late_max_r50 max v(out_a) from={t50 + tlate} to={t50 + tshs}
.meas tran outa_late_min_r50 min v(out_a) from={t50 + tlate} to={t50 + tshs}
.meas tran col_shr_r250 find v(col) at={t250 + tshr}
.meas tran col_shs_r250 find v(col) at={t250 + tshs}
.meas tran outa_tail1_r250 find v(out_a) at={t250 + tshr - 3*ttail}
.meas tran outa_tail2_r250 find v(out_a) at={t250 + tshr - 2*ttail}
.meas tran outa_tail3_r250 find v(out_a) at={t250 + tshr - 1*ttail}
.meas tran outa_shr_r250 find v(out_a) at={t250 + tshr}
.meas tran outa_shs_r250 find v(out_a) at={t250 + tshs}
.meas tran out_hold_r250 find v(out) at={t250 + thold}
.meas tran outa_min_r250 min v(out_a) from={t250 + taz + 0.05u} to={t250 + tshs}
.meas tran outa_late_max_r250 max v(out_a) from={t250 + tlate} to={t250 + tshs}
.meas tran outa_late_min_r250 min v(out_a) from={t250 + tlate} to={t250 + tshs}
.meas tran col_shr_r500 find v(col) at={t500 + tshr}
.meas tran col_shs_r500 find v(col) at={t500 + tshs}
.meas tran outa_tail1_r500 find v(out_a) at={t500 + tshr - 3*ttail}
.meas tran outa_tail2_r500 find v(out_a) at={t500 + tshr - 2*ttail}
.meas tran outa_tail3_r500 find v(out_a) at={t500 + tshr - 1*ttail}
.meas tran outa_shr_r500 find v(out_a) at={t500 + tshr}
.meas tran outa_shs_r500 find v(out_a) at={t500 + tshs}
.meas tran out_hold_r500 find v(out) at={t500 + thold}
.meas tran outa_min_r500 min v(out_a) from={t500 + taz + 0.05u} to={t500 + tshs}
.meas tran outa_late_max_r500 max v(out_a) from={t500 + tlate} to={t500 + tshs}
.meas tran outa_late_min_r500 min v(out_a) from={t500 + tlate} to={t500 + tshs}
.meas tran col_shr_rlag find v(col) at={tlag + tshr}
.meas tran col_shs_rlag find v(col) at={tlag + tshs}
.meas tran outa_tail1_rlag find v(out_a) at={tlag + tshr - 3*ttail}
.meas tran outa_tail2_rlag find v(out_a) at={tlag + tshr - 2*ttail}
.meas tran outa_tail3_rlag find v(out_a) at={tlag + tshr - 1*ttail}
.meas tran outa_shr_rlag find v(out_a) at={tlag + tshr}
.meas tran outa_shs_rlag find v(out_a) at={tlag + tshs}
.meas tran out_hold_rlag find v(out) at={tlag + thold}
.meas tran outa_min_rlag min v(out_a) from={tlag + taz + 0.05u} to={tlag + tshs}
.meas tran outa_late_max_rlag max v(out_a) from={tlag + tlate} to={tlag + tshs}
.meas tran outa_late_min_rlag min v(out_a) from={tlag + tlate} to={tlag + tshs}
.meas tran vclamp_v find v(vclamp) at={tfirst + thold}

* the 500 e- packet in the photodiode, from just after it is generated to just before its own transfer
* Before the packet the nearly empty store lets PD float a few mV above its pinned level, and the packet pulls it
* back through the 35 aF that PD keeps, about 1 e- at ff_hot, so the hold starts once the packet is in.
.meas tran store_held_ke find v(xppd.store) at={t500 + ttx - 0.05u}
.meas tran store_generated_ke find v(xppd.store) at={t250 + tgen + 0.3u}
.meas tran store_empty_ke find v(xppd.store) at={t250 + tgen - 0.05u}
* the dark store from just after the last warm-up row's transfer, over the pause, to just before the first row's
.meas tran store_warm_ke find v(xppd.store) at={twarm + (nwarm - 1)*trow + tgen - 0.05u}
.meas tran store_first_ke find v(xppd.store) at={tfirst + ttx - 0.05u}

* follower terminal pairs over the whole run, power-up and SEL edges included
.meas tran pair_sel_gs_min min par('v(sn)-v(col)')
.meas tran pair_sel_gs_max max par('v(sn)-v(col)')
.meas tran pair_sel_gd_min min par('v(sn)-v(xch.xcore.xpix.fd)')
.meas tran pair_sel_gd_max max par('v(sn)-v(xch.xcore.xpix.fd)')
.meas tran pair_sel_sd_min min par('v(col)-v(xch.xcore.xpix.fd)')
.meas tran pair_sel_sd_max max par('v(col)-v(xch.xcore.xpix.fd)')
.meas tran pair_off_gs_min min par('v(sn_off)-v(col)')
.meas tran pair_off_gs_max max par('v(sn_off)-v(col)')
.meas tran pair_off_gd_min min par('v(sn_off)-v(xch.xcore.xoff.fd)')
.meas tran pair_off_gd_max max par('v(sn_off)-v(xch.xcore.xoff.fd)')
.meas tran pair_off_sd_min min par('v(col)-v(xch.xcore.xoff.fd)')
.meas tran pair_off_sd_max max par('v(col)-v(xch.xcore.xoff.fd)')
.meas tran pair_clamp_gs_min min par('v(xch.xcore.xsrc.rep)-v(col)')
.meas tran pair_clamp_gs_max max par('v(xch.xcore.xsrc.rep)-v(col)')
.meas tran pair_clamp_gd_min min par('v(xch.xcore.xsrc.rep)-v(xch.xcore.xsrc.clampd)')
.meas tran pair_clamp_gd_max max par('v(xch.xcore.xsrc.rep)-v(xch.xcore.xsrc.clampd)')
.meas tran pair_clamp_sd_min min par('v(col)-v(xch.xcore.xsrc.clampd)')
.meas tran pair_clamp_sd_max max par('v(col)-v(xch.xcore.xsrc.clampd)')

* sense node after the packets
.meas tran sn_min_v min v(sn) from={tfirst} to={tend}

* mean power of the measured rows
.meas tran i33_avg avg i(vdd33) from={tfirst} to={tend}
.meas tran i18_avg avg i(vdd18) from={tfirst} to={tend}
.meas tran p33_w param='-i33_avg*vdd33'
.meas tran p18_w param='-i18_avg*vdd'

.end
