* hespix row: pin levels and times of one row, counted from SEL rising, shared by every bench that runs a row

* levels
* reset level: room above the photodiode's 0.1 V pinned level for the TX fall, within the follower pair
* limit (1.47 V at ss_cold). A higher level leaves the sense node further above the photodiode's pinned
* level after the reset kick, which cut the lag at ss_hot from 4.7 e- at 0.36 V to 3.5 e- at 0.40 V. It
* costs the first dark row after a pause at ff_hot, which read 0.04 e- at 0.36 V, 2.9 e- at 0.40 V and
* 9.4 e- at 0.44 V against 5 e-.
.param vrst=0.40
* TX holds a 500 e- packet for a whole row at 105 C only well below 0 V
* RST low at -0.2 V kicks the sense node less than -0.5 V did, which is room for the TX fall.
.param txlow=-1.75 rstlow=-0.2

* edges
.param trow=9.3u tedge=20n

* phases
* RST falls over 0.2 us to keep its channel charge off the sense node, and rises again just after SEL falls.
* AZ falls once the column has settled from RST. From then until SHR falls, OUT_A settles on the charge frozen
* at AZ while it drives the clamp capacitor, with a time constant of up to 0.7 us (ss_hot); 2.2 us lets more than
* three of them pass at every corner before the clamp samples, where 1.4 us left 1.2 to 1.5 with the 3.5 pF clamp.
.param trst=0.6u rstfall=0.2u taz=3.4u tshr=5.6u ttx=5.8u tshs=8.6u tsel=8.8u
.param trstrise={tsel + 50n}

* TX fall: 40 ns high, then a fast step to txramptop, a slow ramp to txrampbottom, and a fast step to txlow.
* The step pushes the photodiode side of the channel well below the sense node, so the point where it pins
* no longer follows the sense node's level; the ramp then lets the channel carry its charge to the sense
* node through the level where the photodiode side pins, 0.76 V at ss_cold down to 0 V at ff_hot. The ramp
* goes on to -0.3 V at the same 10 mV/ns: ending at -0.1 V it left 5.1 e- of lag at fs, -40 C and high supplies,
* where the fast transfer gate pins lowest. TX is at its low level 0.28 us before TRACK closes.
.param txwidth=40n txramptop=0.9 txrampbottom=-0.3 txramp=120n

* The amplifier's input is held from just after SHR until 0.3 us after TX has reached its low level. The clamp
* lets go of COL while the TX ramp still lifts the sense node, so COL overshoots and is still 10 mV high 0.3 us
* after TX rises (ff_hot, extracted blocks); 0.5 us after it, it is within 3 mV.
.param trackoff={tshr + 0.1u} trackon={ttx + 0.5u}

* OUT holds the sample once SHS has fallen; OUT_A is judged over the last 200 ns before SHS
.param thold={tshs + 0.15u} tlate={tshs - 0.2u}

* times that the benches' control blocks use
.csparam taz={taz} tshr={tshr} tshs={tshs} tedge={tedge}
