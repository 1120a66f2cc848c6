Design failures
===============

Each entry is a design attempt that failed on the way, with its cause and the fix that is now in the design.
The figures are from the schematics. The earlier entries come from plain ngspice runs at block level; the later
ones from `signoff sim` runs of the benches they name, and those on drawn blocks say so.

Sense node lifted by the rising column after power-up
-----------------------------------------------------
In the first column bench the sense node reached 0.63 V after reset and COL reached 1.98 V. COL was still
rising from 0 V at 2 uA into 4.1 pF when RST opened, and the follower's gate-source capacitance carried the
sense node up with it. The column source now has a park clamp that holds COL near its operating level while SEL
is low, and the first SEL comes at least 12 us after the 3.3 V supply.

Dark pedestal from transfer-gate leakage at 105 C
-------------------------------------------------
With the bench photodiode pinned at 0 V, the off transfer gate (gate-source voltage 0) leaked the photodiode's
standing charge into the sense node between rows at 105 C, a -19 mV dark pedestal. The pinned level is now
0.1 V, so the off gate sits 0.1 V below its source.

Photodiode store running off in the operating point
---------------------------------------------------
With the pinned level at 0.1 V, the operating point integrated the junction's gmin current into the bench
photodiode's store, which ended near 1e8 ke-. The store's integrator is now held off at time zero.

Column source short by the narrow-width effect
----------------------------------------------
An output device of one 4 um finger against a 1 um reference gave 1.69 uA instead of 2 uA. The output is now
four fingers of the reference unit.

Sense-node capacitance read from a step
---------------------------------------
A transient step gave 3.8 fF and a follower gain of 0.92, because RST leakage moved the sense node during the
step. The capacitance is now taken from the imaginary part of the sense node's admittance in an .ac run.

Sense node above its budget
---------------------------
The budgeted 2.5 to 3 fF sense node cannot be reached with an explicit MiM capacitor: the smallest square that
passes capm.1 (1 um) is 2.65 fF alone. RST and TX share one sense-node diffusion to save 0.19 fF, and the
node is 3.28 fF, which still gives 48 uV/e- at the column, inside 45 to 65 uV/e-.

CDS weighting integrated with a trapezoid
-----------------------------------------
A trapezoid in log frequency read the CDS-weighted noise 7 to 9% high on a white spectrum running to 33 to
100 MHz, and 2% low on a 3 MHz pole, because above about 10/T a grid of 100 points a decade has fewer than two
points per period of the weight 4 sin^2(pi f T). The weight is now integrated exactly against a noise power
taken as linear between grid points.

Dark row moved by the photodiode's standing charge
--------------------------------------------------
With one warm-up row, the dark row after the pause read a column step of +4.8 mV where the later rows read
their packets, and the conversion gain came out 56 uV/e- instead of 48 (readout bench at tt). At the second
transfer after power-up the charge that TX pushes back into the bench photodiode when it falls (about 650 e-)
had not yet reached its steady level, so that row received 156 e- less than it gave back. The bench now runs two
warm-up rows before the pause.

Slow column with a 1 um follower
--------------------------------
With the follower at L 1 um, the column settled with a time constant near 0.7 us after each disturbance. The
follower runs in strong inversion at 2 uA, so its gm is only about 11 uS, and its gate capacitance (about 2.3 fF
against a 3.3 fF sense node) bootstraps the sense node so that it follows the column's own settling. COL had not
settled when RST opened, the sense node's reset level depended on the previous row by up to 20 mV, and the bench
photodiode's charge exchange turned that into tens of electrons of false signal. The follower is now 0.5 um long,
which costs about 14% more rms 1/f charge than the optimum of the 1/f equation but settles the column about twice
as fast and lowers COL by 0.14 V.

Photodiode store overshoot
--------------------------
The bench photodiode's store had a 1 e- knee behind a 10 kOhm source, so it emptied in picoseconds and the solver
stepped below empty, handing out 6 to 135 e- that the store never held. This broke the gain at ff_cold and raised
the conversion gain by about 15% elsewhere. Transfer is now rate-limited, emptying at most at the store over 5 ns.

Charge at TX fall mis-integrated
--------------------------------
The default trapezoid step misplaced the channel charge that TX splits at its fall by 150 e- on average and by 30
to 100 e- from row to row. The readout bench now sets trtol=1 and reltol=1e-4, which agrees within 2 e- with a run
ten times tighter.

Park level below the reset level
--------------------------------
With COL parked about 120 mV below its level during reset, the first row after a pause started its reset with a
step still to settle, and its sense node sat about 4 mV higher at SHR than in a steady dark row (5 to 8 e- of
false signal). The park clamp now runs at 2 uA with a 1.25 um device, so COL parks at the dark-row level and is
back there within the 0.5 us between rows.

Bias noise in the column current
--------------------------------
The first noise run read 5.6 e- at tt. Most of it was the bias chain's noise current (the ICOL sink and the
mirror diodes feeding it), which the column source mirrors four times into the column, where the follower reads
it as signal. The column source's output gates now sit behind an RC of three long PMOS in triode and 1 pF, with a
corner of 20 to 70 kHz, and the sink has a branch of its own with long, low-gm devices. The estimate fell to
2.3 e- at tt.

Column current disturbed by the gate filter
-------------------------------------------
With only the output devices behind the gate filter, the gain error at tt rose from 1.1% to 3.4%. At each SEL
edge the output drains swing by over a volt and their gate-drain capacitance kicks the filtered gate, which then
recovers over several microseconds, so the current drifted differently in each row. Giving the park source, which
switched the other way, the same filtered gate cancelled most of it, but at ss_cold the column still moved 0.7 mV
in a steady dark row and the first row after the pause read 39 e-. The output now never switches: it feeds COL at
all times, and while SEL is low the park clamp takes its current. The first-row error at ss_cold fell to 11 e-.

Folded-cascode gain too low
---------------------------
The first amplifier reached only 57 to 61 dB: 0.35 um input devices, folding sinks near triode with the fold
node at 0.18 V, and 0.5 um cascodes. The input devices are now 0.8 um long, the cascodes 4 um, and the sinks wider,
with the fold node near 0.2 V.

