* Sense node held at its reset level, shared by the noise bench and the model
* A transient of the RST fall finds the level; the hold resistor of amplify.spice is then closed and its
* source raised until the sense node sits there.
.control
* sense-node level after reset, taken at the readout's SHR instant
tran 5n $&const.tshr
meas tran sn_reset_v find v(sn) at=$&const.tshr
set snreset = "$&sn_reset_v"
alterparam snhold = $snreset
alterparam rhold = 1e11
reset
* the loops' counters must live where every later plot sees them
setplot const

* The resistor's source is raised by the leakage drop across it, about 40 mV at ff_hot. The leakage
* grows with the level, so a few passes are needed.
let hold = $snreset
let count = 0
while count < 6
  op
  let hold = hold + $snreset - v(sn)
  set hold = "$&hold"
  alter vsnhold dc = $hold
  let count = count + 1
end

.endc
