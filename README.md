# hespix

hespix is the pixel and column readout channel of a low-light machine-vision sensor in SKY130. A 4T pixel with a
thin-oxide PMOS source follower drives the column line, a cascoded column source biases it, a
folded-cascode column amplifier with a gain of 16 and auto-zero amplifies the reset and signal levels, and a
clamp-and-sample CDS stage puts their difference on the 200 fF sampling capacitor of the ADC. Its main figure is
read noise, held to 5 e- rms at every corner on some tens of microwatts a column.

The follower is a minimum-width pfet_01v8 whose n-well sits on its own source and whose drain returns to ground
through the select switch, so it has no body effect and the 1/f noise of a thin-oxide PMOS. The gate-referred 1/f
equation of "Noise Reduction Techniques and Scaling Effects towards Photon Counting CMOS Image Sensors" (Section
3.1, Equation 5) puts its optimum length at about 1.5 um for the drawn sense node. We use the kit's shortest, 0.15
um. The kit's flicker model does not scale as 1/(W L): at W 0.42 um its 1/f power falls only 2.5 times from L 0.5
to 3 um, so the model's sweep finds the least noise at the shortest length (`doc/datasheet.rst`, "Follower size"),
and a short follower puts the least gate capacitance on the column from the 1021 unselected pixels, so the column
also settles fastest. At 1.45 um the channel read 3.06 e- at tt against 2.74 e- at 0.5 um, settled 15 mV short and
took the follower's terminal pairs to 1.91 V (`doc/failures.rst`).

The sense node carries no capacitor device. The smallest MiM that the rules allow (1 x 1 um, 2.65 fF) made it 3.82
fF and held the conversion gain to 34 uV/e- at the slow corners, so its capacitance is now a comb of metal3 and
metal4 wiring to VSS, drawn to 3.24 fF in all, with the sense-node diffusion kept at the two gates' shared minimum.
Its size is set by the lag of a dark row after 500 e- at the hot corners, which grows as the node gets lighter.

```
          VDD33                                          VDD18
            |                                              |
        [colsrc] <- SEL, RST, TX: clamp on a replica     [bias] <- IBIAS (1 uA drawn out)
            |         sense node, sampled output gate      |  VREF, VCLAMP, OTA biases, ICOL
 PD -[pixel]-+--- COL --TRACK--||Cin 1.6p--+--[OTA]--+-- OUT_A --||Cc 1p-- X --SHS-- OUT
  RST TX SEL |                             +--||Cf---+   CL 0.5p       |          | hold 0.1p
  SN         | column line 2.0 pF          +---AZ----+               SHR-VCLAMP   ADC 200 fF
             | and 1021 followers' gates
```

## Operation

A row is 9.3 us long; times count from SEL rising. RST is high whenever SEL is low, so an idle sense node sits at
VRST (0.40 V) and drains any overflow. It falls over 0.2 us to -0.2 V at 0.8 us. AZ falls at 3.4 us, once the column
has settled from the reset, and SHR at 5.6 us, which starts the 3 us CDS interval. The 2.2 us between them are 3.5
time constants of OUT_A with the clamp capacitor on it at the slowest corner, so the charge that AZ freezes on the
amplifier's inputs has settled before the reset sample. TRACK opens at 5.7 us and holds the amplifier's input
capacitors at the column's reset level through the transfer, and closes at 6.3 us, once COL is back from the
clamp's release; it is also low while SEL is low, so the parked column does not drive OUT_A to a rail between rows.
While TX is high the column clamp holds COL at the dark level, so the transfer pulse neither drives the amplifier to
a rail nor leaves the column a large step to settle. TX rises at 5.8 us and stays high for 40 ns, then steps to 0.9
V, ramps to -0.3 V over 120 ns and steps to its low level of -1.75 V, which holds a packet at 105 C. The step pins
the photodiode side of the channel at nearly the same level whatever the packet was, and the ramp then lets the
channel's charge drain to the sense node near the gate's threshold at every corner, so little of it goes back into
the photodiode as lag. SHS falls at 8.6 us and SEL at 8.8 us.