Mirror ratios off by 15 to 20%
------------------------------
Reference and copy devices with unequal finger widths gave mirror ratios 15 to 20% off. Every mirror now uses
equal fingers, with nf set to the ratio.

Gain error at ss_hot
--------------------
At ss_hot the gain error was 8.1%. VREF fell to 0.42 V when hot, the dark row pushed OUT_A to 0.31 V, and the NMOS
cascode ran out of headroom there. The VREF diode now runs nearer moderate inversion (0.52 V hot), the cascodes
are 4 um long with 0.2 V across them, and the PMOS load devices are 12 um wide so that A0 also holds at the top of
the swing.

Amplify configuration without a DC level
----------------------------------------
In the amplify configuration the amplifier's inputs float, held only by the charge that AZ left, which a DC
solution cannot see. With AZ at 0 V, gmin across the switch junctions pulled both inputs to ground and the
amplifier went to its rail, and a fixed subthreshold AZ level failed at ss_cold and ss_hot. The stability and
noise benches now search for the lowest AZ level that keeps both inputs within 20 mV of VREF with the switch at
100 GOhm or less.

Bench photodiode that stores only honest lag
--------------------------------------------
The first row after the pause still misses its 5 e- row (see the design review, case 11). Almost all of the
bench photodiode's standing charge (750 to 1030 e-) is the TX gate's overlap displacement, which arrives after the
channel has let go of PD, so it is not the lag that the specification means. Four versions of the model that
counted only what the channel exchanges were tried in hand decks: gating the store with the channel's conduction
(packets stopped arriving, because the gate split the rise and the fall differently), counting a share of the pin
current (the store ran 254 e- negative a row), and cancelling the overlap with a capacitor to an inverted TX (PD
was no longer stiff, the solver stepped across the TX fall, and the dark pedestal reached 114 mV at tt). Lowering
gmin in the readout bench removed the 7 to 12 e- of false dark charge that gmin puts into the photodiode over the
pause, but with the switched column source it moved the first-row error the other way at tt and ff_cold (to -16
and +42 e-), so it was kept only once the column source no longer switched, where it brought tt and ff_cold within
3 e-. The model itself is unchanged; a better one needs an exchange law that is the same on both TX edges and
carries no current at the pinned level before any gating.

Amplifier driven to its rail by the transfer pulse
--------------------------------------------------
While TX was high the sense node rose by about 0.38 V, the follower turned off and the column current lifted COL
by 0.165 V, which drove OUT_A to 0.035 V. OUT_A was still moving 6.5 mV over the last 0.2 us before SHS. A lower
TX level, slower edges or a wider loop could not keep the amplifier linear, because COL may only move 10 to 20 mV
while the amplifier's input is connected. The input capacitors now sit behind a switch (TRACK) that opens before TX
rises and closes once TX has fallen, and a clamp in the column source holds COL at the dark level while TX is
high.

Column clamp on VRST
--------------------
A first clamp, a copy of the follower with its gate on VRST, held COL about 50 mV above the dark level while TX
was high, because the sense node sits one RST charge kick below VRST after reset. When TX fell the column had to
come back 50 to 75 mV, and OUT_A still moved 3 mV in the last 200 ns before SHS at ff_hot. The clamp's gate now
sits on a replica sense node that RST resets and kicks like the pixel's.

Replica sense node leaking or kicked
------------------------------------
With a dummy transfer gate at 0 V on it, the replica sense node leaked from 0.18 to 0.10 V within 4 us at ff_hot.
Without the dummy but at the pixel's size, the clamp's drain, which swings by over a volt when the clamp switches,
kicked the node down by 60 mV, so the clamp pulled COL 80 mV below the dark level during TX. The replica now has
no transfer gate and is ten times the pixel's switch and capacitor.

Column settling at 2 uA
-----------------------
With the clamp and the hold switch in place, OUT_A still moved 3.1 mV in the 200 ns before SHS at tt with 2 uA in
the column. The column, now loaded by the unselected followers' gates as well, settles through the follower's gm,
so the column current is 4 uA. Power at tt rose from 44 to 51.5 uW.

OUT_A drift at 105 C
--------------------
At ff_hot OUT_A drifted by 10 mV/us in every row, dark rows too, so settle_mv read 2.7 mV with nothing left to
settle. A longer auto-zero switch and a + input whose switch and capacitance matched the - input's were tried
first and changed nothing. The cause was the off RST switch, with its gate at 0 V and VRST 50 mV above the reset
sense node, which passed a few pA into the sense node, so COL crept up by 0.5 mV/us. RST now falls to the TX low
level of -0.5 V, and the drift fell to 0.4 mV over 200 ns.

Readout margin where the sense-node MiM comes out high
------------------------------------------------------
The sense node is mostly its MiM, so conversion gain falls with the capacitor corner: 37.9 uV/e- at ff and 105 C
with capacitors high, where the 500 e- readout was 237 mV against 228. The clamp capacitor is now 2.5 pF and the
hold 0.2 pF, so k is about 0.85 instead of 0.78.

Bench photodiode counting the overlap charge
--------------------------------------------
The store counted the TX gate's overlap displacement at PD (650 to 1030 e-) as electrons, so the off gate drained
it over a pause at 105 C and an emptied store took charge back from the sense node. The overlap charge at PD is now
supplied apart from the store: a source reproduces the kit's overlap charge from a copy of the TX voltage on the
global net photodiode_gate and from PD, and only the rest of the current at PD, the channel's, reaches the store.
The bench ties photodiode_gate to TX and measures the overlap at its corner. In the pixel bench (TX low -1.5 V,
400 ns fall) the first dark row after a 20 us pause now delivers within 0.04 e- of a steady dark row at all five
corners, and the store holds between transfers only what the channel pushed back at the last TX fall (32 to
126 e-). Left unconnected, photodiode_gate sits at 0 V and the model behaves as the first one did.

Overlap read from the operating point
-------------------------------------
The kit's BSIM4 devices report in cgs only the intrinsic part: -2.5e-18 F for the off TX at ff_hot (gate at
-0.3 V), against an overlap of 0.12 fF. The overlap is now the imaginary part of the current into PD for 1 V of AC
on TX. The first such run read 0.0064 fF, because an empty photodiode floats (the clamp gives about 2e-10 S at PD)
and no AC current flowed; the bench holds PD with 1 nF while it measures and removes it before the transient.

