# hespix

hespix is the pixel and column readout channel of a low-light machine-vision sensor in SKY130. A 4T pixel with a
thin-oxide PMOS source follower drives the column line, a cascoded column source biases it, a
folded-cascode column amplifier with a gain of 16 and auto-zero amplifies the reset and signal levels, and a
clamp-and-sample CDS stage puts their difference on the 200 fF sampling capacitor of the ADC. Its main figure is
read noise, held to 5 e- rms at every corner on some tens of microwatts a column.

The follower is a minimum-width pfet_01v8 whose n-well sits on its own source and whose drain returns to ground
through the select switch, so it has no body effect and the 1/f noise of a thin-oxide PMOS. Its length comes from
the gate-referred 1/f equation of "Noise Reduction Techniques and Scaling Effects towards Photon Counting CMOS
Image Sensors" (Section 3.1, Equation 5) against the sense-node capacitance: the optimum is 1.45 um, and we use
0.5 um, which costs about 14% more rms 1/f charge but lets the column settle within a row (see
`doc/failures.rst`).

```
          VDD33                                        VDD18
            |                                            |
        [colsrc] <- SEL, park clamp while SEL is low   [bias] <- IBIAS (1 uA drawn out)
            |                                            |  VREF, VCLAMP, OTA biases, ICOL
 PD -[pixel]-+--- COL ---||Cin 1.6p--+--[OTA]--+-- OUT_A --||Cc 2p-- X --SHS-- OUT
  RST TX SEL |                       +--||Cf---+    CL            |          | hold 0.3p
  SN         | array load 2.5 pF     +---AZ----+                SHR-VCLAMP    ADC 200 fF
```

## Blocks

Each block is one SPICE subcircuit in `cells/`, with the reason for every device's size beside it. The channel,
`cells/hespix.spice`, wires them with the estimated wire loads, the 2.5 pF array load and one unselected pixel
whose sense node is at 0 V.

| block | supply | what it holds |
|---|---|---|
| pixel | 3.3 V | RST, TX and SEL nfet_g5v0d10v5; the pfet_01v8 follower, W 0.42 um, L 0.5 um, n-well on its source; a 1 x 1 um MiM on the sense node (about 3.3 fF in all) |
| colsrc | 3.3 V | cascoded pfet_g5v0d10v5 mirror, 4 uA into COL at all times, its gate sampled from the reference while SEL is low and held through the row, so the reference chain's noise cancels in CDS; a clamp that replicates the pixel follower, on while SEL is low or TX is high, that takes the current and holds COL at the dark-row level; SEL inverter |
| colamp | 1.8 V | input hold switch (TRACK), open while TX is high; folded-cascode OTA with a pfet_01v8_lvt input pair and nfet_01v8_lvt folding sinks; Cin of 16 separate 100 fF MiM units, Cf one unit, CL 0.5 pF; NMOS auto-zero switch; VREF sampled on the + input |
| cds | 1.8 V | 2 pF clamp, 0.3 pF hold, lvt transmission gates and their phase inverters |
| bias | 1.8 V | mirrors from IBIAS for the OTA, the 0.5 uA column-source reference sink on a low-noise branch of its own, VREF and VCLAMP |

The bench photodiode (`benches/ppd.spice`) is a bench model, not part of the channel: it delivers 0 to 500 e-
through the drawn transfer gate, nothing when empty, and returns at the next transfer the charge that TX pushes
back into it when it falls.

## Results

All figures are from the schematics in one sign-off run of 2026-12-19 (`signoff run signoff/hespix.toml`), at
the four corners of the specification: tt (1.8 V, 3.3 V, 27 C), ss_cold (1.62 V, 2.97 V, -40 C), ss_hot (1.62 V,
2.97 V, 105 C) and ff_cold (1.98 V, 3.63 V, -40 C), and ten fixed-seed mismatch samples at tt where the row asks
for them. No block is drawn yet, so no figure comes from an extracted layout, and none comes from the model.
The read noise is an estimate from .noise weighted by the CDS transfer function, with the sampled kT/C terms
added.

| row | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| read_noise (estimate) | at most 5 e- rms | 3.09 e- | ss_hot | schematic | met on the schematic; the specification asks for the extracted layout, pending |
| read_noise_stretch (estimate) | at most 2 e- rms | 2.48 e- | tt | schematic | missed (stretch, gates nothing) |
| conversion_gain | at least 30 uV/e- | 38.1 uV/e- | ss_cold | schematic | met on the schematic; extracted layout pending |
| follower_pairs | at most 1.8 V | 1.58 V | ss_cold | schematic | met |
| follower_pairs_mismatch | at most 1.8 V | 1.52 V | tt, 10 samples | schematic | met |
| column_gain | at most 5% | 2.5% | ss_hot | schematic | met |
| column_gain_mismatch | at most 5% | 1.5% | tt, 10 samples | schematic | met |
| phase_margin_amplify | at least 55 deg | 97.8 deg | ff_cold | schematic | met |
| phase_margin_autozero | at least 55 deg | 75.0 deg | ff_cold | schematic | met |
| power | at most 60 uW | 44.2 uW | tt | schematic | met |
| model_conversion_gain | at most 5% | none | | model | pending: the model is not built yet |
| readout_typical | at least 228 mV | 300 mV | tt | schematic | met |
| readout | at least 228 mV | 240 mV | ss_cold | schematic | met |
| first_row_dark (own row) | within 5 e- | -115 e- | ss_hot | schematic | pending: see `signoff/pending` |

`signoff/pending` lists every row that is not met and every part of the specification that is not built yet
(the layouts, the model and its bench, the datasheet and the faults still to come); CI prints it. The review
findings and the run that covers each are in `doc/design_review.rst`, and the design failures met on the way in
`doc/failures.rst`.

## Benches

| bench | what it prints |
|---|---|
| readout | four warm-up rows, a 20 us pause with SEL low, then rows of 0, 50, 250 and 500 e- in 8.5 us rows with a 3 us CDS interval, pins driven through 1 kOhm with 20 ns edges, OUT on 200 fF: cg_uv_per_e, gain_error_pct (OUT_A against COL), pair_max_v, power_uw, signal_500e_mv, first_row_error_e, and sn_min_v and the dark pedestal for reading |
| noise | read_noise_e and each of its terms, an estimate, with the sense node held at the level it takes after RST falls (sn_reset_v, sn_op_v); the follower's flicker and thermal terms and the five largest contributors per device (contributor1_e to contributor5_e, each with its device) |
| stability | pm_amplify_deg, pm_autozero_deg and a0_db (the least from rest to 0.55 V above it), from Tian's loop gain broken at the amplifier output; A0 in 25 mV steps below rest and outa_a0_floor_v, the lowest OUT_A reached from rest with A0 of at least 64 dB |

What a deck cannot measure with a plain `.meas` is done in `hespix/` (Python, numpy): the readout figures, the
CDS-weighted noise and the loop gain, each with pytest tests in `tests/`.

## Tools and use

The project needs `signoff`, the sign-off command installed on these machines. Only its last line SIGNOFF PASS
means signed off; SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice
and the sky130A kit under `PDK_ROOT`; Python packages are in `requirements.txt`.

On a fresh machine two commands do all the set-up:

```
make sim     # the channel at typical: readout, noise and stability figures
make test    # pytest, the pending list and signoff run on each configuration, as CI does
```

`.ci/run` installs what the project uses and runs `make test`.
