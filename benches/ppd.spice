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
*
* The rest of PD's own capacitance, and its junction's leakage, are supplied
* apart from the store in the same way. On the drawn pixel PD is a real n+
* diffusion with a metal pin, 0.33 fF besides the overlap against the
* schematic's 0.03 fF: a stand-in for the photodiode's edge, which has no
* floating diffusion, so that capacitance must not fill and empty with every
* transfer. The bench measures it at PD at its corner: to ground (junction and
* wiring) and, one coupling at a time, to the other nets beside the pin, the
* sense node, the follower's drain, the reset gate and the reset level, whose
* copies it ties to the global nets photodiode_sense, photodiode_drain,
* photodiode_reset and photodiode_level (Design failures, "Drawn photodiode
* terminal filling and emptying"). PD keeps as much as the schematic's token
* junction has, which the bench sets. Left at zero, PD keeps all of it.
.global photodiode_gate photodiode_sense photodiode_drain photodiode_reset photodiode_level

.subckt ppd PD Q vpin=0.1 gpin=1e-4 ttransfer=5n kappa=0.6 grading=0.7 tlag=1n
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

* PD's own capacitance to ground, in fC
* The junction and the ground wiring: a + b*u + c*u*u with
* u = 1/sqrt(1 + (v(PD) - vpin)/grading). The kit's n+ junctions grade with
* built-in levels of 0.29 to 0.72 V. Fitted at three levels, this form meets
* the bench's fourth within 0.1 aF at every corner, and six levels at tt within
* 0.07 aF, where a quadratic in v(PD) missed by 0.8 aF. The bench supplies only
* what exceeds the capacitance that PD keeps, so FIXEDA holds a less that,
* FIXEDB and FIXEDC hold b and c, all in fF, and CROSSING the level above vpin,
* in V, where the excess ends.
vfixeda FIXEDA 0 0
vfixedb FIXEDB 0 0
vfixedc FIXEDC 0 0
vcrossing CROSSING 0 0
* The floor keeps the square root real should an iteration take PD far below vpin.
.func lift(v) {max(v - vpin, -0.5*grading)}
.func graded(x) {2*grading*(sqrt(1 + x/grading) - 1)}
.func logarithmic(x) {grading*ln(1 + x/grading)}
* The term follows PD through a lag of tlag. Following PD exactly, it left an
* oscillation from step to step that grew until the run failed, faster at
* shorter steps and not at all under Gear: a fast unstable pole. The kit's
* junctions sit behind body resistances (rbodymod 1), so at the fastest rates
* the real junction looks resistive while its copy stayed a capacitor (Design
* failures, "Junction supplied without the body resistance"). The lag holds
* almost no charge, so that it does not steer the time step: with 1 pF it did,
* and the schematic's lag figure moved by 0.45 e-.
elate LATE_IN 0 PD 0 1
rlate LATE_IN LATE 1e9
clate LATE 0 {tlag/1e9}
bnode NODE 0 v = v(FIXEDA)*min(lift(v(LATE)), v(CROSSING))
+ + v(FIXEDB)*graded(min(lift(v(LATE)), v(CROSSING)))
+ + v(FIXEDC)*logarithmic(min(lift(v(LATE)), v(CROSSING)))
cnode NODE NODE_DISPLACED 1f
vnode NODE_DISPLACED 0 0

* PD's couplings to the other nets beside the pin
* Each is wiring, so linear, and moves from PD to ground on the other net's
* side: the bench sets the pin capacitor to minus the coupling and the ground
* capacitor to plus it. Neither side then sees the other move, and the other
* net keeps its load; PD's excursions while the store is empty are the model's,
* not a photodiode's. The reset level counts among them because it ramps up at
* power-up: left with the ground part, its ramp lifted an empty PD to 3 V while
* PD kept only 1 aF. The probes hold each net still during the bench's .ac, or
* drive it, and are 0 F otherwise.
csense_pin PD photodiode_sense 0
cdrain_pin PD photodiode_drain 0
creset_pin PD photodiode_reset 0
clevel_pin PD photodiode_level 0
csense_ground photodiode_sense 0 0
cdrain_ground photodiode_drain 0 0
creset_ground photodiode_reset 0 0
clevel_ground photodiode_level 0 0
* Left unconnected, the copies sit at 0 V. At 1 TOhm the resistor on the sense
* node's copy drew 0.3 pA from it, as much as the node's own leakage at 105 C.
rsense photodiode_sense 0 1e15
rdrain photodiode_drain 0 1e15
rreset photodiode_reset 0 1e15
rlevel photodiode_level 0 1e15
csense_probe photodiode_sense SENSE_PROBE 0
cdrain_probe photodiode_drain DRAIN_PROBE 0
creset_probe photodiode_reset RESET_PROBE 0
clevel_probe photodiode_level LEVEL_PROBE 0
vsense_probe SENSE_PROBE 0 0
vdrain_probe DRAIN_PROBE 0 0
vreset_probe RESET_PROBE 0 0
vlevel_probe LEVEL_PROBE 0 0

* PD's own leakage
* The drawn diffusion's junction leaks 0.55 pA at ss_hot and ff_hot, whose
* electrons the store counted as dark charge (Design failures, "Drawn
* photodiode junction leaking into the store"); a pinned photodiode's edge has
* no such junction. The bench measures the DC current at PD with the channel off
* at the pinned level and 10 and 20 mV above it and sets a + b*u + c*u*u here,
* with u = v(PD) - vpin held within those levels. A nearly empty store lets PD
* sit 6 to 13 mV above vpin, where the junction leaks 5 fA more at ff_hot than
* at vpin; supplied as a constant from vpin, that difference reached the store
* as 0.03 e- per us (Design failures, "Bench photodiode leakage taken at the
* pinned level only"). The off channel's own current, which the retention row
* judges, still reaches the store. LEAKAGEA, LEAKAGEB and LEAKAGEC hold a, b
* and c in fA, fA/V and fA/V^2; LEAKAGERANGE holds the highest level in V.
vleakagea LEAKAGEA 0 0
vleakageb LEAKAGEB 0 0
vleakagec LEAKAGEC 0 0
vleakagerange LEAKAGERANGE 0 0
bheld HELD 0 v = min(max(v(PD) - {vpin}, 0), v(LEAKAGERANGE))
bleakage LEAKAGE 0 v = 1e-15*(v(LEAKAGEA) + v(LEAKAGEB)*v(HELD) + v(LEAKAGEC)*v(HELD)*v(HELD))

* current from PD into the reservoir, measured for the bench's overlap, own capacitance and leakage
* An empty photodiode floats, so the bench holds PD with chold while it
* measures, and sets chold back to zero before the transient.
vsense PD RESERVOIR 0
chold RESERVOIR 0 0

* conventional current from PD into the reservoir, so electrons out of it
* The overlap, node and leakage terms hold PD against the gate edge, its own
* capacitance and its junction whatever the store holds; only the channel's
* part reaches the store. Once the store has emptied at a TX rise, PD floats up
* with the channel charge forming at the source, up to 0.7 V above the sense
* node for under 1 ns, until the channel joins them.
bpin RESERVOIR 0 i = i(vdisplaced) - i(vnode) + v(LEAKAGE) + {kecharge/ttransfer}*empty(v(STORE), v(RESERVOIR) - {vpin}) - {gpin}*soft({vpin} - v(RESERVOIR), {swidth})
* The store is frozen in the operating point, where the clamp carries the
* junction gmin current and an integrator would run off.
bstore STORE 0 i = (time > 0 ? 1e6 : 0)*({kecharge/ttransfer}*empty(v(STORE), v(RESERVOIR) - {vpin}) - {gpin}*soft({vpin} - v(RESERVOIR), {swidth}))

.ends ppd
