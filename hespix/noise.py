"""Read-noise estimate of the column from the noise bench.

ngspice has no periodic noise analysis, so this is an estimate. We weight the .noise spectrum at OUT_A by the
CDS transfer function, add the kT/C of the clamp and hold capacitors and the auto-zero charge that has not
settled when the clamp opens, and refer the sum to the sense node through the charge gain.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from hespix.ngspice import MeasurementError, read_log, read_wrdata

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
ZERO_CELSIUS = 273.15
FEWEST_POINTS = 5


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
    """Noise terms at OUT_A in uV rms, the same in electrons, and their sum in electrons."""
    run_dir = Path(run_dir)
    frequency, density = read_spectrum(run_dir / "noise_outa.dat")
    values = read_log(run_dir / "run.log", ["outa_per_amp", "f_charge_hz", "f3db_hz"])
    for name, value in values.items():
        if value <= 0:
            raise MeasurementError(f"{name} = {value:g} is not positive")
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
    return result


def positive(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hespix.noise", description=__doc__.splitlines()[0])
    parser.add_argument("run_dir")
    parser.add_argument("--cds-interval", type=positive, default=3e-6, help="s")
    parser.add_argument("--clamp-cap", type=positive, default=2.5e-12, help="F")
    parser.add_argument("--hold-cap", type=positive, default=0.5e-12, help="F, hold plus ADC sampling")
    parser.add_argument("--az-cap", type=positive, default=1.75e-12, help="F, on the summing node at auto-zero")
    parser.add_argument("--feedback-cap", type=positive, default=100e-15, help="F")
    parser.add_argument("--az-to-shr", type=positive, default=1.4e-6, help="s, from AZ falling to SHR falling")
    parser.add_argument("--clamp-gain", type=positive, default=0.78, help="OUT_A to OUT")
    return parser.parse_args(argv)


def main(argv=None, environment=None):
    options = parse(sys.argv[1:] if argv is None else argv)
    environment = os.environ if environment is None else environment

    try:
        result = figures(options.run_dir, temperature_kelvin(environment), options)
    except (MeasurementError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print("read noise estimate from .noise weighted by the CDS transfer function, with sampled kT/C terms")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
