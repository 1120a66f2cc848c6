Design review
=============

The plan was reviewed by reading before any circuit existed, the first whole channel was reviewed on its own runs
(cases 12 to 20), the repair plan was reviewed by reading (cases 21 to 25), and the drawn channel was reviewed on its
own runs (cases 26 to 30). Cases 31 to 35, from the review of the later CMS mode, belong to that mode, which is not
built yet. Each finding below has the case
that failed, its severity, the fix or the reason for none, and the run that now covers it with the figure that
run gave. Every figure is from the sign-off run of 2026-12-24 (``signoff run signoff/hespix.toml``) with the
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
     - VRST 0.40 V at every corner, chosen from simulation against the pair limit at ss_cold and the lag row;
       the follower is 0.15 um long; unselected rows hold RST high, so no idle gate falls to 0 V.
     - readout.pair_max_v: worst 1.474 V (ss_cold), 1.259 to 1.307 V over ten mismatch samples at tt. Met.
   * - 2
     - TX's overlap and channel charge lift the sense node by 0.2 to 0.5 V while TX is high, so a long pulse
       lets the column slew past 1.8 V; RST falling pushes a small sense node below 0 V.
     - breaks follower_pairs; sense-node junction leaks at 105 C
     - a drawn sense-node capacitance (a metal comb); the column clamp holds COL at the dark level while TX is
       high; RST falls over 0.2 us.
     - readout.pair_max_v as above; readout.sn_min_v: lowest 0.285 V (ss_cold). Met.
   * - 3
     - Without an explicit capacitor the sense node is about 1 fF and 500 e- drive OUT_A past its limit.
     - breaks column_gain at 500 e-
     - a comb of metal3 and metal4 wiring to VSS in the drawn pixel (case 28); the extracted node is 3.24 fF
       at tt.
     - readout.cg_uv_per_e: 46.0 (ff_hot) to 47.5 uV/e- (ss_cold); gain error worst 0.19% (ss_hot). Met.
   * - 4
     - A standard-threshold input pair with VREF at 0.5 V leaves the tail in triode at ss_cold and 1.62 V, and
       A0 falls to about 52 dB.
     - breaks column_gain at ss_cold
     - pfet_01v8_lvt input pair, L 1.5 um; VREF from an lvt diode; lvt folding sinks with about 70 mV over
       Vdsat.
     - stability.a0_db: worst 70.7 dB (ss_cold, from rest to 0.55 V above it); readout.gain_error_pct worst
       0.19% (ss_hot). Met.
   * - 5
     - The gain-error budget did not close: 17/A0 at 57 dB is 2.4% alone, with settling after TX on top.
     - degrades column_gain margin
     - A0 above 64 dB over the output range at every corner; settling after TX held by its own row (case 12).
     - readout.gain_error_pct: worst 0.19% (ss_hot), 0.03 to 0.15% over ten mismatch samples. Met.
   * - 6
     - The column's time constant leaves COL tens of millivolts off when AZ falls, so the first row clips and
       the dark offset depends on the previous frame.
     - breaks readout on the first row
     - RST high from SEL rising to 0.8 us, AZ at 3.4 us; the column clamp parks COL where the pixel puts it
       during reset; 4 uA column current.
     - readout's warm-up and dark rows; readout.signal_500e_mv worst 281 mV (ff_hot). Met.
   * - 7
     - With 0.3 us between AZ and SHR, most of the frozen auto-zero noise arrives after the clamp and is not
       cancelled; .noise in the amplify configuration cannot see it.
     - degrades read noise
     - SHR 2.2 us after AZ with a 1 pF clamp (case 27); the unsettled part is added to the noise estimate.
     - noise.az_residue_e, inp_residue_e and az_amplifier_e together: 0.04 e- at tt, worst 0.11 e-
       (ss_hot). Met.
   * - 8
     - A transmission gate of standard devices does not conduct between about 0.7 and 1.1 V at ss_cold, so the
       hold node charges with a 4 us time constant.
     - breaks readout at ss_cold
     - transmission gates of lvt devices, 1 um wide, sized at ss_cold.
     - readout.signal_500e_mv: 289 mV at ss_cold. Met.
   * - 9
     - The clamp divides the signal by k, about 0.78, so a gain read at OUT is 14% low and the 228 mV row
       needs 36.5 uV/e-.
     - degrades margin, misleads the gain row
     - gain_error_pct is read at OUT_A against COL; the clamp is 1 pF and the hold 0.1 pF, so k is about 0.76,
       with the conversion gain raised to pay for it (case 28).
     - readout.signal_500e_mv: worst 281 mV (ff_hot) at 46.0 uV/e-. Met.
   * - 10
     - The follower noise terms of the plan were about half the real ones.
     - degrades read noise
     - noise budget restated; the noise bench prints each term and the five largest contributors.
     - noise.read_noise_e, an estimate with the terms of cases 26 and 27: 1.91 e- at tt, worst 3.55 e- (ff_hot).
       Met against 5 e-, and the stretch goal of 2 e- at tt is met.
   * - 11
     - During a long exposure SEL stays low and leakage can discharge COL towards 0 V; at the next SEL the
       source needs about 3 us to bring it back, so the first row after a pause is auto-zeroed on a moving
       column and clips.
     - breaks the first row of each frame
     - the column source stays on, and while SEL is low the column clamp takes its current and holds COL where
       the selected pixel puts it during reset. The readout bench pauses 200 us (case 29) with 100 nA of array
       leakage on COL after its warm-up rows.
     - readout.first_row_error_e against a steady dark row: worst 3.00 e- (ff_hot). Met.
   * - 12
     - While TX is high the sense node rises 0.38 V, COL follows by 0.165 V and drives OUT_A to its low rail;
       OUT_A still moves 6.5 mV in the last 0.2 us before SHS.
     - breaks column_gain (settled within the CDS interval) and readout
     - an input hold switch (TRACK) between COL and the input capacitors, open from just after SHR (5.7 us)
       until COL is back from the clamp's release (6.3 us); a clamp that holds COL at the dark level while TX
       is high; 4 uA column current.
     - own rows: readout.settle_mv worst 1.01 mV (ss_hot) against 2 mV; readout.outa_min_v lowest 0.494 V
       (ff_hot) against 0.47 V, the level below which the stability bench finds A0 under 64 dB. Met.
   * - 13
     - At 105 C the off TX (gate 0 V, photodiode at 0.1 V) passes tens of electrons a microsecond into the
       sense node.
     - breaks readout, column_gain and conversion gain at hot corners
     - TX low level -1.75 V; RST low -0.2 V, because its off current at 0 V also moved the sense node at
       ff_hot.
     - own row: readout.retention_loss_e, a 500 e- packet held from the end of its generation to its transfer
       (Design failures, "Retention counting the bench photodiode's refill"): worst -0.001 e- (ss_hot) against
       1 e-. Met.
   * - 14
     - The bench photodiode counts the TX overlap displacement (650 to 1030 e-) as stored electrons.
     - breaks first_row_dark, column_gain at ff_hot, image lag
     - the bench photodiode supplies the gate's overlap charge apart from its store, fitted at each corner by
       AC runs in the readout bench, so only the channel's current fills or empties it.
     - readout.first_row_error_e worst 3.00 e- (own row first_row_dark, met); readout.lag_e, see case 25.
   * - 15
     - The readout takes the first row after the pause as its dark reference, so its conversion gain inherits
       that row's error.
     - conversion_gain wrong at hot corners
     - every row is taken against the steady dark row.
     - readout.cg_uv_per_e against noise.charge_gain_uv_per_e/16: 46.9/47.1 (tt), 47.5/47.7 (ss_cold),
       47.0/47.2 (ss_hot), 46.4/46.8 (ff_cold), 46.0/46.3 (ff_hot) uV/e-. Met.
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
       cancels in CDS; lvt folding sinks at lower gm; then a lighter sense node and the shortest follower
       (case 28).
     - noise contributors at tt: follower 1.47 e- (flicker 1.34, thermal 0.61), the two folding sinks
       0.62 and 0.59 e-, the halves of the input pair 0.46 and 0.41 e-; read_noise_stretch 1.91 e-, met.
   * - 18
     - readout has 5% margin at ss_cold, and each 0.1 fF of drawn sense node costs about 3% of conversion
       gain.
     - readout at risk once extracted
     - the channel is simulated with the pixel as drawn; the comb's wiring sets a conversion gain that stays
       within 3% over the corners, and k is 0.76 with the 1 pF clamp.
     - readout.signal_500e_mv: worst 281 mV (ff_hot), 23% over 228 mV. Met.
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
       1.474 V (ss_cold). Met.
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
     - speed from the column current (4 uA) and the clamp; the follower is at the kit's shortest length, 0.15
       um, which the kit's flicker model also finds quietest.
     - at L 1.45 um (the optimum of the 1/f equation) the channel on the schematics gave 2.77 e- at tt against
       2.43 e- at 0.5 um in the same run, settle_mv 16.6 mV at tt and follower pairs of 1.91 V at ss_cold (Design
       failures). settle_mv at 0.15 um: worst 1.01 mV (ss_hot).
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
       channel's charge drains to the sense node near the gate's threshold at every corner; VRST 0.40 V and
       RST low -0.2 V for room above the pinned level.
     - own row: readout.lag_e 1.66 (ss_cold) to 4.72 e- (ff_hot) against 5 e-. Met. The lag at ff_hot
       grows as the sense node gets lighter and bounds it (case 28).

   * - 26
     - At 105 C the sense node's two n+ junctions leak about 0.45 pA, 8.4 e- over the CDS interval, whose
       shot noise (2.9 e-) never cancels; the noise bench's noiseless hold resistor supplied that current and
       the kit's junctions carry no shot noise, so the estimate had none of it.
     - read_noise figure wrong, margin at ss_hot
     - the noise post adds sqrt(I_SN T / q), with I_SN the current that the hold resistor supplies at the
       corner; the sense-node diffusion stays at the two gates' shared minimum, and the comb that replaced the
       MiM adds no junction.
     - noise.sn_leakage_pa 0.445 pA at ss_hot, 0.438 pA at ff_hot, under 0.001 pA at the other corners;
       noise.dark_shot_e 2.89 e- (ss_hot), 2.86 e- (ff_hot), 0.11 e- at tt. read_noise met at every corner
       (case 10).
   * - 27
     - With SHR still closed when AZ falls, OUT_A also drives the clamp capacitor and settles with a time
       constant of 1.0 to 1.3 us, so only 1.1 to 1.4 of them passed before SHR, and 26 to 36% of a charge on
       either amplifier input reached the CDS difference. The estimate used the amplify configuration's faster
       time constant and left out the + input's kT/C.
     - read_noise figure wrong; first rows ride on the tail
     - the residues come from three transients of the row with the clamp in place (a charge on INN, on INP,
       and neither), with the + input's kT/C and the amplifier's own noise frozen at AZ; the clamp is 1 pF
       (k about 0.76) and SHR falls 2.2 us after AZ in a 9.3 us row (AZ cannot move earlier, case 33).
     - readout.outa_tau_us 0.36 us (ff_cold) to 0.62 us (ss_hot), so 2.2 us is at least 3.5 time constants;
       readout.outa_tail_mv at most 0.35 mV (ss_hot); noise.inn_transfer_pct and inp_transfer_pct at most
       2.8% (ss_hot); az_residue_e, inp_residue_e and az_amplifier_e together at most 0.11 e- (ss_hot). Met.
   * - 28
     - The sense node is 3.82 fF drawn, against the plan's 2.5 to 3 fF, so every noise term referred through
       the conversion gain is 1.3 to 1.8 times larger than it needs to be; the stretch is missed at 2.79 e-.
     - read_noise_stretch missed; margin of the main figure
     - the MiM is replaced by a metal3 and metal4 comb to VSS, drawn to 3.24 fF in all, which the lag of a
       dark row after 500 e- at the hot corners bounds (a 2.9 fF node read 5.70 e- at ss_hot, a 3.03 fF node
       4.84 e- at ff_hot), with VRST raised to 0.40 V, which cuts the lag at ss_hot; the follower is at the
       kit's shortest length, 0.15 um, its quietest (Design failures).
     - readout.cg_uv_per_e 46.0 to 47.5 uV/e-, 1.40 times the old figure at ss_hot and 0.92 times at ff_hot;
       16 x CG x 500 e- is 0.38 V against stability.a0_70db_span_v of 0.55 V (ss) to 0.95 V (ff);
       read_noise_stretch 1.91 e- at tt, met.
   * - 29
     - After a 200 us pause the first dark row read 6.53 e- at ff_hot: the bench photodiode's store gained
       about 5 fA over the pause.
     - first_row_dark at a short exposure
     - the path was the bench's, not the off TX (the current at PD does not move with TX from -1 to -2.5 V):
       a nearly empty store lets PD float a few mV above its pinned level, where the drawn diffusion leaks
       more than the constant the bench supplied. The bench now supplies that leakage as a function of PD's
       level, and the readout pauses 200 us.
     - readout.dark_store_e at most 0.041 e- over the pause; readout.first_row_error_e worst 3.00 e- (ff_hot).
       Met. No dark current through the off TX is resolved at 105 C (below about 0.03 fA).
   * - 30
     - A comment on the column source's lower output device said the edge of saturation where it runs in deep
       triode; the pixel's SEL switch had a nan thermal spectrum and dropped out of the estimate.
     - comments and estimate detail
     - the comment gives V_SD of 47 to 52 mV; the SEL switch's term is 4kT/R_on through its own transfer from an
       ac run, checked by hand at tt (4.9 uV by hand against 4.6 uV from the post).
     - noise.sel_switch_e 0.011 to 0.025 e-, ranked among the contributors. Met.

Checked by the reviews and found to close: power (53.8 uW at tt against 60), phase margin in both configurations
(worst 94.8 deg in amplify and 69.2 deg in auto-zero, both at ff_hot), MIM area, the order of the SEL edges,
and CI time.

The crossings below were run on the channel before cases 26 to 30 changed its sense node, follower, clamp, reset
level and row timing, and have not been run on this design. The crossings that the specification's ranges allow
outside the locked corners were first run on 2026-12-20,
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

