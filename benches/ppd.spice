* hespix bench pinned photodiode: behavioural charge reservoir behind the transfer gate

* PD is the transfer gate's source. Q is the photo-generated charge in ke-, a
* running total that the bench raises only while TX is low; 0.5 V on Q adds
* 500 e- to the store. STORE holds the electrons in the photodiode, also in ke-.
* While it holds electrons the reservoir pins PD at vpin. Electrons pushed back
* into PD when TX falls are always taken and come out at the next transfer.
*
* Only the transfer channel fills or empties the store. The pinned layer
* screens the stored electrons from the TX edge, so the gate's overlap charge
* at PD is supplied apart from the store. The bench ties the global net
* photodiode_gate to its TX net and sets the overlap from an .ac measurement at
* its corner (Design failures, "Bench photodiode counting the overlap charge").
* Left at zero, the store counts the overlap charge as electrons, as the first
* model did.
.global photodiode_gate

.subckt ppd PD Q vpin=0.1 gpin=1e-4 ttransfer=5n kappa=0.6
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

* overlap charge of the transfer gate at PD, in fC
* The kit's bias-dependent overlap (BSIM4 capmod 2, ckappas 0.6): a fixed part
* and a lightly doped part that depletes as the gate goes below its source, to
* 0.35 of its full value at -1.1 V. With the fixed part alone about 60 e- of it
* stayed in the store after each transfer.
* FIXED and DOPED hold the two parts in fF; the bench sets them with alter.
vfixed FIXED 0 0
vdoped DOPED 0 0
egate GATE 0 photodiode_gate 0 1
rgate photodiode_gate 0 1e12
.func depleted(v) {0.5*(v + 0.02 - sqrt((v + 0.02)*(v + 0.02) + 0.08))}
.func doped(v) {v - depleted(v) - 0.5*kappa*(sqrt(1 - 4*depleted(v)/kappa) - 1)}
bcharge CHARGE 0 v = v(FIXED)*(v(GATE) - v(PD)) + v(DOPED)*doped(v(GATE) - v(PD))
* The displacement current comes from a linear capacitor, which the solver
* integrates as it does the device's own charge; ddt() in a B source ran off.
ccharge CHARGE DISPLACED 1f
vdisplaced DISPLACED 0 0

* current from PD into the reservoir, measured for the bench's overlap
* An empty photodiode floats, so the bench holds PD with chold while it
* measures, and sets chold back to zero before the transient.
vsense PD RESERVOIR 0
chold RESERVOIR 0 0

* conventional current from PD into the reservoir, so electrons out of it
* The overlap term holds PD against the gate edge whatever the store holds;
* only the channel's part reaches the store. Once the store has emptied at a
* TX rise, PD floats up with the channel charge forming at the source, up to
* 0.7 V above the sense node for under 1 ns, until the channel joins them.
bpin RESERVOIR 0 i = i(vdisplaced) + {kecharge/ttransfer}*empty(v(STORE), v(RESERVOIR) - {vpin}) - {gpin}*soft({vpin} - v(RESERVOIR), {swidth})
* The store is frozen in the operating point, where the clamp carries the
* junction gmin current and an integrator would run off.
bstore STORE 0 i = (time > 0 ? 1e6 : 0)*({kecharge/ttransfer}*empty(v(STORE), v(RESERVOIR) - {vpin}) - {gpin}*soft({vpin} - v(RESERVOIR), {swidth}))

.ends ppd
