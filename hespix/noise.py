"""Read-noise estimate of the column from the noise bench.

ngspice has no periodic noise analysis, so this is an estimate. We weight the .noise spectrum at OUT_A by the
CDS transfer function and add the terms that .noise can't see: the kT/C of the clamp and hold capacitors, the
shot noise of the sense node's dark current over the CDS interval, the SEL switch (whose spectrum the kit
gives as nan), and the charge that AZ freezes on the amplifier's inputs, taken through the part of its
settling that the row's own transient shows still to come when the clamp opens. The sum is referred to the
sense node through the charge gain. Each device's own spectrum is weighted the same way, to rank the
contributors.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from hespix.ngspice import MeasurementError, read_log, read_table, read_text, read_wrdata

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
ZERO_CELSIUS = 273.15
FEWEST_POINTS = 5
CONTRIBUTORS = 5
# the row's CDS interval, from SHR falling to SHS falling
CDS_INTERVAL = 3e-6

# The devices' weighted powers must add up to the total within this share; the kit's fully-on thick-oxide
# switches give negative thermal noise, which ngspice writes as nan, and their net power stays out of the ranking.
UNRESOLVED_SHARE = 0.02

# the bench holds the sense node at its reset level through a resistor; further off than this, it did not
SENSE_NODE_TOLERANCE = 2e-3

# row transients: the INP step is read this long after the injected pulse ends, and again later to see that
# it holds; the settled INN step must lie within this share of the charge over the feedback capacitor
INPUT_STEP_DELAY = 2e-9
INPUT_STEP_CHECK = 5e-9
INPUT_STEP_DRIFT = 0.05
FEEDBACK_TOLERANCE = 0.3
# Before the charge the runs must agree within this share of the settled step, or they are not one row.
ROW_AGREEMENT = 0.01

# the integral over all frequencies must have converged: the last decade may add at most this share
LAST_DECADE_SHARE = 0.1

# In auto-zero at ff_cold the fully-on TRACK switch's thermal spectrum is nan in its own column and negative in
# the total, which then falls 2.5 to 7% short of the other devices' sum. That sum is kept, and only a total
# well short of it, or any power that the devices do not explain, stops the estimate.
AUTOZERO_UNEXPLAINED_SHARE = 0.02
AUTOZERO_NEGATIVE_SHARE = 0.2

ROW_RUNS = ("base", "inn", "inp")
ROW_NODES = ("v(out_a)", "v(xch.xamp.inn)", "v(xch.xamp.inp)")


def cds_weighted_power(frequency, density, interval):
    """Integral of density(f)^2 * 4 sin^2(pi f T) df over the grid, in V^2.

    The power density is taken as linear in f between grid points, and the weight
    4 sin^2(pi f T) = 2 - 2 cos(2 pi f T) is integrated exactly against it. The weight oscillates
    with a period of 1/T in f, faster than a log grid resolves at high frequency, so a plain
    trapezoid would alias there.
    """
    power = density**2
    omega = 2 * math.pi * interval
    low, high = frequency[:-1], frequency[1:]
    power_low, power_high = power[:-1], power[1:]
    slope = (power_high - power_low) / (high - low)

    # integral of the power times 2, then of the power times cos(omega f), by parts
    flat = (high - low) * (power_low + power_high)
    cosine = ((power_high * np.sin(omega * high) - power_low * np.sin(omega * low)) / omega
              + slope * (np.cos(omega * high) - np.cos(omega * low)) / omega**2)
    return float(np.sum(flat - 2 * cosine))


def plain_power(frequency, density):
    """Integral of density(f)^2 df over the grid in V^2, the power taken as linear in f between points."""
    power = density**2
    return float(np.sum(np.diff(frequency) * (power[:-1] + power[1:]) / 2))


def dark_shot_electrons(current, interval):
    """Shot noise in electrons rms of a dark current of either sign collected over the interval."""
    return math.sqrt(abs(current) * interval / ELECTRON)


def read_spectrum(path):
    columns = read_wrdata(path)
    for name in ("frequency", "onoise_spectrum"):
        if name not in columns:
            raise MeasurementError(f"{path} has no {name} column")
    frequency, density = columns["frequency"], columns["onoise_spectrum"]

    if np.iscomplexobj(density):
        raise MeasurementError(f"{path}: onoise_spectrum is complex")
    if len(frequency) < FEWEST_POINTS:
        raise MeasurementError(f"{path} holds {len(frequency)} points, fewer than {FEWEST_POINTS}")
    if not np.all(np.diff(frequency) > 0):
        raise MeasurementError(f"{path}: the frequencies do not increase")
    if frequency[0] <= 0:
        raise MeasurementError(f"{path}: the grid starts at {frequency[0]:g} Hz")
    if np.any(density < 0):
        raise MeasurementError(f"{path}: the noise density is negative somewhere")
    return frequency, density


def read_device_spectra(path):
    """Frequency and each device's output noise density from a wrdata file of 'noise ... 1'.

    A device column is named onoise.<device> or onoise_<device>; its parts (onoise.<device>.1overf,
    onoise_<device>_thermal and the like) are further columns whose name extends a device's by '.' or '_'.
    Returns the frequency, {device column: density} and {device column: {part: density}}. A density may be nan.
    """
    header, table = read_table(path)
    if len(table) < FEWEST_POINTS:
        raise MeasurementError(f"{path} holds fewer than {FEWEST_POINTS} points")
    if header[0] != "frequency":
        raise MeasurementError(f"{path} does not start with a frequency column")

    frequency = table[:, 0]
    if not np.all(np.isfinite(frequency)) or not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise MeasurementError(f"{path}: the frequencies are not finite, positive and increasing")

    names = {name: index for index, name in enumerate(header)
             if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    devices, parts = {}, {}
    for name, index in names.items():
        owner = next((name[:cut] for cut in range(len(name) - 1, 0, -1)
                      if name[cut] in "._" and name[:cut] in names), None)
        if owner is None:
            devices[name] = table[:, index]
        else:
            parts.setdefault(owner, {})[name[len(owner) + 1:]] = table[:, index]
    if not devices:
        raise MeasurementError(f"{path} holds no device spectra")
    for name, density in devices.items():
        if np.any(density[np.isfinite(density)] < 0) or np.any(np.isinf(density)):
            raise MeasurementError(f"{path}: the density of {name} is negative or infinite")
    return frequency, devices, parts


def device_name(column):
    """Instance path of a device column: onoise.m.xch.xpix.xsf.msky130_fd_pr__pfet_01v8 is xch.xpix.xsf."""
    name = column[len("onoise") + 1:]
    kind, _, rest = name.partition(".")
    if kind == "m" and "." in rest:
        return rest.rsplit(".", 1)[0]
    return name


def contributions(frequency, devices, interval):
    """CDS-weighted power of each device in V^2, largest first; devices whose density is nan anywhere are left out."""
    powers = [(cds_weighted_power(frequency, density, interval), device_name(column))
              for column, density in devices.items() if np.all(np.isfinite(density))]
    return [(name, power) for power, name in sorted(powers, key=lambda pair: pair[0], reverse=True)]


def netlist_devices(path):
    """{instance path: (owner path, model, drain, gate, source, bulk)} of every kit MOS device under the deck's top.

    The deck is read with its includes of relative paths (the cells beside it); the kit's own files are not.
    Paths are in lower case, as ngspice names its vectors.
    """
    subcircuits, top = {}, []

    def read(file):
        text = re.sub(r"\n\+", " ", read_text(file))
        current = top
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".include" and len(words) > 1 and not words[1].startswith("/"):
                read(Path(file).parent / words[1].strip("'\""))
            elif keyword == ".subckt" and len(words) > 1:
                current = subcircuits.setdefault(words[1].lower(), [])
            elif keyword == ".ends":
                current = top
            elif keyword.startswith("x"):
                current.append([word for word in words if "=" not in word])

    read(path)
    devices = {}

    def walk(lines, owner, depth):
        if depth > 20:
            raise MeasurementError(f"{path}: the subcircuits nest too deep")
        for words in lines:
            name, nets, cell = words[0].lower(), words[1:-1], words[-1].lower()
            if cell in subcircuits:
                walk(subcircuits[cell], f"{owner}.{name}" if owner else name, depth + 1)
            elif re.match(r"sky130_fd_pr__[np]fet", cell) and len(nets) == 4:
                devices[f"{owner}.{name}" if owner else name] = (owner, cell, *nets)

    walk(top, "", 0)
    if not devices:
        raise MeasurementError(f"{path} holds no MOS device of the kit")
    return devices


def merge_fingers(ranked, devices):
    """Contributors with the fingers of one device added up: the same owner, model, gate and bulk, and the
    same pair of drain and source nets. An extracted block lists each finger as a device of its own.

    ranked is [(device, power)]; every MOS device in it must be in the netlist. Returns [(label, power)],
    largest first.
    """
    groups, labels = {}, {}
    for name, power in ranked:
        if name in devices:
            owner, model, drain, gate, source, bulk = devices[name]
            key = (owner, model, gate, bulk, frozenset((drain, source)))
            short = model.replace("sky130_fd_pr__", "")
            labels[key] = f"{owner} {short}, gate {gate}, {'/'.join(sorted((drain, source)))}"
        elif name.startswith("x"):
            raise MeasurementError(f"the netlist has no MOS device {name}")
        else:
            key = name
            labels[key] = name
        count, total = groups.get(key, (0, 0.0))
        groups[key] = (count + 1, total + power)

    merged = [(labels[key] + (f", {count} fingers" if count > 1 else ""), total)
              for key, (count, total) in groups.items()]
    return sorted(merged, key=lambda pair: pair[1], reverse=True)


def follower_column(devices, pixel, model):
    """Device column of the pixel's follower: the one device directly in the pixel instance of the kit model.

    The follower is the pixel's only device of its model (pfet_01v8; the switches are thick-oxide nfets). The
    schematic names it xsf, an extracted pixel X<n>, so the instance name is not used.
    """
    columns = []
    for column in devices:
        kind, _, rest = column[len("onoise") + 1:].partition(".")
        path, _, leaf = rest.rpartition(".")
        if kind == "m" and leaf == f"m{model}" and path.rpartition(".")[0] == pixel:
            columns.append(column)
    if len(columns) != 1:
        raise MeasurementError(f"the device spectra hold {len(columns)} devices of {model} in {pixel}")
    return columns[0]


def follower_terms(frequency, devices, parts, column, interval):
    """CDS-weighted flicker and channel thermal power of the follower, in V^2."""
    terms = parts.get(column, {})
    for part in ("1overf", "id"):
        if part not in terms or not np.all(np.isfinite(terms[part])):
            raise MeasurementError(f"the follower {device_name(column)} has no finite {part} spectrum")
    return (cds_weighted_power(frequency, terms["1overf"], interval),
            cds_weighted_power(frequency, terms["id"], interval))


def read_row(path):
    """Time and the amplifier's nodes of one row transient."""
    columns = read_wrdata(path)
    for name in ("time", *ROW_NODES):
        if name not in columns:
            raise MeasurementError(f"{path} has no {name} column")
    if len(columns["time"]) < FEWEST_POINTS or not np.all(np.diff(columns["time"]) > 0):
        raise MeasurementError(f"{path}: the times are too few or do not increase")
    return columns


