hespix datasheet
================

hespix is one column of the pixel readout of a low-light machine-vision sensor in SKY130. A 4T pixel turns a
packet of up to 500 electrons into a step on its sense node, a thin-oxide PMOS source follower with its n-well on
its own source copies that step onto the column line, a folded-cascode amplifier with a capacitive gain of 16
amplifies it, and a clamp-and-sample CDS stage puts the difference between the reset and signal levels on the
200 fF sampling capacitor of the column ADC. The thin-oxide follower brings a thin gate oxide and a small
flicker coefficient to the sense node, and with its well on its source it has no body effect; at the kit's
shortest length its gain is 0.952 at tt. The channel reads 1.91 e- rms at tt and 3.55 e- rms at worst on about
54 uW; at 105 C most of that is the shot noise of the sense node's own dark current.

Unless a line says otherwise, the figures below come from one sign-off run of 2026-12-24 (``signoff run
signoff/hespix.toml``), in which the pixel, the column source and the column amplifier are simulated as Magic
extracts them from their layouts (devices and wiring capacitance) and the CDS stage and the bias from their
schematics. Each figure is marked *extracted* (that channel), *model* (the Python model, fitted at the same
corner in the same run) or *block* (a drawn block on its own, extracted, in its own sign-off run). Read noise is
an estimate from ``.noise`` weighted by the CDS transfer function, because ngspice has no periodic noise analysis
and its devices are silent in a transient.

Pins and supplies
-----------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Levels
     - Function
   * - VDD33, VDD18, VSS
     -
     - 3.3 V and 1.8 V, each within 10%
     - supplies of the pixel and column source (VDD33) and of the amplifier, CDS stage and bias (VDD18)
   * - IBIAS
     - 1.8 V
     - 1 uA drawn out
     - bias current
   * - VRST
     - 3.3 V
     - 0.40 V
     - sense-node reset level
   * - TXL
     - 3.3 V
     - -1.75 V
     - TX low level of the unselected rows
   * - PD
     - 3.3 V
     -
     - source of the transfer gate, to the photodiode
   * - RST, TX, SEL, TRACK
     - 3.3 V
     - RST -0.2 to 3.3 V; TX -1.75 to 3.3 V with a 0.9 V step; SEL, TRACK 0 to 3.3 V
     - pixel phases and the amplifier's input hold switch, active high
   * - AZ, SHR, SHS
     - 1.8 V
     - 0 to 1.8 V
     - auto-zero, clamp (reset sample) and signal sample
   * - OUT, VCLAMP
     - 1.8 V
     -
     - CDS output on the ADC capacitor and the clamp's reference level
   * - COL, SN, OUT_A, SN_OFF
     -
     -
     - probe points: column line, sense node, amplifier output, unselected pixel's sense node

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDD18
     - 1.62 to 1.98 V
   * - VDD33
     - 2.97 to 3.63 V
   * - Temperature
     - -40 to 105 C
   * - Process corners
     - tt, ss and ff, with resistors and capacitors high at ss and low at ff
   * - Column load
     - 2.0 pF of line and 1022 unselected pixels with their followers on
   * - Output load
     - the ADC's 200 fF sampling capacitor
   * - Signal
     - 0 to 500 e- a row

The five corners of sign-off are tt (1.8 V, 3.3 V, 27 C), ss_cold (1.62 V, 2.97 V, -40 C), ss_hot (1.62 V,
2.97 V, 105 C), ff_cold (1.98 V, 3.63 V, -40 C) and ff_hot (1.98 V, 3.63 V, 105 C).

Row timing
----------

A row lasts 9.3 us. Times count from SEL rising; edges are 20 ns unless a line says otherwise.