Fixed overlap alone
-------------------
With one overlap capacitance measured at the TX low level (0.122 fF at tt), about 60 e- stayed in the store after
every transfer (99 e- against 160 e- at tt, TX low -1 V, 200 ns fall). The lightly doped part of the kit's overlap
(0.019 fF full) is depleted to 0.35 of its value at a gate 1.1 V below its source and grows back as TX rises; the
constant capacitance missed that growth, and the store counted it as channel charge. Two .ac levels, 0.5 V apart,
now fit the fixed and the doped part of the kit's overlap equation (ckappas 0.6); a third level, 1 V below, agrees
within 0.0013 aF at every corner.

Overlap current from ddt()
--------------------------
The overlap charge differentiated with ddt() in a B source ran off (store 170 ke-, PD at 38 V at tt). The charge
now drives a 1 fF capacitor as a voltage, which the solver integrates as it does the device's own charges.

Overlap supplied against the TX edge only
-----------------------------------------
Supplying the overlap current for the TX edge alone, C d(v(TX))/dt, left the overlap charge of PD's own excursion
in the PD node: with an empty store PD rises to the sense-node level while TX is high, and at the fall the channel
charge that brought it back was missing from the store. The lag of a dark row after a 500 e- row read 14 to 21 e-
(TX low -1 V, 200 ns fall). Supplying C d(v(TX) - v(PD))/dt removes PD's own term and brought the lag to 6 to
10 e-.

Photodiode node lifted at the TX rise
-------------------------------------
With the overlap supplied apart, PD keeps only its junction and the channel's own charge. At each TX rise, once the
store has emptied, PD floats up with the channel charge that the kit's model forms at the source before the channel
conducts: 0.26 to 0.71 V above the sense node for under 1 ns a transfer, until the channel joins them. A
faster transfer limit (store/1 ns) did not remove it and moved the lag by at most 0.12 e-, so the limit stays at
store/5 ns. No charge is stored or lost in it; the store's lowest value over the run is -0.05 e-.

Packet lost through the off TX at 105 C
---------------------------------------
With TX low at 0 V, a 500 e- packet held in the photodiode from just after one transfer to the next TX rise
(7.3 us) lost 379 e- at ff_hot and 54 e- at ss_hot, into the sense node. At -0.5 V it lost 0.57 and 0.07 e-. TX
low is now -1.5 V: the off current at ff_hot is about 3e-20 A, and the held packet's loss is below the bench's
floor, where the 1e-15 S gmin adds 0.005 e- to the store over the hold. The off gate adds no GIDL to the sense
node down to -2 V (the sense node's leakage at ff_hot is 0.445 pA from -0.9 to -2 V), and every
gate-to-terminal voltage of TX stays within -1.73 and 3.63 V.

Lag not reached by the TX fall
------------------------------
The dark row after a 500 e- row still reads 4.6 to 7.6 e- of lag (TX low -1.5 V, 400 ns fall; ss_hot 4.6, ff_hot
4.8, tt 6.1, ss_cold 6.7, ff_cold 7.6) against its 5 e- row. During the fall PD follows the sense node until the
channel can no longer carry the charge that the falling gate pushes back, then drops to its pinned level, and the
store collects from then on (TX near 0.5 V). A 500 e- packet leaves the sense node 20 to 33 mV lower, so PD reaches
its pinned level earlier and more charge stays behind. A slower linear fall helps little (ff_cold 7.9 e- at 200 ns,
6.7 e- at 800 ns, 6.2 e- at 1.6 and 3.2 us), and so does a fall split into a fast part to 1 V and a slow rest
(7.4 e-). A lower TX low level helps more (ff_cold at 400 ns: 8.4 e- at -1 V, 6.9 e- at -2 V, 5.7 e- at -3 V), but
even -3 V with an 800 ns fall leaves 5.2 e- at ff_cold. Raising the reset level by 0.1 and 0.2 V gave 5.0 and
3.7 e- at ff_cold (-1.5 V, 400 ns). The row needs more room between the sense node and the pinned level than the
TX drive can give; it stays open.

Sense node held by leakage in the noise bench
---------------------------------------------
Holding the noise bench's sense node at its reset level through a noiseless 1 TOhm resistor was not enough at
the hot corners: at ff_hot the node sat at 0.028 V instead of 0.143 V, because the off RST and TX gates and the
node's junction draw 0.1 to 0.4 pA there, and the draw grows with the level. The resistor is now 100 GOhm (its
pole near 450 Hz, where the CDS weight is below 1e-4), and its source is raised by the drop across it in six
passes of the operating point. The bench prints the level from its RST-fall transient (sn_reset_v) beside the
level held (sn_op_v), and the post script fails if they differ by more than 2 mV. The estimate hardly moved
(2.812 to 2.816 e- at tt).

Column-current noise through the gate filter
--------------------------------------------
The column source's gate filter had its corner at 20 to 100 kHz, inside the CDS band, whose weight peaks at
167 kHz for T = 3 us. The reference sink, its mirror and the filter's own MOS resistors still gave 1.56 e- of the
2.81 e- at tt (noise bench, per device), and a filter slow enough to matter would not settle in the readout
bench's 14 us after power-up. The output gate is now sampled from ICOL while SEL is low and held through the row,
so the reference chain's noise is constant within a row and cancels in CDS, and the column current's noise is
that of the two output devices alone (0.47 e- at tt). The held gate moves 26 to 52 uV between SHR and SHS in a
500 e- row, through the output cascode's gate-drain capacitance, about 0.1% of the column gain. The filter's slow
recovery had also been the cause of the first-row errors at ss_cold and ss_hot: with the held gate the first row
after the pause reads 0.05 and -1.07 e- there instead of 27 and 28 e-, and the gain error at those corners fell
from 4.3 and 4.6% to 1.0 and 1.6% (readout bench, signoff sim).