def row_value(run, node, time):
    if not run["time"][0] <= time <= run["time"][-1]:
        raise MeasurementError(f"{time:g} s lies outside the row transient")
    return float(np.interp(time, run["time"], run[node]))


def row_transfers(run_dir, values):
    """What reaches the CDS difference of a charge placed on INN and on INP shortly after AZ falls.

    Three runs of the same dark row, without and with the charge, give OUT_A(tshs) - OUT_A(tshr) of the
    charge alone, in V/C, and its share of the settled step. INP floats once AZ has fallen, so its own step
    gives its capacitance.
    """
    runs = {name: read_row(Path(run_dir) / f"noise_row_{name}.dat") for name in ROW_RUNS}
    charge, start, width = values["row_inject_c"], values["row_inject_s"], values["row_inject_width_s"]
    shr, shs = values["row_tshr_s"], values["row_tshs_s"]
    if charge <= 0 or width <= 0:
        raise MeasurementError(f"the injected charge ({charge:g} C) or its width ({width:g} s) is not positive")
    if not values["row_taz_s"] < start < shr < shs:
        raise MeasurementError("the row's times are not AZ, the charge, SHR, SHS in that order")

    def difference(name, node, time):
        return row_value(runs[name], node, time) - row_value(runs["base"], node, time)

    result = {}
    for name in ("inn", "inp"):
        settled = difference(name, "v(out_a)", shs)
        if settled == 0:
            raise MeasurementError(f"the charge on {name.upper()} did not move OUT_A")
        if abs(difference(name, "v(out_a)", start)) > ROW_AGREEMENT * abs(settled):
            raise MeasurementError(f"the {name} row and the dark row differ before the charge")
        residue = settled - difference(name, "v(out_a)", shr)
        result[f"{name}_transfer"] = abs(residue) / charge
        result[f"{name}_transfer_pct"] = 100 * residue / settled
        result[f"{name}_settled_v_per_c"] = abs(settled) / charge

    step = difference("inp", "v(xch.xamp.inp)", start + width + INPUT_STEP_DELAY)
    later = difference("inp", "v(xch.xamp.inp)", start + width + INPUT_STEP_CHECK)
    if step <= 0 or abs(later - step) > INPUT_STEP_DRIFT * step:
        raise MeasurementError(f"INP did not take a steady step from the charge ({step:g} V, then {later:g} V)")
    result["inp_cap"] = charge / step
    return result


