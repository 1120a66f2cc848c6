* Row transients of the noise bench: a dark row with the sense node's hold resistor open, then the same row
* with a known charge on the amplifier's - input and on its held + input shortly after AZ falls. The pins
* run the readout's row, so SHR is still closed when AZ falls and OUT_A settles against the CDS clamp.
.control
echo row_taz_s = $&const.taz
echo row_tshr_s = $&const.tshr
echo row_tshs_s = $&const.tshs
echo row_inject_s = $&const.tinject
echo row_inject_width_s = $&const.injectwidth
echo row_inject_c = $&const.injectcharge
* The differences between the runs are a few mV; the default tolerances leave some tenths of a mV of
* step-control noise in each run, so the transients are held tighter.
option reltol=1e-5 abstol=1e-14 vntol=1e-7
alterparam rhold = 1e18
let tstop = const.tshs + 2*const.tedge
set tstop = "$&tstop"

* The bench photodiode's gate overlap is not fitted here, so each TX fall pushes electrons from the sense
* node back into the empty photodiode's store, and the next transfer brings them out again. A row from an
* empty store lifts the sense node by some 1800 e- and drives OUT_A to its rail. Two rows from the store
* that the row before left give a steady dark row, in which as many come out as go back.
reset
tran 2n $tstop
let store = v(xppd.store)[length(time) - 1]
set store = "$&store"
reset
alter vq dc = $store
tran 2n $tstop
let store = v(xppd.store)[length(time) - 1]
set store = "$&store"
reset
alter vq dc = $store
tran 2n $tstop
echo row_store_start_ke = $store
let store_end = v(xppd.store)[length(time) - 1]
echo row_store_end_ke = $&store_end
wrdata noise_row_base.dat v(out_a) v(xch.xamp.inn) v(xch.xamp.inp)

alterparam injectn = 1
reset
alter vq dc = $store
tran 2n $tstop
wrdata noise_row_inn.dat v(out_a) v(xch.xamp.inn) v(xch.xamp.inp)
alterparam injectn = 0
alterparam injectp = 1
reset
alter vq dc = $store
tran 2n $tstop
wrdata noise_row_inp.dat v(out_a) v(xch.xamp.inn) v(xch.xamp.inp)
.endc
