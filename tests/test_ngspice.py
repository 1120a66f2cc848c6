"""Readers of ngspice output, on the RC low-pass in tests/cases and on broken inputs."""

import cmath
import math
from pathlib import Path

import pytest

from hespix.ngspice import MeasurementError, read_log, read_values, read_wrdata

CASES = Path(__file__).parent / "cases"


# printed values
def test_values_from_ngspice_log():
    values = read_log(CASES / "ngspice_rc.log", ["gain_1k", "gain_max", "phase_1meg"])
    assert values["gain_1k"] == 1.0
    assert values["gain_max"] == 1.0
    assert values["phase_1meg"] == pytest.approx(-math.degrees(math.atan(2 * math.pi * 1e6 * 10e3 * 1e-12)), rel=1e-4)


def test_last_value_wins_and_case_is_ignored():
    text = "F3DB_hz = 1e5\nf3db_hz = 7.5e5 at= 1e3\n"
    assert read_values(text, ["f3db_hz"]) == {"f3db_hz": 7.5e5}


def test_missing_value_fails():
    with pytest.raises(MeasurementError, match="f3db_hz"):
        read_values("a0_db = 70\n", ["a0_db", "f3db_hz"])


@pytest.mark.parametrize("printed", ["1.2.3", "failed", "nan", "inf", "-inf"])
def test_garbled_value_fails(printed):
    with pytest.raises(MeasurementError, match="a0_db"):
        read_values(f"a0_db = {printed}\n", ["a0_db"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_log(tmp_path / "run.log", ["a0_db"])


# wrdata files
def test_noise_spectrum_of_resistor():
    columns = read_wrdata(CASES / "ngspice_rc_noise.dat")
    assert list(columns) == ["frequency", "onoise_spectrum"]
    assert columns["frequency"][0] == 1e3
    assert len(columns["frequency"]) == 7

    # well below the pole the output density is the resistor's own sqrt(4kTR), at 27 C
    thermal = math.sqrt(4 * 1.380649e-23 * 300.15 * 10e3)
    assert columns["onoise_spectrum"][0] == pytest.approx(thermal, rel=1e-5)


def test_complex_vector_from_repeated_name():
    columns = read_wrdata(CASES / "ngspice_rc_ac.dat")
    response = columns["v(out)"]
    assert response.dtype.kind == "c"
    expected = 1 / (1 + 2j * math.pi * 1e6 * 10e3 * 1e-12)
    assert abs(response[-1]) == pytest.approx(abs(expected), rel=1e-6)
    assert cmath.phase(response[-1]) == pytest.approx(cmath.phase(expected), rel=1e-6)


@pytest.mark.parametrize("text", [
    "",
    " frequency onoise_spectrum\n",
    " frequency onoise_spectrum\n 1e3 1e-8\n 2e3 abc\n",
    " frequency onoise_spectrum\n 1e3 1e-8\n 2e3\n",
    " frequency onoise_spectrum\n 1e3 1e-8\n 2e3 nan\n",
    " frequency onoise_spectrum\n 1e3 1e-8 5\n 2e3 1e-8 5\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "noise.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "noise.dat")


def test_values_match_in_any_case():
    assert read_values("KTC_clamp_uv = 2.5\n", ["kTC_clamp_uv"]) == {"kTC_clamp_uv": 2.5}


def test_wrdata_without_names_fails(tmp_path):
    path = tmp_path / "plain.dat"
    path.write_text(" 1.0e+03  2.0e-09\n 2.0e+03  2.0e-09\n")
    with pytest.raises(MeasurementError, match="wr_vecnames"):
        read_wrdata(path)
