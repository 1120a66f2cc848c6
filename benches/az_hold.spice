* AZ hold level for the amplify configuration, shared by the noise and stability benches

* The bench's AZ source is vazs and its channel instance xch. Bisection on the AZ gate level: the lowest
* level that keeps both amplifier inputs within 20 mV of VREF and the switch at 100 GOhm or less. The
* level is left in $high.
.control
setplot const
set low = 0
set high = 1.5
let count = 0
while count < 16
  let level = ($low + $high)/2
  set level = "$&level"
  alter vazs dc = $level
  op
  let resistance = 1/@m.xch.xamp.xmaz.msky130_fd_pr__nfet_01v8[gds]
  let astray = max(abs(v(xch.xamp.inn) - v(xch.vref)), abs(v(xch.xamp.inp) - v(xch.vref)))
  if resistance > 1e11 | astray > 0.02
    set low = $level
  else
    set high = $level
  end
  let count = count + 1
end
echo az_hold_v = $high
.endc
