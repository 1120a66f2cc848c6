hespix datasheet
================

hespix is one column of the pixel readout of a low-light machine-vision sensor in SKY130. A 4T pixel turns a
packet of up to 500 electrons into a step on its sense node, a thin-oxide PMOS source follower with its n-well on
its own source copies that step onto the column line, a folded-cascode amplifier with a capacitive gain of 16
amplifies it, and a clamp-and-sample CDS stage puts the difference between the reset and signal levels on the
200 fF sampling capacitor of the column ADC. The thin-oxide follower brings a thin gate oxide and a small
flicker coefficient to the sense node, and with its well on its source it has no body effect, so its gain is
0.987 at tt. The channel reads 2.8 e- rms at tt and 3.5 e- rms at worst on about 54 uW.

Unless a line says otherwise, the figures below come from one sign-off run of 2026-12-20 (``signoff run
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
     - 0.36 V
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

A row lasts 8.5 us. Times count from SEL rising; edges are 20 ns unless a line says otherwise.

::

   t (us)   0     0.6 0.8      3.4     4.8 4.9 5.0   5.5          7.8 8.0   8.5
   SEL      ____/'''''''''''''''''''''''''''''''''''''''''''''''''''''''\____
   RST      ''''''''''\__ (falls over 0.2 us to -0.2 V) ___________________/''''
   AZ       ____/''''''''''''''''\___________________________________________
   SHR      ____/'''''''''''''''''''''''''\__________________________________
   TRACK    ____/''''''''''''''''''''''''''''\______/''''''''''''''''''''\____
   TX       _________________________________/'\.  (0.9 V, ramp, -1.75 V)____
   SHS      ____/''''''''''''''''''''''''''''''''''''''''''''''''''\_________

RST is high whenever SEL is low, so an idle sense node sits at VRST and drains any overflow. AZ falls at
3.4 us, 2.6 us after RST, when the column has settled on the reset level. SHR falls at 4.8 us and starts the
3 us CDS interval that SHS ends at 7.8 us. TRACK holds the amplifier's input capacitors from 4.9 to 5.5 us, so
the transfer neither drives the amplifier to a rail nor leaves the column a large step to settle, and the
column clamp holds COL at the dark level while TX is high. TX rises at 5.0 us, stays high for 40 ns, steps to
0.9 V, ramps to -0.3 V over 120 ns and steps to -1.75 V, which holds a packet at 105 C and lets the channel's
charge drain to the sense node near the gate's threshold, so that little of it returns to the photodiode.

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
     - 2.79
     - 3.03
     - 3.47
     - 2.26
     - 2.51
     - extracted
   * - read noise stretch, e- rms
     - at most 2 at tt
     - 2.79 (missed)
     -
     -
     -
     -
     - extracted
   * - conversion gain at COL, uV/e-
     - at least 30
     - 41.19
     - 33.98
     - 33.62
     - 50.17
     - 49.80
     - extracted
   * - largest follower terminal pair, V
     - at most 1.8
     - 1.592
     - 1.706
     - 1.513
     - 1.649
     - 1.452
     - extracted
   * - column gain error from 16, %
     - at most 5
     - 0.16
     - 0.81
     - 0.56
     - 0.13
     - 0.36
     - extracted
   * - phase margin, amplify, deg
     - at least 55
     - 98.8
     - 91.6
     - 103.0
     - 96.1
     - 96.1
     - extracted
   * - phase margin, auto-zero, deg
     - at least 55
     - 80.9
     - 63.3
     - 84.9
     - 75.5
     - 75.4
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
     - 0.94
     - 0.77
     - 0.87
     - 1.21
     - 1.21
     - model
   * - held CDS signal of 500 e-, mV
     - at least 228
     - 302.6
     - 247.8
     - 245.5
     - 369.9
     - 366.7
     - extracted
   * - first dark row after a pause, e-
     - within 5
     - -0.22
     - 0.00
     - 0.57
     - -0.58
     - 0.68
     - extracted
   * - lag of a dark row after 500 e-, e-
     - within 5
     - 2.65
     - 2.65
     - 3.18
     - 2.41
     - 4.24
     - extracted
   * - OUT_A settling before SHS, mV
     - at most 2
     - 0.68
     - 1.25
     - 1.61
     - 0.25
     - 1.21
     - extracted
   * - lowest OUT_A in the row, V
     - at least 0.47
     - 0.543
     - 0.613
     - 0.557
     - 0.534
     - 0.482
     - extracted
   * - packet lost or gained in a row, e-
     - within 1
     - 0.56
     - 0.34
     - 0.66
     - 0.42
     - 0.83
     - extracted

Over ten fixed-seed mismatch samples at tt, the follower pairs stay between 1.562 and 1.598 V and the column
gain error between 0.05 and 0.30%. Every row is met except the stretch goal of 2 e- rms at tt.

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
     - 0.9876
     - 3.80
     - 1.35
     - 41.45
     - 41.06
     - 0.94
   * - ss_cold
     - 0.9886
     - 4.62
     - 1.37
     - 34.15
     - 33.89
     - 0.77
   * - ss_hot
     - 0.9869
     - 4.63
     - 1.33
     - 34.01
     - 33.72
     - 0.87
   * - ff_cold
     - 0.9885
     - 3.12
     - 1.36
     - 50.54
     - 49.93
     - 1.21
   * - ff_hot
     - 0.9862
     - 3.13
     - 1.31
     - 50.27
     - 49.67
     - 1.21

At tt the sense node shares 0.16 fF with RST, 0.14 fF with TX, 0.02 fF with PD and 0.03 fF with VRST; 3.46 fF
goes to ground, of which the MiM is the largest part. The ss corners carry their capacitors high and the ff
corners low, which moves the conversion gain by a fifth each way.

The follower's 1/f noise follows Equation 3, S = K_F / (C_ox^2 W L f), fitted with a white floor to the
gate-referred ``.noise`` spectrum of each lone follower. C_ox and the overlap C_e come from the lone followers'
gate capacitances: the gate-drain part in saturation is the overlap C_e W, and the rest of the gate-source part is
2/3 C_ox W L. At tt the fit gives C_ox = 8.5 fF/um2, C_e = 0.065 fF/um and K_F = 1.5e-26 for the drawn follower.
Equation 5 then puts the optimum length at 1.7 um (tt) to 2.1 um (ss_hot) for this sense node.

The kit's flicker model does not scale as Equation 3 assumes. At W 0.42 um the fitted 1/f power rises from
5.8e-10 V2 at L 0.15 um to 9.8e-10 V2 at 0.5 um and falls only to 3.9e-10 V2 at 3 um, 2.5 times over a length 6
times as long. The sweep of the model (below) therefore finds the least noise at the shortest length, not at
Equation 5's optimum, and a longer follower also fails to settle the column within the row beyond about 1.5 um.

The noise budget adds, in e- rms and each weighted by one CDS behind the chain's measured corner frequency f_c,
the follower's 1/f (Equations 5 and 6) and thermal noise (Equation 8's follower part), the column amplifier's
thermal noise (the white part of its devices' own spectra at OUT_A in the channel's ``.noise`` run), and the kT/C
of the 3.5 pF clamp and the 0.3 pF hold with the ADC capacitor. The noise bench's estimate of the same run is
beside it.

