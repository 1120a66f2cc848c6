* Further runs of the noise bench: the sense node's leakage, the SEL switch's thermal noise, the amplifier's
* noise frozen at auto-zero, and the row's transfer of the charge that AZ leaves on the amplifier's inputs.
* The deck that includes it includes amplify.spice first, and noise_row_run.spice after its other runs.

* SEL switch's channel noise current, drain to source, for the ac run that stands in for its nan spectrum
iselprobe 0 xch.xpix.fd dc 0 ac 0

* VREF held still for the auto-zero noise run: the reference's source is part of the network that the + input
* samples, whose noise the + input's kT/C already holds
cvrefstill xch.vref 0 0

* known charges on the amplifier's inputs shortly after AZ falls, one run each: a 1 ns pulse whose
* trapezoid holds injectcharge
.param injectn=0 injectp=0 injectcharge=2f injectwidth=1n tinject={taz + 50n}
.param injectcurrent={injectcharge/(0.9*injectwidth)}
iinjectn 0 xch.xamp.inn dc 0 pwl(0 0 {tinject} 0 {tinject + 0.1*injectwidth} {injectn*injectcurrent}
+ {tinject + 0.9*injectwidth} {injectn*injectcurrent} {tinject + injectwidth} 0)
iinjectp 0 xch.xamp.inp dc 0 pwl(0 0 {tinject} 0 {tinject + 0.1*injectwidth} {injectp*injectcurrent}
+ {tinject + 0.9*injectwidth} {injectp*injectcurrent} {tinject + injectwidth} 0)

* times that the control block prints for the post
.csparam tinject={tinject} injectwidth={injectwidth}
.csparam injectcharge={injectcharge} vdd={vdd}
