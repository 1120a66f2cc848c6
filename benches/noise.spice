* hespix read noise estimate: .noise at the amplifier output in the amplify configuration
.include ../cells/hespix.spice
.include ppd.spice

.param vdd=1.8 vdd33=3.3
.include amplify.spice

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
.endc
.end
