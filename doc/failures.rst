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
The plan's 2.5 to 3 fF sense node cannot be reached with an explicit MiM capacitor: the smallest square that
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
