"""Loop gain by Tian's method, phase margin and DC loop gain from the stability bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

from hespix.ngspice import MeasurementError, read_log, read_wrdata

# loop runs of the deck: amplify, and auto-zero with OUT_A at rest and moved above and below it (mV)
MARGIN_RUNS = {"amplify": "amplify", "autozero": "autozero_rest"}
ABOVE_REST_MV = tuple(range(50, 1001, 50))
BELOW_REST_MV = tuple(range(25, 301, 25))
# a0_db is the least A0 from rest to 0.55 V above it
SWING_TOP_MV = 550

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


def dc_gain_db(folder, run):
    """Loop gain at the lowest frequency of a run, in dB. With the auto-zero switch closed the feedback is unity,
    so this is the amplifier's own gain at that output level."""
    frequency, gain = read_loop(folder, run)
    return 20 * np.log10(abs(gain[0]))


def levels_holding(levels, gains, least):
    """How many levels, counted from rest, all hold at least the least gain; the first shortfall ends the count."""
    if len(levels) != len(gains) or not levels:
        raise MeasurementError("each output level needs one gain")
    count = 0
    for gain in gains:
        if gain < least:
            break
        count += 1
    return count


def lowest_level(levels, gains, least):
    """Lowest output level reached from rest downwards through levels that all hold at least the least gain.

    levels and gains run from rest downwards in steps. Returns None where even the first falls short.
    """
    if np.any(np.diff(levels) >= 0):
        raise MeasurementError("the output levels below rest do not fall")
    count = levels_holding(levels, gains, least)
    return levels[count - 1] if count else None


def span_above_rest(levels, gains, least):
    """Span above rest, in V, over which every level from rest upwards holds at least the least gain.

    levels and gains run from rest upwards. Returns None where rest falls short. Where even the top level
    holds, the sweep stopped before the span ends, and that is an error. Past the first shortfall the output
    may clip, so only the levels up to it must rise.
    """
    count = levels_holding(levels, gains, least)
    if count == 0:
        return None
    if count == len(levels):
        raise MeasurementError(f"A0 holds {least:g} dB up to the top of the sweep at {levels[-1]:.3f} V; "
                               "the span above rest is not found")
    if np.any(np.diff(levels[:count + 1]) <= 0):
        raise MeasurementError("the output levels above rest do not rise")
    return levels[count - 1] - levels[0]


def figures(folder, least_gain_db, span_gain_db):
    results = {}
    for config, run in MARGIN_RUNS.items():
        frequency, gain = read_loop(folder, run)
        results[f"pm_{config}_deg"] = phase_margin(frequency, gain)

    rest = dc_gain_db(folder, "autozero_rest")
    above = {millivolts: dc_gain_db(folder, f"autozero_above{millivolts}") for millivolts in ABOVE_REST_MV}

    # the worst over the signal swing is the figure
    results["a0_db"] = min([rest] + [gain for millivolts, gain in above.items() if millivolts <= SWING_TOP_MV])

    # above rest, as far as the amplifier keeps span_gain_db
    names = ["outa_autozero_rest_v"] + [f"outa_autozero_above{millivolts}_v" for millivolts in ABOVE_REST_MV]
    printed = read_log(Path(folder) / "run.log", names)
    levels = [printed[name] for name in names]
    span = span_above_rest(levels, [rest, *above.values()], span_gain_db)
    if span is not None:
        results[f"a0_{span_gain_db:g}db_span_v"] = span

    # below rest, where the folding cascode runs out of headroom
    names = ["outa_autozero_rest_v"] + [f"outa_autozero_below{millivolts}_v" for millivolts in BELOW_REST_MV]
    printed = read_log(Path(folder) / "run.log", names)
    levels = [printed[name] for name in names]
    gains = [rest]
    for millivolts in BELOW_REST_MV:
        gains.append(dc_gain_db(folder, f"autozero_below{millivolts}"))
        results[f"a0_below{millivolts}_db"] = gains[-1]
    lowest = lowest_level(levels, gains, least_gain_db)
    if lowest is not None:
        results["outa_a0_floor_v"] = lowest
    return results


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hespix.loop", description=__doc__.splitlines()[0])
    parser.add_argument("run_folder")
    parser.add_argument("--least-gain-db", type=float, default=64.0,
                        help="A0 that the lowest output level must still hold")
    parser.add_argument("--span-gain-db", type=float, default=70.0,
                        help="A0 that every level of the span above rest must hold")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(sys.argv[1:] if argv is None else argv)
    try:
        results = figures(options.run_folder, options.least_gain_db, options.span_gain_db)
    except (MeasurementError, OSError) as error:
        sys.exit(f"loop: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}" if name.endswith("_v") else f"{name} = {value:.3f}")
    if "outa_a0_floor_v" not in results:
        print(f"outa_a0_floor_v is not printed: A0 at rest is under {options.least_gain_db:g} dB")
    if f"a0_{options.span_gain_db:g}db_span_v" not in results:
        print(f"a0_{options.span_gain_db:g}db_span_v is not printed: A0 at rest is under {options.span_gain_db:g} dB")


if __name__ == "__main__":
    main()