The figures hold for rows read after SEL has been low for 60 us from power-up and after four warm-up rows, as in
the readout bench. Rows begun sooner, with SEL low only between rows, read wrongly until the column source's held
output gate has come to its level, because the gate starts at VDD33 on its 1 pF capacitor and is pulled down only
while SEL is low.

| pin | domain | levels | meaning |
|---|---|---|---|
| VDD33, VDD18, VSS | | 3.3 V and 1.8 V, each within 10% | supplies |
| IBIAS | 1.8 V | 1 uA drawn out | bias current |
| VRST | 3.3 V | 0.40 V | sense-node reset level |
| TXL | 3.3 V | -1.75 V | TX low level of the unselected rows |
| PD | 3.3 V | | transfer gate's source, to the photodiode |
| RST, TX, SEL, TRACK | 3.3 V | RST -0.2 to 3.3 V, TX -1.75 to 3.3 V with a 0.9 V step, others 0 to 3.3 V | pixel phases and the input hold switch, active high |
| AZ, SHR, SHS | 1.8 V | 0 to 1.8 V | auto-zero, clamp (reset sample), signal sample |
| OUT, VCLAMP | 1.8 V | | CDS output on the ADC capacitor and its reference level |
| COL, SN, OUT_A, SN_OFF | | | probe points; SN_OFF is the unselected pixel's sense node |

The benches take these times and levels from one file, `benches/row.spice`.

## Blocks

Each block is one SPICE subcircuit in `cells/`, with the reason for every device's size beside it. The channel,
`cells/hespix.spice`, wires them with one unselected pixel, one more instance with m = 1021 that carries the
unselected followers on the column, and estimated loads for what is not drawn: 2.0 pF of column line and the
wiring between blocks.

| block | supply | what it holds | drawn |
|---|---|---|---|
| pixel | 3.3 V | RST, TX and SEL nfet_g5v0d10v5; the pfet_01v8 follower, W 0.42 um, L 0.15 um, n-well on its source; the sense node's metal3 and metal4 comb to VSS, in the layout only | 12.6 um2 |
| colsrc | 3.3 V | cascoded pfet_g5v0d10v5 mirror, 4 uA into COL at all times, its output gate sampled from the reference while SEL is low and held through the row; a column clamp (a replica of the follower on a replica sense node reset by RST) switched on by SEL low and by TX; SEL inverter | 2155 um2 |
| colamp | 1.8 V | TRACK hold switch; folded-cascode OTA with a pfet_01v8_lvt input pair and lvt folding sinks; Cin of 16 separate 100 fF MiM units, Cf one unit, CL 0.5 pF; NMOS auto-zero switch; VREF sampled on the + input | 8350 um2 |
| cds | 1.8 V | 1 pF clamp, 0.1 pF hold, lvt transmission gates and their phase inverters | no |
| bias | 1.8 V | mirrors from IBIAS for the OTA, the column-source reference sink, VREF and VCLAMP | no |

The drawn blocks are Magic Tcl scripts in `layout/` that call the kit's device generators (`make layout` writes
the GDS into `build/layout/`). Each has a sign-off configuration of its own in `signoff/` with one row on that
block alone, on its extracted layout. Pictures are in `doc/` (`pixel_layout.png`, `colamp_layout.png`,
`colsrc_layout.png`, generated by `doc/layout_picture.py` from the built GDS). The channel's configuration,
`signoff/hespix.toml`, names the three layouts, so every bench of the channel simulates them as Magic extracts
them (devices and wiring capacitance), every array copy of the pixel included; the CDS stage and the bias are
simulated from their schematics. Because the sense node's capacitance is wiring, the pixel's schematic holds only
its junctions, overlaps and the follower's gate (0.5 fF); a run of the channel on the pixel's schematic does not
give its conversion gain.

The bench photodiode (`benches/ppd.spice`) is a bench model, not part of the channel. It delivers 0 to 500 e-
through the drawn transfer gate, nothing when empty, and counts only what the transfer channel moves: the gate's
overlap charge and the drawn terminal's own capacitance, couplings and junction leakage at PD are supplied apart
from its store, fitted at each corner by AC and DC runs in the readout bench.

## Results

