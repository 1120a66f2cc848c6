"""Tian loop gain, phase margin and the stability post script, on synthetic loops with known answers."""

import math
import subprocess
import sys

import numpy as np
import pytest

from hespix.loop import ABOVE_REST_MV, BELOW_REST_MV, figures, lowest_level, phase_margin, span_above_rest, tian
from hespix.ngspice import MeasurementError

FREQUENCY = np.logspace(0, 9, 181)


def two_pole(frequency, a0, f1, f2):
    s = 1j * np.asarray(frequency)
    return a0 / ((1 + s / f1) * (1 + s / f2))


def two_pole_margin(a0, f1, f2):
    low, high = f1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, a0, f1, f2)) > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / f1) + math.atan(low / f2))


def probe_runs(loop, output_admittance, load_admittance):
    """Voltage-run node voltages and current-run probe current of a loop whose transconductance gives loop."""
    transconductance = loop * (output_admittance + load_admittance)
    total = output_admittance + transconductance + load_admittance
    driver = -(transconductance + load_admittance) / total
    return driver, driver + 1, (output_admittance + transconductance) / total


def write_wrdata(path, frequency, columns):
    header = ["frequency"] + [name for name in columns for _ in (0, 1)]
    rows = [" ".join(f"{value:.10e}" for value in [f] + [part for name in columns for part in (columns[name][k].real, columns[name][k].imag)])
            for k, f in enumerate(frequency)]
    path.write_text(" " + " ".join(header) + "\n" + "\n".join(rows) + "\n")


REST = 0.55


TOP = ABOVE_REST_MV[-1]
CLIPPED = two_pole(FREQUENCY, 30, 300, 1e6)


def write_bench(folder, amplify, autozero, above=None, below=None):
    """Loop files and log of the deck; a level missing from above or below (by mV) gets the loop at rest,
    except the top of the sweep above rest, where the output has clipped unless above names it."""
    above, below = {TOP: CLIPPED, **(above or {})}, below or {}
    runs = {"amplify": amplify, "autozero_rest": autozero}
    runs.update({f"autozero_above{mv}": above.get(mv, autozero) for mv in ABOVE_REST_MV})
    runs.update({f"autozero_below{mv}": below.get(mv, autozero) for mv in BELOW_REST_MV})
    for run, loop in runs.items():
        driver, feedback, probe = probe_runs(loop, 2e-6 + 1j * FREQUENCY * 1e-12, 1e-6 + 1j * FREQUENCY * 3e-12)
        write_wrdata(folder / f"loop_{run}_voltage.dat", FREQUENCY,
                     {"v(outa)": driver, "v(fb)": feedback, "i(vprobe)": np.zeros_like(driver)})
        write_wrdata(folder / f"loop_{run}_current.dat", FREQUENCY,
                     {"v(outa)": np.ones_like(driver), "v(fb)": np.ones_like(driver), "i(vprobe)": probe})
    lines = [f"outa_autozero_rest_v = {REST}"]
    lines += [f"outa_autozero_above{mv}_v = {REST + mv / 1000:.4f}" for mv in ABOVE_REST_MV]
    lines += [f"outa_autozero_below{mv}_v = {REST - mv / 1000:.4f}" for mv in BELOW_REST_MV]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def falling_gain(a0_at_rest, db_per_step):
    """Loops below rest whose gain falls by db_per_step at each 25 mV step."""
    return {mv: two_pole(FREQUENCY, a0_at_rest * 10**(-db_per_step * (k + 1) / 20), 300, 1e6)
            for k, mv in enumerate(BELOW_REST_MV)}


# Tian's formula
@pytest.mark.parametrize("admittances", [(1.0, 1.0), (3.0, 0.2), (1e-6 + 2j, 5e-7 + 0.5j)])
def test_tian_recovers_the_loop(admittances):
    loop = two_pole(FREQUENCY, 2000, 300, 1e6)
    assert np.allclose(tian(*probe_runs(loop, *admittances)), loop, rtol=1e-9)


