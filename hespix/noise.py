"""Read-noise estimate of the column from the noise bench.

ngspice has no periodic noise analysis, so this is an estimate. We weight the .noise spectrum at OUT_A by the
CDS transfer function, add the kT/C of the clamp and hold capacitors and the auto-zero charge that has not
settled when the clamp opens, and refer the sum to the sense node through the charge gain. Each device's own
spectrum is weighted the same way, to rank the contributors.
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


def figures(run_dir, kelvin, options):
    """Noise terms at OUT_A in uV rms, the same in electrons, their sum in electrons, and the devices' shares.

    Returns the figures and the ranked contributors as [(device, electrons)].
    """
    run_dir = Path(run_dir)
    frequency, density = read_spectrum(run_dir / "noise_outa.dat")
    values = read_log(run_dir / "run.log", ["outa_per_amp", "f_charge_hz", "f3db_hz", "sn_reset_v", "sn_op_v"])
    for name in ("outa_per_amp", "f_charge_hz", "f3db_hz"):
        if values[name] <= 0:
            raise MeasurementError(f"{name} = {values[name]:g} is not positive")
    if abs(values["sn_op_v"] - values["sn_reset_v"]) > SENSE_NODE_TOLERANCE:
        raise MeasurementError(f"the sense node sits at {values['sn_op_v']:g} V, not at its reset level of "
                               f"{values['sn_reset_v']:g} V")
    kt = BOLTZMANN * kelvin

    # a current I at f carries a charge of I / (2 pi f)
    charge_gain = values["outa_per_amp"] * 2 * math.pi * values["f_charge_hz"] * ELECTRON
    tau = 1 / (2 * math.pi * values["f3db_hz"])

    terms = {
        "noise_ota_path": math.sqrt(cds_weighted_power(frequency, density, options.cds_interval)),
        "kTC_clamp": math.sqrt(kt / options.clamp_cap) / options.clamp_gain,
        "kTC_hold": math.sqrt(kt / options.hold_cap) / options.clamp_gain,
        "az_residue": math.sqrt(kt * options.az_cap) / options.feedback_cap * math.exp(-options.az_to_shr / tau),
    }

    result = {"charge_gain_uv_per_e": charge_gain * 1e6}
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
    if options.netlist:
        ranked = merge_fingers(ranked, netlist_devices(options.netlist))
    contributors = [(name, math.sqrt(power) / charge_gain) for name, power in ranked[:CONTRIBUTORS]]
    return result, contributors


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
    parser.add_argument("--feedback-cap", type=positive, default=100e-15, help="F")
    parser.add_argument("--az-to-shr", type=positive, default=1.4e-6, help="s, from AZ falling to SHR falling")
    parser.add_argument("--clamp-gain", type=positive, default=0.78, help="OUT_A to OUT")
    parser.add_argument("--pixel", default="xch.xpix", help="instance path of the selected pixel")
    parser.add_argument("--follower-model", default="sky130_fd_pr__pfet_01v8", help="kit model of the pixel follower")
    parser.add_argument("--netlist", help="the deck as run, to add up the fingers of each device among the contributors")
    return parser.parse_args(argv)


def main(argv=None, environment=None):
    options = parse(sys.argv[1:] if argv is None else argv)
    environment = os.environ if environment is None else environment

    try:
        result, contributors = figures(options.run_dir, temperature_kelvin(environment), options)
    except (MeasurementError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print("read noise estimate from .noise weighted by the CDS transfer function, with sampled kT/C terms")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for rank, (device, electrons) in enumerate(contributors, 1):
        print(f"contributor{rank}_e = {electrons:.6g}")
        print(f"contributor{rank}_device: {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
