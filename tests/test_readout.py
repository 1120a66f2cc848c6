"""Readout figures on bench logs with chosen values."""

import subprocess
import sys
from pathlib import Path

import pytest

from hespix.ngspice import MeasurementError, read_values
from hespix.readout import PAIRS, figures, names

ROOT = Path(__file__).parents[1]

CONVERSION_GAIN = 50e-6
GAINS = {50: 16 * 0.99, 250: 16 * 1.02, 500: 16 * 0.965}


def bench_values(gains=GAINS, pairs=None):
    """Values a readout deck would print for a 50 uV/e- pixel and the given column gains."""
    values = {}
    for electrons in (0, 50, 250, 500):
        # the dark row still moves the column 2 mV and OUT_A 30 mV (TX feedthrough)
        column = 2e-3 + CONVERSION_GAIN * electrons
        output = 30e-3 + (gains[electrons] * CONVERSION_GAIN * electrons if electrons else 0)
        values[f"col_shr_r{electrons}"] = 1.40
        values[f"col_shs_r{electrons}"] = 1.40 - column
        values[f"outa_shr_r{electrons}"] = 0.45
        values[f"outa_shs_r{electrons}"] = 0.45 + output
        values[f"out_hold_r{electrons}"] = 0.46 + 0.78 * output

    for index, pair in enumerate(PAIRS):
        values[f"{pair}_min"] = -0.1 * index
        values[f"{pair}_max"] = 1.0 + 0.05 * index
    values.update(pairs or {})

    # the steady dark row before the pause moved the column 1.5 mV, 0.5 mV (10 e-) less than the first row
    values.update(p33_w=9.5e-6, p18_w=31.0e-6, vclamp_v=0.45, col_shr_warm=1.40, col_shs_warm=1.40 - 1.5e-3)
    return values


def bench_log(values):
    lines = ["Circuit: * hespix readout", "", "No. of Data Rows : 4567"]
    lines += [f"{name} = {value!r}" for name, value in values.items()]
    return "\n".join(lines + ["ngspice-45 done", ""])


def run(values):
    result, undefined = figures(read_values(bench_log(values), names()))
    assert not undefined
    return result


# known answers
def test_figures():
    result = run(bench_values())
    assert result["cg_uv_per_e"] == pytest.approx(50.0, rel=1e-6)
    assert result["gain_error_pct"] == pytest.approx(3.5, rel=1e-6)
    assert result["gain_r250"] == pytest.approx(16.32, rel=1e-6)
    assert result["pair_max_v"] == pytest.approx(1.25, rel=1e-6)
    assert result["power_uw"] == pytest.approx(40.5, rel=1e-6)
    assert result["signal_500e_mv"] == pytest.approx(0.78 * 0.965 * 16 * 25, rel=1e-6)
    assert result["dark_pedestal_mv"] == pytest.approx(10 + 0.78 * 30, rel=1e-6)


def test_first_row_error():
    assert run(bench_values())["first_row_error_e"] == pytest.approx(10.0, rel=1e-6)


def test_no_conversion_gain_fails():
    values = bench_values()
    values["col_shs_r500"] = values["col_shs_r0"]
    with pytest.raises(MeasurementError, match="no conversion gain"):
        figures(read_values(bench_log(values), names()))


def test_first_row_error_sign():
    values = bench_values()
    values["col_shs_warm"] = 1.40 - 2.5e-3
    assert run(values)["first_row_error_e"] == pytest.approx(-10.0, rel=1e-6)


def test_swapped_column_edges_fail():
    values = bench_values()
    for electrons in (0, 50, 250, 500):
        shr, shs = f"col_shr_r{electrons}", f"col_shs_r{electrons}"
        values[shr], values[shs] = values[shs], values[shr]
    result, undefined = figures(read_values(bench_log(values), names()))
    assert "gain_error_pct" not in result and len(undefined) == 3
    assert result["cg_uv_per_e"] < 0


def test_swapped_output_edges_give_huge_gain_error():
    values = bench_values()
    for electrons in (0, 50, 250, 500):
        shr, shs = f"outa_shr_r{electrons}", f"outa_shs_r{electrons}"
        values[shr], values[shs] = values[shs], values[shr]
    assert run(values)["gain_error_pct"] > 190


def test_packet_no_larger_than_dark_leaves_gain_error_out():
    values = bench_values()
    values["col_shs_r50"] = values["col_shs_r0"]
    result, undefined = figures(read_values(bench_log(values), names()))
    assert "gain_error_pct" not in result and "gain_r50" not in result
    assert len(undefined) == 1 and "50 e-" in undefined[0]
    assert result["signal_500e_mv"] == pytest.approx(run(bench_values())["signal_500e_mv"])


# worst of several
@pytest.mark.parametrize("gains", [
    {50: 16 * 1.045, 250: 16 * 0.99, 500: 16 * 1.01},
    {50: 16 * 1.01, 250: 16 * 0.99, 500: 16 * 0.955},
], ids=["worst_first", "worst_last"])
def test_worst_gain_error(gains):
    assert run(bench_values(gains=gains))["gain_error_pct"] == pytest.approx(4.5, rel=1e-6)


@pytest.mark.parametrize("pair", ["pair_sel_gs_min", "pair_sel_gs_max", "pair_off_sd_min", "pair_off_sd_max"])
def test_worst_pair(pair):
    worst = -1.72 if pair.endswith("min") else 1.72
    assert run(bench_values(pairs={pair: worst}))["pair_max_v"] == pytest.approx(1.72, rel=1e-9)


# broken logs
def test_missing_value_fails():
    values = bench_values()
    del values["outa_shs_r250"]
    with pytest.raises(MeasurementError, match="outa_shs_r250"):
        run(values)


@pytest.mark.parametrize("printed", ["1.38.2", "nan", "failed"])
def test_garbled_value_fails(printed):
    text = bench_log(bench_values()).replace("col_shs_r50 = ", f"col_shs_r50 = {printed} ; ")
    with pytest.raises(MeasurementError, match="col_shs_r50"):
        figures(read_values(text, names()))


# command line
def test_command_prints_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(bench_log(bench_values()))
    done = subprocess.run([sys.executable, "-m", "hespix.readout", str(log)],
                          cwd=ROOT, capture_output=True, text=True, check=True)
    printed = read_values(done.stdout, ["cg_uv_per_e", "gain_error_pct", "signal_500e_mv"])
    assert printed["cg_uv_per_e"] == pytest.approx(50.0, rel=1e-5)


def test_command_fails_on_missing_log(tmp_path):
    done = subprocess.run([sys.executable, "-m", "hespix.readout", str(tmp_path / "run.log")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "readout:" in done.stderr
