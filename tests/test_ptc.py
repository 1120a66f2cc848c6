"""Photon transfer on synthetic series with a known gain, on hand-made levels and on broken files."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hespix.ngspice import read_values
from hespix.ptc import (FRAMES, LEVELS, PhotonTransferError, main, photon_transfer, read_series, simulate_series,
                        write_series)

ROOT = Path(__file__).parents[1]
RESET = 1.4


def exact_series(levels, means, variances):
    """Two frames a level whose differences have exactly the given mean (V) and variance (V^2, ddof 1)."""
    rows = {"level": [], "frame": [], "reset_v": [], "signal_v": []}
    for level, mean, variance in zip(levels, means, variances):
        half_spread = math.sqrt(variance / 2)
        for frame, difference in enumerate((mean - half_spread, mean + half_spread)):
            rows["level"].append(level)
            rows["frame"].append(frame)
            rows["reset_v"].append(RESET)
            rows["signal_v"].append(RESET - difference)
    return {name: np.array(values) for name, values in rows.items()}


def swapped(series):
    return {**series, "reset_v": series["signal_v"], "signal_v": series["reset_v"]}


def small_series():
    return simulate_series([0, 100, 200], 3, 40e-6, 3.0)


# known gain
@pytest.mark.parametrize("gain, noise", [(40e-6, 3.0), (52e-6, 5.0)])
def test_synthetic_series_gives_its_gain(gain, noise):
    result = photon_transfer(simulate_series(LEVELS, FRAMES, gain, noise))
    assert result["conversion_gain"] == pytest.approx(gain, rel=0.02)

    # weighting each level by its scatter puts the read noise within 1% rms here, a plain fit within 10%
    assert result["read_noise_e"] == pytest.approx(noise, rel=0.03)
    assert list(result["levels"]) == list(LEVELS)
    assert np.all(result["frames"] == FRAMES)


def test_exact_line_is_recovered():
    gain, noise = 40e-6, 3.0
    levels = np.array([0.0, 50.0, 200.0, 500.0])
    means = gain * levels
    result = photon_transfer(exact_series(levels, means, gain * means + (noise * gain)**2))
    assert result["conversion_gain"] == pytest.approx(gain, rel=1e-9)
    assert result["read_noise_e"] == pytest.approx(noise, rel=1e-9)
    assert result["means"] == pytest.approx(means, rel=1e-9, abs=1e-15)


def test_negative_intercept_leaves_read_noise_unresolved(capsys, tmp_path):
    gain = 40e-6
    levels = np.array([50.0, 200.0, 500.0])
    means = gain * levels
    series = exact_series(levels, means, gain * means - (2 * gain)**2)
    result = photon_transfer(series)
    assert result["conversion_gain"] == pytest.approx(gain, rel=1e-9)
    assert result["intercept_v2"] == pytest.approx(-(2 * gain)**2, rel=1e-6)
    assert result["read_noise_e"] is None

    path = tmp_path / "ptc_unresolved.csv"
    write_series(path, series)
    assert main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "ptc_read_noise_e is not printed" in printed
    assert read_values(printed, ["ptc_cg_uv_per_e"])["ptc_cg_uv_per_e"] == pytest.approx(40.0, rel=1e-6)


def test_row_order_does_not_matter():
    series = simulate_series([0, 100, 300], 200, 40e-6, 3.0)
    order = np.random.default_rng(7).permutation(len(series["level"]))
    shuffled = {name: column[order] for name, column in series.items()}
    assert photon_transfer(shuffled)["conversion_gain"] == pytest.approx(
        photon_transfer(series)["conversion_gain"], rel=1e-9)


# the synthetic pixel
def test_signal_lies_below_reset():
    gain, noise = 40e-6, 3.0
    series = simulate_series([0, 500], FRAMES, gain, noise)
    dark, lit = series["level"] == 0, series["level"] == 500
    difference = series["reset_v"] - series["signal_v"]
    assert np.mean(series["signal_v"][lit]) < np.mean(series["reset_v"][lit])
    assert np.mean(difference[lit]) == pytest.approx(500 * gain, rel=0.01)

    # the read noise is split evenly between the samples
    assert np.std(difference[dark]) == pytest.approx(noise * gain, rel=0.03)
    assert np.std(series["reset_v"][dark]) == pytest.approx(noise * gain / math.sqrt(2), rel=0.03)
    assert np.std(series["signal_v"][dark]) == pytest.approx(noise * gain / math.sqrt(2), rel=0.03)


def test_seed_fixes_the_series():
    first, again = simulate_series([100], 5, 40e-6, 3.0), simulate_series([100], 5, 40e-6, 3.0)
    other = simulate_series([100], 5, 40e-6, 3.0, seed=2)
    assert all(np.array_equal(first[name], again[name]) for name in first)
    assert not np.array_equal(first["signal_v"], other["signal_v"])


@pytest.mark.parametrize("levels, frames, gain, noise", [
    ([100], 1, 40e-6, 3.0),
    ([-5, 100], 10, 40e-6, 3.0),
    ([100], 10, 0.0, 3.0),
    ([100], 10, 40e-6, -1.0),
])
def test_simulation_refuses_bad_arguments(levels, frames, gain, noise):
    with pytest.raises(PhotonTransferError):
        simulate_series(levels, frames, gain, noise)


# swapped sample edges
def test_swapped_edges_fail():
    series = simulate_series(LEVELS, 500, 40e-6, 3.0)
    with pytest.raises(PhotonTransferError, match="negative.*swapped"):
        photon_transfer(swapped(series))


@pytest.mark.parametrize("worse", [100.0, 200.0])
def test_swap_names_the_most_negative_level(worse):
    levels = np.array([0.0, 100.0, 200.0, 300.0])
    means = np.array([0.0, -1e-3, -1e-3, 12e-3])
    means[levels == worse] = -4e-3
    with pytest.raises(PhotonTransferError, match=f"2 of 4 levels, most so at level {worse:g} "):
        photon_transfer(exact_series(levels, means, np.full(4, 1e-8)))


def test_dark_level_below_zero_within_its_noise_passes():
    gain = 40e-6
    levels = np.array([0.0, 200.0, 500.0])
    variances = gain**2 * (levels + 9)
    means = gain * levels

    # with two frames the standard error is sqrt(variance / 2), so the dark mean lies 2 of them below zero
    means[0] = -2 * math.sqrt(variances[0] / 2)
    assert photon_transfer(exact_series(levels, means, variances))["conversion_gain"] > 0


# series that cannot be fitted
@pytest.mark.parametrize("levels, means, variances, message", [
    ([100.0], [4e-3], [1e-9], "too few levels"),
    ([100.0, 200.0], [4e-3, 4e-3], [1e-9, 2e-9], "same mean"),
    ([100.0, 200.0], [4e-3, 8e-3], [0.0, 0.0], "no noise"),
    ([100.0, 200.0], [4e-3, 8e-3], [2e-9, 1e-9], "variance falls"),
])
def test_unfit_series_fails(levels, means, variances, message):
    with pytest.raises(PhotonTransferError, match=message):
        photon_transfer(exact_series(levels, means, variances))


def test_level_of_one_frame_fails():
    series = exact_series([100.0, 200.0], [4e-3, 8e-3], [1e-9, 2e-9])
    single = {name: column[:3] for name, column in series.items()}
    with pytest.raises(PhotonTransferError, match="level 200 has 1 frame"):
        photon_transfer(single)


# files
def test_round_trip_keeps_the_values(tmp_path):
    series = simulate_series([0, 250], 4, 52e-6, 3.0)
    path = tmp_path / "ptc_series.csv"
    write_series(path, series)
    assert path.read_text().splitlines()[0] == "level,frame,reset_v,signal_v"
    back = read_series(path)
    for name in series:
        assert np.array_equal(back[name], series[name]), name
    assert back["frame"].dtype.kind == "i"


def test_columns_may_come_in_any_order(tmp_path):
    path = tmp_path / "ptc_series.csv"
    path.write_text("signal_v,level,reset_v,frame\n1.39,100,1.4,0\n1.38,100,1.4,1\n")
    series = read_series(path)
    assert list(series["frame"]) == [0, 1]
    assert list(series["signal_v"]) == [1.39, 1.38]


def garble(text, how):
    lines = text.splitlines()
    if how == "last row short":
        lines[-1] = ",".join(lines[-1].split(",")[:2])
    elif how == "cut in a number":
        return text[:-4]
    elif how == "row long":
        lines[3] += ",1.4"
    elif how == "not a number":
        lines[4] = lines[4].replace(",1.", ",1.O", 1)
    elif how == "nan":
        lines[4] = ",".join(lines[4].split(",")[:3] + ["nan"])
    elif how == "no signal_v":
        lines = [",".join(line.split(",")[:3]) for line in lines]
    elif how == "unknown column":
        lines = [line + ",0" for line in lines]
        lines[0] = lines[0].replace(",0", ",gain")
    elif how == "empty":
        return ""
    elif how == "blank":
        return "\n\n"
    elif how == "header only":
        lines = lines[:1]
    elif how == "one frame":
        lines.append("700.0,0,1.4,1.37")
    elif how == "repeated frame":
        lines.append(lines[-1])
    elif how == "fractional frame":
        lines[2] = lines[2].replace(",1,", ",1.5,", 1)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how, message", [
    ("last row short", r"line 10: 2 fields where the header has 4 \(the file looks cut short\)"),
    ("cut in a number", "line 10 has no line end"),
    ("row long", "line 4: 5 fields"),
    ("not a number", "line 5: reset_v '1.O.*' is not a number"),
    ("nan", "line 5: signal_v nan is not finite"),
    ("no signal_v", "line 1: the header has no signal_v column"),
    ("unknown column", "line 1: column 'gain' is repeated or not one of"),
    ("empty", "is empty"),
    ("blank", "is empty"),
    ("header only", "a header and no rows"),
    ("one frame", "line 11: level 700 has 1 frame"),
    ("repeated frame", "line 11: frame 2 of level 200 is there already"),
    ("fractional frame", "line 3: frame '1.5' is not a whole number"),
])
def test_garbled_file_fails(tmp_path, how, message):
    path = tmp_path / "ptc_series.csv"
    write_series(path, small_series())
    path.write_text(garble(path.read_text(), how))
    with pytest.raises(PhotonTransferError, match=f"ptc_series.csv.*{message}"):
        read_series(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PhotonTransferError, match="cannot read .*ptc_series.csv"):
        read_series(tmp_path / "ptc_series.csv")


# command line
def run(*arguments):
    return subprocess.run([sys.executable, "-m", "hespix.ptc", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_simulates_and_reads_back(tmp_path):
    path = tmp_path / "ptc_series.csv"
    written = run("--simulate", "--cg", "52e-6", "--read-noise", "4", "--frames", "2000", path)
    assert written.returncode == 0, written.stderr
    done = run(path)
    assert done.returncode == 0, done.stderr
    printed = read_values(done.stdout, ["ptc_cg_uv_per_e", "ptc_read_noise_e"])
    assert printed["ptc_cg_uv_per_e"] == pytest.approx(52.0, rel=0.05)
    assert printed["ptc_read_noise_e"] == pytest.approx(4.0, rel=0.2)


def test_command_fails_on_garbled_file(tmp_path):
    path = tmp_path / "ptc_series.csv"
    write_series(path, small_series())
    path.write_text(garble(path.read_text(), "last row short"))
    done = run(path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "ptc:" in done.stderr and "line 10" in done.stderr


def test_command_fails_on_swapped_edges(tmp_path, capsys):
    path = tmp_path / "ptc_series.csv"
    write_series(path, swapped(simulate_series([0, 200, 400], 100, 40e-6, 3.0)))
    assert main([str(path)]) != 0
    assert re.search("ptc_series.csv: .*negative.*swapped", capsys.readouterr().err)


def test_simulation_options_need_simulate(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main(["--cg", "40e-6", str(tmp_path / "ptc_series.csv")])
    assert stop.value.code != 0