def test_tian_sees_a_loop_twice_as_large():
    loop = two_pole(FREQUENCY, 2000, 300, 1e6)
    measured = tian(*probe_runs(2 * loop, 1.0, 1.0))
    assert np.allclose(measured / loop, 2, rtol=1e-9)


# phase margin
def test_two_pole_margin():
    expected = two_pole_margin(2000, 300, 1e6)
    assert 50 < expected < 75
    assert phase_margin(FREQUENCY, two_pole(FREQUENCY, 2000, 300, 1e6)) == pytest.approx(expected, abs=0.5)


def test_margin_catches_a_factor_of_two():
    halved = phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000, 300, 1e6))
    assert halved == pytest.approx(two_pole_margin(1000, 300, 1e6), abs=0.5)
    assert halved - two_pole_margin(2000, 300, 1e6) > 5


def test_swapped_sign_fails():
    with pytest.raises(MeasurementError, match="not negative"):
        phase_margin(FREQUENCY, -two_pole(FREQUENCY, 2000, 300, 1e6))


def test_no_unity_crossing_fails():
    with pytest.raises(MeasurementError, match="never crosses"):
        phase_margin(FREQUENCY, 0.5 * np.ones_like(FREQUENCY, dtype=complex))


@pytest.mark.parametrize("first, last", [(-150.0, -100.0), (-100.0, -150.0)])
def test_least_margin_over_several_crossings(first, last):
    frequency = np.array([1.0, 10.0, 100.0, 1e3, 1e4, 1e5])
    magnitude = np.array([10.0, 10.0, 0.5, 2.0, 2.0, 0.1])
    phase = np.array([0.0, first, first, first, last, last])
    gain = magnitude * np.exp(1j * np.radians(phase))
    assert phase_margin(frequency, gain) == pytest.approx(30.0, abs=1e-9)


# post script
def test_figures_from_files(tmp_path):
    write_bench(tmp_path, two_pole(FREQUENCY, 120, 5e3, 20e6), two_pole(FREQUENCY, 2000, 300, 1e6))
    results = figures(tmp_path, 64, 70)
    assert results["pm_amplify_deg"] == pytest.approx(two_pole_margin(120, 5e3, 20e6), abs=0.5)
    assert results["pm_autozero_deg"] == pytest.approx(two_pole_margin(2000, 300, 1e6), abs=0.5)
    assert results["a0_db"] == pytest.approx(20 * math.log10(abs(two_pole(1.0, 2000, 300, 1e6))), abs=1e-6)


@pytest.mark.parametrize("low_gain, high_gain", [(500, 1500), (1500, 500)])
def test_dc_gain_is_the_worst_over_the_swing(tmp_path, low_gain, high_gain):
    write_bench(tmp_path, two_pole(FREQUENCY, 120, 5e3, 20e6), two_pole(FREQUENCY, 2000, 300, 1e6),
                above={200: two_pole(FREQUENCY, low_gain, 1200, 1e6), 550: two_pole(FREQUENCY, high_gain, 400, 1e6)})
    results = figures(tmp_path, 64, 70)
    assert results["a0_db"] == pytest.approx(20 * math.log10(500), abs=0.01)
    assert results["pm_autozero_deg"] == pytest.approx(two_pole_margin(2000, 300, 1e6), abs=0.5)


def test_levels_below_rest_stay_out_of_a0(tmp_path):
    write_bench(tmp_path, two_pole(FREQUENCY, 120, 5e3, 20e6), two_pole(FREQUENCY, 2000, 300, 1e6),
                below={300: two_pole(FREQUENCY, 10, 300, 1e6)})
    results = figures(tmp_path, 64, 70)
    assert results["a0_db"] == pytest.approx(20 * math.log10(2000), abs=0.01)
    assert results["a0_below300_db"] == pytest.approx(20, abs=0.01)


