# hespix

hespix is the pixel and column readout channel of a low-light machine-vision sensor in SKY130. A 4T pixel with a
thin-oxide PMOS source follower drives the column line, a cascoded column source biases it, a
folded-cascode column amplifier with a gain of 16 and auto-zero amplifies the reset and signal levels, and a
clamp-and-sample CDS stage puts their difference on the 200 fF sampling capacitor of the ADC. Its main figure is
read noise, held to 5 e- rms at every corner on some tens of microwatts a column.

The follower is a minimum-width pfet_01v8 whose n-well sits on its own source and whose drain returns to ground
through the select switch, so it has no body effect and the 1/f noise of a thin-oxide PMOS. The gate-referred 1/f
equation of "Noise Reduction Techniques and Scaling Effects towards Photon Counting CMOS Image Sensors" (Section
3.1, Equation 5) puts its optimum length at 1.45 um for the schematic's sense node, and at 1.7 um for the drawn
one, where the model fits it at tt. We use 0.5 um. With the follower (and the column clamp, its replica) at
1.45 um, `signoff sim` of the schematics at tt on 2026-12-20, before the TX drive was shaped, gave a read-noise
estimate of 3.06 e- (follower flicker 2.25 e-, thermal 1.31 e-) against 2.74 e- at 0.5 um (2.19 and 0.90 e-),
because the kit's flicker model gives the longer device no less 1/f noise at this current while its lower gm lets
more thermal noise through. OUT_A still moved 15.2 mV in the 200 ns before SHS against 0.65 mV, and the follower's
terminal pairs reached 1.86 V at tt and 1.91 V at ss_cold, over the 1.8 V limit (see `doc/failures.rst`). The
model's fit shows why: at W 0.42 um the kit's 1/f power falls only 2.5 times from L 0.5 to 3 um, not as 1/(W L),
so its sweep finds the least noise at the shortest length (`doc/datasheet.rst`, "Follower size").

```
          VDD33                                          VDD18
            |                                              |
        [colsrc] <- SEL, RST, TX: clamp on a replica     [bias] <- IBIAS (1 uA drawn out)
            |         sense node, sampled output gate      |  VREF, VCLAMP, OTA biases, ICOL
 PD -[pixel]-+--- COL --TRACK--||Cin 1.6p--+--[OTA]--+-- OUT_A --||Cc 3.5p-- X --SHS-- OUT
  RST TX SEL |                             +--||Cf---+   CL 0.5p         |          | hold 0.1p
  SN         | column line 2.0 pF          +---AZ----+                 SHR-VCLAMP   ADC 200 fF
             | and 1021 followers' gates
```

## Operation

A row is 8.5 us long; times count from SEL rising. RST is high whenever SEL is low, so an idle sense node sits at
VRST (0.36 V) and drains any overflow. It falls over 0.2 us to -0.2 V at 0.8 us. AZ falls at 3.4 us and SHR at 4.8
us, which starts the 3 us CDS interval. TRACK opens at 4.9 us and holds the amplifier's input capacitors at the
column's reset level through the transfer, and closes at 5.5 us, once COL is back from the clamp's release; it is
also low while SEL is low, so the parked column does not drive OUT_A to a rail between rows. While TX is high the
column clamp holds COL at the dark level, so the transfer pulse neither drives the amplifier to a rail nor leaves
the column a large step to settle. TX rises at 5.0 us and stays high for 40 ns, then steps to 0.9 V, ramps to -0.3
V over 120 ns and steps to its low level of -1.75 V, which holds a packet at 105 C. The step pins the photodiode
side of the channel at nearly the same level whatever the packet was, and the ramp then lets the channel's charge
drain to the sense node near the gate's threshold at every corner, so little of it goes back into the photodiode as
lag. SHS falls at 7.8 us and SEL at 8.0 us.

