"""Model of the channel at one corner, its parameters fitted from block simulations at that corner.

Run by signoff as a command bench: it simulates the channel, the pixel alone and a grid of lone followers
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, fits the model's parameters, and prints the model's figures and
the conversion gain of the transistors against which the model is held.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hespix import model, ptc
from hespix.ngspice import MeasurementError, read_text, read_values, read_wrdata
from hespix.noise import CDS_INTERVAL, read_device_spectra, temperature_kelvin

ROOT = Path(__file__).resolve().parents[1]
FOLLOWER_MODEL = "sky130_fd_pr__pfet_01v8"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# follower grid of the width and length sweep, in um
WIDTHS = (0.42, 0.84, 1.68)
LENGTHS = (0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0)

# row timing: the time from TX low to SHS falling in which COL settles
SETTLING_TIME = 2.6e-6
COLUMN_GAIN = 16
# settle row of the channel: 2 mV at OUT_A, referred to COL
SETTLING_ERROR = 2e-3 / COLUMN_GAIN
PACKET = 500
# followers on the column besides the selected one: the unselected pixel and the array instance
ARRAY_FOLLOWERS = 1022

# photon transfer: levels and frames of the synthetic series, fixed seed
PTC_LEVELS = tuple(range(0, 501, 50))
PTC_FRAMES = 4000

# the row's SHR to SHS must be the interval that the CDS weighting takes, within this share
INTERVAL_TOLERANCE = 0.01

NGSPICE_ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|doAnalyses",
                            re.IGNORECASE | re.MULTILINE)


def pixel_devices(netlist):
    """The pixel's follower (instance, W and L in um) and its sense-node MiM capacitors, from a netlist.

    The follower is the pixel's only device of the kit's pfet_01v8 with its gate on SN, in the schematic
    as xsf and in an extracted pixel as X<n>.
    """
    text = read_text(netlist)
    match = re.search(r"^\.subckt\s+pixel\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise MeasurementError(f"{netlist} holds no pixel subcircuit")
    body = re.sub(r"\n\+", " ", match[1])

    followers, capacitors = [], []
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        sizes = dict(re.findall(r"\b(w|l)\s*=\s*([0-9.eE+-]+)", line, re.IGNORECASE))
        sizes = {key.lower(): float(value) for key, value in sizes.items()}
        nets = [word for word in words[1:] if "=" not in word]
        if FOLLOWER_MODEL in nets and nets.index(FOLLOWER_MODEL) == 4 and nets[1].upper() == "SN":
            followers.append((words[0].lower(), sizes["w"], sizes["l"]))
        elif MIM_MODEL in nets and "SN" in (net.upper() for net in nets[:2]):
            capacitors.append((words[0].lower(), sizes["w"], sizes["l"]))
    if len(followers) != 1:
        raise MeasurementError(f"the pixel holds {len(followers)} followers ({FOLLOWER_MODEL} with its gate on SN)")
    return followers[0], capacitors


def run_deck(run_dir, name, text, names):
    """Write and run one deck in the run folder; the values that its log must print, by name."""
    deck = run_dir / f"{name}.spice"
    log = run_dir / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=output, stderr=subprocess.STDOUT)
    printed = read_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on {deck}")
    error = NGSPICE_ERRORS.search(printed)
    if error:
        raise MeasurementError(f"{log}: {error[0].strip()}")
    return read_values(printed, names)


def deck(title, *lines):
    """A deck's text: its title line, then the given lines, then .end."""
    return "\n".join([f"* hespix model: {title}", *lines, ".end", ""])


# the channel run's sense-node leakage, row times and ac runs of the row between AZ and SHR
ROW_NAMES = ["sn_leakage_a", "row_taz_s", "row_tshr_s", "row_tshs_s", "row_inn_plateau", "row_corner_hz",
             "row_inp_plateau", "row_inp_corner_hz", "row_inp_node_hf"]


def channel(run_dir, header, netlist, follower):
    text = deck(
        "the channel in the amplify configuration",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/hespix.spice",
        f".include {ROOT}/benches/ppd.spice",
        f".include {ROOT}/benches/amplify.spice",
        "icolprobe 0 COL dc 0 ac 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set azfeedback = out_a",
        ".endc",
        f".include {ROOT}/benches/reset_hold.spice",
        f".include {ROOT}/benches/az_hold.spice",
        f".include {ROOT}/benches/model_channel.spice",
        ".control",
        "op",
        f"echo follower_current_a = $&@m.xch.xpix.{follower}.m{FOLLOWER_MODEL}[id]",
        ".endc")
    names = ["sn_op_v", "col_op_v", "pd_op_v", "drain_op_v", "follower_current_a", "follower_gain", "col_per_amp",
             "plateau", "f3db_hz", "col_cap_f", "col_conductance_s", "transistor_cg_v_per_e", *ROW_NAMES]
    return run_deck(run_dir, "channel", text, names)