.. list-table::
   :header-rows: 1

   * - Corner
     - f_c, kHz
     - follower 1/f
     - follower thermal
     - amplifier
     - clamp kT/C
     - hold kT/C
     - model total
     - noise bench
   * - tt
     - 376
     - 2.26
     - 0.97
     - 0.96
     - 0.06
     - 0.19
     - 2.65
     - 2.79
   * - ss_cold
     - 299
     - 2.56
     - 0.86
     - 1.07
     - 0.06
     - 0.21
     - 2.91
     - 3.03
   * - ss_hot
     - 300
     - 2.72
     - 1.27
     - 1.39
     - 0.08
     - 0.26
     - 3.32
     - 3.47
   * - ff_cold
     - 469
     - 1.89
     - 0.75
     - 0.68
     - 0.04
     - 0.14
     - 2.15
     - 2.26
   * - ff_hot
     - 372
     - 1.88
     - 0.97
     - 1.01
     - 0.05
     - 0.18
     - 2.36
     - 2.51

The five largest contributors of the noise bench at tt and ss_hot, each device's fingers added up, are these.

.. list-table::
   :header-rows: 1

   * - Device
     - tt, e- rms
     - ss_hot, e- rms
   * - pixel follower (pfet_01v8, gate SN)
     - 2.41
     - 2.95
   * - folding sink, right (nfet_01v8_lvt, 8 fingers)
     - 0.67
     - 0.86
   * - folding sink, left (nfet_01v8_lvt, 8 fingers)
     - 0.64
     - 0.82
   * - input pair, one half (pfet_01v8_lvt, 4 fingers)
     - 0.50
     - 0.66
   * - column source output cascode (pfet_g5v0d10v5, 8 fingers)
     - 0.46
     - 0.58