def autozero_amplifier_power(path, switches):
    """Noise power across the amplifier's inputs in auto-zero, over all frequencies, without the AZ switches'.

    The devices' own spectra are added, each over all frequencies, leaving out the switches that AZ opens (their
    noise is the kT/C terms). A device whose spectrum is nan somewhere (the kit's fully-on thick-oxide switches)
    stays out. The rest must explain the total within AUTOZERO_UNEXPLAINED_SHARE, and may exceed it by up to
    AUTOZERO_NEGATIVE_SHARE, the negative thermal noise that such a switch puts into the total. Returns the
    power, the unresolved share of the total and the devices left out.
    """
    header, table = read_table(path)
    if "onoise_spectrum" not in header:
        raise MeasurementError(f"{path} has no onoise_spectrum column")
    frequency, devices, _ = read_device_spectra(path)
    total = table[:, header.index("onoise_spectrum")]
    if not np.all(np.isfinite(total)) or np.any(total < 0):
        raise MeasurementError(f"{path}: the total spectrum is not finite and positive")
    whole = plain_power(frequency, total)
    last = frequency >= frequency[-1] / 10
    if whole <= 0 or plain_power(frequency[last], total[last]) > LAST_DECADE_SHARE * whole:
        raise MeasurementError(f"{path}: the noise across the inputs has not converged at {frequency[-1]:g} Hz")

    powers = {device_name(column): plain_power(frequency, density)
              for column, density in devices.items() if np.all(np.isfinite(density))}
    for switch in switches:
        if switch not in powers:
            raise MeasurementError(f"{path} has no finite spectrum of the AZ switch {switch}")
    unresolved = (whole - sum(powers.values())) / whole
    if not -AUTOZERO_NEGATIVE_SHARE <= unresolved <= AUTOZERO_UNEXPLAINED_SHARE:
        raise MeasurementError(f"{path}: the devices' spectra leave {100 * unresolved:.1f}% of the total power "
                               f"unexplained")
    left_out = sorted(device_name(column) for column, density in devices.items() if not np.all(np.isfinite(density)))
    return sum(power for name, power in powers.items() if name not in switches), unresolved, left_out


