"""Readout figures on bench logs with chosen values."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from hespix.ngspice import MeasurementError, read_values
from hespix.readout import PAIRS, ROWS, figures, names

ROOT = Path(__file__).parents[1]

CONVERSION_GAIN = 50e-6
GAINS = {"r50": 16 * 0.99, "r250": 16 * 1.02, "r500": 16 * 0.965}
PACKETS = {"warm": 0, "r0": 10, "r50": 50, "r250": 250, "r500": 500, "rlag": -4}
PEDESTAL = 2e-3
# OUT_A's approach to the clamp: a decaying exponential on a drift, sampled TAIL_SPACING apart before SHR
TAIL_SPACING = 0.4e-6
APPROACH = {"tau": 0.5e-6, "tail": -0.4e-3, "drift": 0.2e3}


def approach_samples(tau, tail, drift, shr=0.45):
    """OUT_A at 3, 2 and 1 spacings before SHR: it still has tail volts to go at SHR, and drifts by drift V/s."""
    return {n: shr + tail * (1 - math.exp((4 - n) * TAIL_SPACING / tau)) - drift * (4 - n) * TAIL_SPACING
            for n in (1, 2, 3)}


def bench_values(gains=GAINS, pairs=None, approaches=None):
    """Values a readout deck would print for a 50 uV/e- pixel and the given column gains.

    Every row moves the column by a 2 mV dark pedestal plus its packet; the first row after the pause reads
    10 e- and the dark row after 500 e- reads -4 e- against the steady dark row.
    """
    values = {}
    for row, electrons in PACKETS.items():
        column = PEDESTAL + CONVERSION_GAIN * electrons
        # the dark pedestal moves OUT_A by 30 mV, the charge by the row's own gain
        output = 30e-3 + gains.get(row, 16.0) * CONVERSION_GAIN * electrons
        values[f"col_shr_{row}"] = 1.40
        values[f"col_shs_{row}"] = 1.40 - column
        values[f"outa_shr_{row}"] = 0.45
        values[f"outa_shs_{row}"] = 0.45 + output
        values[f"out_hold_{row}"] = 0.46 + 0.78 * output
        values[f"outa_min_{row}"] = 0.44
        values[f"outa_late_max_{row}"] = 0.45 + output
        values[f"outa_late_min_{row}"] = 0.45 + output - 0.5e-3
        for n, level in approach_samples(**(approaches or {}).get(row, APPROACH)).items():
            values[f"outa_tail{n}_{row}"] = level

    for index, pair in enumerate(PAIRS):
        values[f"{pair}_min"] = -0.1 * index
        values[f"{pair}_max"] = 1.0 + 0.02 * index
    values.update(pairs or {})

    # the 500 e- packet arrives 1 e- short and loses 0.5 e- more while held; the dark store gains 1.5 e- over the pause
    values.update(p33_w=9.5e-6, p18_w=31.0e-6, vclamp_v=0.45, store_held_ke=0.5015, store_generated_ke=0.502,
                  store_empty_ke=0.003, sn_min_v=0.12,
                  store_warm_ke=0.002, store_first_ke=0.0035, tail_spacing_s=TAIL_SPACING)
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
    assert result["pair_max_v"] == pytest.approx(1.16, rel=1e-6)
    assert result["power_uw"] == pytest.approx(40.5, rel=1e-6)
    assert result["signal_500e_mv"] == pytest.approx(0.78 * 0.965 * 16 * 25, rel=1e-6)
    assert result["dark_pedestal_mv"] == pytest.approx(10 + 0.78 * 30, rel=1e-6)
    assert result["retention_loss_e"] == pytest.approx(0.5, abs=1e-9)
    assert result["packet_shortfall_e"] == pytest.approx(1.0, abs=1e-9)
    assert result["outa_min_v"] == pytest.approx(0.44, rel=1e-9)
    assert result["settle_mv"] == pytest.approx(0.5, rel=1e-6)
    assert result["sn_min_v"] == pytest.approx(0.12, rel=1e-9)


def test_first_row_and_lag():
    result = run(bench_values())
    assert result["first_row_error_e"] == pytest.approx(10.0, rel=1e-6)
    assert result["lag_e"] == pytest.approx(-4.0, rel=1e-6)


def test_approach_to_the_clamp():
    result = run(bench_values())
    assert result["outa_tau_us"] == pytest.approx(0.5, rel=1e-6)
    assert result["outa_tail_mv"] == pytest.approx(-0.4, rel=1e-6)
    assert result["dark_store_e"] == pytest.approx(1.5, rel=1e-6)


def test_slowest_approach_and_largest_tail():
    approaches = {"r250": {"tau": 0.8e-6, "tail": 0.3e-3, "drift": 0.0},
                  "rlag": {"tau": 0.4e-6, "tail": 0.9e-3, "drift": -0.5e3}}
    result = run(bench_values(approaches=approaches))
    assert result["outa_tau_us"] == pytest.approx(0.8, rel=1e-6)
    assert result["outa_tail_mv"] == pytest.approx(0.9, rel=1e-6)


def test_dark_store_loss_is_negative():
    values = bench_values()
    values["store_first_ke"] = 0.0005
    assert run(values)["dark_store_e"] == pytest.approx(-1.5, rel=1e-6)


@pytest.mark.parametrize("samples", [(0.4510, 0.4509, 0.4506), (0.4506, 0.4501, 0.4503), (0.45, 0.45, 0.45)],
                         ids=["accelerating", "ringing", "still"])
def test_approach_that_does_not_decay_fails(samples):
    values = bench_values()
    for n, level in zip((1, 2, 3), samples):
        values[f"outa_tail{n}_r50"] = level
    with pytest.raises(MeasurementError, match="time constant is undefined"):
        run(values)


def test_no_conversion_gain_fails():
    values = bench_values()
    values["col_shs_r500"] = values["col_shs_warm"]
    with pytest.raises(MeasurementError, match="no conversion gain"):
        figures(read_values(bench_log(values), names()))


def test_steady_dark_row_is_the_reference():
    # a first row after the pause that reads 100 e- moves neither the gain nor the conversion gain
    values = bench_values()
    values["col_shs_r0"] = 1.40 - PEDESTAL - CONVERSION_GAIN * 100
    result = run(values)
    assert result["cg_uv_per_e"] == pytest.approx(50.0, rel=1e-6)
    assert result["first_row_error_e"] == pytest.approx(100.0, rel=1e-6)
    assert result["gain_error_pct"] == pytest.approx(3.5, rel=1e-6)


def test_swapped_column_edges_fail():
    values = bench_values()
    for row in ROWS:
        shr, shs = f"col_shr_{row}", f"col_shs_{row}"
        values[shr], values[shs] = values[shs], values[shr]
    result, undefined = figures(read_values(bench_log(values), names()))
    assert "gain_error_pct" not in result and len(undefined) == 3
    assert result["cg_uv_per_e"] < 0


def test_swapped_output_edges_give_huge_gain_error():
    values = bench_values()
    for row in ROWS:
        shr, shs = f"outa_shr_{row}", f"outa_shs_{row}"
        values[shr], values[shs] = values[shs], values[shr]
        for n in (1, 2, 3):
            values[f"outa_tail{n}_{row}"] += values[shr] - values[shs]
    assert run(values)["gain_error_pct"] > 190


def test_packet_no_larger_than_dark_leaves_gain_error_out():
    values = bench_values()
    values["col_shs_r50"] = values["col_shs_warm"]
    result, undefined = figures(read_values(bench_log(values), names()))
    assert "gain_error_pct" not in result and "gain_r50" not in result
    assert len(undefined) == 1 and "50 e-" in undefined[0]
    assert result["signal_500e_mv"] == pytest.approx(run(bench_values())["signal_500e_mv"])


def test_retention_gain_is_negative_loss():
    values = bench_values()
    values["store_held_ke"] = 0.5035
    assert run(values)["retention_loss_e"] == pytest.approx(-1.5, abs=1e-9)


# worst of several
@pytest.mark.parametrize("gains", [
    {"r50": 16 * 1.045, "r250": 16 * 0.99, "r500": 16 * 1.01},
    {"r50": 16 * 1.01, "r250": 16 * 0.99, "r500": 16 * 0.955},
], ids=["worst_first", "worst_last"])
def test_worst_gain_error(gains):
    assert run(bench_values(gains=gains))["gain_error_pct"] == pytest.approx(4.5, rel=1e-6)


@pytest.mark.parametrize("pair", ["pair_sel_gs_min", "pair_sel_gs_max", "pair_clamp_sd_min", "pair_clamp_sd_max"])
def test_worst_pair(pair):
    worst = -1.72 if pair.endswith("min") else 1.72
    assert run(bench_values(pairs={pair: worst}))["pair_max_v"] == pytest.approx(1.72, rel=1e-9)


@pytest.mark.parametrize("row", ["warm", "rlag"], ids=["first", "last"])
def test_lowest_output_and_worst_settling(row):
    values = bench_values()
    values[f"outa_min_{row}"] = 0.31
    values[f"outa_late_min_{row}"] = values[f"outa_late_max_{row}"] - 3e-3
    result = run(values)
    assert result["outa_min_v"] == pytest.approx(0.31, rel=1e-9)
    assert result["settle_mv"] == pytest.approx(3.0, rel=1e-6)


# broken logs
def test_missing_value_fails():
    values = bench_values()
    del values["outa_late_max_r250"]
    with pytest.raises(MeasurementError, match="outa_late_max_r250"):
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
    printed = read_values(done.stdout, ["cg_uv_per_e", "gain_error_pct", "signal_500e_mv", "lag_e"])
    assert printed["cg_uv_per_e"] == pytest.approx(50.0, rel=1e-5)


def test_command_fails_on_missing_log(tmp_path):
    done = subprocess.run([sys.executable, "-m", "hespix.readout", str(tmp_path / "run.log")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "readout:" in done.stderr
