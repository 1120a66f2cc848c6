"""Datasheet plots of the channel from a sign-off run folder."""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hespix.ngspice import MeasurementError, read_log, read_text  # noqa: E402
from hespix.noise import CDS_INTERVAL, read_spectrum  # noqa: E402
from hespix.ptc import fit_line  # noqa: E402

DEFAULT_RUN = "build/signoff/hespix"
DEFAULT_OUT = "doc"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
ELECTRONS = (0, 50, 250, 500)
READ_NOISE_LIMIT = 5.0
BUDGET_TERMS = (("budget_flicker_e", "follower 1/f"), ("budget_thermal_e", "follower thermal"),
                ("budget_amplifier_e", "amplifier thermal"), ("budget_clamp_e", "clamp kT/C"),
                ("budget_hold_e", "hold kT/C"), ("budget_dark_e", "sense-node dark shot"),
                ("budget_residue_e", "auto-zero kT/C residue"))
SIZE = (6.4, 4.2)
DPI = 100
STYLE = {"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "axes.grid": True, "grid.alpha": 0.3,
         "lines.linewidth": 1.4, "lines.markersize": 4}

# a note above each cell of a bench's cells.spice, "* colamp, extracted by Magic" or "* cds"
CELL_NOTE = re.compile(r"^\* (\w+)(, extracted\b.*)?$", re.MULTILINE)

# the bench's integral is exact between its points, the one drawn here a trapezoid on a finer grid
INTEGRAL_TOLERANCE = 1e-3
# values.csv carries six significant digits
TABLE_TOLERANCE = 1e-4


def read_table_values(path):
    """{(row, where): value} from the sign-off values table."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise MeasurementError(f"{path} holds no rows")
    missing = {"row", "where", "value"} - set(lines[0])
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(sorted(missing))}")

    values = {}
    for number, line in enumerate(lines, 2):
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise MeasurementError(f"{path} line {number}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path} line {number}: value {line['value']} is not finite")
        values[(line["row"], line["where"])] = value
    return values


def bench_values(path, names):
    try:
        return read_log(path, names)
    except MeasurementError as error:
        message = str(error)
        raise MeasurementError(message if str(path) in message else f"{path}: {message}") from None


def table_value(values, row, corner, path):
    if (row, corner) not in values:
        raise MeasurementError(f"{path} has no {row} row at {corner}")
    return values[(row, corner)]


def channel_netlist(path):
    """Which cells of a bench's netlist are extracted and which are schematics."""
    cells = CELL_NOTE.findall(read_text(path))
    if not cells:
        raise MeasurementError(f"{path} has no cell notes to tell extracted cells from schematics")
    extracted = [name for name, note in cells if note]
    schematic = [name for name, note in cells if not note]
    if not schematic:
        return "extracted channel"
    if not extracted:
        return "schematic channel"
    return f"{', '.join(extracted)} extracted, {', '.join(schematic)} schematic"


def read_model(run, corner):
    path = run / "spec" / "model" / corner / "model.json"
    try:
        return json.loads(path.read_text()), path
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from None


def model_entry(record, path, keys):
    for key in keys:
        if not isinstance(record, dict) or key not in record:
            raise MeasurementError(f"{path} has no {'.'.join(keys)}")
        record = record[key]
    return record