def autozero_switches(devices, amplifier):
    """Devices of the amplifier whose gate is AZ: the feedback switch and the + input's reference switch."""
    switches = sorted(name for name, (owner, _, _, gate, _, _) in devices.items()
                      if owner == amplifier and gate.lower() == "az")
    if len(switches) < 2:
        raise MeasurementError(f"the netlist has {len(switches)} AZ switches in {amplifier}, not two")
    return switches


def sel_switch_spectrum(path, frequency, kelvin):
    """Thermal noise density at OUT_A of the fully-on SEL switch, 4kT/R_on through its measured transfer.

    Returns the density on the noise grid and R_on, the real part of the drain's impedance at the lowest
    frequency.
    """
    columns = read_wrdata(path)
    for name in ("frequency", "sel_outa_per_amp", "sel_drain_ohm"):
        if name not in columns:
            raise MeasurementError(f"{path} has no {name} column")
    if columns["frequency"].shape != frequency.shape or not np.allclose(columns["frequency"], frequency, rtol=1e-6):
        raise MeasurementError(f"{path} and the noise spectrum are on different frequencies")
    resistance = float(columns["sel_drain_ohm"][0])
    if resistance <= 0:
        raise MeasurementError(f"the SEL switch's drain impedance is {resistance:g} Ohm")
    transfer = columns["sel_outa_per_amp"]
    if np.any(transfer < 0):
        raise MeasurementError(f"{path}: the SEL switch's transfer is negative somewhere")
    return math.sqrt(4 * BOLTZMANN * kelvin / resistance) * transfer, resistance