def row_terms(levels, kelvin, autozero_cap, column_gain, gain):
    """Dark-current shot noise and the auto-zero residue of the switches' kT/C, in e- rms, from the channel run.

    The ac runs of the row between AZ and SHR give each input's settled step at OUT_A per charge (2 pi times the
    plateau of |OUT_A| f), the held + input's capacitance as its switch opens (from |INP| f above the loop's
    corner) and OUT_A's time constant for each input (from the corner of its response). Each input's charge
    settles as one pole of its own corner: the - input's charge also reaches OUT_A through Cf ahead of the
    loop, which puts its corner higher. The summing node's capacitance at auto-zero is given, since a charge
    on INN spreads into the column.
    """
    for name in ("row_inn_plateau", "row_inp_plateau", "row_inp_node_hf", "row_corner_hz", "row_inp_corner_hz"):
        if not (math.isfinite(levels[name]) and levels[name] > 0):
            raise MeasurementError(f"{name} = {levels[name]:g} is not positive")
    autozero, reset_sample, signal_sample = levels["row_taz_s"], levels["row_tshr_s"], levels["row_tshs_s"]
    interval = signal_sample - reset_sample
    if abs(interval / CDS_INTERVAL - 1) > INTERVAL_TOLERANCE:
        raise MeasurementError(f"the row's SHR to SHS is {interval:g} s, the CDS weighting's {CDS_INTERVAL:g} s")

    tau = 1 / (2 * math.pi * levels["row_corner_hz"])
    tau_inp = 1 / (2 * math.pi * levels["row_inp_corner_hz"])
    share = model.residue_share(autozero, reset_sample, signal_sample, tau)
    share_inp = model.residue_share(autozero, reset_sample, signal_sample, tau_inp)
    inp_cap = 1 / (2 * math.pi * levels["row_inp_node_hf"])
    inn_e = model.residue_charge(model.frozen_charge(kelvin, autozero_cap), 2 * math.pi * levels["row_inn_plateau"],
                                 share, column_gain, gain)
    inp_e = model.residue_charge(model.frozen_charge(kelvin, inp_cap), 2 * math.pi * levels["row_inp_plateau"],
                                 share_inp, column_gain, gain)
    return {"dark_e": model.dark_shot_charge(levels["sn_leakage_a"], interval),
            "residue_inn_e": inn_e, "residue_inp_e": inp_e, "residue_e": math.hypot(inn_e, inp_e),
            "tau_row_s": tau, "tau_row_inp_s": tau_inp, "residue_share": share, "residue_share_inp": share_inp,
            "inp_cap_f": inp_cap}


def pixel_alone(run_dir, header, netlist, levels):
    text = deck(
        "the pixel alone",
        f".include {header}",
        f".include {netlist}",
        f".param col_op={levels['col_op_v']:.6g} sn_op={levels['sn_op_v']:.6g} pd_op={levels['pd_op_v']:.6g}",
        f".include {ROOT}/benches/model_pixel.spice")
    names = ["sense_total_f", "to_col_f", "to_rst_f", "to_tx_f", "to_pd_f", "to_sel_f", "to_vrst_f", "to_ground_f"]
    return run_deck(run_dir, "pixel", text, names)