Narrow folding sinks in triode
------------------------------
The first quieter folding sinks, one lvt finger of 1 um for each microampere instead of thirty wide standard
fingers, cut the sinks' noise from 0.69 to 0.41 e- each at tt. With the fold nodes still at 0.15 to 0.19 V
they ran in triode (Vdsat 0.17 to 0.20 V), and A0 fell to 63.2 dB at ff_hot. The cascode gate diode is now 9 um
long, which lifts the fold nodes to 0.20 to 0.30 V, about 70 mV above the sinks' Vdsat at every corner. In
saturation, at 8 uA, the sinks give 0.52 e- each at tt.

Rest level too close to the A0 floor
------------------------------------
With the fold nodes raised, A0 held 64 dB only down to 0.47 V at ss_hot, while OUT_A rests at 0.485 V at
ff_hot. A single low limit for OUT_A in the readout cannot sit between those two with any margin. The VREF diode
is now 1 um wide instead of 1.5 um, which raises VREF, and so the rest level, by 27 to 43 mV over the corners
(0.52 V at ff_hot, 0.63 V at ss_cold). The tail keeps 40 mV over its Vdsat at ss_cold, and A0 still holds
70 dB at the top of the swing there.

Settling set by the column
--------------------------
With the 0.7 pF load the loop's time constant at the hot corners (0.26 to 0.33 us) was close to the column's own
(0.46 to 0.56 us, the follower's gm against about 6 pF). When TRACK closes, Cin takes its charge from the column,
which moves by a further 4 to 5 mV in a 500 e- row and settles at its own pace; a loop that follows an
exponential of time constant tau_c leaves a tail larger by tau_c/(tau_c - tau_loop), about two here. Most of
settle_mv therefore came from the column, doubled by the loop. Eleven output fingers (about 6 uA) gave 1.68 mV at
ff_hot but raised the noise at tt by 0.06 e- and the power by 5 uW. The loop is now faster instead: a 12 uA tail and a
0.5 pF load put it near 0.2 us, and settle_mv is 1.22 to 1.32 mV at the hot corners, for 0.07 e- more noise
at tt than with the 0.7 pF load.

Input pair well on its tail
---------------------------
Tying the input pair's n-well to TAIL lowers the pair's threshold and gives the tail about 30 mV more headroom at
ss_cold, but it moves the pair from weak towards moderate inversion. The loop's unity-gain frequency at ff_hot
fell from 565 to 501 kHz and settle_mv rose to 2.5 mV there. The well stays on VDD18.

Wider input hold switch
-----------------------
At ss_cold the TRACK switch, a thick-oxide device whose source sits at 1.5 V, gave 0.40 e- of noise. A 3 um
switch halved that (0.22 e-), but the follower's share rose by as much, because the switch's resistance with Cin
also limits the column's noise bandwidth; the total went from 2.775 to 2.794 e-. The switch stays 1 um wide.

Control scripts in the benches
------------------------------
A counter made with let after the RST-fall transient lived in the transient's plot, and the next operating point
left it behind, so the noise deck's loop failed; the deck now turns to the const plot before its loops. A control
script read with ngspice's source command replaced the loaded circuit, so the AZ hold-level bisection that the
noise and stability benches share is an included file with its own .control block, which ngspice runs in order
with the deck's other blocks.

Pixel conversion gain read from a drifting column
-------------------------------------------------
The first pixel bench read 5.5 uV/e-: the column was still settling after RST fell, with a time constant near
0.4 us, and the sense node followed it through the follower's gate capacitance. A straight-line drift correction
over-corrected. The bench now runs twice, with and without the charge, and takes the difference at one instant.

Drawn sense node heavier than the schematic's
---------------------------------------------
The first drawn pixel put 0.83 fF of wiring on the sense node, 0.70 fF more than the 0.15 fF estimate, which cost
15 to 22% of conversion gain (34.1 uV/e- at ss_hot on the pixel bench against 40.2 on the schematic). Most of it
was about 2 um of metal4 from the via stack to the MiM's top plate, forced by the 1.34 um spacing between a MiM
and unrelated metal3. Turning the MiM over, with its bottom plate on SN and no jumper, did not help: the bottom
plate's metal3 ring carries 0.23 fF of fringe to the substrate in Magic's extraction, and every um of sense-node
wiring costs 80 to 130 aF, which neither an n-well nor a metal plate below moved. The drawn node stays 0.71 fF
heavier. The channel's sense-node wiring estimate is now 0.6 fF (the extracted 0.71 fF less the part to COL, which
follows SN), and the CDS clamp ratio was raised to keep the readout's margin.

Generator n-well where the MiM must sit
---------------------------------------
The pfet generator draws the follower's n-well 0.5 um above the diffusion to cover its gate contact, where the
sense-node MiM has to sit, and a MiM may not straddle an n-well. The follower is drawn by hand, with its well
lowered beside the capacitor, and the n-well tap is butted at the source's outer edge.

Mixed thick-oxide marker in the pixel
-------------------------------------
Magic warned that parent and child disagreed on the HVI layer when writing the GDS, because a 5 V p-tap was
painted in the top cell beside the generated select device. A 1.8 V p-tap replaced it.

Via4 on a MiM top plate
-----------------------
In the column amplifier's capacitor array Magic refused a via4 over the top-plate contact inside the generated
unit. Each input unit now has a metal4 tab into the gap between rows that carries the via4, and the CIN buses run
in those gaps.

Tap-ring metal at the corners
-----------------------------
Asking the MOS generator for metal on all four sides of its tap ring gave mcon and met1 errors at the corners.
Only the top and bottom sides carry metal, and every strap lands on a straight side.

Input pair's n-well left floating
---------------------------------
The VDD18 metal2 rail stopped short of the via onto the input pair's well ring, so LVS found a separate well net
carrying the pair's bodies. A metal2 segment now joins them.

Contact cuts where tap rings overlap
------------------------------------
The first column-source layout had 114 licon.2 errors: where two generated devices shared a tap-ring edge, both
drew a row of contacts there at different offsets. Only one device of each overlapping pair keeps contacts on the
shared edge now.

Held gate coupled to the column
-------------------------------
A COL bar along the cascodes' bottom track lay over the held gates and put 3.2 fF between GF and COL. Each COL
finger now has its own drop to the column bus, and the coupling is 2.0 fF.