def model_value(record, path, *keys):
    """A finite number found under keys in a model record."""
    value = model_entry(record, path, keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{path}: {'.'.join(keys)} = {value!r} is not a finite number")
    return float(value)


def model_array(record, path, *keys):
    """A finite numeric array found under keys in a model record."""
    try:
        array = np.array(model_entry(record, path, keys), dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{path}: {'.'.join(keys)} is not an array of numbers") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasurementError(f"{path}: {'.'.join(keys)} is empty or holds a value that is not finite")
    return array


def new_figure(footer):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    figure.text(0.01, 0.012, f"generated by doc/datasheet_plots.py from {footer}", fontsize=6.5, color="0.4")
    return figure, axes


def save(figure, out, name):
    # no matplotlib version in the file, so that another version drawing the same pixels writes the same bytes
    metadata = {"Description": "generated by doc/datasheet_plots.py", "Software": None}
    figure.savefig(out / name, dpi=DPI, metadata=metadata)
    plt.close(figure)


def plot_transfer(run, table, footer, out):
    table_path = run / "spec" / "values.csv"
    figure, axes = new_figure(footer)
    names = ["out_hold_warm"] + [f"out_hold_r{electrons}" for electrons in ELECTRONS]
    signals, netlists = {}, set()
    for corner in CORNERS:
        values = bench_values(run / "spec" / "readout" / corner / "run.log", names)
        signals[corner] = np.array([values[f"out_hold_r{electrons}"] - values["out_hold_warm"]
                                    for electrons in ELECTRONS]) * 1e3
        reported = table_value(table, "readout", corner, table_path)
        if not math.isclose(abs(signals[corner][-1]), reported, rel_tol=TABLE_TOLERANCE):
            raise MeasurementError(f"readout at {corner}: the log gives {abs(signals[corner][-1]):.6g} mV for "
                                   f"{ELECTRONS[-1]} e-, {table_path} {reported:.6g} mV")
        netlists.add(channel_netlist(run / "spec" / "readout" / corner / "cells.spice"))

    # the held output moves one way for every corner; the plot shows the size of the CDS signal
    signs = {corner: np.sign(signal[-1]) for corner, signal in signals.items()}
    if len(set(signs.values())) != 1 or 0 in signs.values():
        raise MeasurementError(f"the {ELECTRONS[-1]} e- signal does not have one sign over the corners: {signs}")
    signals = {corner: signs[CORNERS[0]] * signal for corner, signal in signals.items()}

    for corner, signal in signals.items():
        slope = np.polyfit(ELECTRONS, signal, 1)[0]
        axes.plot(ELECTRONS, signal, marker="o", label=f"{corner}: {slope:.3f} mV/e-")
    axes.set_xlabel("charge packet (e-)")
    axes.set_ylabel("CDS signal on the ADC capacitor (mV)")
    axes.set_title(f"CDS output on the 200 fF ADC capacitor, less the steady dark row\n"
                   f"readout bench of the sign-off run: {' / '.join(sorted(netlists))}")
    axes.legend(title="corner: slope of the fit", loc="upper left")
    axes.set_xlim(left=0)
    axes.set_ylim(bottom=min(0, min(signal.min() for signal in signals.values())))
    save(figure, out, "plot_transfer.png")


def plot_noise_budget(run, table, footer, out):
    table_path = run / "spec" / "values.csv"
    figure, axes = new_figure(footer)
    colors = plt.get_cmap("tab10").colors
    legend = {}
    for position, corner in enumerate(CORNERS):
        record, path = read_model(run, corner)
        terms = [model_value(record, path, "figures", key) for key, _ in BUDGET_TERMS]
        total = model_value(record, path, "figures", "budget_total_e")
        if not math.isclose(math.sqrt(sum(term**2 for term in terms)), total, rel_tol=1e-6):
            raise MeasurementError(f"{path}: the budget terms do not add in quadrature to budget_total_e")

        # each segment is the term's share of the noise power, so the bar stands at the total in e- rms
        bottom = 0.0
        for (_, label), term, color in zip(BUDGET_TERMS, terms, colors):
            height = term**2 / total
            legend[label] = axes.bar(position, height, 0.5, bottom=bottom, color=color)
            bottom += height
        axes.text(position, total + 0.08, f"{total:.2f}", ha="center", fontsize=7)

        bench_path = run / "spec" / "noise" / corner / "post.log"
        bench = bench_values(bench_path, ["read_noise_e"])["read_noise_e"]
        reported = table_value(table, "read_noise", corner, table_path)
        if not math.isclose(bench, reported, rel_tol=TABLE_TOLERANCE):
            raise MeasurementError(f"read noise at {corner}: {bench_path} gives {bench:.6g} e-, {table_path} "
                                   f"{reported:.6g} e-")
        legend["noise bench"] = axes.plot(position + 0.38, bench, marker="D", color="black", linestyle="none")[0]
        axes.text(position + 0.38, bench + 0.12, f"{bench:.2f}", ha="center", fontsize=7)

    legend[f"limit {READ_NOISE_LIMIT:g} e-"] = axes.axhline(READ_NOISE_LIMIT, color="red", linestyle="--",
                                                            linewidth=1)
    axes.set_xticks(np.arange(len(CORNERS)) + 0.1, CORNERS)
    axes.set_xlim(-0.5, len(CORNERS) - 0.3)
    axes.set_ylim(0, READ_NOISE_LIMIT * 1.35)
    axes.set_ylabel("input-referred read noise (e- rms)")
    axes.set_title("Read noise estimates by corner: model budget (bars, terms in quadrature, segments in\n"
                   "proportion to noise power) and the sign-off noise bench (diamonds), which also holds\n"
                   "the amplifier's own noise frozen at auto-zero, left out of the model")
    axes.legend(legend.values(), legend.keys(), loc="upper left", ncol=3)
    save(figure, out, "plot_noise_budget.png")


def plot_noise_spectrum(run, footer, out):
    folder = run / "spec" / "noise" / "tt"
    frequency, density = read_spectrum(folder / "noise_outa.dat")
    bench = bench_values(folder / "post.log", ["charge_gain_uv_per_e", "noise_ota_path_e", "read_noise_e"])
    charge_gain = bench["charge_gain_uv_per_e"] * 1e-6
    if charge_gain <= 0:
        raise MeasurementError(f"{folder / 'post.log'}: charge_gain_uv_per_e is not positive")

    # The weight swings with a period of 1/T in f, far finer than the bench's grid at high frequency. The power
    # is taken as linear in f between the bench's points, as the bench takes it.
    fine = np.geomspace(frequency[0], frequency[-1], 60000)
    weighted = np.interp(fine, frequency, density**2) * 4 * np.sin(math.pi * fine * CDS_INTERVAL)**2
    steps = (weighted[1:] + weighted[:-1]) / 2 * np.diff(fine)
    cumulative = np.sqrt(np.concatenate(([0.0], np.cumsum(steps)))) / charge_gain
    if not math.isclose(cumulative[-1], bench["noise_ota_path_e"], rel_tol=INTEGRAL_TOLERANCE):
        raise MeasurementError(f"the CDS-weighted integral gives {cumulative[-1]:.4g} e-, the bench's "
                               f"noise_ota_path_e {bench['noise_ota_path_e']:.4g} e-: another CDS interval?")

    figure, axes = new_figure(footer)
    axes.loglog(fine, np.sqrt(weighted) / charge_gain, color="tab:orange", linewidth=0.4,
                label="weighted by CDS, |H|^2 = 4 sin^2(pi f T)")
    axes.loglog(frequency, density / charge_gain, color="tab:blue", label="at OUT_A, referred to the sense node")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (e- / sqrt(Hz))")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(bottom=float(density.min() / charge_gain) / 10)

    integral = axes.twinx()
    integral.semilogx(fine, cumulative, color="black", linestyle="--", label="cumulative, CDS-weighted")
    integral.set_ylabel("cumulative CDS-weighted noise (e- rms)")
    integral.set_ylim(0, cumulative[-1] * 1.25)
    integral.grid(False)

    lines = axes.get_legend_handles_labels()
    twin_lines = integral.get_legend_handles_labels()
    axes.legend(lines[0] + twin_lines[0], lines[1] + twin_lines[1], loc="lower left")
    axes.set_title(f"Noise bench at tt, T = {CDS_INTERVAL * 1e6:g} us: CDS-weighted {cumulative[-1]:.2f} e- rms,\n"
                   f"read noise with the kT/C terms {bench['read_noise_e']:.2f} e- rms (an estimate)")
    save(figure, out, "plot_noise_spectrum.png")


def plot_ptc(run, footer, out):
    record, path = read_model(run, "tt")
    means = model_array(record, path, "ptc", "means")
    variances = model_array(record, path, "ptc", "variances")
    levels = model_array(record, path, "ptc", "levels")
    if not means.ndim == variances.ndim == levels.ndim == 1 or not len(means) == len(variances) == len(levels):
        raise MeasurementError(f"{path}: ptc levels, means and variances are not lists of one length")
    if len(means) < 2:
        raise MeasurementError(f"{path}: ptc holds fewer than two levels")
    model_gain = model_value(record, path, "figures", "model_cg_uv_per_e")

    # every level of the series has the same number of frames, which then drops out of the weights
    slope, intercept = fit_line(means, variances, np.full(len(means), 2.0))
    if not slope > 0:
        raise MeasurementError(f"{path}: the photon-transfer fit has a slope of {slope:.4g} V, not positive")
    read_noise = f"{math.sqrt(intercept) / slope:.2f} e-" if intercept > 0 else "not resolved (intercept <= 0)"

    figure, axes = new_figure(footer)
    span = np.array([0, means.max()])
    axes.plot(means * 1e3, variances * 1e6, marker="o", linestyle="none",
              label=f"model series, {levels.min():g} to {levels.max():g} e-")
    axes.plot(span * 1e3, (slope * span + intercept) * 1e6, color="black", linewidth=1,
              label=f"fit: slope {slope * 1e6:.2f} uV/e- (model conversion gain {model_gain:.2f} uV/e-),\n"
                    f"read noise from the intercept {read_noise}")
    axes.set_xlabel("mean CDS signal (mV)")
    axes.set_ylabel("variance (mV^2)")
    axes.set_xlim(left=min(0, means.min() * 1e3))
    axes.set_ylim(bottom=0)
    axes.set_title("Photon transfer at tt, from the model\n"
                   "(synthetic Poisson series at the model's gain and read noise)")
    axes.legend(loc="upper left")
    save(figure, out, "plot_ptc.png")


def plot_sweep(run, footer, out):
    record, path = read_model(run, "tt")
    widths = model_array(record, path, "sweep", "widths_um")
    lengths = model_array(record, path, "sweep", "lengths_um")
    noise = model_array(record, path, "sweep", "noise_e")
    tau = model_array(record, path, "sweep", "tau_s")
    limit = model_value(record, path, "sweep", "tau_limit_s")
    shape = (len(widths), len(lengths))
    if widths.ndim != 1 or lengths.ndim != 1 or noise.shape != shape or tau.shape != shape:
        raise MeasurementError(f"{path}: sweep noise_e and tau_s are not {shape[0]} widths by {shape[1]} lengths")
    drawn_width = model_value(record, path, "follower", "width_um")
    drawn_length = model_value(record, path, "follower", "length_um")
    drawn_noise = model_value(record, path, "figures", "budget_total_e")
    optimum = model_value(record, path, "figures", "optimum_length_um")

    figure, axes = new_figure(footer)
    colors = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(widths)))
    for width, row, row_tau, color in zip(widths, noise, tau, colors):
        axes.plot(lengths, row, color=color, linestyle=":", linewidth=1)
        axes.plot(lengths, np.ma.masked_where(row_tau > limit, row), color=color, label=f"W {width:.2f} um")
    axes.plot([], [], color="0.3", linestyle=":", linewidth=1, label=f"tau > {limit * 1e9:.0f} ns, unsettled")
    axes.plot(drawn_length, drawn_noise, marker="*", markersize=11, color="red", linestyle="none",
              label=f"drawn W/L {drawn_width:.2f}/{drawn_length:.2f} um, {drawn_noise:.2f} e-")
    axes.axvline(optimum, color="red", linestyle="--", linewidth=1,
                 label=f"Equation 5 optimum L {optimum:.2f} um")
    axes.set_xscale("log")
    axes.set_xticks([0.35, 0.5, 0.7, 1, 1.5, 2, 3], ["0.35", "0.5", "0.7", "1", "1.5", "2", "3"])
    axes.set_xticks([], minor=True)
    axes.set_xlabel("follower length L (um)")
    axes.set_ylabel("read noise (e- rms)")
    axes.set_ylim(bottom=0)
    axes.set_title("Read noise against follower size at tt, from the model\n"
                   "(column time constant over the row's settling limit dotted)")
    axes.legend(loc="upper left", ncol=2)
    save(figure, out, "plot_sweep.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", help=f"sign-off run folder, {DEFAULT_RUN} of the project by default")
    parser.add_argument("--out", help=f"folder for the pictures, {DEFAULT_OUT} of the project by default")
    options = parser.parse_args(argv)
    run = Path(options.run) if options.run else ROOT / DEFAULT_RUN
    out = Path(options.out) if options.out else ROOT / DEFAULT_OUT
    footer = options.run or DEFAULT_RUN

    plt.rcdefaults()
    plt.rcParams.update(STYLE)
    try:
        for folder, what in ((run, "run folder"), (out, "output folder")):
            if not folder.is_dir():
                raise MeasurementError(f"the {what} {folder} does not exist")
        table = read_table_values(run / "spec" / "values.csv")
        plot_transfer(run, table, footer, out)
        plot_noise_budget(run, table, footer, out)
        plot_noise_spectrum(run, footer, out)
        plot_ptc(run, footer, out)
        plot_sweep(run, footer, out)
    except (MeasurementError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