# lowest output level that holds the least gain
def test_floor_of_a_falling_gain(tmp_path):
    # 2000 at rest is 66.0 dB; 2 dB less each 25 mV step keeps 64 dB only at the first step below rest
    write_bench(tmp_path, two_pole(FREQUENCY, 120, 5e3, 20e6), two_pole(FREQUENCY, 2000, 300, 1e6),
                below=falling_gain(2000, 2.0))
    results = figures(tmp_path, 64, 70)
    assert results["outa_a0_floor_v"] == pytest.approx(REST - 0.025, abs=1e-6)
    assert results["a0_below25_db"] == pytest.approx(20 * math.log10(2000) - 2, abs=0.01)
    assert figures(tmp_path, 60, 70)["outa_a0_floor_v"] == pytest.approx(REST - 0.075, abs=1e-6)


@pytest.mark.parametrize("first, second", [(60.0, 70.0), (70.0, 60.0)])
def test_floor_stops_at_the_first_shortfall(first, second):
    levels = [0.55, 0.525, 0.5, 0.475]
    gains = [70.0, first, second, 70.0]
    assert lowest_level(levels, gains, 64) == (0.55 if first < 64 else 0.525)


def test_floor_absent_when_rest_falls_short(tmp_path, capsys):
    write_bench(tmp_path, two_pole(FREQUENCY, 120, 5e3, 20e6), two_pole(FREQUENCY, 1000, 300, 1e6))
    assert "outa_a0_floor_v" not in figures(tmp_path, 64, 70)
    result = run_post(tmp_path)
    assert result.returncode == 0
    assert "outa_a0_floor_v is not printed" in result.stdout


@pytest.mark.parametrize("levels", [[0.55, 0.6, 0.5], [0.55, 0.55, 0.5], [0.5, 0.525, 0.55]])
def test_levels_that_do_not_fall_fail(levels):
    with pytest.raises(MeasurementError, match="do not fall"):
        lowest_level(levels, [70.0] * len(levels), 64)


@pytest.mark.parametrize("run, gain", [("below100", 2000), ("above700", 10000)])
def test_garbled_level_fails(tmp_path, run, gain):
    write_bench(tmp_path, two_pole(FREQUENCY, 120, 5e3, 20e6), two_pole(FREQUENCY, gain, 300, 1e6))
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace(f"outa_autozero_{run}_v = ", f"outa_autozero_{run}_v = x"))
    with pytest.raises(MeasurementError, match=run):
        figures(tmp_path, 64, 70)
    assert run_post(tmp_path).returncode != 0


def test_swapped_levels_fail(tmp_path):
    write_bench(tmp_path, two_pole(FREQUENCY, 120, 5e3, 20e6), two_pole(FREQUENCY, 2000, 300, 1e6))
    log = tmp_path / "run.log"
    text = log.read_text()
    log.write_text(text.replace("below50_v", "belowX_v").replace("below75_v", "below50_v").replace("belowX_v", "below75_v"))
    with pytest.raises(MeasurementError, match="do not fall"):
        figures(tmp_path, 64, 70)


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "hespix.loop", str(folder)], capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    write_bench(tmp_path, two_pole(FREQUENCY, 120, 5e3, 20e6), two_pole(FREQUENCY, 2000, 300, 1e6))
    result = run_post(tmp_path)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    below = {f"a0_below{mv}_db" for mv in BELOW_REST_MV}
    assert set(printed) == {"pm_amplify_deg", "pm_autozero_deg", "a0_db", "outa_a0_floor_v"} | below
    assert float(printed["a0_db"]) == pytest.approx(66.02, abs=0.01)
    assert "a0_70db_span_v is not printed" in result.stdout
    assert float(printed["outa_a0_floor_v"]) == pytest.approx(REST - 0.3, abs=1e-4)