Eight fingers against one eight-finger device
---------------------------------------------
The drawn column source gives up to 0.9% more or less current than its schematic. In the kit's models one
eight-finger cascode device (W 8, L 8) carries 4.6% more current than eight separate 1 um fingers at ff_cold and
5.2% less at ss_cold, and the drawn fingers are separate; the L 2 mirror devices agree within 0.1%.

Follower at its 1/f optimum
---------------------------
Equation 5 of "Noise Reduction Techniques and Scaling Effects towards Photon Counting CMOS Image Sensors" (Section
3.1) puts the follower's optimum length at 1.45 um for this sense node. With the follower and the column clamp at
1.45 um, `signoff sim` at tt (2026-12-20, schematics) gave 3.06 e- (follower flicker 2.25 e-, thermal 1.31 e-)
against 2.74 e- at 0.5 um (2.19 and 0.90 e-), settle_mv 15.2 mV against 0.65 mV, and follower pairs of 1.86 V
(tt) and 1.91 V (ss_cold), over 1.8 V; at ss_cold the 500 e- readout fell to 32 mV. Earlier runs at 0.8 and 1.2 um
(before the amplifier was reworked) gave 3.27 and 3.94 e- at tt against 2.81 e- at 0.5 um, with pairs of 1.71 and
1.86 V at ss_cold. The kit's flicker model gives the longer device at 4 uA no less 1/f noise, and its lower gm
lets more of its thermal noise and of the column current's through. The follower stays at 0.5 um.

Read noise against the 2 e- stretch
-----------------------------------
Three rounds of work on the 2 e- stretch at tt, each a sign-off or `signoff sim` run of the noise bench: the first
cut read 2.48 e- (follower 1.86 e-, with the sense node at the wrong level); sampling the column source's gate and
quieter folding sinks brought the amplifier and the column current to 1.1 e- together, and the total to 2.40 e-
with the follower alone at 2.12 e-; a longer follower (0.8, 1.2 and 1.45 um) made it worse. With the drawn pixel's
sense-node wiring in the channel the estimate is 2.74 e- at tt, of which the follower is 2.37 e-. The stretch
needs a lighter sense node than the smallest legal MiM allows, so it stays missed; it gates nothing.

Drawn photodiode terminal filling and emptying
----------------------------------------------
On the extracted pixel PD is a 0.12 um2 n+ diffusion with a metal pin, with 0.24 fF to ground and 0.09 fF to SN,
the follower's drain, RST and VRST at tt, against 0.03 fF on the schematic. With an empty store PD rose to the
sense node while TX was high, and the next packet first paid for pulling the diffusion back down: 119 to 269 e- of
retention loss, 28 to 29 e- of lag and 71 e- in the first row at the hot corners (readout on the extracted pixel).
The bench photodiode now measures PD's capacitance at its corner with the channel off, to ground from three AC
levels and each coupling from AC on its own net, and supplies it apart from the store, as it does the overlap.
Retention on the extracted pixel is now 0.37 to 0.57 e- and the first row -0.02 to 0.71 e-.

Photodiode node without capacitance
-----------------------------------
Supplying all of PD's capacitance left an empty photodiode's node with neither capacitance nor conductance, and
the run failed at its first step. PD keeps 35 aF, a little more than the schematic's token junction (23 to 33 aF at
the pinned level), so nothing is supplied on the schematic pixel.

Supplied junction against the body resistance
---------------------------------------------
With the drawn junction's capacitance supplied exactly, a step-to-step oscillation grew in the 60 us before the
first row, faster at shorter time steps and damped under Gear integration: the kit's nfet_g5v0d10v5 has its
junction behind body resistances, so it looks resistive at the fastest rates. The supplied term now follows PD
through a 1 ns lag.

Drawn photodiode junction leaking into the store
------------------------------------------------
Once its capacitance was supplied apart, the drawn diffusion's junction leakage (0.55 pA at ss_hot and ff_hot,
3.4 e- per us) showed as dark charge in the store: -26 e- of retention and 69 e- in the first row. The DC current at
PD at the pinned level with the channel off is supplied apart from the store; the off channel's own current still
reaches it, so retention still judges TX.

3.7 e- at ff_cold (-1.5 V, 400 ns). The TX fall is now a 20 ns step to 0.9 V, a 100 ns ramp to -0.1 V and a
20 ns step to the low level, with VRST 0.36 V, TX low -1.75 V and RST low -0.2 V; the entries below record the
drives that did not get there.

TX held just above its threshold
--------------------------------
A fast fall to a fixed level, a hold there and a fast fall to -1.5 V (readout bench, VRST 0.33 V) met the lag row
at one corner at a time: ff_cold 2.5 e- at 0.6 V, ss_cold 2.2 to 2.9 e- at 0.75 to 0.8 V, tt 2.1 e- at 0.55 V, but
3.9 to 12.5 e- 0.1 V to either side and up to 25 e- further out. Below its window a corner's channel cannot drain
what the fast fall pushed back; above it the photodiode side settles to the sense node during the hold and the last
fall carries the sense node's level. The windows follow the transfer gate's threshold, which spreads over 0.54 V
(100 pA with the photodiode side at 0.1 V: 0.70 V at ss_cold, 0.56 V ff_cold, 0.45 V tt, 0.32 V ss_hot, 0.16 V
ff_hot). At 105 C no level worked with a 300 ns hold: ff_hot read 9.6 to 15 e- from 0.35 to 0.65 V, and at ss_hot
the low levels left the photodiode node floating above its pinned level, 1.5 to 12.5 e- of retention loss. The
column clamp is off at these levels, COL rose by up to 0.1 V during the hold and OUT_A fell as low as 0.27 V.

Descending staircase
--------------------
Steps of 0.1 V every 35 ns from 0.9 V to 0 V, in a bench of the pixel and the bench photodiode alone with COL tied
1.3 V above the sense node, left a 6.1 e- difference in the photodiode's store at ff_cold, and at ss_hot and ff_hot
a floating photodiode node that held the sense node's level. A 0.1 V step pushes too little charge to pin the
photodiode side, so it keeps following the sense node from one step to the next. Dips to 0 V between the steps
pinned it, but the hot corners then drained and floated again before the last fall.

