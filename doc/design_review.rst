Design review
=============

The plan was reviewed by reading, before any circuit existed, and a second review added one case later. Each
finding below has the case that failed, its severity, the fix or the reason for none, and the run that now covers
it with the figure that run gave. Every figure is from the schematics, in the sign-off run of 2026-12-19
(``signoff run signoff/hespix.toml``), at the corner named, unless the row says otherwise. "Worst" means the
worst of the four corners tt, ss_cold, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - 1
     - The 0.42 um pfet_01v8 follower needs about 1.2 V of gate-source voltage at 2 uA (1.35 V at ss_cold). With
       the sense node reset to 0.65 V, COL reaches 1.9 to 2.05 V, beyond 1.8 V across the selected follower and
       across an unselected one whose gate has fallen to 0 V.
     - breaks follower_pairs at every corner
     - VRST 0.23 V at every corner, chosen from simulation; the follower is 0.5 um long, which lowers its
       gate-source voltage by about 0.14 V against 1 um.
     - readout.pair_max_v: worst 1.58 V (ss_cold), 1.48 to 1.52 V over ten mismatch samples at tt. Met.
   * - 2
     - TX's overlap and channel charge lift the sense node by 0.2 to 0.5 V while TX is high, so a long pulse lets
       the column slew past 1.8 V; RST falling pushes a small sense node below 0 V.
     - breaks follower_pairs; sense-node junction leaks at 105 C
     - explicit MiM sense-node capacitor; TX high for 0.25 us; RST falls over 0.2 us.
     - readout.pair_max_v as above; readout.sn_min_v: lowest 0.127 V (ff_cold) after a 500 e- packet. Met.
   * - 3
     - Without an explicit capacitor the sense node is about 1 fF and 500 e- drive OUT_A past its limit.
     - breaks column_gain at 500 e-
     - 1 x 1 um MiM, the smallest legal one; the node is about 3.3 fF, 0.3 fF over the budget.
     - readout.cg_uv_per_e: 38.1 (ss_cold) to 59.7 uV/e- (ff_cold); gain error worst 2.5% (ss_hot). Met.
   * - 4
     - A standard-threshold input pair with VREF at 0.5 V leaves the tail in triode at ss_cold and 1.62 V, and A0
       falls to about 52 dB.
     - breaks column_gain at ss_cold
     - pfet_01v8_lvt input pair; VREF from an lvt diode near moderate inversion, 0.52 to 0.60 V over the corners.
     - stability.a0_db: worst 67.0 dB (ss_hot, over the output swing); readout.gain_error_pct 1.02% at ss_cold.
       Met.
   * - 5
     - The gain-error budget did not close: 17/A0 at 57 dB is 2.4% alone, with settling after TX on top.
     - degrades column_gain margin
     - A0 above 64 dB over the output range at every corner, wider cascodes and load, settling checked after TX.
     - readout.gain_error_pct: worst 2.5% (ss_hot), 0.92 to 1.48% over ten mismatch samples. Met.
   * - 6
     - The column's time constant leaves COL tens of millivolts off when AZ falls, so the first row clips and the
       dark offset depends on the previous frame.
     - breaks readout on the first row
     - RST at 0.3 to 0.8 us, AZ at 3.4 us. With a 1 um follower the column settled with about 0.7 us (see
       Design failures), so the follower is 0.5 um long; four warm-up rows in the bench.
     - readout's warm-up and dark rows; readout.signal_500e_mv worst 240 mV (ss_cold). Met; the first row after
       a pause is case 11.
   * - 7
     - With 0.3 us between AZ and SHR, most of the frozen auto-zero noise arrives after the clamp and is not
       cancelled; .noise in the amplify configuration cannot see it.
     - degrades read noise
     - 2 pF clamp capacitor, SHR 1.4 us after AZ; the unsettled part is added to the noise estimate.
     - noise.az_residue_e: 0.09 e- at tt, 0.20 e- at ss_hot. Met.
   * - 8
     - A transmission gate of standard devices does not conduct between about 0.7 and 1.1 V at ss_cold, so the
       hold node charges with a 4 us time constant.
     - breaks readout at ss_cold
     - transmission gates of lvt devices, 1 um wide, sized at ss_cold.
     - readout.signal_500e_mv: 240 mV at ss_cold. Met.
   * - 9
     - The clamp divides the signal by k, about 0.78, so a gain read at OUT is 14% low and the 228 mV row needs
       36.5 uV/e-.
     - degrades margin, misleads the gain row
     - gain_error_pct is read at OUT_A against COL; the readout figures include k.
     - readout bench definitions; readout.cg_uv_per_e at least 38.1 uV/e-. Met.
   * - 10
     - The follower noise terms of the plan were about half the real ones.
     - degrades read noise
     - noise budget restated; the noise bench prints each term.
     - noise.read_noise_e, an estimate: 2.48 e- at tt, worst 3.09 e- (ss_hot); the stretch goal of 2 e- is missed.
       Met against 5 e-.
   * - 11
     - During a long exposure SEL stays low and leakage can discharge COL towards 0 V; at the next SEL the 2 uA
       source needs about 3 us to bring it back, so the first row after a pause is auto-zeroed on a moving column
       and clips. A bench that reads rows back to back never sees it.
     - breaks the first row of each frame
     - the column source stays on, and while SEL is low a park clamp in it (a pixel-type follower with its gate
       on VSS) takes the 2 uA and holds COL at the dark-row level, between rows and through a pause. This departs
       from a source that delivers nothing while SEL is low, because a weak clamp could not bring COL back within
       the 0.5 us between rows. The readout bench pauses 20 us with 100 nA of array leakage on COL after its
       warm-up rows, and its dark row is the first row after the pause.
     - readout.first_row_error_e against a steady dark row: -2.8 e- (tt), 25 e- (ss_cold), -115 e- (ss_hot),
       1.0 e- (ff_cold), against 5 e-. Met at tt and ff_cold; still open at ss_cold and ss_hot, where the bench
       photodiode's standing charge moves during the pause.

Checked by the review and found to close: power (44 uW at tt against 60), phase margin in both configurations
(worst 97.8 and 75.0 deg, ff_cold), MIM area, the order of the SEL edges, and CI time (the whole sign-off run
takes about a minute on 8 cores).