Unless a line says otherwise, every figure is from one sign-off run of 2026-12-24 (`signoff run
signoff/hespix.toml`) with the pixel, the column source and the column amplifier extracted from their layouts
and the CDS stage and the bias as schematics, at the five corners of the specification: tt (1.8 V, 3.3 V, 27 C),
ss_cold (1.62 V, 2.97 V, -40 C), ss_hot (1.62 V, 2.97 V, 105 C), ff_cold (1.98 V, 3.63 V, -40 C) and ff_hot
(1.98 V, 3.63 V, 105 C), and ten fixed-seed mismatch samples at tt where the row asks for them. signoff's own
table labels these rows "on the schematic", because two of the five blocks have no layout; the netlists that it
simulated are in `build/signoff/hespix/netlists/`. Only model_conversion_gain comes from the model.

| row | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| read_noise (estimate) | at most 5 e- rms | 3.55 e- | ff_hot | extracted layout | met |
| read_noise_stretch (estimate) | at most 2 e- rms | 1.91 e- | tt | extracted layout | met (stretch) |
| conversion_gain | at least 30 uV/e- | 46.0 uV/e- | ff_hot | extracted layout | met |
| follower_pairs | at most 1.8 V | 1.474 V | ss_cold | extracted layout | met |
| follower_pairs_mismatch | at most 1.8 V | 1.307 V | tt, 10 samples | extracted layout | met |
| column_gain | at most 5% | 0.19% | ss_hot | extracted layout | met |
| column_gain_mismatch | at most 5% | 0.15% | tt, 10 samples | extracted layout | met |
| phase_margin_amplify | at least 55 deg | 94.8 deg | ff_hot | extracted layout | met |
| phase_margin_autozero | at least 55 deg | 69.2 deg | ff_hot | extracted layout | met |
| power | at most 60 uW | 53.8 uW | tt | extracted layout | met |
| model_conversion_gain | at most 5% | 1.11% | ff_cold | model against extracted layout | met |
| readout_typical | at least 228 mV | 286 mV | tt | extracted layout | met |
| readout | at least 228 mV | 281 mV | ff_hot | extracted layout | met |
| first_row_dark (own row) | within 5 e- | 3.00 e- | ff_hot | extracted layout | met |
| lag (own row) | within 5 e- | 4.72 e- | ff_hot | extracted layout | met |
| settle (own row) | at most 2 mV | 1.01 mV | ss_hot | extracted layout | met |
| outa_low (own row) | at least 0.47 V | 0.494 V | ff_hot | extracted layout | met |
| retention (own row) | within 1 e- | -0.001 e- | ss_hot | extracted layout | met |

The lag and first-dark-row figures carry a spread of up to about 1 e- that the circuit does not explain: a 0.01 um
move of the pixel's substrate tap moved the lag at ff_hot from 4.59 to 4.72 e- (sign-off runs of both layouts,
2026-12-24, extracted layout; datasheet, Known limits).

Conversion gain per corner, from the readout's 500 e- row against the steady dark row and from the noise bench's
charge gain divided by 16, same run:

| corner | readout cg_uv_per_e | noise charge_gain_uv_per_e / 16 |
|---|---|---|
| tt | 46.89 | 47.13 |
| ss_cold | 47.51 | 47.69 |
| ss_hot | 46.97 | 47.24 |
| ff_cold | 46.43 | 46.77 |
| ff_hot | 45.97 | 46.30 |

The read noise is an estimate: ngspice has no periodic noise analysis, so the noise bench weights the `.noise`
spectrum at OUT_A by the CDS transfer function and adds, in quadrature, what that misses. These are the clamp and
hold kT/C, the charge that AZ freezes on the amplifier's two inputs (switch kT/C and the amplifier's own noise)
through the share of its settling that a transient of the row with the clamp in place leaves after SHR, and the
shot noise of the sense node's junction leakage over the 3 us CDS interval. The terms by corner, same run (e- rms):

