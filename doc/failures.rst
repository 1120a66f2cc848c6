Design failures
===============

Each entry is a design attempt that failed on the way, with its cause and the fix that is now in the design.
The figures are from plain ngspice runs of the schematics at block level unless a run is named.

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
