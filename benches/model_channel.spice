* hespix model: the channel's own figures at one corner, after reset_hold.spice and az_hold.spice
* The deck that includes it reads the follower's current afterwards, since only it knows the device's name.

* supply for the control block; the row times come from row.spice
.csparam vdd={vdd}

* unit currents into the amplifier's inputs, for the row's settling after AZ falls
iinnprobe 0 xch.xamp.inn dc 0 ac 0
iinpprobe 0 xch.xamp.inp dc 0 ac 0

.control
alter vazs dc = $high
op
echo sn_op_v = $&v(sn)
echo col_op_v = $&v(col)
echo pd_op_v = $&v(pd)
echo drain_op_v = $&v(xch.xpix.fd)
* current that the hold resistor supplies to the sense node: its junctions' leakage
let sn_leakage = -i(vsnhold)
echo sn_leakage_a = $&sn_leakage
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

* Row between AZ and SHR: AZ open and SHR closed, so OUT_A also drives the CDS clamp. A current into the
* - input, then into the held + input, gives the settled step per charge at OUT_A from the plateau of
* |OUT_A| f, and the corner of each response. The plateau is the peak: the AZ switch at its hold level rolls
* the response off below a few kHz. The - input's response has a shelf above its corner, where the charge
* reaches OUT_A through Cf faster than the loop, so its corner lies above the + input's.
echo row_taz_s = $&const.taz
echo row_tshr_s = $&const.tshr
echo row_tshs_s = $&const.tshs
alter vshr dc = $&const.vdd
alter @iq[acmag] = 0
alter @iinnprobe[acmag] = 1
ac dec 50 100 100meg
let inn_response = mag(v(out_a)) * frequency
let inn_plateau = vecmax(inn_response)
echo row_inn_plateau = $&inn_plateau
let corner_level = inn_plateau * 0.7071
meas ac row_corner_hz when inn_response=$&corner_level fall=last
alter @iinnprobe[acmag] = 0
alter @iinpprobe[acmag] = 1
ac dec 50 100 100meg
let inp_response = mag(v(out_a)) * frequency
let inp_plateau = vecmax(inp_response)
echo row_inp_plateau = $&inp_plateau
let corner_level = inp_plateau * 0.7071
meas ac row_inp_corner_hz when inp_response=$&corner_level fall=last
* The + input's capacitance as its switch opens, at 10 MHz: above the loop's corner, which bootstraps the
* input device's gate at low frequency (0.45 against 0.49 pF at tt), and below the switch's own.
let inp_node_response = mag(v(xch.xamp.inp)) * frequency
meas ac row_inp_node_hf find inp_node_response at=10meg
alter @iinpprobe[acmag] = 0
alter @iq[acmag] = 1
alter vshr dc = 0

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