| term | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| follower and column through `.noise`, CDS-weighted | 1.89 | 1.78 | 2.00 | 1.81 | 2.09 |
| of which follower 1/f | 1.34 | 1.41 | 1.36 | 1.33 | 1.24 |
| of which follower thermal | 0.61 | 0.49 | 0.67 | 0.56 | 0.73 |
| SEL switch | 0.02 | 0.01 | 0.02 | 0.02 | 0.02 |
| clamp kT/C | 0.11 | 0.10 | 0.13 | 0.10 | 0.13 |
| hold kT/C | 0.21 | 0.18 | 0.23 | 0.18 | 0.23 |
| auto-zero kT/C on INN after SHR | 0.01 | 0.01 | 0.03 | 0.00 | 0.02 |
| + input kT/C after SHR | 0.03 | 0.02 | 0.08 | 0.01 | 0.04 |
| amplifier noise frozen at AZ, after SHR | 0.03 | 0.02 | 0.08 | 0.01 | 0.05 |
| sense-node dark current shot noise | 0.11 | 0.11 | 2.89 | 0.11 | 2.86 |
| **read_noise_e** | **1.91** | **1.80** | **3.52** | **1.82** | **3.55** |
| sense-node leakage, pA | 0.001 | 0.001 | 0.445 | 0.001 | 0.438 |

At 105 C the sense node's two n+ junctions leak about 0.44 pA, 8.3 e- over the CDS interval, whose shot noise is
the largest single term. The first figures with these terms, on the channel before its sense node and timing were
changed (3.82 fF with a MiM, L 0.5 um, a 3.5 pF clamp and 1.4 us from AZ to SHR), were 3.07 e- at tt and 4.95 e- at
ss_hot (`signoff sim` of the noise bench, 2026-12-20), against 2.79 and 3.47 e- without them.

Each drawn block's own row, on its extracted layout, in its sign-off run (`signoff run signoff/pixel.toml` of
2026-12-24, `colamp.toml` and `colsrc.toml` of 2026-12-20). In those runs each block was clean in the two DRC decks
that signoff runs, Magic's full rules and the kit's KLayout deck, and its LVS matched. The kit's rule hvdifftap.23
(a diffusion or tap outside hvi at least 0.18 um from its edge), which that KLayout deck does not hold, finds
nothing on any of the three in `make hvi-spacing`:

| block | row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | area |
|---|---|---|---|---|---|---|---|---|
| pixel | conversion gain at COL, 500 e- on SN | at least 32 uV/e- | 47.07 | 47.68 | 47.24 | 46.68 | 46.26 | 12.6 um2 |
| colamp | closed-loop gain error from 16 | at most 1.5% | 0.074 | 0.036 | 0.059 | 0.115 | 0.049 | 8350 um2 |
| colsrc | output current at COL 1.45 V | 3.9 to 4.8 uA | 4.348 | 4.208 | 4.136 | 4.563 | 4.476 | 2155 um2 |

`doc/datasheet.rst` gives every row at each corner, the model's conversion gain and noise budget beside the
benches', and the datasheet's plots. `signoff/pending` lists every row that is not met and every part of the
specification that is not built yet; CI prints it. The review findings and the run that covers each are in
`doc/design_review.rst`, and the design failures met on the way in `doc/failures.rst`.

## Benches

