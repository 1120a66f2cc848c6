Design review
=============

The plan was reviewed by reading before any circuit existed, the first whole channel was reviewed on its own runs
(cases 12 to 20), and the repair plan was reviewed by reading (cases 21 to 25). Each finding below has the case
that failed, its severity, the fix or the reason for none, and the run that now covers it with the figure that
run gave. Every figure is from the sign-off run of 2026-12-20 (``signoff run signoff/hespix.toml``) with the
pixel, the column source and the column amplifier extracted from their layouts and the CDS stage and the bias as
schematics, at the corner named, unless the row says otherwise.
"Worst" means the worst of the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - 1
     - The 0.42 um pfet_01v8 follower needs about 1.2 V of gate-source voltage at 2 uA (1.35 V at ss_cold).
       With the sense node reset to 0.65 V, COL reaches 1.9 to 2.05 V, beyond 1.8 V across the selected
       follower and across an unselected one whose gate has fallen to 0 V.
     - breaks follower_pairs at every corner
     - VRST 0.36 V at every corner, chosen from simulation against the pair limit at ss_cold and the lag row;
       the follower is 0.5 um long; unselected rows hold RST high, so no idle gate falls to 0 V.
     - readout.pair_max_v: worst 1.706 V (ss_cold), 1.562 to 1.598 V over ten mismatch samples at tt. Met.
   * - 2
     - TX's overlap and channel charge lift the sense node by 0.2 to 0.5 V while TX is high, so a long pulse
       lets the column slew past 1.8 V; RST falling pushes a small sense node below 0 V.
     - breaks follower_pairs; sense-node junction leaks at 105 C
     - explicit MiM sense-node capacitor; the column clamp holds COL at the dark level while TX is high; RST
       falls over 0.2 us.
     - readout.pair_max_v as above; readout.sn_min_v: lowest 0.240 V (ff_cold). Met.
   * - 3
     - Without an explicit capacitor the sense node is about 1 fF and 500 e- drive OUT_A past its limit.
     - breaks column_gain at 500 e-
     - 1 x 1 um MiM, the smallest legal one, painted in the drawn pixel; with its wiring the extracted node is
       3.82 fF at tt.
     - readout.cg_uv_per_e: 33.6 (ss_hot) to 50.2 uV/e- (ff_cold); gain error worst 0.81% (ss_cold). Met.
   * - 4
     - A standard-threshold input pair with VREF at 0.5 V leaves the tail in triode at ss_cold and 1.62 V, and
       A0 falls to about 52 dB.
     - breaks column_gain at ss_cold
     - pfet_01v8_lvt input pair, L 1.5 um; VREF from an lvt diode; lvt folding sinks with about 70 mV over
       Vdsat.
     - stability.a0_db: worst 70.7 dB (ss_cold, from rest to 0.55 V above it); readout.gain_error_pct 0.81% at
       ss_cold. Met.
   * - 5
     - The gain-error budget did not close: 17/A0 at 57 dB is 2.4% alone, with settling after TX on top.
     - degrades column_gain margin
     - A0 above 64 dB over the output range at every corner; settling after TX held by its own row (case 12).
     - readout.gain_error_pct: worst 0.81% (ss_cold), 0.05 to 0.30% over ten mismatch samples. Met.
   * - 6
     - The column's time constant leaves COL tens of millivolts off when AZ falls, so the first row clips and
       the dark offset depends on the previous frame.
     - breaks readout on the first row
     - RST high from SEL rising to 0.8 us, AZ at 3.4 us; the column clamp parks COL where the pixel puts it
       during reset; 4 uA column current.
     - readout's warm-up and dark rows; readout.signal_500e_mv worst 246 mV (ss_hot). Met.
   * - 7
     - With 0.3 us between AZ and SHR, most of the frozen auto-zero noise arrives after the clamp and is not
       cancelled; .noise in the amplify configuration cannot see it.
     - degrades read noise
     - SHR 1.4 us after AZ; the unsettled part is added to the noise estimate.
     - noise.az_residue_e: 0.05 e- at tt, 0.14 e- at ss_hot. Met.
   * - 8
     - A transmission gate of standard devices does not conduct between about 0.7 and 1.1 V at ss_cold, so the
       hold node charges with a 4 us time constant.
     - breaks readout at ss_cold
     - transmission gates of lvt devices, 1 um wide, sized at ss_cold.
     - readout.signal_500e_mv: 248 mV at ss_cold. Met.
   * - 9
     - The clamp divides the signal by k, about 0.78, so a gain read at OUT is 14% low and the 228 mV row
       needs 36.5 uV/e-.
     - degrades margin, misleads the gain row
     - gain_error_pct is read at OUT_A against COL; the clamp is now 3.5 pF and the hold 0.1 pF, so k is about
       0.92.
     - readout.signal_500e_mv: worst 246 mV (ss_hot) at 33.6 uV/e-. Met.
   * - 10
     - The follower noise terms of the plan were about half the real ones.
     - degrades read noise
     - noise budget restated; the noise bench prints each term and the five largest contributors.
     - noise.read_noise_e, an estimate: 2.79 e- at tt, worst 3.47 e- (ss_hot). Met against 5 e-; the stretch
       goal of 2 e- is missed (case 17).
   * - 11
     - During a long exposure SEL stays low and leakage can discharge COL towards 0 V; at the next SEL the
       source needs about 3 us to bring it back, so the first row after a pause is auto-zeroed on a moving
       column and clips.
     - breaks the first row of each frame
     - the column source stays on, and while SEL is low the column clamp takes its current and holds COL where
       the selected pixel puts it during reset. The readout bench pauses 20 us with 100 nA of array leakage on
       COL after its warm-up rows.
     - readout.first_row_error_e against a steady dark row: worst 0.68 e- (ff_hot). Met.
   * - 12
     - While TX is high the sense node rises 0.38 V, COL follows by 0.165 V and drives OUT_A to its low rail;
       OUT_A still moves 6.5 mV in the last 0.2 us before SHS.
     - breaks column_gain (settled within the CDS interval) and readout
     - an input hold switch (TRACK) between COL and the input capacitors, open from just after SHR (4.9 us)
       until COL is back from the clamp's release (5.5 us); a clamp that holds COL at the dark level while TX
       is high; 4 uA column current.
     - own rows: readout.settle_mv worst 1.61 mV (ss_hot) against 2 mV; readout.outa_min_v lowest 0.482 V
       (ff_hot) against 0.47 V, the level below which the stability bench finds A0 under 64 dB. Met.
   * - 13
     - At 105 C the off TX (gate 0 V, photodiode at 0.1 V) passes tens of electrons a microsecond into the
       sense node.
     - breaks readout, column_gain and conversion gain at hot corners
     - TX low level -1.75 V; RST low -0.2 V, because its off current at 0 V also moved the sense node at
       ff_hot.
     - own row: readout.retention_loss_e, a 500 e- packet held from just after one row's transfer to the next:
       worst 0.83 e- (ff_hot) against 1 e-. Met.
   * - 14
     - The bench photodiode counts the TX overlap displacement (650 to 1030 e-) as stored electrons.
     - breaks first_row_dark, column_gain at ff_hot, image lag
     - the bench photodiode supplies the gate's overlap charge apart from its store, fitted at each corner by
       AC runs in the readout bench, so only the channel's current fills or empties it.
     - readout.first_row_error_e worst 0.68 e- (own row first_row_dark, met); readout.lag_e, see case 25.
   * - 15
     - The readout takes the first row after the pause as its dark reference, so its conversion gain inherits
       that row's error.
     - conversion_gain wrong at hot corners
     - every row is taken against the steady dark row.
     - readout.cg_uv_per_e against noise.charge_gain_uv_per_e/16: 41.2/41.4 (tt), 34.0/33.7 (ss_cold),
       33.6/33.9 (ss_hot), 50.2/50.5 (ff_cold), 49.8/50.2 uV/e- (ff_hot). Met.
   * - 16
     - The noise bench leaves the sense node at 0.07 to 0.14 V instead of its reset level.
     - noise estimate at the wrong operating point
     - a transient of the RST fall finds the reset level; a noiseless 100 GOhm resistor holds SN there.
     - noise.sn_op_v within 0.1 mV of noise.sn_reset_v at every corner. Met.
   * - 17
     - At tt the amplifier and the column current together (1.61 e-) are almost the follower (1.86 e-); the
       total is 2.48 e- against the 2 e- stretch.
     - misses read_noise_stretch
     - column-source gate sampled while SEL is low and held through the row, so the reference chain's noise
       cancels in CDS; lvt folding sinks at lower gm. The follower alone now gives 2.38 e- at tt (flicker
       2.20, thermal 0.90, on the schematics), so the stretch is out of reach with this sense node.
     - noise contributors at tt: follower 2.41 e- (flicker 2.24, thermal 0.89), the two folding sinks 0.67
       and 0.64 e-, one half of the input pair 0.50 e-, the column source's output cascode 0.46 e-;
       read_noise_stretch 2.79 e-, missed (stretch, gates nothing).
   * - 18
     - readout has 5% margin at ss_cold, and each 0.1 fF of drawn sense node costs about 3% of conversion
       gain.
     - readout at risk once extracted
     - clamp ratio k raised from 0.78 to 0.92; the drawn pixel's sense-node wiring (0.71 fF) is in the
       channel's estimate.
     - readout.signal_500e_mv: 252 mV (ss_hot), 11% over 228 mV, on the schematics with the drawn wiring as an
       estimate; on the extracted blocks worst 246 mV (ss_hot), 8% over. Met.
   * - 19
     - No locked corner is fast and hot.
     - corners incomplete
     - ff_hot (ff, 1.98 V, 3.63 V, 105 C, resistors and capacitors low) is locked.
     - every locked row at ff_hot in the sign-off run.
   * - 20
     - An unselected pixel whose photodiode overflows pulls its floating sense node below ground; about 2 pA
       gives over 1.8 V across its follower at ss_cold.
     - breaks follower_pairs in ordinary scenes
     - RST stays high in unselected rows, so every idle sense node sits at VRST and drains the overflow.
     - the readout's unselected pixel carries 1 nA of overflow into its sense node; readout.pair_max_v worst
       1.706 V (ss_cold). Met.
   * - 21
     - A lower TX high level, slower edges or a wider loop cannot keep OUT_A linear: COL may move only 9 to 19
       mV while the amplifier's input is connected.
     - case 12 comes back
     - the hold switch of case 12; its open and close return the same charge, so it leaves no pedestal.
     - readout.outa_min_v and readout.settle_mv as in case 12. Met.
   * - 22
     - Every unselected follower is on with its gate near VRST and its source at COL, so about 1.8 pF of gate
       capacitance loads the column beyond the 2.5 pF array load.
     - settling and the first row slower than the bench
     - one more unselected pixel instance with m = 1021 in the channel carries the array's gate capacitance at
       each corner's operating point; it stays when the pixel is drawn.
     - readout at every corner with that load. Met.
   * - 23
     - With the column at 0.4 us or slower, OUT_A still moves 1.1 to 1.6 mV over the last 200 ns, and 5 to 7
       mV with the follower at its 1/f optimum.
     - settle row against the specified follower length
     - speed from the column current (4 uA) and the clamp, not from the follower's length; L stays 0.5 um.
     - at L 1.45 um (the optimum of the 1/f equation) the channel on the schematics gave 2.77 e- at tt against
       2.43 e- at 0.5 um in the same run, settle_mv 16.6 mV at tt and follower pairs of 1.91 V at ss_cold (Design failures).
       settle_mv at 0.5 um: worst 1.61 mV.
   * - 24
     - A park clamp one gate-source voltage of an L 1.25 um device above ground tracks the dark level only at
       tt.
     - first_row_dark at ss_cold; any clamp used during TX
     - the clamp is a replica of the pixel follower on a replica sense node, reset by RST and ten times the
       pixel's, so it parks COL where the pixel puts it during reset and holds it at the dark level while TX
       is high.
     - readout.first_row_error_e and readout.settle_mv at every corner, as above. Met.
   * - 25
     - With the sense node about 0.1 V above the photodiode's pinned level, a 500 e- packet leaves more
       channel charge to go back into the photodiode at the TX fall.
     - lag row
     - a shaped TX fall: 40 ns high, a step to 0.9 V, a 120 ns ramp to -0.3 V and a step to -1.75 V, so the
       channel's charge drains to the sense node near the gate's threshold at every corner; VRST 0.36 V and
       RST low -0.2 V for room above the pinned level.
     - own row: readout.lag_e 2.41 (ff_cold) to 4.24 e- (ff_hot) against 5 e-. Met. At the crossed corner fs,
       -40 C, high supplies (outside the lock) it reads 0.78 e-, with the ramp to -0.3 V.