Slow ramp through the middle levels
-----------------------------------
A fast fall to 0.85 V and a 350 ns ramp to 0 V (readout bench, VRST 0.33 V) gave 4.2 e- at ff_cold and 2.8 e- at
ss_cold, but at ff_hot the channel kept up with the ramp to the end and left the photodiode node floating, 1.7 e-
of retention loss, and with the clamp off for about 350 ns settle_mv reached 2.9 mV and OUT_A 0.30 V. With more
room (VRST 0.38 V, TX low -2 V, RST low -0.2 V) the cold corners came to 1.5 to 2.3 e- in the pixel bench, and both
hot corners floated. Ramps of 2 to 4 mV/ns are too slow for 105 C, where the photodiode side must still pin.

Second short TX pulse for the hot corners
-----------------------------------------
A second pulse to 0.25 to 0.45 V for 30 to 60 ns after the fall, to drain what the fall left at 105 C, brought
ff_hot to 3.5 to 6 e- in the pixel bench, with 0 to 8 e- left in the photodiode at the end, at or close to
floating. The drain finishes early, and the photodiode side then rises towards the sense node before the last fall.
Not taken to the readout bench.

Reset level 0.38 V
------------------
VRST 0.38 V keeps COL below the follower pair limit (1.73 V at ss_cold), but during the row COL sits at 1.67 V at
ss_cold (1.62 V at 0.33 V) and the column source runs short of headroom: with the 400 ns fall the gain error rose
from 1.2% to 2.1% and settle_mv from 1.5 to 2.2 mV (3.2 mV with TX low -2 V and RST low -0.2 V), and with a 250 ns
fall the lag row read 6.2 e- against 4.4 e- left in the photodiode, the column carrying part of the 500 e- row into
the next. At 0.35 and 0.36 V the same fall gave settle_mv 1.27 and 1.39 mV and gain errors of 1.35% and 1.53%; VRST
is 0.36 V.

TX low -2 V and -2.5 V with a shaped fall
-----------------------------------------
A lower TX low level lifts the sense node further while TX passes 0.9 to 0 V, which is room for the fall, but the
clamp's TX switch is off there and COL follows the sense node up: at ss_hot it was still 14 mV above its final
level when TRACK closed, and the amplifier, which settles with about 0.5 us, carried the rest to SHS. With a 60 ns
slow segment and TX low -2 V settle_mv was 2.0 to 2.2 mV at ss_hot (2.3 mV at -2.5 V) and OUT_A fell to 0.36 to
0.39 V at ff_hot. TX low is -1.75 V: 1.80 mV and 0.425 V.

Lag figure scattered by the trapezoid rule
------------------------------------------
With the bench's trapezoid rule at reltol 1e-4, a drive with a step to 0.85 V read 6.1 e- of lag at ss_cold and
3.3 e- with reltol 1e-5 (3.6 and 3.5 e- with Gear at 1e-4 and 1e-5); the lag row's own pushback differed from the
steady row's by 2.1 e- at 1e-4 and 0.4 e- at 1e-5. Moving TRACK from 5.3 to 5.4 us moved lag_e at ff_cold between
2.4 and 3.3 e- while the photodiode's own difference stayed at 3.0 e-. The present drive reads 3.4, 2.7, 3.0, 3.1
and 3.4 e- (tt, ss_cold, ss_hot, ff_cold, ff_hot) with the bench's settings and 2.8, 2.3, 3.0, 3.3 and 3.2 e- with
Gear at 1e-5, which takes about 2.5 times as long; the 400 ns fall it replaces reads 5.1, 5.3, 3.7, 7.2 and 4.7 e-
there. About one run in a hundred also stopped with a too-small time step, mostly at a SEL or RST edge; with TRACK
at 5.25 us the tt mismatch sample of seed 4 stopped at the SEL rise of the 500 e- row, and TRACK is at 5.3 us,
where the five corners and seeds 1 to 10 all run.

Amplifier at its low rail between rows
--------------------------------------
With TRACK high while SEL was low, the parked column (about 90 mV above the signal level) drove OUT_A to 0.13 V
between rows at ff_hot, outside the AZ to SHS window, and AZ brought it back at the next row. TRACK is now low
whenever SEL is low as well, and OUT_A stays near its auto-zero level between rows.

Channel on the extracted blocks
-------------------------------
With the pixel, the column source and the column amplifier all extracted, every row held at every corner except
outa_low at ff_hot: OUT_A's lowest level fell to 0.461 V against 0.479 V on the schematics (limit 0.47 V), its
dip below rest growing from 33 to 45 mV. The extracted amplifier carries 173 fF of wiring on its summing node
(108 fF of it to CIN), which lowers the feedback factor and the closed-loop bandwidth by 8 to 17%, and the channel's
own OUT_A and array estimates counted part of that wiring twice.