def temperature_kelvin(environment):
    text = environment.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasurementError("SIGNOFF_TEMP is not set")
    try:
        celsius = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP = {text} is not a number") from None
    if not math.isfinite(celsius) or celsius <= -ZERO_CELSIUS:
        raise MeasurementError(f"SIGNOFF_TEMP = {text} is not a temperature")
    return celsius + ZERO_CELSIUS


ROW_VALUES = ["row_taz_s", "row_tshr_s", "row_tshs_s", "row_inject_s", "row_inject_width_s", "row_inject_c"]


def figures(run_dir, kelvin, options):
    """Noise terms at OUT_A in uV rms, the same in electrons, their sum in electrons, and the devices' shares.

    Returns the figures, the ranked contributors as [(device, electrons)] and notes on what was left out.
    """
    run_dir = Path(run_dir)
    frequency, density = read_spectrum(run_dir / "noise_outa.dat")
    values = read_log(run_dir / "run.log", ["outa_per_amp", "f_charge_hz", "f3db_hz", "sn_reset_v", "sn_op_v",
                                            "sn_leakage_a", *ROW_VALUES])
    for name in ("outa_per_amp", "f_charge_hz", "f3db_hz"):
        if values[name] <= 0:
            raise MeasurementError(f"{name} = {values[name]:g} is not positive")
    if abs(values["sn_op_v"] - values["sn_reset_v"]) > SENSE_NODE_TOLERANCE:
        raise MeasurementError(f"the sense node sits at {values['sn_op_v']:g} V, not at its reset level of "
                               f"{values['sn_reset_v']:g} V")
    kt = BOLTZMANN * kelvin
    devices_in_netlist = netlist_devices(options.netlist) if options.netlist else None

    # a current I at f carries a charge of I / (2 pi f)
    charge_gain = values["outa_per_amp"] * 2 * math.pi * values["f_charge_hz"] * ELECTRON

    # charge left on the inputs when AZ falls, through the row's own settling
    row = row_transfers(run_dir, values)
    feedback_error = row["inn_settled_v_per_c"] * options.feedback_cap - 1
    if abs(feedback_error) > FEEDBACK_TOLERANCE:
        raise MeasurementError(f"the settled INN step is {100 * feedback_error:+.0f}% off the charge over the "
                               f"{options.feedback_cap:g} F feedback capacitor")
    if devices_in_netlist is not None:
        switches = autozero_switches(devices_in_netlist, options.amplifier)
    else:
        switches = [f"{options.amplifier}.xmaz", f"{options.amplifier}.xmref"]
    amplifier_power, autozero_unresolved, autozero_left_out = autozero_amplifier_power(run_dir / "noise_autozero.dat",
                                                                                       switches)

    sel_density, sel_resistance = sel_switch_spectrum(run_dir / "noise_sel.dat", frequency, kelvin)
    sel_power = cds_weighted_power(frequency, sel_density, options.cds_interval)
    dark_shot = dark_shot_electrons(values["sn_leakage_a"], options.cds_interval)

    terms = {
        "noise_ota_path": math.sqrt(cds_weighted_power(frequency, density, options.cds_interval)),
        "sel_switch": math.sqrt(sel_power),
        "kTC_clamp": math.sqrt(kt / options.clamp_cap) / options.clamp_gain,
        "kTC_hold": math.sqrt(kt / options.hold_cap) / options.clamp_gain,
        "az_residue": math.sqrt(kt * options.az_cap) * row["inn_transfer"],
        "inp_residue": math.sqrt(kt * row["inp_cap"]) * row["inp_transfer"],
        "az_amplifier": math.sqrt(amplifier_power) * options.az_cap * row["inn_transfer"],
        "dark_shot": dark_shot * charge_gain,
    }

    result = {"charge_gain_uv_per_e": charge_gain * 1e6,
              "sn_leakage_pa": values["sn_leakage_a"] * 1e12,
              "inn_transfer_pct": row["inn_transfer_pct"],
              "inp_transfer_pct": row["inp_transfer_pct"],
              "inp_cap_pf": row["inp_cap"] * 1e12,
              "az_cap_pf": options.az_cap * 1e12,
              "autozero_inputs_uv": math.sqrt(amplifier_power) * 1e6,
              "sel_on_ohm": sel_resistance}
    result.update({f"{name}_uv": volts * 1e6 for name, volts in terms.items()})
    result.update({f"{name}_e": volts / charge_gain for name, volts in terms.items()})
    result["read_noise_e"] = math.sqrt(sum((volts / charge_gain)**2 for volts in terms.values()))

    # each device weighted as the total
    device_frequency, devices, parts = read_device_spectra(run_dir / "noise_devices.dat")
    if device_frequency.shape != frequency.shape or not np.allclose(device_frequency, frequency, rtol=1e-6, atol=0):
        raise MeasurementError("the device spectra and the total spectrum are on different frequencies")
    ranked = contributions(frequency, devices, options.cds_interval)
    total = terms["noise_ota_path"]**2
    unresolved = total - sum(power for _, power in ranked)
    if abs(unresolved) > UNRESOLVED_SHARE * total:
        raise MeasurementError(f"the devices' spectra leave {100 * unresolved / total:.1f}% of the total power "
                               f"unexplained")
    follower = follower_column(devices, options.pixel, options.follower_model)
    flicker, thermal = follower_terms(frequency, devices, parts, follower, options.cds_interval)
    result["follower_flicker_e"] = math.sqrt(flicker) / charge_gain
    result["follower_thermal_e"] = math.sqrt(thermal) / charge_gain
    result["devices_unresolved_pct"] = 100 * unresolved / total
    result["autozero_unresolved_pct"] = 100 * autozero_unresolved
    if devices_in_netlist is not None:
        ranked = merge_fingers(ranked, devices_in_netlist)
    ranked = sorted([*ranked, (f"SEL switch of {options.pixel}, 4kT/R_on", sel_power)],
                    key=lambda pair: pair[1], reverse=True)
    result["sel_switch_rank"] = 1 + [name for name, _ in ranked].index(f"SEL switch of {options.pixel}, 4kT/R_on")
    contributors = [(name, math.sqrt(power) / charge_gain) for name, power in ranked[:CONTRIBUTORS]]
    notes = [f"the auto-zero run leaves out {name}, whose spectrum is nan" for name in autozero_left_out]
    return result, contributors, notes


