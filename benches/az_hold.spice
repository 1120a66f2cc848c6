* AZ hold level for the amplify configuration, shared by the noise and stability benches

* The bench's AZ source is vazs and its channel instance xch. Bisection on the AZ gate level: the lowest
* level that keeps both amplifier inputs within 20 mV of VREF and the switch at 100 GOhm or less. The
* level is left in $high, and the switch resistance at it in the vector resistance.
*
* The switch is measured at its ports, so that an extracted amplifier, whose devices are renumbered, reads
* the same: the bench's current source iazsw runs from the feedback node, named in $azfeedback, into
* xch.xamp.inn. The loop holds INN at VREF, so a small current each way moves only the feedback side, and
* the difference of the two voltages across the switch over that of the currents is its small-signal
* resistance. At 100 GOhm, 30 fA gives 3 mV, well inside the thermal voltage.
.control
setplot const
let azprobe = 30e-15
let across_up = 0
let across_down = 0
let resistance = 0
set low = 0
set high = 1.5
let count = 0
while count < 16
  let level = ($low + $high)/2
  set level = "$&level"
  alter vazs dc = $level
  alter iazsw dc = $&azprobe
  op
  let across_up = v(xch.xamp.inn) - v($azfeedback)
  alter iazsw dc = -$&azprobe
  op
  let across_down = v(xch.xamp.inn) - v($azfeedback)
  alter iazsw dc = 0
  op
  let resistance = (across_up - across_down)/(2*azprobe)
  let astray = max(abs(v(xch.xamp.inn) - v(xch.vref)), abs(v(xch.xamp.inp) - v(xch.vref)))
  if resistance > 1e11 | astray > 0.02
    set low = $level
  else
    set high = $level
  end
  let count = count + 1
end
* switch resistance at the level found
alter vazs dc = $high
alter iazsw dc = $&azprobe
op
let across_up = v(xch.xamp.inn) - v($azfeedback)
alter iazsw dc = -$&azprobe
op
let across_down = v(xch.xamp.inn) - v($azfeedback)
alter iazsw dc = 0
let resistance = (across_up - across_down)/(2*azprobe)
echo az_hold_v = $high
.endc