Checked by the reviews and found to close: power (53.8 uW at tt against 60), phase margin in both configurations
(worst 91.6 deg in amplify and 63.3 deg in auto-zero, both at ss_cold), MIM area, the order of the SEL edges,
and CI time.

The crossings that the specification's ranges allow outside the locked corners were first run on 2026-12-20,
outside CI, with ``signoff sim`` of the readout and stability benches on the schematics, with TRACK still closing
at 5.3 us: ss at -40 C with both supplies high; ff at 105 C with both supplies low; ss at -40 C with resistors and
capacitors low; ff at 105 C with them high; sf at -40 C low supplies and at 105 C high supplies; fs at -40 C high
supplies and at 105 C low supplies. Every locked row held at each of them (worst: follower pairs 1.747 V at sf -40
C; phase margin in auto-zero 57.4 deg at ss -40 C with passives low; A0 65.6 dB at fs 105 C). One own row missed at
fs -40 C with high supplies: lag, 6.8 e- in that run and 12.0 e- with TRACK also low while SEL is low, and 5.11 e-
on the extracted channel with TRACK closing at 5.5 us, against 5 e-. The fast transfer gate pins lowest there, and
the TX ramp ended at -0.1 V before the channel had drained. A ramp of 150 ns to -0.1 V brought that lag to 1.11 e-
but lost 2.65 e- of a held packet at ff_hot; the ramp now goes on to -0.3 V at the same slope (120 ns). With it, on
the extracted channel, the readout bench held every row at the five corners and at all eight crossings (worst lag
3.92 e- at ff 105 C with low supplies, 0.78 e- at fs -40 C with high supplies; worst follower pairs 1.750 V at sf
-40 C with low supplies). The stability bench on the extracted channel at the same eight crossings gave phase
margins of at least 91.1 deg in amplify and 58.7 deg in auto-zero (ss -40 C, passives low) and A0 of at least 68.2
dB (fs 105 C, low supplies).