At ss_cold the TRACK switch comes second at 0.79 e-, since its thick-oxide gate has only about 1.3 V of drive there
and its channel's thermal noise reaches the input capacitors; at ff_cold and ff_hot the order of the last places
changes. The model stays 4 to 6% under the noise bench at every corner. The bench weights the whole spectrum at
OUT_A, with the column source, the amplifier's 1/f and the auto-zero switch in it, which the budget leaves out.

Photon transfer
---------------

The model's photon transfer draws Poisson packets of 0 to 500 e- in 50 e- steps, 4000 frames each with a fixed
seed, and samples a reset and a signal level of each frame with the model's conversion gain and read noise
(``hespix/ptc.py``). The variance of the CDS difference against its mean is a line whose slope is the conversion
gain: at tt it gives 41.17 uV/e- against the model's 41.45. A swapped sample edge turns the signal negative,
and the fit stops there with an error.

Follower size
-------------

The drawn follower is W 0.42 um (the least width, as the specification asks) and L 0.5 um. The model's sweep
over width and length, with the unselected followers on the column scaled alike, finds at tt 1.88 e- at W 0.42 um
and L 0.15 um, and 1.66 e- at W 1.68 um and L 0.19 um, against 2.65 e- for the drawn follower. The noise bench
on the channel with schematic pixels at L 0.15 um (the drawn sense-node wiring as an estimate) gave 2.15 e- at
tt against 2.77 e- at L 0.5 um, so the shortest follower would not reach the 2 e- stretch either. The follower
stays at 0.5 um, where the pixel and the column clamp's replica are drawn and signed off, and where its mismatch
and short-channel behaviour are further from the kit's smallest bin; the read-noise limit of 5 e- is met with 30%
to spare.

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
``layout/`` from the kit's device generators (``make layout``). Each passes DRC in Magic and KLayout and LVS in
netgen in its own sign-off configuration, where one row holds it on its extracted layout at the five corners.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Own row
     - Worst
   * - pixel
     - 11.2 um2
     - conversion gain at COL, at least 32 uV/e-
     - 34.06 uV/e- (ss_hot, block)
   * - colsrc
     - 2155 um2
     - output current at COL 1.45 V, 3.9 to 4.8 uA
     - 4.136 uA (ss_hot, block)
   * - colamp
     - 8350 um2
     - closed-loop gain error from 16, at most 1.5%
     - 0.115% (ff_cold, block)

.. figure:: pixel_layout.png

   The pixel: follower, RST, TX and SEL, and the 1 x 1 um sense-node MiM.

.. figure:: colamp_layout.png

   The column amplifier: the 9 x 5 common-centroid MiM array with its dummies, under the OTA.

.. figure:: colsrc_layout.png

   The column source: the cascoded mirror, the clamp and its replica sense node.

Known limits
------------

The stretch goal of 2 e- rms at tt is missed at 2.79 e-; the follower's 1/f noise alone is 2.24 e- with this
sense node. The crossings of process, supply and temperature outside the five sign-off corners (ss, ff, sf and fs
at -40 and 105 C with high or low supplies and passives) were run once with the readout bench on the extracted
channel outside CI, and the stability bench with them: every row held, with the worst lag 3.92 e- at ff, 105 C and
low supplies, the worst follower pairs 1.750 V at sf, -40 C and low supplies, and the least auto-zero phase margin
58.7 deg at ss, -40 C with passives low.

OUT_A is still moving when SHS falls at the slow corners: at ss_hot, in the 500 e- row, by 1.7 mV over the last
200 ns (the settle row allows 2 mV), because the sense node still sinks by about 0.2 mV/us from junction leakage
and the tail of the transfer (0.14 mV over the last 0.8 us, readout bench waveforms of the sign-off run) and the
column follows it. The dark rows drift by about half as much, so the steady dark row takes out most of it.
