"""Loop gain by Tian's method, phase margin and DC loop gain from the stability bench."""

import sys
from pathlib import Path

import numpy as np

from hespix.ngspice import MeasurementError, read_wrdata

# loop runs of the deck: amplify, and auto-zero with OUT_A at rest and at the two ends of its swing
MARGIN_RUNS = {"amplify": "amplify", "autozero": "autozero_rest"}
GAIN_RUNS = ("autozero_rest", "autozero_low", "autozero_high")

# The deck breaks the loop with "vprobe fb outa ac 1" (plus a DC shift in the swing runs) in the voltage run and injects
# "iprobe 0 fb ac 1" into the feedback side in the current run.
DRIVER = "v(outa)"
RETURN = "v(fb)"
PROBE = "i(vprobe)"


def column(data, name, path):
    if name not in data:
        raise MeasurementError(f"{path} has no column {name}")
    return np.asarray(data[name], dtype=complex)


def tian(driver, feedback, probe):
    """Loop gain from the voltage run (driver and feedback-side voltages) and the current run (probe current).

    Middlebrook's voltage and current ratios at the break combine as
    1/(1+T) = 1/(1+Tv) + 1/(1+Ti), which is the return ratio that Tian's two runs give.
    """
    if np.any(feedback == 0) or np.any(probe == 1):
        raise MeasurementError("probe data would divide by zero")
    voltage_ratio = -driver / feedback
    current_ratio = probe / (1 - probe)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Least phase margin over every unity crossing of |T|, with the phase unwrapped from the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise and hold at least three points")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"loop gain starts at {phase[0]:.0f} deg, so the feedback is not negative")

    magnitude = np.log10(np.abs(gain))
    crossings = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0) | (magnitude[:-1] < 0) & (magnitude[1:] >= 0))[0]
    if crossings.size == 0:
        raise MeasurementError("loop gain never crosses unity")

    margins = []
    for index in crossings:
        # interpolate on log frequency between the two points around the crossing
        span = magnitude[index + 1] - magnitude[index]
        fraction = -magnitude[index] / span if span else 0.0
        margins.append(180.0 + phase[index] + fraction * (phase[index + 1] - phase[index]))
    return min(margins)


def read_loop(folder, run):
    voltage_path = Path(folder) / f"loop_{run}_voltage.dat"
    current_path = Path(folder) / f"loop_{run}_current.dat"
    voltage = read_wrdata(voltage_path)
    current = read_wrdata(current_path)

    frequency = np.real(column(voltage, "frequency", voltage_path))
    if not np.allclose(frequency, np.real(column(current, "frequency", current_path))):
        raise MeasurementError(f"{voltage_path} and {current_path} hold different frequencies")

    gain = tian(column(voltage, DRIVER, voltage_path), column(voltage, RETURN, voltage_path),
                column(current, PROBE, current_path))
    return frequency, gain


def figures(folder):
    results = {}
    for config, run in MARGIN_RUNS.items():
        frequency, gain = read_loop(folder, run)
        results[f"pm_{config}_deg"] = phase_margin(frequency, gain)

    # Unity feedback through the closed switch, so the low-frequency loop gain is the amplifier's own.
    # The worst over the swing is the figure.
    gains = []
    for run in GAIN_RUNS:
        frequency, gain = read_loop(folder, run)
        gains.append(20 * np.log10(abs(gain[0])))
    results["a0_db"] = min(gains)
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 -m hespix.loop RUN_FOLDER")
    try:
        results = figures(argv[0])
    except (MeasurementError, OSError) as error:
        sys.exit(f"loop: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
