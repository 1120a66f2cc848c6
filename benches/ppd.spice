* hespix bench pinned photodiode: behavioural charge reservoir behind the transfer gate

* PD is the transfer gate's source. Q is the photo-generated charge in ke-, a
* running total that the bench raises only while TX is low; 0.5 V on Q adds
* 500 e- to the store. STORE holds the electrons in the photodiode, also in ke-.
* While it holds electrons the reservoir is a stiff source at vpin in both
* directions. Once empty it gives nothing, and electrons pushed back into PD
* when TX falls are always taken and come out at the next transfer.
.subckt ppd PD Q vpin=0.1 gpin=1e-4
.param swidth=1m qempty=1m

* 1 V on STORE is 1 ke-: the store current is scaled by 1e6 onto 160.2 pF
cstore STORE Q 160.2p
rstore STORE Q 1e12

* smooth min and max keep the solver from seeing a corner at empty or at vpin
.func soft(x, s) {max(x, 0) + s*ln(1 + exp(-abs(x)/s))}
.func held(q) {soft(q, qempty/100)/(soft(q, qempty/100) + qempty)}

* conventional current from PD into the reservoir, so electrons out of it
bpin PD 0 i = {gpin}*(held(v(STORE))*soft(v(PD) - {vpin}, {swidth}) - soft({vpin} - v(PD), {swidth}))
* The store is frozen in the operating point, where the clamp carries the
* junction gmin current and an integrator would run off.
bstore STORE 0 i = (time > 0 ? 1e6 : 0)*{gpin}*(held(v(STORE))*soft(v(PD) - {vpin}, {swidth}) - soft({vpin} - v(PD), {swidth}))

.ends ppd