def positive(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hespix.noise", description=__doc__.splitlines()[0])
    parser.add_argument("run_dir")
    parser.add_argument("--cds-interval", type=positive, default=CDS_INTERVAL, help="s")
    parser.add_argument("--clamp-cap", type=positive, default=2.5e-12, help="F")
    parser.add_argument("--hold-cap", type=positive, default=0.5e-12, help="F, hold plus ADC sampling")
    parser.add_argument("--az-cap", type=positive, default=1.75e-12, help="F, on the summing node at auto-zero")
    parser.add_argument("--feedback-cap", type=positive, default=100e-15,
                        help="F, against which the settled step of the charge on INN is checked")
    parser.add_argument("--amplifier", default="xch.xamp", help="instance path of the column amplifier")
    parser.add_argument("--clamp-gain", type=positive, default=0.78, help="OUT_A to OUT")
    parser.add_argument("--pixel", default="xch.xpix", help="instance path of the selected pixel")
    parser.add_argument("--follower-model", default="sky130_fd_pr__pfet_01v8", help="kit model of the pixel follower")
    parser.add_argument("--netlist", help="the deck as run, to add up the fingers of each device among the contributors")
    return parser.parse_args(argv)


def main(argv=None, environment=None):
    options = parse(sys.argv[1:] if argv is None else argv)
    environment = os.environ if environment is None else environment

    try:
        result, contributors, notes = figures(options.run_dir, temperature_kelvin(environment), options)
    except (MeasurementError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print("read noise estimate from .noise weighted by the CDS transfer function, with sampled kT/C terms, "
          "dark-current shot noise and the auto-zero charge through the row's own settling")
    for note in notes:
        print(f"note: {note}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for rank, (device, electrons) in enumerate(contributors, 1):
        print(f"contributor{rank}_e = {electrons:.6g}")
        print(f"contributor{rank}_device: {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
