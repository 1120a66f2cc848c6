* hespix model: the channel's own figures at one corner, after reset_hold.spice and az_hold.spice
* The deck that includes it reads the follower's current afterwards, since only it knows the device's name.

.control
alter vazs dc = $high
op
echo sn_op_v = $&v(sn)
echo col_op_v = $&v(col)
echo pd_op_v = $&v(pd)
echo drain_op_v = $&v(xch.xpix.fd)
set sn_rest = "$&v(sn)"
set col_rest = "$&v(col)"

* follower gain, from the hold source 5 mV either side of the reset level
let level = $hold + 5m
set level = "$&level"
alter vsnhold dc = $level
op
set sn_up = "$&v(sn)"
set col_up = "$&v(col)"
let level = $hold - 5m
set level = "$&level"
alter vsnhold dc = $level
op
let follower_gain = ($col_up - v(col))/($sn_up - v(sn))
echo follower_gain = $&follower_gain
alter vsnhold dc = $hold

* charge response at COL and OUT_A, and the chain's corner frequency
ac dec 20 100 100meg
meas ac col_per_amp find vm(col) at=30k
let charge_response = mag(v(out_a)) * frequency
meas ac plateau find charge_response at=30k
let corner_level = plateau * 0.7071
meas ac f3db_hz when charge_response=$&corner_level fall=last

* column admittance: the follower's conductance against the column's capacitance
alter @iq[acmag] = 0
alter @icolprobe[acmag] = 1
ac lin 1 30k 30k
let admittance = 1/v(col)
let col_cap_f = imag(admittance)/(2*pi*30e3)
let col_conductance_s = real(admittance)
echo col_cap_f = $&col_cap_f
echo col_conductance_s = $&col_conductance_s
alter @icolprobe[acmag] = 0
alter @iq[acmag] = 1

* output noise with each device's own spectrum, for the amplifier's share
noise v(out_a) iq dec 50 1 100meg 1
setplot previous
wrdata model_noise.dat all

* 500 e- drawn out of the sense node in 100 ns, COL read 3 us later against a run without it
alter @iq[pulse] = [ 0 -0.801n 1u 1n 1n 99n 1 ]
tran 2n 4u
meas tran col_charge find v(col) at=4u
set col_charge = "$&col_charge"
alter @iq[pulse] = [ 0 0 1u 1n 1n 99n 1 ]
tran 2n 4u
meas tran col_dark find v(col) at=4u
let transistor_cg = (col_dark - $col_charge)/500
echo transistor_cg_v_per_e = $&transistor_cg
.endc