::

   t (us)   0     0.6 0.8      3.4          5.6 5.7 5.8   6.3          8.6 8.8   9.3
   SEL      ____/'''''''''''''''''''''''''''''''''''''''''''''''''''''''''''\____
   RST      ''''''''''\__ (falls over 0.2 us to -0.2 V) _______________________/''''
   AZ       ____/''''''''''''''''\_______________________________________________
   SHR      ____/'''''''''''''''''''''''''''''\__________________________________
   TRACK    ____/'''''''''''''''''''''''''''''''\______/''''''''''''''''''''\____
   TX       ____________________________________/'\.  (0.9 V, ramp, -1.75 V)____
   SHS      ____/''''''''''''''''''''''''''''''''''''''''''''''''''''''\_________

RST is high whenever SEL is low, so an idle sense node sits at VRST and drains any overflow. AZ falls at
3.4 us, 2.6 us after RST, when the column has settled on the reset level. SHR falls at 5.6 us and starts the
3 us CDS interval that SHS ends at 8.6 us. The 2.2 us from AZ to SHR are at least 3.5 time constants of OUT_A with
the 1 pF clamp on it (0.62 us at ss_hot), so OUT_A has settled on the charge that AZ froze before the reset
sample, and the row's own transient carries at most 2.8% of that charge into the CDS difference. TRACK
holds the amplifier's input capacitors from 5.7 to 6.3 us, so the transfer neither drives the amplifier to a rail
nor leaves the column a large step to settle, and the column clamp holds COL at the dark level while TX is high. TX
rises at 5.8 us, stays high for 40 ns, steps to 0.9 V, ramps to -0.3 V over 120 ns and steps to -1.75 V, which
holds a packet at 105 C and lets the channel's charge drain to the sense node near the gate's threshold, so that
little of it returns to the photodiode.

The figures hold for rows read after SEL has been low for 60 us from power-up and after four warm-up rows, as in
the readout bench. Rows begun sooner, with SEL low only between rows, read wrongly until the column source's held
output gate has come to its level, because the gate starts at VDD33 on its 1 pF capacitor and is pulled down only
while SEL is low.

Figures by corner
-----------------

Every row of the specification and the channel's own rows, from the sign-off run named above.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source
   * - read noise (estimate), e- rms
     - at most 5
     - 1.91
     - 1.80
     - 3.52
     - 1.82
     - 3.55
     - extracted
   * - read noise stretch, e- rms
     - at most 2 at tt
     - 1.91 (met)
     - 
     - 
     - 
     - 
     - extracted
   * - conversion gain at COL, uV/e-
     - at least 30
     - 46.89
     - 47.51
     - 46.97
     - 46.43
     - 45.97
     - extracted
   * - largest follower terminal pair, V
     - at most 1.8
     - 1.285
     - 1.474
     - 1.226
     - 1.310
     - 1.057
     - extracted
   * - column gain error from 16, %
     - at most 5
     - 0.07
     - 0.08
     - 0.19
     - 0.13
     - 0.07
     - extracted
   * - phase margin, amplify, deg
     - at least 55
     - 96.9
     - 102.1
     - 99.3
     - 94.9
     - 94.8
     - extracted
   * - phase margin, auto-zero, deg
     - at least 55
     - 74.2
     - 78.6
     - 76.4
     - 69.4
     - 69.2
     - extracted
   * - power, uW
     - at most 60 at tt
     - 53.8
     - 
     - 
     - 
     - 
     - extracted
   * - model conversion gain against the transistors, %
     - at most 5
     - 1.09
     - 1.06
     - 0.97
     - 1.11
     - 1.09
     - model
   * - held CDS signal of 500 e-, mV
     - at least 228
     - 286.4
     - 289.1
     - 285.8
     - 284.2
     - 281.4
     - extracted
   * - first dark row after a 200 us pause, e-
     - within 5
     - 0.00
     - 0.88
     - 0.13
     - -0.02
     - 3.00
     - extracted
   * - lag of a dark row after 500 e-, e-
     - within 5
     - 1.77
     - 1.66
     - 3.24
     - 2.46
     - 4.72
     - extracted
   * - OUT_A settling before SHS, mV
     - at most 2
     - 0.14
     - 0.16
     - 1.01
     - 0.02
     - 0.52
     - extracted
   * - lowest OUT_A in the row, V
     - at least 0.47
     - 0.552
     - 0.614
     - 0.553
     - 0.556
     - 0.494
     - extracted
   * - held packet lost or gained in a row, e-
     - within 1
     - 0.000
     - -0.000
     - -0.001
     - 0.000
     - -0.001
     - extracted
   * - OUT_A's time constant between AZ and SHR, us
     - 
     - 0.48
     - 0.48
     - 0.62
     - 0.36
     - 0.49
     - extracted
   * - OUT_A still to come at SHR, mV
     - 
     - -0.17
     - -0.09
     - -0.35
     - -0.05
     - -0.28
     - extracted
   * - dark store gained over the pause, e-
     - 
     - -0.000
     - -0.000
     - 0.041
     - -0.000
     - -0.001
     - extracted
   * - span above rest with A0 of 70 dB, V
     - 
     - 0.75
     - 0.55
     - 0.55
     - 0.95
     - 0.95
     - extracted

Over ten fixed-seed mismatch samples at tt, the follower pairs stay between 1.259 and 1.307 V and the column
gain error between 0.03 and 0.15%. Every row is met, the stretch goal of 2 e- rms at tt too. The
last four lines are the channel's own figures for reading, with no limit: 16 x CG x 500 e- is 0.37 to 0.38 V,
inside the
span where the amplifier keeps 70 dB at every corner.

The model
---------

The model is ``hespix/model.py``, the equations of "Noise Reduction Techniques and Scaling Effects towards Photon
Counting CMOS Image Sensors" (Sections 3, 3.1 and 3.2) written for a follower whose well is on its source, and
``hespix/modelbench.py``, the sign-off bench that fits its parameters at each corner. The bench simulates three
blocks through the corner's models and the channel's netlist: the channel in its amplify configuration with the
sense node held at its reset level, the pixel alone with its pins held at the channel's levels, and 28 lone
followers at the channel's current and levels, 27 over three widths and nine lengths and one of the drawn size.

Conversion gain follows Equation 2, with the follower gain A in place of 1/n:

   CG = A q / (C_fixed + (1 - A) C_moving)

A is the slope of COL against the sense node when the hold source steps 5 mV each way. C_moving is the charge
that the sense node takes when COL moves (the follower's gate-source and gate-well capacitance and the wiring
beside COL), and C_fixed is the rest of the sense node: the MiM, the junctions, the RST and TX overlaps, the
follower's gate-drain overlap and the wiring. Each is read as the charge that the held sense node takes when
one pin moves, because the kit's intrinsic capacitances are not reciprocal. The transistors' value is a 500 e-
charge step on the sense node of the same channel, read at COL 3 us later.

.. list-table::
   :header-rows: 1

   * - Corner
     - A
     - C_fixed, fF
     - C_moving, fF
     - model CG, uV/e-
     - transistors, uV/e-
     - error, %
   * - tt
     - 0.9518
     - 3.21
     - 0.53
     - 47.08
     - 46.58
     - 1.09
   * - ss_cold
     - 0.9658
     - 3.23
     - 0.53
     - 47.69
     - 47.19
     - 1.06
   * - ss_hot
     - 0.9597
     - 3.23
     - 0.52
     - 47.23
     - 46.78
     - 0.97
   * - ff_cold
     - 0.9392
     - 3.19
     - 0.54
     - 46.68
     - 46.17
     - 1.11
   * - ff_hot
     - 0.9340
     - 3.20
     - 0.52
     - 46.30
     - 45.80
     - 1.09

At tt the sense node shares 0.15 fF with RST, 0.14 fF with TX, 0.02 fF with PD and 0.02 fF with VRST;
2.89 fF goes to ground, most of it the metal3 and metal4 comb. The comb is wiring, which Magic extracts at its
typical capacitance at every corner, so the conversion gain stays within 3% over the corners, where the old MiM
moved it by a fifth each way. A real comb follows the back end's thickness and spacing corners, which this flow
does not model.

The follower's 1/f noise follows Equation 3, S = K_F / (C_ox^2 W L f), fitted with a white floor to the
gate-referred ``.noise`` spectrum of each lone follower. C_ox and the overlap C_e come from the lone followers'
gate capacitances: the gate-drain part in saturation is the overlap C_e W, and the rest of the gate-source part is
2/3 C_ox W L. At tt the fit gives C_ox = 8.5 fF/um2, C_e = 0.065 fF/um and K_F = 2.7e-27 for the drawn follower.
Equation 5 then puts the optimum length at 1.39 um (ff_cold) to 1.47 um (ss_hot) for this sense node.

The kit's flicker model does not scale as Equation 3 assumes. At W 0.42 um the fitted 1/f power rises from
5.8e-10 V2 at L 0.15 um to 9.8e-10 V2 at 0.5 um and falls only to 3.9e-10 V2 at 3 um, 2.5 times over a length 6
times as long. The sweep of the model (below) therefore finds the least noise at the shortest length, not at
Equation 5's optimum, and a longer follower also fails to settle the column within the row beyond about 1.5 um. K_F
of the drawn follower is small because the fit at L 0.15 um carries the kit's short-channel 1/f power.

The noise budget adds, in e- rms and each weighted by one CDS behind the chain's measured corner frequency f_c,
the follower's 1/f (Equations 5 and 6) and thermal noise (Equation 8's follower part), the column amplifier's
thermal noise (the white part of its devices' own spectra at OUT_A in the channel's ``.noise`` run), the kT/C of the
1 pF clamp and of the 0.1 pF hold with the ADC capacitor, the kT/C that the auto-zero switches freeze on the two
amplifier inputs through the share of its settled step that arrives between SHR and SHS, and the sense node's
dark-current shot noise, sqrt(I_SN T / q), with I_SN the current that holds the sense node at its reset level in the
model's channel run. Each input's frozen charge settles behind one pole, taken from the corner of its response in an
ac run of the channel with AZ open and the clamp on OUT_A: 0.34 us at ff_cold to 0.59 us at ss_hot, so 2.2 us
is at least 3.7 of them. The model leaves out the amplifier's own noise frozen at auto-zero, which the noise bench
holds (below 0.1 e- at every corner). The noise bench's estimate of the same run is beside it.

.. list-table::
   :header-rows: 1

   * - Corner
     - f_c, kHz
     - follower 1/f
     - follower thermal
     - amplifier
     - clamp kT/C
     - hold kT/C
     - auto-zero after SHR
     - dark shot
     - model total
     - noise bench
   * - tt
     - 516
     - 1.35
     - 0.66
     - 0.98
     - 0.11
     - 0.21
     - 0.02
     - 0.11
     - 1.82
     - 1.91
   * - ss_cold
     - 504
     - 1.42
     - 0.54
     - 0.79
     - 0.10
     - 0.18
     - 0.02
     - 0.11
     - 1.73
     - 1.80
   * - ss_hot
     - 400
     - 1.37
     - 0.73
     - 1.13
     - 0.13
     - 0.23
     - 0.07
     - 2.89
     - 3.48
     - 3.52
   * - ff_cold
     - 676
     - 1.34
     - 0.61
     - 0.88
     - 0.10
     - 0.18
     - 0.00
     - 0.11
     - 1.73
     - 1.82
   * - ff_hot
     - 507
     - 1.25
     - 0.80
     - 1.28
     - 0.13
     - 0.23
     - 0.03
     - 2.86
     - 3.48
     - 3.55

The five largest contributors of the noise bench at tt and ss_hot, each device's fingers added up, are these.

.. list-table::
   :header-rows: 1

   * - Device
     - tt, e- rms
     - ss_hot, e- rms
   * - pixel follower (pfet_01v8, gate SN)
     - 1.47
     - 1.52
   * - folding sink, right (nfet_01v8_lvt, 8 fingers)
     - 0.62
     - 0.65
   * - folding sink, left (nfet_01v8_lvt, 8 fingers)
     - 0.59
     - 0.62
   * - input pair, + half (pfet_01v8_lvt, 4 fingers)
     - 0.46
     - 0.51
   * - input pair, - half (pfet_01v8_lvt, 4 fingers)
     - 0.41
     - 0.44

The order is the same at every corner. The model stays 1 to 5% under the noise bench at every corner. The bench
weights the whole spectrum at OUT_A, with the column source, the amplifier's 1/f and the auto-zero switch in it,
and holds the amplifier's noise frozen at auto-zero, all of which the budget leaves out.

The dark current's shot noise, the + input's kT/C, the amplifier's noise frozen at auto-zero and the row's own
settling of both inputs joined the estimate with this design. On the channel as it stood before (a 3.82 fF sense
node with a MiM, the follower at 0.5 um, a 3.5 pF clamp and 1.4 us from AZ to SHR), they raised the figure from
2.79 to 3.07 e- at tt and from 3.47 to 4.95 e- at ss_hot (``signoff sim`` of the noise bench, 2026-12-20, extracted
channel).

Dark current
------------

The sense node's two n+ junctions (the RST and TX diffusion, shared at its minimum) leak 0.45 pA at ss_hot and 0.44
pA at ff_hot, and under 1 fA at 27 C and below (noise bench, sign-off run). Over the 3 us CDS interval that is about
8.3 e- of dark signal, which enters only the signal sample, with 2.9 e- rms of shot noise, the largest term of the
read noise at 105 C. No current through the off transfer gate into the photodiode is resolved at 105 C: with TX at
-1, -1.75 and -2.5 V the current at PD stays the same within 0.03 fA (readout bench at ff_hot), which over a 10 ms
exposure would be under about 2 e-.

Photon transfer
---------------

The model's photon transfer draws Poisson packets of 0 to 500 e- in 50 e- steps, 4000 frames each with a fixed
seed, and samples a reset and a signal level of each frame with the model's conversion gain and read noise
(``hespix/ptc.py``). The variance of the CDS difference against its mean is a line whose slope is the conversion
gain: at tt it gives 46.79 uV/e- against the model's 47.08. A swapped sample edge turns the signal negative,
and the fit stops there with an error.

Follower size
-------------

The drawn follower is W 0.42 um (the least width, as the specification asks) and L 0.15 um, the kit's shortest. The
model's sweep over width and length, with the unselected followers on the column scaled alike, finds at tt
1.82 e- at W 0.42 um and L 0.15 um, the drawn size, and 1.69 e- at W 1.68 um and L 0.15 um, which the
specification's least width rules out. On the noise bench at tt the follower read 2.17 e- at L 0.2 um with a 3.4 fF
node, and reads 1.91 e- at L 0.15 um with the drawn 3.24 fF node (Design failures). The shortest follower also
settles the column fastest (settle_mv 1.01 mV at ss_hot).

Plots
-----

The plots are generated by ``doc/datasheet_plots.py`` (``make datasheet``) from the last sign-off run.

.. figure:: plot_transfer.png

   Held CDS signal on the ADC capacitor against electrons, readout bench, extracted channel, five corners.

.. figure:: plot_noise_budget.png

   Read noise by contributor per corner: the model's budget and the noise bench's estimate.

.. figure:: plot_noise_spectrum.png

   Noise at the sense node at tt from the noise bench, with the CDS weighting and its running total.

.. figure:: plot_ptc.png

   Photon transfer of the model at tt.

.. figure:: plot_sweep.png

   Read noise of the model against the follower's length and width at tt, with the column's settling limit.

Layout
------

The pixel, the column source and the column amplifier with its capacitors are drawn by Magic Tcl scripts in
``layout/`` from the kit's device generators (``make layout``). Each passes DRC in Magic's full rules and the
kit's KLayout deck, and LVS in netgen, in its own sign-off configuration, where one row holds it on its extracted
layout at the five corners. The kit's rule hvdifftap.23 (a diffusion or tap outside hvi at least 0.18 um from its
edge), which that KLayout deck does not hold, finds nothing on any of the three in ``make hvi-spacing``, which the
test command runs. The pixel's figures are from its sign-off run of 2026-12-24, the other two blocks' from theirs of
2026-12-20.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Own row
     - Worst
   * - pixel
     - 12.6 um2
     - conversion gain at COL, at least 32 uV/e-
     - 46.26 uV/e- (ff_hot, block)
   * - colsrc
     - 2155 um2
     - output current at COL 1.45 V, 3.9 to 4.8 uA
     - 4.136 uA (ss_hot, block)
   * - colamp
     - 8350 um2
     - closed-loop gain error from 16, at most 1.5%
     - 0.115% (ff_cold, block)

.. figure:: pixel_layout.png

   The pixel: follower, RST, TX and SEL, and the sense node's metal3 and metal4 comb, screened from RST and TX by
   its VSS rows.

.. figure:: colamp_layout.png

   The column amplifier: the 9 x 5 common-centroid MiM array with its dummies, under the OTA.

.. figure:: colsrc_layout.png

   The column source: the cascoded mirror, the clamp and its replica sense node.

Known limits
------------

The conversion gain comes from the drawn comb's wiring capacitance, which the flow extracts at its typical value at
every corner; the back end's own spread is not simulated. The schematic pixel holds no sense-node capacitance, so
only the extracted channel gives the conversion gain. A row lasts 9.3 us, 0.8 us longer than before, so that OUT_A
settles on the auto-zero charge before SHR; the CDS interval stays 3 us.

The lag and first-dark-row figures carry a spread of up to about 1 e- that the circuit does not explain. Moving the
pixel's substrate tap by 0.01 um, which changed the extracted sense node by 0.05 aF and the pixel's conversion gain
by at most 0.02 uV/e-, moved the lag at ff_hot from 4.59 to 4.72 e- and at ff_cold from 1.81 to 2.46 e-, the first
dark row at ss_cold from -0.32 to 0.88 e-, and the lag of one mismatch sample at tt from 1.54 to 2.60 e- (sign-off
runs of both layouts, 2026-12-24, extracted). Its source has not been looked for; the lag at ff_hot is 0.28 e- inside
its 5 e- limit.

The crossings of process, supply and temperature outside the five sign-off corners (ss, ff, sf and fs at -40 and
105 C with high or low supplies and passives) were run once with the readout and stability benches on the extracted
channel outside CI, before the sense node, the follower length, the clamp and the row timing of this design were
changed; they have not been run on this design.