def follower_grid(run_dir, header, levels, drawn):
    """Gate capacitances, gm and gate-referred noise of lone followers at the channel's current and levels.

    Returns the grid of the sweep and, apart, the follower of the drawn size, which need not be on the grid.
    """
    sizes = [(width, length) for width in WIDTHS for length in LENGTHS] + [drawn]
    lines = [f".include {header}", ".param sourcehold=1", "vsupply SUPPLY 0 {vdd33}"]
    for index, (width, length) in enumerate(sizes):
        area, perimeter = 0.29 * width, 2 * (width + 0.29)
        lines += [
            f"xf{index} D{index} G{index} S{index} S{index} {FOLLOWER_MODEL} w={width} l={length} nf=1"
            f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}",
            f"vd{index} D{index} 0 dc {levels['drain_op_v']:.6g} ac 0",
            f"vg{index} G{index} 0 dc {levels['sn_op_v']:.6g} ac 1",
            f"ib{index} SUPPLY S{index} {levels['follower_current_a']:.6g}",
            f"cs{index} S{index} 0 {{sourcehold}}"]

    # with each source held by 1 F: gm, and the gate's capacitance to the source side and to the drain
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for index in range(len(sizes)):
        control.append(f"echo gm{index} = $&@m.xf{index}.m{FOLLOWER_MODEL}[gm]")
    # The gate's own view each time: the kit's intrinsic capacitances are not reciprocal.
    control += ["ac lin 1 30k 30k"]
    for index in range(len(sizes)):
        control += [f"let gate{index} = -imag(i(vg{index}))/(2*pi*30e3)", f"echo gate{index} = $&gate{index}",
                    f"alter @vg{index}[acmag] = 0", f"alter @vd{index}[acmag] = 1"]
    control += ["ac lin 1 30k 30k"]
    for index in range(len(sizes)):
        control += [f"let drain{index} = imag(i(vg{index}))/(2*pi*30e3)", f"echo drain{index} = $&drain{index}"]

    # with each source free: the gate-referred noise
    control += ["alterparam sourcehold=1e-18", "reset"]
    for index in range(len(sizes)):
        control += [f"noise v(S{index}) vg{index} dec 10 1 100meg", "setplot previous",
                    f"wrdata follower{index}.dat inoise_spectrum"]
    lines += control + [".endc"]

    names = [f"{kind}{index}" for index in range(len(sizes)) for kind in ("gm", "gate", "drain")]
    values = run_deck(run_dir, "followers", deck("lone followers over a grid of widths and lengths", *lines), names)

    grid = []
    for index, (width, length) in enumerate(sizes):
        spectrum = read_wrdata(run_dir / f"follower{index}.dat")
        if "inoise_spectrum" not in spectrum:
            raise MeasurementError(f"follower{index}.dat has no inoise_spectrum column")
        flicker, white = model.fit_spectrum(spectrum["frequency"], spectrum["inoise_spectrum"], 10, 1e8)
        gate_drain = values[f"drain{index}"]
        grid.append({"width_um": width, "length_um": length, "gm_s": values[f"gm{index}"],
                     "gate_drain_f": gate_drain, "gate_source_f": values[f"gate{index}"] - gate_drain,
                     "flicker_v2": flicker, "white_v2_per_hz": white})
    return grid[:-1], grid[-1]


def amplifier_white(run_dir, at=30e3):
    """White noise density at OUT_A (V^2/Hz) of the column amplifier's devices, from their channel thermal parts."""
    frequency, devices, parts = read_device_spectra(run_dir / "model_noise.dat")
    index = int(np.argmin(abs(frequency - at)))
    total, count = 0.0, 0
    for column, density in devices.items():
        if not column[len("onoise") + 1:].startswith("m.xch.xamp."):
            continue
        thermal = parts.get(column, {}).get("id")
        if thermal is None or not math.isfinite(thermal[index]):
            continue
        total += thermal[index]**2
        count += 1
    if count == 0:
        raise MeasurementError("the noise run holds no thermal spectrum of a column-amplifier device")
    return total