| pin | domain | levels | meaning |
|---|---|---|---|
| VDD33, VDD18, VSS | | 3.3 V and 1.8 V, each within 10% | supplies |
| IBIAS | 1.8 V | 1 uA drawn out | bias current |
| VRST | 3.3 V | 0.36 V | sense-node reset level |
| TXL | 3.3 V | -1.75 V | TX low level of the unselected rows |
| PD | 3.3 V | | transfer gate's source, to the photodiode |
| RST, TX, SEL, TRACK | 3.3 V | RST -0.2 to 3.3 V, TX -1.75 to 3.3 V with a 0.9 V step, others 0 to 3.3 V | pixel phases and the input hold switch, active high |
| AZ, SHR, SHS | 1.8 V | 0 to 1.8 V | auto-zero, clamp (reset sample), signal sample |
| OUT, VCLAMP | 1.8 V | | CDS output on the ADC capacitor and its reference level |
| COL, SN, OUT_A, SN_OFF | | | probe points; SN_OFF is the unselected pixel's sense node |

## Blocks

Each block is one SPICE subcircuit in `cells/`, with the reason for every device's size beside it. The channel,
`cells/hespix.spice`, wires them with one unselected pixel, one more instance with m = 1021 that carries the
unselected followers on the column, and estimated loads for what is not drawn: 2.0 pF of column line and the
wiring between blocks.

| block | supply | what it holds | drawn |
|---|---|---|---|
| pixel | 3.3 V | RST, TX and SEL nfet_g5v0d10v5; the pfet_01v8 follower, W 0.42 um, L 0.5 um, n-well on its source; a 1 x 1 um MiM on the sense node | 11.2 um2 |
| colsrc | 3.3 V | cascoded pfet_g5v0d10v5 mirror, 4 uA into COL at all times, its output gate sampled from the reference while SEL is low and held through the row; a column clamp (a replica of the follower on a replica sense node reset by RST) switched on by SEL low and by TX; SEL inverter | 2155 um2 |
| colamp | 1.8 V | TRACK hold switch; folded-cascode OTA with a pfet_01v8_lvt input pair and lvt folding sinks; Cin of 16 separate 100 fF MiM units, Cf one unit, CL 0.5 pF; NMOS auto-zero switch; VREF sampled on the + input | 8350 um2 |
| cds | 1.8 V | 3.5 pF clamp, 0.1 pF hold, lvt transmission gates and their phase inverters | no |
| bias | 1.8 V | mirrors from IBIAS for the OTA, the column-source reference sink, VREF and VCLAMP | no |

The drawn blocks are Magic Tcl scripts in `layout/` that call the kit's device generators (`make layout` writes
the GDS into `build/layout/`). Each has a sign-off configuration of its own in `signoff/` with one row on that
block alone, on its extracted layout. Pictures are in `doc/` (`pixel_layout.png`, `colamp_layout.png`,
`colsrc_layout.png`, generated by `doc/layout_picture.py` from the built GDS). The channel's configuration,
`signoff/hespix.toml`, names the three layouts, so every bench of the channel simulates them as Magic extracts
them (devices and wiring capacitance), every array copy of the pixel included; the CDS stage and the bias are
simulated from their schematics.

The bench photodiode (`benches/ppd.spice`) is a bench model, not part of the channel. It delivers 0 to 500 e-
through the drawn transfer gate, nothing when empty, and counts only what the transfer channel moves: the gate's
overlap charge at PD is supplied apart from its store, fitted at each corner by AC runs in the readout bench.

## Results

Unless a line says otherwise, every figure is from one sign-off run of 2026-12-20 (`signoff run
signoff/hespix.toml`) with the pixel, the column source and the column amplifier extracted from their layouts
and the CDS stage and the bias as schematics, at the five corners of the specification: tt (1.8 V, 3.3 V, 27 C),
ss_cold (1.62 V, 2.97 V, -40 C), ss_hot (1.62 V, 2.97 V, 105 C), ff_cold (1.98 V, 3.63 V, -40 C) and ff_hot
(1.98 V, 3.63 V, 105 C), and ten fixed-seed mismatch samples at tt where the row asks for them. signoff's own
table labels these rows "on the schematic", because two of the five blocks have no layout; the netlists that it
simulated are in `build/signoff/hespix/netlists/`. Only model_conversion_gain comes from the model. The read
noise is an estimate from .noise weighted by the CDS transfer function, with the sampled kT/C terms added.

