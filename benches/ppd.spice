* hespix bench pinned photodiode: behavioural charge reservoir behind the transfer gate

* PD is the transfer gate's source. Q is the photo-generated charge in ke-, a
* running total that the bench raises only while TX is low; 0.5 V on Q adds
* 500 e- to the store. STORE holds the electrons in the photodiode, also in ke-.
* While it holds electrons the reservoir pins PD at vpin. Electrons pushed back
* into PD when TX falls are always taken and come out at the next transfer.
.subckt ppd PD Q vpin=0.1 gpin=1e-4 ttransfer=5n
.param swidth=1m qfloor=1e-5 kecharge=1.602e-16

* 1 V on STORE is 1 ke-: the store current is scaled by 1e6 onto 160.2 pF
cstore STORE Q 160.2p
rstore STORE Q 1e12

* smooth max keeps the solver from seeing a corner at empty or at vpin
.func soft(x, s) {max(x, 0) + s*ln(1 + exp(-abs(x)/s))}

* The photodiode empties at most at store/ttransfer, so the last electrons
* leave with a 5 ns tail. A reservoir that stays stiff down to the last
* electron empties in picoseconds, the solver steps past empty, and the store
* ends each transfer tens of electrons below zero, a charge it never held.
.func empty(q, x) {soft(q, qfloor)*0.5*(1 + tanh(x/swidth))}

* conventional current from PD into the reservoir, so electrons out of it
bpin PD 0 i = {kecharge/ttransfer}*empty(v(STORE), v(PD) - {vpin}) - {gpin}*soft({vpin} - v(PD), {swidth})
* The store is frozen in the operating point, where the clamp carries the
* junction gmin current and an integrator would run off.
bstore STORE 0 i = (time > 0 ? 1e6 : 0)*({kecharge/ttransfer}*empty(v(STORE), v(PD) - {vpin}) - {gpin}*soft({vpin} - v(PD), {swidth}))

.ends ppd
