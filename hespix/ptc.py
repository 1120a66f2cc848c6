"""Photon transfer of the channel: Poisson charges in, CDS variance against mean, slope to conversion gain."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from hespix.ngspice import MeasurementError

COLUMNS = ("level", "frame", "reset_v", "signal_v")
SEED = 1
LEVELS = tuple(range(0, 501, 50))
FRAMES = 10000
FEWEST_FRAMES = 2
FEWEST_LEVELS = 2

# a level whose mean signal lies further below zero than this, in standard errors, has its sample edges swapped
SWAP_STANDARD_ERRORS = 3.0


class PhotonTransferError(MeasurementError):
    """A photon-transfer series that is missing, garbled or does not behave as a packet of electrons does."""


def simulate_series(levels_e, frames, conversion_gain, read_noise_e, reset_level=1.4, seed=SEED):
    """Reset and signal samples of a pixel lit at each mean level, `frames` frames a level.

    Each frame holds n ~ Poisson(level) electrons, drawn with numpy.random.default_rng(seed), and its signal
    sample lies CG * n below the reset sample. The read noise is split evenly between the two samples, each
    carrying read_noise_e * CG / sqrt(2) rms, so that their difference carries read_noise_e * CG rms. Rows run
    level by level in the order given, frames 0 to frames - 1 within each.
    """
    levels = np.asarray(levels_e, dtype=float).ravel()
    if levels.size == 0 or not np.all(np.isfinite(levels)) or np.any(levels < 0):
        raise PhotonTransferError("the levels must be finite and not negative, and there must be one at least")
    if int(frames) != frames or frames < FEWEST_FRAMES:
        raise PhotonTransferError(f"{frames} frames a level: need a whole number of {FEWEST_FRAMES} or more")
    if not (math.isfinite(conversion_gain) and conversion_gain > 0):
        raise PhotonTransferError(f"conversion gain {conversion_gain} V/e- is not positive")
    if not (math.isfinite(read_noise_e) and read_noise_e >= 0):
        raise PhotonTransferError(f"read noise {read_noise_e} e- is negative or not finite")

    rng = np.random.default_rng(seed)
    frames = int(frames)
    level = np.repeat(levels, frames)
    electrons = rng.poisson(level)
    sample_noise = read_noise_e * conversion_gain / math.sqrt(2)
    reset = reset_level + rng.normal(0.0, sample_noise, level.size)
    signal = reset_level - conversion_gain * electrons + rng.normal(0.0, sample_noise, level.size)
    return {"level": level, "frame": np.tile(np.arange(frames), levels.size), "reset_v": reset, "signal_v": signal}


def write_series(path, series):
    """A series as CSV under a header line, each float at full precision so that it reads back unchanged."""
    columns = checked_columns(series)
    lines = [",".join(COLUMNS)]
    for level, frame, reset, signal in zip(*(columns[name] for name in COLUMNS)):
        lines.append(f"{float(level)!r},{int(frame)},{float(reset)!r},{float(signal)!r}")
    try:
        Path(path).write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise PhotonTransferError(f"cannot write {path}: {error.strerror}") from None


def read_series(path):
    """The series in a CSV file of level, frame, reset_v and signal_v in any column order.

    Blank lines are skipped. Every other line must hold one finite number a column, the frame a whole one. Each
    level needs two frames or more, and no frame may repeat within a level. The file must end with a line end,
    since a file cut short in its last number would otherwise read as a good one.
    """
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise PhotonTransferError(f"cannot read {path}: {error.strerror}") from None

    # header
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise PhotonTransferError(f"{path} is empty")
    header_number, header_line = lines[0]
    header = [name.strip() for name in header_line.split(",")]
    for name in COLUMNS:
        if name not in header:
            raise PhotonTransferError(f"{path} line {header_number}: the header has no {name} column")
    for name in header:
        if name not in COLUMNS or header.count(name) > 1:
            raise PhotonTransferError(f"{path} line {header_number}: column {name!r} is repeated or not one of "
                                      f"{','.join(COLUMNS)}")
    if len(lines) == 1:
        raise PhotonTransferError(f"{path} holds a header and no rows")

    # rows
    values = {name: [] for name in COLUMNS}
    last_number = lines[-1][0]
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(header):
            cut = " (the file looks cut short)" if number == last_number else ""
            raise PhotonTransferError(f"{path} line {number}: {len(fields)} fields where the header has "
                                      f"{len(header)}{cut}")
        for name, field in zip(header, fields):
            values[name].append(parse_field(field, name, f"{path} line {number}"))
    if not text.endswith(("\n", "\r")):
        raise PhotonTransferError(f"{path} line {last_number} has no line end, so the file looks cut short")

    # frames of each level
    seen, first_line = {}, {}
    for (number, _), level, frame in zip(lines[1:], values["level"], values["frame"]):
        frames = seen.setdefault(level, set())
        if frame in frames:
            raise PhotonTransferError(f"{path} line {number}: frame {frame} of level {level:g} is there already")
        frames.add(frame)
        first_line.setdefault(level, number)
    for level, frames in seen.items():
        if len(frames) < FEWEST_FRAMES:
            raise PhotonTransferError(f"{path} line {first_line[level]}: level {level:g} has {len(frames)} frame, "
                                      f"fewer than {FEWEST_FRAMES}")

    series = {name: np.array(values[name], dtype=float) for name in COLUMNS}
    series["frame"] = np.array(values["frame"], dtype=int)
    return series


def parse_field(field, name, where):
    text = field.strip()
    if name == "frame":
        try:
            return int(text)
        except ValueError:
            raise PhotonTransferError(f"{where}: frame {text!r} is not a whole number") from None
    try:
        value = float(text)
    except ValueError:
        raise PhotonTransferError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PhotonTransferError(f"{where}: {name} {text} is not finite")
    return value


def checked_columns(series):
    """The four columns of a series as arrays of one length, all finite."""
    columns = {}
    for name in COLUMNS:
        if name not in series:
            raise PhotonTransferError(f"the series has no {name} column")
        columns[name] = np.asarray(series[name], dtype=float).ravel()
        if not np.all(np.isfinite(columns[name])):
            raise PhotonTransferError(f"the {name} column holds a value that is not finite")
    if not np.all(columns["frame"] == np.round(columns["frame"])):
        raise PhotonTransferError("the frame column holds a number that is not whole")
    lengths = {len(column) for column in columns.values()}
    if len(lengths) != 1:
        raise PhotonTransferError(f"the columns of the series differ in length: {sorted(lengths)}")
    return columns


def photon_transfer(series):
    """Conversion gain and read noise from the mean and variance of reset_v - signal_v at each level.

    The result holds conversion_gain in V/e- (the slope of variance against mean), read_noise_e (the square
    root of the intercept over the slope), intercept_v2, and per level the levels, frames, means (V) and
    variances (V^2, ddof 1). Where the line meets zero signal at a variance of zero or below, the series does
    not resolve the read noise and read_noise_e is None.
    """
    columns = checked_columns(series)
    difference = columns["reset_v"] - columns["signal_v"]
    levels, group = np.unique(columns["level"], return_inverse=True)
    frames = np.bincount(group)
    if len(levels) < FEWEST_LEVELS:
        raise PhotonTransferError(f"the series has too few levels ({len(levels)}) to fit a line through")
    if np.any(frames < FEWEST_FRAMES):
        level = levels[np.argmin(frames)]
        raise PhotonTransferError(f"level {level:g} has {frames.min()} frame, fewer than {FEWEST_FRAMES}")

    means = np.array([difference[group == index].mean() for index in range(len(levels))])
    variances = np.array([difference[group == index].var(ddof=1) for index in range(len(levels))])
    check_sign(levels, frames, means, variances)
    if np.ptp(means) == 0:
        raise PhotonTransferError("every level has the same mean signal, so there is no slope to fit")
    if not np.any(variances > 0):
        raise PhotonTransferError("the signal is the same in every frame of every level, so there is no noise to fit")

    slope, intercept = fit_line(means, variances, frames)
    if not slope > 0:
        raise PhotonTransferError(f"the variance falls as the signal grows (slope {slope:.4g} V), which charge "
                                  f"does not do")

    return {
        "conversion_gain": float(slope),
        "read_noise_e": math.sqrt(intercept) / slope if intercept > 0 else None,
        "intercept_v2": float(intercept),
        "levels": levels,
        "frames": frames,
        "means": means,
        "variances": variances,
    }


def check_sign(levels, frames, means, variances):
    """Fails where a level's mean signal lies below zero by more than its noise explains."""
    standard_errors = np.sqrt(variances / frames)
    with np.errstate(divide="ignore", invalid="ignore"):
        below = np.where(means < 0, -means / standard_errors, 0.0)
    negative = below > SWAP_STANDARD_ERRORS
    if np.any(negative):
        worst = np.argmax(below)
        raise PhotonTransferError(
            f"the signal reset_v - signal_v is negative at {np.count_nonzero(negative)} of {len(levels)} levels, "
            f"most so at level {levels[worst]:g} ({means[worst] * 1e3:.4g} mV, {below[worst]:.3g} standard errors "
            f"below zero), so the reset and signal sample edges are probably swapped")