def test_missing_file_fails(tmp_path):
    write_bench(tmp_path, two_pole(FREQUENCY, 120, 5e3, 20e6), two_pole(FREQUENCY, 2000, 300, 1e6))
    (tmp_path / f"loop_autozero_above{TOP}_current.dat").unlink()
    with pytest.raises((MeasurementError, OSError)):
        figures(tmp_path, 64, 70)
    assert run_post(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    write_bench(tmp_path, two_pole(FREQUENCY, 120, 5e3, 20e6), two_pole(FREQUENCY, 2000, 300, 1e6))
    path = tmp_path / "loop_amplify_voltage.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        figures(tmp_path, 64, 70)
    assert run_post(tmp_path).returncode != 0


def test_missing_column_fails(tmp_path):
    write_bench(tmp_path, two_pole(FREQUENCY, 120, 5e3, 20e6), two_pole(FREQUENCY, 2000, 300, 1e6))
    path = tmp_path / "loop_autozero_rest_voltage.dat"
    path.write_text(path.read_text().replace("v(fb)", "v(xx)"))
    with pytest.raises(MeasurementError, match="v\\(fb\\)"):
        figures(tmp_path, 64, 70)


# span above rest that holds 70 dB
def test_span_of_a_falling_gain(tmp_path):
    # 10000 is 80 dB; 4 dB less each 50 mV step above 500 mV keeps 70 dB up to 600 mV above rest
    above = {mv: two_pole(FREQUENCY, 10000 * 10**(-4 * max(0, mv - 500) / 50 / 20), 300, 1e6) for mv in ABOVE_REST_MV}
    write_bench(tmp_path, two_pole(FREQUENCY, 120, 5e3, 20e6), two_pole(FREQUENCY, 10000, 300, 1e6), above=above)
    results = figures(tmp_path, 64, 70)
    assert results["a0_70db_span_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures(tmp_path, 64, 62)["a0_62db_span_v"] == pytest.approx(0.7, abs=1e-6)
    assert results["a0_db"] == pytest.approx(76, abs=0.01)
    result = run_post(tmp_path)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["a0_70db_span_v"]) == pytest.approx(0.6, abs=1e-4)


def test_a0_stops_at_the_old_swing(tmp_path):
    # a shortfall beyond 0.55 V above rest ends the span but leaves a0_db alone
    write_bench(tmp_path, two_pole(FREQUENCY, 120, 5e3, 20e6), two_pole(FREQUENCY, 10000, 300, 1e6),
                above={600: two_pole(FREQUENCY, 1000, 300, 1e6)})
    results = figures(tmp_path, 64, 70)
    assert results["a0_db"] == pytest.approx(80, abs=0.01)
    assert results["a0_70db_span_v"] == pytest.approx(0.55, abs=1e-6)


@pytest.mark.parametrize("first, second", [(60.0, 80.0), (80.0, 60.0)])
def test_span_stops_at_the_first_shortfall(first, second):
    levels = [0.5, 0.55, 0.6, 0.65]
    assert span_above_rest(levels, [80.0, first, second, 60.0], 70) == pytest.approx(0.0 if first < 70 else 0.05)


def test_span_absent_when_rest_falls_short():
    assert span_above_rest([0.5, 0.55, 0.6], [65.0, 80.0, 60.0], 70) is None


def test_span_that_reaches_the_top_of_the_sweep_fails(tmp_path):
    write_bench(tmp_path, two_pole(FREQUENCY, 120, 5e3, 20e6), two_pole(FREQUENCY, 10000, 300, 1e6),
                above={TOP: two_pole(FREQUENCY, 10000, 300, 1e6)})
    with pytest.raises(MeasurementError, match="top of the sweep"):
        figures(tmp_path, 64, 70)
    assert run_post(tmp_path).returncode != 0


def test_clipped_levels_past_the_span_are_allowed():
    assert span_above_rest([0.5, 0.55, 0.6, 0.6, 0.6], [80.0, 80.0, 50.0, 40.0, 40.0], 70) == pytest.approx(0.05)


def test_levels_above_rest_that_do_not_rise_fail():
    with pytest.raises(MeasurementError, match="do not rise"):
        span_above_rest([0.5, 0.55, 0.55, 0.6], [80.0, 80.0, 80.0, 50.0], 70)