| bench | what it prints |
|---|---|
| readout | a 60 us settle, four warm-up rows, a 200 us pause with SEL low and 100 nA of leakage on COL, then rows of 0, 50, 250, 500 and 0 e- in 9.3 us rows, pins driven through 1 kOhm with 20 ns edges, OUT on 200 fF: cg_uv_per_e, gain_error_pct (OUT_A against COL), pair_max_v, power_uw, signal_500e_mv, first_row_error_e, lag_e, retention_loss_e, settle_mv, outa_min_v, outa_tau_us and outa_tail_mv (OUT_A's time constant and the motion still to come at SHR, from samples before SHR fitted as an exponential with a drift), dark_store_e (what the empty photodiode gains over the pause), and sn_min_v, packet_shortfall_e and the dark pedestal for reading; every row against the steady dark row |
| noise | read_noise_e and each of its terms (above), an estimate, with the sense node held at the level it takes after RST falls (sn_reset_v, sn_op_v); sn_leakage_pa; the transfers of a charge on each amplifier input to the CDS difference (inn_transfer_pct, inp_transfer_pct) from three transients of the row; the follower's flicker and thermal terms and the five largest contributors per device, the fingers of an extracted device added up |
| stability | pm_amplify_deg, pm_autozero_deg and a0_db (the least from rest to 0.55 V above it), from Tian's loop gain broken at the amplifier output; A0 in 50 mV steps up to 1 V above rest and a0_70db_span_v, the span above rest that keeps 70 dB; A0 in 25 mV steps below rest and outa_a0_floor_v, the lowest OUT_A reached from rest with A0 of at least 64 dB |
| model | the model's figures at each corner (command bench): model_cg_uv_per_e, transistor_cg_uv_per_e, cg_error_pct, the fitted follower gain, capacitances, C_ox, C_e and K_F, Equation 5's optimum length, the noise budget terms, the sweep's best follower and the photon-transfer conversion gain; `model.json` in its run folder holds the rest for the datasheet |
| pixel_cg, colamp_gain, colsrc_current | each drawn block alone: conversion gain at COL, closed-loop gain error, output current into COL |

What a deck cannot measure with a plain `.meas` is done in `hespix/` (Python, numpy): the readout figures, the
CDS-weighted noise and the loop gain, each with pytest tests in `tests/`.

## Model

The model (`hespix/model.py`, numpy and scipy) writes the equations of "Noise Reduction Techniques and Scaling
Effects towards Photon Counting CMOS Image Sensors" (Sections 3 to 3.2) for this follower: the conversion gain from
the follower gain and the sense node's fixed and bootstrapped capacitance (Equation 2), the gate-referred 1/f noise
(Equation 3) and its input-referred form (Equations 5 and 6), the thermal terms (Equation 8), the sampled kT/C, the
auto-zero kT/C that settles after SHR behind one pole, and the dark current's shot noise, and a sweep of the
follower's width and length against the column's settling. `hespix/ptc.py` reproduces photon transfer from Poisson
packets and sampled reset and signal levels. The model bench (`hespix/modelbench.py`, a command bench of
`signoff/hespix.toml`) fits every parameter at each corner from block simulations in the same run: the channel in
its amplify configuration and between AZ and SHR, the pixel alone and 28 lone followers (a grid of 27 and the drawn
size). It prints `cg_error_pct`, the model's conversion gain against a 500 e- charge step on the transistors, which
the specification holds within 5%: 0.97% (ss_hot) to 1.11% (ff_cold) in the sign-off run named above. The budget
and the sweep are in `doc/datasheet.rst`.

## Logic

The CDS mode has no logic: the phase inverters of the column source and the CDS stage are transistor circuits. The
CMS mode of the specification's later work brings the first RTL (a shared Gray counter and the column logic), its
OpenROAD flow and its fault; it is not built yet, and its rows and parts stand in `signoff/pending`.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project; the configuration
that lists it must then fail.

| fault | slip | caught by |
|---|---|---|
| missing_input_unit | one of the amplifier's sixteen input units drawn as a dummy in the array map of `layout/colamp.tcl` | column_gain in `signoff/hespix.toml` |
| sense_node_comb_rows | the sense-node comb drawn with eight rows instead of four in `layout/pixel.tcl`; the model's conversion gain at tt falls from 47.1 to 24.4 uV/e- (`signoff sim` of the model bench on a patched copy, 2026-12-20) | conversion_gain in `signoff/hespix.toml` (23.9 to 24.7 uV/e-) |
| pixel_well_floating | the strap from the follower's n-well tap to its source left out of `layout/pixel.tcl` | LVS in `signoff/pixel.toml` |

One planted case is the project's own, since signoff's decks do not hold the rule it breaks:
`tests/cases/pixel_tap_near_hvi.patch` draws the pixel's substrate tap 0.01 um higher, 0.17 um from the select's
hvi, and `tests/test_layout.py` checks that the runset of `make hvi-spacing` (`layout/hvi_spacing.drc`) finds it
and passes the pixel as drawn.

## Tools and use

The project needs `signoff`, the sign-off command installed on these machines. Only its last line SIGNOFF PASS
means signed off; SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice,
Magic, KLayout and the sky130A kit under `PDK_ROOT`; Python packages are in `requirements.txt`.

On a fresh machine two commands do all the set-up:

```
make sim     # the channel at typical: readout, noise and stability figures
make test    # pytest, the pending list, the layouts and their hvi spacing, signoff on each configuration, as CI does
make datasheet   # the datasheet's plots in doc/, from the last sign-off run
```

`.ci/run` installs what the project uses and runs `make test`.
