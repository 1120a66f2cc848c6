* hespix read noise estimate: .noise at the amplifier output in the amplify configuration, the noise that AZ
* freezes on the amplifier's inputs, and the row's own transfer of that charge to the CDS difference
.include ../cells/hespix.spice
.include ppd.spice

.param vdd=1.8 vdd33=3.3
.include amplify.spice
.include noise_row.spice

.control
set wr_singlescale
set wr_vecnames
set azfeedback = out_a
.endc

.include reset_hold.spice

* AZ hold level
.include az_hold.spice

.control
alter vazs dc = $high
op
echo outa_op_v = $&v(out_a)
echo sn_op_v = $&v(sn)
echo col_op_v = $&v(col)
* current that the hold resistor supplies to the sense node: its junctions' leakage
let sn_leakage = -i(vsnhold)
echo sn_leakage_a = $&sn_leakage
echo sel_drain_v = $&v(xch.xpix.fd)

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

* output noise, dense enough for the CDS weighting above 1/T, with each device's own spectrum
noise v(out_a) iq dec 100 1 100meg 1
* the spectra are the plot made just before the integrated noise
setplot previous
wrdata noise_outa.dat onoise_spectrum
wrdata noise_devices.dat all

* The kit's fully-on SEL switch has a nan thermal spectrum. Its channel noise is a current across the
* channel, so a unit current there gives its transfer to OUT_A, and the impedance at its drain gives its
* conductance; the follower's drain in parallel is far higher.
alter @iq[acmag] = 0
alter @iselprobe[acmag] = 1
ac dec 100 1 100meg
let sel_outa_per_amp = mag(v(out_a))
let sel_drain_ohm = real(v(xch.xpix.fd))
wrdata noise_sel.dat sel_outa_per_amp sel_drain_ohm
alter @iselprobe[acmag] = 0
alter @iq[acmag] = 1

* auto-zero configuration, AZ and SHR closed as in the row: noise across the amplifier's inputs, which
* AZ falling freezes, each device apart so that the AZ switches' own kT/C can be left out
alter vazs dc = $&vdd
alter vshr dc = $&vdd
alter cvrefstill = 1
noise v(xch.xamp.inn,xch.xamp.inp) iq dec 20 1 10g 1
setplot previous
wrdata noise_autozero.dat all
.endc

.include noise_row_run.spice
.end