| row | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| read_noise (estimate) | at most 5 e- rms | 3.47 e- | ss_hot | extracted layout | met |
| read_noise_stretch (estimate) | at most 2 e- rms | 2.79 e- | tt | extracted layout | missed (stretch, gates nothing) |
| conversion_gain | at least 30 uV/e- | 33.6 uV/e- | ss_hot | extracted layout | met |
| follower_pairs | at most 1.8 V | 1.71 V | ss_cold | extracted layout | met |
| follower_pairs_mismatch | at most 1.8 V | 1.60 V | tt, 10 samples | extracted layout | met |
| column_gain | at most 5% | 0.81% | ss_cold | extracted layout | met |
| column_gain_mismatch | at most 5% | 0.30% | tt, 10 samples | extracted layout | met |
| phase_margin_amplify | at least 55 deg | 91.6 deg | ss_cold | extracted layout | met |
| phase_margin_autozero | at least 55 deg | 63.3 deg | ss_cold | extracted layout | met |
| power | at most 60 uW | 53.8 uW | tt | extracted layout | met |
| model_conversion_gain | at most 5% | 1.21% | ff_cold | model against extracted layout | met |
| readout_typical | at least 228 mV | 303 mV | tt | extracted layout | met |
| readout | at least 228 mV | 246 mV | ss_hot | extracted layout | met |
| first_row_dark (own row) | within 5 e- | 0.68 e- | ff_hot | extracted layout | met |
| lag (own row) | within 5 e- | 4.24 e- | ff_hot | extracted layout | met |
| settle (own row) | at most 2 mV | 1.61 mV | ss_hot | extracted layout | met |
| outa_low (own row) | at least 0.47 V | 0.482 V | ff_hot | extracted layout | met |
| retention (own row) | within 1 e- | 0.83 e- | ff_hot | extracted layout | met |

Conversion gain per corner, from the readout's 500 e- row against the steady dark row and from the noise bench's
charge gain divided by 16, same run:

| corner | readout cg_uv_per_e | noise charge_gain_uv_per_e / 16 |
|---|---|---|
| tt | 41.19 | 41.41 |
| ss_cold | 33.98 | 33.67 |
| ss_hot | 33.62 | 33.89 |
| ff_cold | 50.17 | 50.52 |
| ff_hot | 49.80 | 50.15 |