def figures(run_dir, header, netlist, kelvin, options):
    (follower, width, length), capacitors = pixel_devices(netlist)
    levels = channel(run_dir, header, netlist, follower)
    pixel = pixel_alone(run_dir, header, netlist, levels)
    grid, own = follower_grid(run_dir, header, levels, (width, length))

    # conversion gain, Equation 2
    gain = levels["follower_gain"]
    moving = pixel["to_col_f"]
    fixed = pixel["sense_total_f"] - moving
    sense = model.sense_node_capacitance(fixed, moving, gain)
    model_cg = model.conversion_gain(gain, sense)
    transistor_cg = levels["transistor_cg_v_per_e"]
    if not transistor_cg > 0:
        raise MeasurementError(f"the transistors' conversion gain is {transistor_cg:g} V/e-, not positive")

    # follower capacitances and 1/f, Equations 3 and 5
    widths = np.array([point["width_um"] for point in grid]) * 1e-6
    lengths = np.array([point["length_um"] for point in grid]) * 1e-6
    extrinsic, oxide = model.fit_gate_capacitance(widths, lengths, [point["gate_drain_f"] for point in grid],
                                                   [point["gate_source_f"] for point in grid])
    gate_drain, gate_source = model.gate_capacitances(extrinsic, oxide, width * 1e-6, length * 1e-6)
    other = pixel["sense_total_f"] - gate_drain - gate_source
    optimum = model.optimum_length(other, extrinsic, oxide, width * 1e-6)
    flicker_parameter = model.flicker_parameter(own["flicker_v2"], oxide, width * 1e-6, length * 1e-6)

    # noise budget
    alpha, beta = model.cds_weights(levels["f3db_hz"], CDS_INTERVAL)
    total = pixel["sense_total_f"]
    flicker_e, thermal_e = model.follower_charges(total, own["flicker_v2"], own["white_v2_per_hz"], alpha, beta)
    amplifier_e = model.amplifier_charge(amplifier_white(run_dir), beta, COLUMN_GAIN, model_cg)
    clamp_e = model.sampling_charge(kelvin, options.clamp_cap, options.clamp_gain, COLUMN_GAIN, model_cg)
    hold_e = model.sampling_charge(kelvin, options.hold_cap, options.clamp_gain, COLUMN_GAIN, model_cg)
    row = row_terms(levels, kelvin, options.az_cap, COLUMN_GAIN, model_cg)
    budget = math.sqrt(flicker_e**2 + thermal_e**2 + amplifier_e**2 + clamp_e**2 + hold_e**2 + row["dark_e"]**2
                       + row["residue_e"]**2)

    # width and length sweep; the dark current's charge does not depend on the follower
    sweep = width_length_sweep(grid, pixel, levels, extrinsic, oxide, (width, length), gain,
                               (amplifier_e, clamp_e, hold_e, row["residue_e"]), model_cg, alpha, beta,
                               (row["dark_e"],))

    # photon transfer of the model's pixel, read noise included
    series = ptc.simulate_series(PTC_LEVELS, PTC_FRAMES, model_cg, budget)
    transfer = ptc.photon_transfer(series)

    result = {
        "model_cg_uv_per_e": model_cg * 1e6,
        "transistor_cg_uv_per_e": transistor_cg * 1e6,
        "cg_error_pct": 100 * abs(model_cg / transistor_cg - 1),
        "follower_gain": gain,
        "sense_node_ff": sense * 1e15,
        "sense_fixed_ff": fixed * 1e15,
        "sense_moving_ff": moving * 1e15,
        "sense_total_ff": total * 1e15,
        "mim_count": len(capacitors),
        "extrinsic_ff_per_um": extrinsic * 1e9,
        "oxide_ff_per_um2": oxide * 1e3,
        "kf": flicker_parameter,
        "optimum_length_um": optimum * 1e6,
        "cutoff_hz": levels["f3db_hz"],
        "budget_flicker_e": flicker_e,
        "budget_thermal_e": thermal_e,
        "budget_amplifier_e": amplifier_e,
        "budget_clamp_e": clamp_e,
        "budget_hold_e": hold_e,
        "budget_dark_e": row["dark_e"],
        "budget_residue_e": row["residue_e"],
        "budget_total_e": budget,
        "residue_inn_e": row["residue_inn_e"],
        "residue_inp_e": row["residue_inp_e"],
        "residue_inn_share_pct": 100 * row["residue_share"],
        "residue_inp_share_pct": 100 * row["residue_share_inp"],
        "tau_row_ns": row["tau_row_s"] * 1e9,
        "tau_row_inp_ns": row["tau_row_inp_s"] * 1e9,
        "inp_cap_pf": row["inp_cap_f"] * 1e12,
        "sn_leakage_pa": levels["sn_leakage_a"] * 1e12,
        "column_tau_ns": levels["col_cap_f"] / levels["col_conductance_s"] * 1e9,
        "sweep_best_width_um": sweep["best"][0],
        "sweep_best_length_um": sweep["best"][1],
        "sweep_best_noise_e": sweep["best"][2],
        "sweep_narrow_length_um": sweep["best_narrow"][0],
        "sweep_narrow_noise_e": sweep["best_narrow"][1],
        "ptc_cg_uv_per_e": transfer["conversion_gain"] * 1e6,
    }
    record = {"figures": result, "levels": levels, "pixel": pixel, "grid": grid, "sweep": sweep,
              "follower": {"instance": follower, "width_um": width, "length_um": length},
              "ptc": {key: np.asarray(value).tolist() for key, value in transfer.items()
                      if key in ("levels", "means", "variances")}}
    (run_dir / "model.json").write_text(json.dumps(record, indent=1))
    return result