def fit_line(means, variances, frames):
    """Slope and intercept of variance against mean by least squares, each level weighted by its scatter.

    A variance from n frames scatters by sqrt(2 / (n - 1)) of its true value, so a plain fit lets the brightest
    levels set the line and leaves the intercept, and with it the read noise, poorly known. The true variances
    are taken from a first plain fit, floored at the smallest variance seen, so that no weight is unbounded.
    """
    slope, intercept = np.polyfit(means, variances, 1)
    expected = np.maximum(slope * means + intercept, variances[variances > 0].min())
    slope, intercept = np.polyfit(means, variances, 1, w=np.sqrt((frames - 1) / 2) / expected)
    return float(slope), float(intercept)


def positive(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def not_negative(text):
    value = float(text)
    if not (math.isfinite(value) and value >= 0):
        raise argparse.ArgumentTypeError(f"{text} is negative or not a number")
    return value


def level_list(text):
    try:
        return [not_negative(word) for word in text.split(",")]
    except (ValueError, argparse.ArgumentTypeError):
        raise argparse.ArgumentTypeError(f"{text} is not a list of levels in e-, such as 0,100,200") from None


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hespix.ptc", description=__doc__.splitlines()[0])
    parser.add_argument("series", help="CSV of level,frame,reset_v,signal_v to read, or to write with --simulate")
    parser.add_argument("--simulate", action="store_true", help="write a synthetic series instead of reading one")
    parser.add_argument("--cg", type=positive, help="V/e-, with --simulate")
    parser.add_argument("--read-noise", type=not_negative, help="e- rms, with --simulate")
    parser.add_argument("--levels", type=level_list, help=f"e-, with --simulate (default {LEVELS[0]} to "
                                                          f"{LEVELS[-1]} in steps of {LEVELS[1] - LEVELS[0]})")
    parser.add_argument("--frames", type=int, help=f"frames a level, with --simulate (default {FRAMES})")
    parser.add_argument("--seed", type=int, help=f"with --simulate (default {SEED})")
    options = parser.parse_args(argv)

    extras = [option for option in ("cg", "read_noise", "levels", "frames", "seed")
              if getattr(options, option) is not None]
    if not options.simulate and extras:
        parser.error(f"--{extras[0].replace('_', '-')} goes with --simulate only")
    if options.simulate and (options.cg is None or options.read_noise is None):
        parser.error("--simulate needs --cg and --read-noise")
    return options


def main(argv=None):
    options = parse(sys.argv[1:] if argv is None else argv)

    try:
        if options.simulate:
            levels = LEVELS if options.levels is None else options.levels
            frames = FRAMES if options.frames is None else options.frames
            seed = SEED if options.seed is None else options.seed
            series = simulate_series(levels, frames, options.cg, options.read_noise, seed=seed)
            write_series(options.series, series)
            return 0
        series = read_series(options.series)
    except MeasurementError as error:
        print(f"ptc: {error}", file=sys.stderr)
        return 1

    try:
        result = photon_transfer(series)
    except MeasurementError as error:
        print(f"ptc: {options.series}: {error}", file=sys.stderr)
        return 1

    print(f"ptc_cg_uv_per_e = {result['conversion_gain'] * 1e6:.6g}")
    if result["read_noise_e"] is None:
        print(f"ptc_read_noise_e is not printed: the line meets zero signal at a variance of "
              f"{result['intercept_v2']:.3g} V^2, so the series does not resolve the read noise")
    else:
        print(f"ptc_read_noise_e = {result['read_noise_e']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