Waveforms of the dark row at ff_hot showed the cause. The clamp lets go of COL as TX ramps through its threshold,
while the TX ramp still holds the sense node about 80 mV above its level, so COL overshoots by 18 mV and is
still 10 mV high when TRACK closed at 5.3 us. The column then settles with the follower's gm against the column
and the input capacitors, and OUT_A follows it 16 times over with the loop's lag. TRACK now closes at 5.5 us,
when COL is within 3 mV, and the channel's estimates were re-made for the drawn blocks: COL keeps 2.0 pF of
line (2.5 pF less the 0.47 pF that the array's drawn pixels put on it), OUT_A keeps 10 fF of wiring to the CDS
stage, and the sense-node estimate is gone. outa_low at ff_hot is then 0.487 V; the later close costs settling
time, and settle_mv at ss_hot went from 0.98 to 1.56 mV (limit 2 mV).

Model conversion gain from the pins' currents
---------------------------------------------
The model's first split of the sense node drove the sense node and read each held pin's current as the charge
that it shares with that pin. At tt the part beside COL came out at 0.90 fF, the model's conversion gain at 37.2
uV/e- against 41.1 on the transistors (9.5%), and the sense node's part to SEL negative. The kit's intrinsic
capacitances are not reciprocal: the source's charge does not answer the gate as the gate's charge answers the
source. The pixel bench now moves one pin at a time with the sense node held and reads the sense node's own
current, which gives 1.35 fF beside COL and the model within 1.3% of the transistors at every corner. The lone
followers' gate-drain capacitance is read the same way.

Overlap capacitance from a least-squares fit
--------------------------------------------
Fitting C_e W + 2/3 C_ox W L to the lone followers' gate-source capacitances in one least-squares step gave a
negative C_e, because the largest devices dominate and the overlap is a few per cent of their capacitance. C_e
now comes from the gate-drain capacitance in saturation, which is the overlap alone, and C_ox from what is left,
with each size weighed by its own capacitance.

Follower length against the kit's flicker model
-----------------------------------------------
Equation 5 puts the follower's optimum at 1.7 um at tt for the drawn sense node, but the model's fit of the kit
shows the 1/f power of a 0.42 um follower rising from L 0.15 to 0.5 um and then falling only 2.5 times up to 3 um,
so the sweep finds the least noise at the shortest length. The noise bench on the channel with schematic pixels
and the drawn wiring as an estimate gave 2.15 e- at tt with L 0.15 um against 2.77 e- at 0.5 um (signoff sim,
2026-12-20): the shorter follower would not reach the 2 e- stretch either, and the follower stays at 0.5 um.

Lag at the crossed corner fs, cold, high supplies
-------------------------------------------------
At fs, -40 C with both supplies high, outside the sign-off corners, a dark row after 500 e- read 5.11 e- of lag
on the extracted channel against 5 e-: the fast transfer gate pins lowest there, and the TX ramp ended at -0.1 V
before the channel had drained to the sense node. A slower ramp to the same level (150 ns) gave 1.11 e- there, but
at ff_hot a held 500 e- packet lost 2.65 e- against 1 e-, and OUT_A came within 2 mV of its limit. The ramp now
runs on to -0.3 V at the old slope (120 ns), which gave 0.78 e- of lag at that crossing with every row held at the
five corners and the seven other crossings (signoff sim of the readout, 2026-12-20).

Row transfer of the auto-zero charge from an empty bench photodiode
-------------------------------------------------------------------
The noise bench's first row transient, which runs the readout's pins once from SEL rising, started with the
bench photodiode empty and its gate overlap not fitted. The TX fall pushed about 1800 e- from the sense node back
into the photodiode's store, the sense node rose by 76 mV, OUT_A went to 0.075 V before SHS, and a charge placed on
INN read 834% of its settled step between SHR and SHS. Two rows now start from the store that the row before left,
which is a steady dark row: at tt the store ends within 2 e- of where it started and OUT_A stays between 0.56 and
0.61 V (signoff sim of the noise bench, 2026-12-20).

The amplifier's frozen noise counted with the reference's
---------------------------------------------------------
The first estimate of the amplifier's noise frozen at auto-zero took the noise across the amplifier's inputs with
only the two AZ switches left out. Most of what remained came from the VREF generator (72 uV of 134 uV at tt from
one device), which is the source side of the network that the + input samples; the + input's kT/C already holds
it, so it was counted twice, and that estimate read 1.09 e- at tt. VREF is now held still by a large capacitor for
that run only, which leaves 113 uV across the inputs and 0.92 e- at tt.

Clamp capacitor cut without a longer approach to the clamp
----------------------------------------------------------
With the clamp capacitor cut from 3.5 to 1 pF and the 8.5 us row kept, OUT_A's time constant between AZ falling
and SHR falling fell only from 0.92 to 0.66 us at ss_cold (0.69 us at ss_hot), so the 1.4 us between them was
still only 2.0 to 2.1 time constants, not three (readout bench, extracted blocks, signoff sim of 2026-12-20). The
amplifier's own closed-loop pole with its 0.5 pF load carries most of the time constant; a 100 pF capacitor on
VCLAMP, as a trial, took it only to 0.62 us at ss_cold. AZ still falls at 3.4 us, and SHR and everything after it
now come 0.8 us later, in a 9.3 us row, so that 2.2 us pass between AZ and SHR.

Bench photodiode leakage taken at the pinned level only
-------------------------------------------------------
After a 200 us pause the first dark row read 6.5 e- at ff_hot. The dark store gained 0.033 e- per us (5.3 fA)
through the whole pause, and the off transfer gate was not the path: at ff_hot the DC current at PD is the same
with TX at -1, -1.75 and -2.5 V within 0.03 fA, and it does not change with the sense node's level. A nearly empty
store holds PD 6.2 mV above the pinned level, where the drawn diffusion's junction leaks 5 fA more than at the
pinned level, and the bench supplied the junction's current as a constant measured at the pinned level, so the
difference reached the store. The bench now measures the current at the pinned level and 10 and 20 mV above it
and supplies it as a quadratic in PD's level (within 0.04 fA of a fourth level at 5 mV, ff_hot); the store then
gains 0.04 e- over the pause at ff_hot and the first row reads 0.12 e-.

The model's auto-zero residue on one time constant
--------------------------------------------------
The model first took OUT_A's time constant in the row from the corner of the - input's response alone (the ac run
of the channel with AZ open and SHR closed) and used it for both inputs. The - input's charge also reaches OUT_A
through the feedback capacitor ahead of the loop, which leaves a shelf of about a quarter of the plateau above the
corner and puts that corner above the loop's own, so the + input's residue came out 5 to 11% under the noise
bench's transient (1.23 against 1.37 e- at ss_hot). The same run first read the + input's capacitance from the
low-frequency plateau, 0.45 pF at tt against 0.49 pF from the bench's step, because the loop bootstraps the input
device's gate below its corner. Each input now settles on its own corner, and the capacitance is read at 10 MHz,
which gives 1.26 e- at ss_hot (signoff sim of the model bench, 2026-12-20).

Sense node lighter than the lag allows
--------------------------------------
With the MiM replaced by a comb of metal3 and metal4 wiring, a sense node of 2.9 fF gave 52 uV/e- at every
corner, 1.56 times the old gain at ss_hot, and OUT_A still settled within 1.28 mV at ss_hot. But a dark row after
the 500 e- row read 5.70 e- of lag at ss_hot against 5 e- (readout, signoff sim of 2026-12-20, extracted pixel
with L 0.15 um). The lag grows as the sense node gets lighter, about 16 e- fF divided by its capacitance: the packet
lowers a lighter node further while TX is high, and the reset kick, larger on a lighter node, leaves it nearer
the photodiode's pinned level. The drawn sense node is now 3.4 fF, which gave 4.57 e- at ss_hot and 4.26 e- at
ff_hot.

Sense-node comb beside the reset and transfer wiring
----------------------------------------------------
The first comb ran sense-node rows over the reset and transfer gates and the PD pin, and raised the extracted
coupling from RST to the sense node from 0.014 to 0.027 fF. That coupling lowers the sense node's level after
reset, and at ss_hot a reset level 20 mV higher (VRST at 0.38 V instead of 0.36 V, the same 2.9 fF node) cut the
lag from 5.70 to 4.31 e-. The top row and the metal3 below it are now VSS over the whole width, which holds the
coupling to RST at 0.021 fF and to TX at 0.016 fF.

Follower at 0.5 um with the lighter sense node
----------------------------------------------
With the follower at 0.5 um and a 2.9 fF sense node, OUT_A moved 3.47 mV in the 200 ns before SHS at ss_hot
against 2 mV, and OUT_A came down to 0.474 V at ff_hot against 0.47 V (readout, signoff sim of 2026-12-20). At
0.15 um the same node settled within 1.28 mV, since the shorter follower has more gm and puts 1022 smaller gates
on the column.

Follower at the kit's shortest length
-------------------------------------
At L 0.15 um with the 3.4 fF node, the noise bench gave 1.96 e- at tt, under the 2 e- stretch, and settle_mv 1.07
mV at ss_hot, but a 500 e- packet held in the photodiode lost 0.993 e- over a row at ff_hot against the 1 e-
retention limit (0.959 e- at 0.2 um and 0.929 e- at 0.25 um, readout at ff_hot, signoff sim of 2026-12-20). The
follower is at 0.2 um, which reads 2.13 e- at tt and settles within 1.26 mV at ss_hot. That retention figure was the bench
photodiode's refill, not a loss ("Retention counting the bench photodiode's refill", below), and the follower is
now at 0.15 um.

Retention counting the bench photodiode's refill
------------------------------------------------
With the 9.3 us row and the follower at 0.2 um, the retention row read 1.04 e- at ff_hot against 1 e- (readout,
signoff sim of 2026-12-20, extracted blocks). Its waveforms show no loss while the packet is held: the store stays
at 503.48 e- within 0.001 e- from just after the packet is generated to just before its transfer. The shortfall
came earlier. After each transfer the nearly empty store lets PD float 4.7 mV above its pinned level, and when the
packet arrives PD is pulled back down through the 35 aF that the bench photodiode keeps at PD, which takes 1.03 e-
from the store. That is a property of the bench model near empty, not a packet leaking through the off transfer
gate, and it also explains why the figure moved with the follower's length, which sets where PD floats. The row now
counts the packet from the end of its generation to just before its transfer, and the readout prints the refill
apart as packet_shortfall_e.

Frozen amplifier noise at ff_cold
---------------------------------
At ff_cold the first estimate of the amplifier's noise frozen at auto-zero stopped with "the AZ switches carry more
noise than the total" (noise bench, signoff sim of 2026-12-20). It took the total spectrum across the inputs less
the two AZ switches', and above about 100 MHz the fully-on TRACK switch, whose thermal spectrum the kit gives as
nan there, takes 2.5% off the total, so the difference went negative. The estimate now adds up every device's own
spectrum except the AZ switches', as the amplify run does. With the final pixel the total at ff_cold falls 7.3%
short of that sum, which a first check within 5% either way also stopped on. The devices must now explain the total
within 2%, and may exceed it by up to 20%, the negative noise of a fully-on switch, whose name the post prints.

Lighter sense node with a higher reset level
--------------------------------------------
For the 2 e- stretch at tt, a 3.03 fF node with the follower at 0.2 um and VRST raised from 0.36 to 0.40 V read
1.94 e- at tt, and at ss_hot its lag fell to 2.97 e- with settle_mv 1.33 mV, but a dark row after 500 e- read 4.84 e-
of lag at ff_hot against 5 e- (readout and noise, signoff sim of 2026-12-20, extracted blocks). The reset level does
not help the lag at ff_hot, which follows the node's capacitance: with a 3.24 fF node it read 4.62, 4.59 and 4.50 e-
at 0.36, 0.40 and 0.44 V. The node is 3.24 fF and the follower 0.15 um, which read 1.91 e- at tt and 4.59 e- of lag
at ff_hot.

Reset level at 0.44 V
---------------------
With the 3.24 fF node and the follower at 0.15 um, VRST at 0.44 V cut the lag at ss_hot, but the first dark row
after the 200 us pause read 9.39 e- at ff_hot against 5 e-, where it read 0.04 e- at 0.36 V and 2.89 e- at 0.40 V
(readout at ff_hot, signoff sim of 2026-12-20). At ss_hot the lag read 4.70 e- at 0.36 V and 3.53 e- at 0.40 V, so
VRST is 0.40 V.

Substrate tap too near the select's hvi
---------------------------------------
The pixel's substrate tap under the select's source was drawn 0.17 um below the lower edge of the select's hvi,
where the kit's rule hvdifftap.23 asks for 0.18 um between hvi and a diffusion or tap outside it. Neither Magic's
rules nor the kit's KLayout deck that signoff runs hold that rule, so the block passed its sign-off DRC; a KLayout
run of the rule on the drawn pixel, outside the project, reported it. The tap, its contact and its li now lie
0.01 um lower, 0.18 um from the hvi, and ``make hvi-spacing`` runs the rule on every drawn block. The pixel's
conversion gain moved by at most 0.02 uV/e- at any corner (block, sign-off runs of both layouts, 2026-12-24). On the
extracted channel the sense node moved by 0.05 aF, yet the lag of a dark row after 500 e- went from 4.59 to 4.72 e-
at ff_hot (``signoff run signoff/hespix.toml`` on both layouts, 2026-12-24, extracted channel), and the spread that
this shows is in the datasheet's Known limits.