def width_length_sweep(grid, pixel, levels, extrinsic, oxide, design, gain, others, design_cg, alpha, beta,
                       fixed=()):
    """Read noise and column time constant over the follower's width and length.

    The gate capacitances follow the fitted C_e and C_ox; gm and the flicker and white parts of the noise are
    interpolated over the simulated grid. The unselected followers on the column scale with the follower. The
    terms in others keep their charge in volts at OUT_A, so in electrons they scale with the conversion gain;
    the terms in fixed are charges on the sense node and stay as they are.
    """
    width0, length0 = design[0] * 1e-6, design[1] * 1e-6
    drain0, source0 = model.gate_capacitances(extrinsic, oxide, width0, length0)
    # the rest of the sense node, and the wiring beside COL, which COL bootstraps with the follower
    other = pixel["sense_total_f"] - drain0 - source0
    wiring = pixel["to_col_f"] - source0
    column_rest = levels["col_cap_f"] - ARRAY_FOLLOWERS * (drain0 + source0)

    widths = [point["width_um"] for point in grid]
    lengths = [point["length_um"] for point in grid]
    gm = model.log_interpolator(widths, lengths, [point["gm_s"] for point in grid])
    flicker = model.log_interpolator(widths, lengths, [point["flicker_v2"] for point in grid])
    white = model.log_interpolator(widths, lengths, [point["white_v2_per_hz"] for point in grid])

    sweep_widths = np.geomspace(min(WIDTHS), max(WIDTHS), 9)
    sweep_lengths = np.geomspace(min(LENGTHS), max(LENGTHS), 25)
    noise = np.zeros((len(sweep_widths), len(sweep_lengths)))
    tau = np.zeros_like(noise)
    limit = model.settling_limit(SETTLING_TIME, PACKET * design_cg, SETTLING_ERROR)
    for row, width in enumerate(sweep_widths):
        for column, length in enumerate(sweep_lengths):
            drain, source = model.gate_capacitances(extrinsic, oxide, width * 1e-6, length * 1e-6)
            total = other + drain + source
            sense = model.sense_node_capacitance(other - wiring + drain, source + wiring, gain)
            scale = model.conversion_gain(gain, sense) / design_cg
            flicker_e, thermal_e = model.follower_charges(total, float(flicker(width, length)),
                                                          float(white(width, length)), alpha, beta)
            noise[row, column] = math.sqrt(flicker_e**2 + thermal_e**2 + sum((term / scale)**2 for term in others)
                                           + sum(term**2 for term in fixed))
            column_cap = column_rest + ARRAY_FOLLOWERS * (drain + source)
            tau[row, column] = column_cap / float(gm(width, length))

    allowed = tau <= limit
    if not np.any(allowed):
        raise MeasurementError("no follower of the sweep settles the column in the row's time")
    index = np.unravel_index(np.argmin(np.where(allowed, noise, np.inf)), noise.shape)
    # the specification holds the follower at the least width, the sweep's first row
    narrow = int(np.argmin(np.where(allowed[0], noise[0], np.inf)))
    return {"widths_um": sweep_widths.tolist(), "lengths_um": sweep_lengths.tolist(), "noise_e": noise.tolist(),
            "tau_s": tau.tolist(), "tau_limit_s": limit,
            "best": (float(sweep_widths[index[0]]), float(sweep_lengths[index[1]]), float(noise[index])),
            "best_narrow": (float(sweep_lengths[narrow]), float(noise[0, narrow]))}


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hespix.modelbench", description=__doc__.splitlines()[0])
    parser.add_argument("--clamp-cap", type=float, default=3.5e-12, help="F")
    parser.add_argument("--hold-cap", type=float, default=0.3e-12, help="F, hold plus ADC sampling")
    parser.add_argument("--clamp-gain", type=float, default=0.92, help="OUT_A to OUT")
    parser.add_argument("--az-cap", type=float, default=2.22e-12, help="F, on the summing node at auto-zero")
    return parser.parse_args(argv)


def main(argv=None, environment=None):
    options = parse(sys.argv[1:] if argv is None else argv)
    environment = os.environ if environment is None else environment
    try:
        paths = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not environment.get(name):
                raise MeasurementError(f"{name} is not set")
            paths[name] = Path(environment[name]).resolve()
        result = figures(paths["SIGNOFF_DIR"], paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"],
                         temperature_kelvin(environment), options)
    except (MeasurementError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("model of the channel, its parameters fitted from block simulations at this corner")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
