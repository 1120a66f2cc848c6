* RC low-pass whose noise and AC output the reader tests know
* Generator of ngspice_rc.log, ngspice_rc_ac.dat and ngspice_rc_noise.dat beside it:
* ngspice -b ngspice_rc.cir > ngspice_rc.log, run in this folder with ngspice 45.
v1 in 0 dc 0 ac 1
r1 in out 10k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) v1 dec 2 1k 1meg
setplot noise1
wrdata ngspice_rc_noise.dat onoise_spectrum
setplot
ac dec 2 1k 1meg
wrdata ngspice_rc_ac.dat v(out)
meas ac gain_1k find vm(out) at=1k
meas ac gain_max max vm(out)
let phase_1meg = cph(v(out)[6]) * 180 / pi
print phase_1meg
quit
.endc
.end