Each drawn block's own row, on its extracted layout, in the sign-off runs of 2026-12-20 (`signoff run
signoff/pixel.toml`, `colamp.toml`, `colsrc.toml`), DRC clean in Magic and KLayout and LVS matched:

| block | row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | area |
|---|---|---|---|---|---|---|---|---|
| pixel | conversion gain at COL, 500 e- on SN | at least 32 uV/e- | 41.56 | 34.25 | 34.06 | 50.68 | 50.34 | 11.2 um2 |
| colamp | closed-loop gain error from 16 | at most 1.5% | 0.070 | 0.047 | 0.096 | 0.115 | 0.047 | 8350 um2 |
| colsrc | output current at COL 1.45 V | 3.9 to 4.8 uA | 4.348 | 4.208 | 4.136 | 4.563 | 4.476 | 2155 um2 |

The drawn sense node is 0.71 fF heavier than the schematic's (3.82 against 3.11 fF at tt on the pixel bench). On
the schematics, with that wiring as an estimate, the same rows gave 3.44 e- of read noise and 34.6 uV/e- at
ss_hot, and readout 252 mV.

`doc/datasheet.rst` gives every row at each corner, the model's conversion gain and noise budget beside the
benches', and the datasheet's plots. `signoff/pending` lists every row that is not met and every part of the
specification that is not built yet; CI prints it. The review findings and the run that covers each are in `doc/design_review.rst`, and the design
failures met on the way in `doc/failures.rst`.

## Benches

| bench | what it prints |
|---|---|
| readout | a 60 us settle, four warm-up rows, a 20 us pause with SEL low and 100 nA of leakage on COL, then rows of 0, 50, 250, 500 and 0 e- in 8.5 us rows, pins driven through 1 kOhm with 20 ns edges, OUT on 200 fF: cg_uv_per_e, gain_error_pct (OUT_A against COL), pair_max_v, power_uw, signal_500e_mv, first_row_error_e, lag_e, retention_loss_e, settle_mv, outa_min_v, and sn_min_v and the dark pedestal for reading; every row against the steady dark row |
| noise | read_noise_e and each of its terms, an estimate, with the sense node held at the level it takes after RST falls (sn_reset_v, sn_op_v); the follower's flicker and thermal terms and the five largest contributors per device, the fingers of an extracted device added up (contributor1_e to contributor5_e, each with its device) |
| stability | pm_amplify_deg, pm_autozero_deg and a0_db (the least from rest to 0.55 V above it), from Tian's loop gain broken at the amplifier output; A0 in 25 mV steps below rest and outa_a0_floor_v, the lowest OUT_A reached from rest with A0 of at least 64 dB |
| model | the model's figures at each corner (command bench): model_cg_uv_per_e, transistor_cg_uv_per_e, cg_error_pct, the fitted follower gain, capacitances, C_ox, C_e and K_F, Equation 5's optimum length, the noise budget terms, the sweep's best follower and the photon-transfer conversion gain; `model.json` in its run folder holds the rest for the datasheet |
| pixel_cg, colamp_gain, colsrc_current | each drawn block alone: conversion gain at COL, closed-loop gain error, output current into COL |

What a deck cannot measure with a plain `.meas` is done in `hespix/` (Python, numpy): the readout figures, the
CDS-weighted noise and the loop gain, each with pytest tests in `tests/`.

## Model

The model (`hespix/model.py`, numpy and scipy) writes the equations of "Noise Reduction Techniques and Scaling
Effects towards Photon Counting CMOS Image Sensors" (Sections 3 to 3.2) for this follower: the conversion gain from
the follower gain and the sense node's fixed and bootstrapped capacitance (Equation 2), the gate-referred 1/f noise
(Equation 3) and its input-referred form (Equations 5 and 6), the thermal terms (Equation 8) and the sampled kT/C,
and a sweep of the follower's width and length against the column's settling. `hespix/ptc.py` reproduces photon
transfer from Poisson packets and sampled reset and signal levels. The model bench (`hespix/modelbench.py`, a
command bench of `signoff/hespix.toml`) fits every parameter at each corner from block simulations in the same run:
the channel in its amplify configuration, the pixel alone and 28 lone followers (a grid of 27 and the drawn size).
It prints `cg_error_pct`, the model's conversion gain against a 500 e- charge step on the transistors, which the
specification holds within 5%: 0.77% (ss_cold) to 1.21% (ff_cold) in the sign-off run named above. The budget and
the sweep are in `doc/datasheet.rst`.

## Logic

The specification asks for no logic: the phase inverters of the column source and the CDS stage are transistor
circuits, so the project has no RTL, no OpenROAD flow and no logic fault.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project; the configuration
that lists it must then fail.

| fault | slip | caught by |
|---|---|---|
| missing_input_unit | one of the amplifier's sixteen input units drawn as a dummy in the array map of `layout/colamp.tcl` | column_gain in `signoff/hespix.toml` |
| sense_node_mim_size | the sense-node MiM painted with its bottom plate's outline, 1.28 um square instead of 1 um, in `layout/pixel.tcl`; the model's conversion gain at tt falls from 41.4 to 30.1 uV/e- (`signoff sim` of the model bench on a patched copy) | conversion_gain in `signoff/hespix.toml` (24.6 uV/e- at ss_hot) |
| pixel_well_floating | the strap from the follower's n-well tap to its source left out of `layout/pixel.tcl` | LVS in `signoff/pixel.toml` |

## Tools and use

The project needs `signoff`, the sign-off command installed on these machines. Only its last line SIGNOFF PASS
means signed off; SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice,
Magic and the sky130A kit under `PDK_ROOT`; Python packages are in `requirements.txt`.

On a fresh machine two commands do all the set-up:

```
make sim     # the channel at typical: readout, noise and stability figures
make test    # pytest, the pending list, the layouts and signoff run on each configuration, as CI does
make datasheet   # the datasheet's plots in doc/, from the last sign-off run
```

`.ci/run` installs what the project uses and runs `make test`.
