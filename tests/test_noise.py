"""Read-noise estimate on spectra whose CDS-weighted integral has a closed form."""

import math

import numpy as np
import pytest

from hespix import noise
from hespix.ngspice import MeasurementError, read_values
from hespix.noise import cds_weighted_power, main

T = 3e-6
ROOM = {"SIGNOFF_TEMP": "26.85"}
CHARGE_GAIN = 800e-6
F_CHARGE = 1e3


def grid(low, high, per_decade=100):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), round(decades * per_decade) + 1)


def single_pole(frequency, floor, pole):
    return floor / np.sqrt(1 + (frequency / pole)**2)


def single_pole_power(floor, pole, interval):
    """Integral of floor^2 / (1 + (f/fp)^2) * 4 sin^2(pi f T) df from 0 to infinity."""
    return math.pi * pole * floor**2 * (1 - math.exp(-2 * math.pi * pole * interval))


FOLLOWER = "onoise.m.xch.xpix.xsf.msky130_fd_pr__pfet_01v8"
SINK = "onoise.m.xch.xamp.xmsink1.msky130_fd_pr__nfet_01v8"
LINK = "onoise_r.xch.xbias.xrlink.rbody"
SWITCH = "onoise.m.xch.xpix.xsel.msky130_fd_pr__nfet_g5v0d10v5"

# share of the total noise power per device column; the follower splits into flicker and thermal parts
SHARES = {FOLLOWER: 0.5, SINK: 0.3, LINK: 0.2}
PARTS = {FOLLOWER + ".1overf": 0.35, FOLLOWER + ".id": 0.15, LINK + "_thermal": 0.2, LINK + "_1overf": 0.0}


def write_devices(run_dir, frequency, density, shares=None, parts=None):
    """A wrdata file of 'noise ... 1': the columns' densities are sqrt(share) times the total's."""
    shares = SHARES if shares is None else shares
    parts = PARTS if parts is None else parts
    columns = {"frequency": frequency, "inoise_spectrum": density / 1e3}
    for name, share in {**shares, **parts}.items():
        columns[name] = np.sqrt(share) * density if share is not None else np.full_like(density, np.nan)
    columns["onoise_spectrum"] = density
    rows = [" " + " ".join(columns)]
    rows += [" " + " ".join(f"{column[k]:.10e}" for column in columns.values()) for k in range(len(frequency))]
    (run_dir / "noise_devices.dat").write_text("\n".join(rows) + "\n")


def write_run(run_dir, frequency, density, f3db=200e3, sense_node=(0.152, 0.1521)):
    rows = [" frequency       onoise_spectrum"]
    rows += [f" {f:.8e}  {s:.8e} " for f, s in zip(frequency, density)]
    (run_dir / "noise_outa.dat").write_text("\n".join(rows) + "\n")
    write_devices(run_dir, frequency, density)

    outa_per_amp = CHARGE_GAIN / (2 * math.pi * F_CHARGE * 1.602176634e-19)
    (run_dir / "run.log").write_text(
        "Circuit: * hespix noise\n"
        f"sn_reset_v = {sense_node[0]:g}\n"
        f"sn_op_v = {sense_node[1]:g}\n"
        f"outa_per_amp = {outa_per_amp:.8e}\n"
        f"f_charge_hz = {F_CHARGE:g}\n"
        f"f3db_hz = {f3db:g}\n")


def run(run_dir, capsys, *options, environment=ROOM):
    code = main([str(run_dir), *options], environment)
    output = capsys.readouterr()
    return code, output


def printed(run_dir, capsys, *options):
    code, output = run(run_dir, capsys, *options)
    assert code == 0, output.err
    assert "estimate" in output.out
    names = ["noise_ota_path_uv", "charge_gain_uv_per_e", "kTC_clamp_uv", "kTC_hold_uv", "az_residue_uv",
             "noise_ota_path_e", "kTC_clamp_e", "kTC_hold_e", "az_residue_e", "read_noise_e"]
    return read_values(output.out, [name.lower() for name in names])


# CDS-weighted integral
def test_white_spectrum():
    floor, low, high = 100e-9, 1.0, 10.125e6
    frequency = grid(low, high)

    def primitive(f):
        return 2 * f - math.sin(2 * math.pi * f * T) / (math.pi * T)

    expected = floor**2 * (primitive(high) - primitive(low))
    assert cds_weighted_power(frequency, np.full_like(frequency, floor), T) == pytest.approx(expected, rel=1e-6)


def test_single_pole_spectrum():
    frequency = grid(1.0, 1e9)
    power = cds_weighted_power(frequency, single_pole(frequency, 50e-9, 700e3), T)
    assert power == pytest.approx(single_pole_power(50e-9, 700e3, T), rel=0.01)


def test_cds_interval_shows(tmp_path, capsys):
    # a pole well below 1/T, where the CDS weight depends on T
    floor, pole = 1e-6, 20e3
    frequency = grid(1.0, 1e9)
    write_run(tmp_path, frequency, single_pole(frequency, floor, pole))
    short = math.sqrt(single_pole_power(floor, pole, T)) * 1e6
    long = math.sqrt(single_pole_power(floor, pole, 2 * T)) * 1e6
    assert long / short > 1.25

    assert printed(tmp_path, capsys)["noise_ota_path_uv"] == pytest.approx(short, rel=0.01)
    assert printed(tmp_path, capsys, "--cds-interval", "6e-6")["noise_ota_path_uv"] == pytest.approx(long, rel=0.01)


# sampled terms and the sum
def test_terms_at_300_kelvin(tmp_path, capsys):
    frequency = grid(1.0, 1e9)
    write_run(tmp_path, frequency, single_pole(frequency, 50e-9, 700e3))
    values = printed(tmp_path, capsys)

    # hand values: kT = 4.1419e-21 J; 40.70 uV / 0.78; 91.02 uV / 0.78; 851.4 uV * exp(-1.4 us * 2 pi * 200 kHz)
    assert values["charge_gain_uv_per_e"] == pytest.approx(800.0, rel=1e-6)
    assert values["ktc_clamp_uv"] == pytest.approx(52.18, rel=1e-3)
    assert values["ktc_hold_uv"] == pytest.approx(116.69, rel=1e-3)
    assert values["az_residue_uv"] == pytest.approx(146.58, rel=1e-3)
    assert values["ktc_hold_e"] == pytest.approx(116.69 / 800, rel=1e-3)

    ota = math.sqrt(single_pole_power(50e-9, 700e3, T)) * 1e6
    assert values["noise_ota_path_uv"] == pytest.approx(ota, rel=0.01)
    total = math.sqrt(ota**2 + 52.18**2 + 116.69**2 + 146.58**2) / 800
    assert values["read_noise_e"] == pytest.approx(total, rel=0.01)


def test_capacitor_options(tmp_path, capsys):
    frequency = grid(1.0, 1e9)
    write_run(tmp_path, frequency, single_pole(frequency, 50e-9, 700e3))
    values = printed(tmp_path, capsys, "--clamp-cap", "10e-12", "--clamp-gain", "0.5")
    assert values["ktc_clamp_uv"] == pytest.approx(52.18 * 0.78 / 2 / 0.5, rel=1e-3)


# broken inputs
def swap_rows(text, first, second):
    lines = text.splitlines()
    lines[first], lines[second] = lines[second], lines[first]
    return "\n".join(lines) + "\n"


SPOILED_SPECTRA = {
    "garbled": lambda text: text.replace("e-08", "e-0x", 1),
    "three_points": lambda text: "\n".join(text.splitlines()[:4]) + "\n",
    "negative": lambda text: text.replace("  5.", " -5.", 1),
    "not_increasing": lambda text: swap_rows(text, 10, 11),
    "no_spectrum": lambda text: text.replace("onoise_spectrum", "inoise_spectrum"),
}


@pytest.mark.parametrize("fault", SPOILED_SPECTRA)
def test_bad_spectrum_fails(tmp_path, capsys, fault):
    frequency = grid(1.0, 1e9)
    write_run(tmp_path, frequency, single_pole(frequency, 50e-9, 700e3))
    path = tmp_path / "noise_outa.dat"
    text = path.read_text()
    spoiled = SPOILED_SPECTRA[fault](text)
    assert spoiled != text
    path.write_text(spoiled)

    code, output = run(tmp_path, capsys)
    assert code != 0
    assert "noise:" in output.err


@pytest.mark.parametrize("fault", ["no_spectrum_file", "no_log", "no_f3db", "garbled_f3db", "negative_gain",
                                   "no_device_file", "no_sense_node"])
def test_bad_run_fails(tmp_path, capsys, fault):
    frequency = grid(1.0, 1e9)
    write_run(tmp_path, frequency, single_pole(frequency, 50e-9, 700e3))
    log = tmp_path / "run.log"
    if fault == "no_spectrum_file":
        (tmp_path / "noise_outa.dat").unlink()
    elif fault == "no_log":
        log.unlink()
    elif fault == "no_f3db":
        log.write_text(log.read_text().replace("f3db_hz", "f3db"))
    elif fault == "garbled_f3db":
        log.write_text(log.read_text().replace("f3db_hz = ", "f3db_hz = 2.0e5e5"))
    elif fault == "no_device_file":
        (tmp_path / "noise_devices.dat").unlink()
    elif fault == "no_sense_node":
        log.write_text(log.read_text().replace("sn_op_v", "sn_v"))
    else:
        log.write_text(log.read_text().replace("outa_per_amp = ", "outa_per_amp = -"))

    code, output = run(tmp_path, capsys)
    assert code != 0
    assert "noise:" in output.err


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_TEMP": "warm"}, {"SIGNOFF_TEMP": "-300"}])
def test_bad_temperature_fails(tmp_path, capsys, environment):
    frequency = grid(1.0, 1e9)
    write_run(tmp_path, frequency, single_pole(frequency, 50e-9, 700e3))
    code, output = run(tmp_path, capsys, environment=environment)
    assert code != 0
    assert "SIGNOFF_TEMP" in output.err


# contributors per device
def contributors(text):
    """{rank: (device, electrons)} from the printed lines."""
    values = {}
    for line in text.splitlines():
        if line.startswith("contributor") and "_e = " in line:
            values.setdefault(int(line[len("contributor"):line.index("_")]), [None, None])[1] = float(line.split(" = ")[1])
        elif line.startswith("contributor") and "_device: " in line:
            values.setdefault(int(line[len("contributor"):line.index("_")]), [None, None])[0] = line.split(": ")[1]
    return {rank: tuple(pair) for rank, pair in values.items()}


def test_contributors_weighted_as_the_total(tmp_path, capsys):
    floor, pole = 50e-9, 700e3
    frequency = grid(1.0, 1e9)
    write_run(tmp_path, frequency, single_pole(frequency, floor, pole))
    code, output = run(tmp_path, capsys)
    assert code == 0, output.err

    total_e = math.sqrt(single_pole_power(floor, pole, T)) / CHARGE_GAIN
    ranked = contributors(output.out)
    assert [device for device, _ in ranked.values()] == ["xch.xpix.xsf", "xch.xamp.xmsink1", "r.xch.xbias.xrlink.rbody"]
    for rank, share in zip(ranked, (0.5, 0.3, 0.2)):
        assert ranked[rank][1] == pytest.approx(math.sqrt(share) * total_e, rel=0.01)

    values = read_values(output.out, ["follower_flicker_e", "follower_thermal_e", "devices_unresolved_pct"])
    assert values["follower_flicker_e"] == pytest.approx(math.sqrt(0.35) * total_e, rel=0.01)
    assert values["follower_thermal_e"] == pytest.approx(math.sqrt(0.15) * total_e, rel=0.01)
    assert abs(values["devices_unresolved_pct"]) < 0.01


def test_extracted_follower_found_by_model(tmp_path, capsys):
    # An extracted pixel numbers its devices; the other pixels' followers share the model but not the instance.
    floor, pole = 50e-9, 700e3
    frequency = grid(1.0, 1e9)
    density = single_pole(frequency, floor, pole)
    write_run(tmp_path, frequency, density)
    extracted = "onoise.m.xch.xpix.x0.msky130_fd_pr__pfet_01v8"
    switch = "onoise.m.xch.xpix.x4.msky130_fd_pr__nfet_g5v0d10v5"
    unselected = "onoise.m.xch.xoff.x0.msky130_fd_pr__pfet_01v8"
    array = "onoise.m.xch.xarray.x0.msky130_fd_pr__pfet_01v8"
    write_devices(tmp_path, frequency, density,
                  shares={extracted: 0.5, SINK: 0.2, LINK: 0.2, switch: 0.04, unselected: 0.03, array: 0.03},
                  parts={extracted + ".1overf": 0.35, extracted + ".id": 0.15, unselected + ".1overf": 0.03})
    code, output = run(tmp_path, capsys)
    assert code == 0, output.err

    total_e = math.sqrt(single_pole_power(floor, pole, T)) / CHARGE_GAIN
    assert contributors(output.out)[1][0] == "xch.xpix.x0"
    values = read_values(output.out, ["follower_flicker_e", "follower_thermal_e"])
    assert values["follower_flicker_e"] == pytest.approx(math.sqrt(0.35) * total_e, rel=0.01)
    assert values["follower_thermal_e"] == pytest.approx(math.sqrt(0.15) * total_e, rel=0.01)


@pytest.mark.parametrize("order", [(FOLLOWER, SINK), (SINK, FOLLOWER)])
def test_largest_first_in_either_order(tmp_path, capsys, order):
    frequency = grid(1.0, 1e9)
    density = single_pole(frequency, 50e-9, 700e3)
    write_run(tmp_path, frequency, density)
    shares = {FOLLOWER: 0.6, SINK: 0.4}
    write_devices(tmp_path, frequency, density, shares={name: shares[name] for name in order},
                  parts={FOLLOWER + ".1overf": 0.4, FOLLOWER + ".id": 0.2})
    code, output = run(tmp_path, capsys)
    assert code == 0, output.err
    ranked = contributors(output.out)
    assert ranked[1][0] == "xch.xpix.xsf" and ranked[2][0] == "xch.xamp.xmsink1"
    assert ranked[1][1] / ranked[2][1] == pytest.approx(math.sqrt(0.6 / 0.4), rel=1e-6)


def test_nan_device_left_out(tmp_path, capsys):
    # a fully-on thick-oxide switch with negative thermal noise reads nan and carries no net power here
    frequency = grid(1.0, 1e9)
    density = single_pole(frequency, 50e-9, 700e3)
    write_run(tmp_path, frequency, density)
    write_devices(tmp_path, frequency, density, shares={**SHARES, SWITCH: None})
    code, output = run(tmp_path, capsys)
    assert code == 0, output.err
    assert "xch.xpix.xsel" not in output.out
    assert len(contributors(output.out)) == 3


def spoil_devices(text):
    lines = text.splitlines()
    lines[5] = lines[5].replace("e-", "e*", 1)
    return "\n".join(lines) + "\n"


def negate_follower(text):
    lines = text.splitlines()
    column = lines[0].split().index(FOLLOWER)
    words = lines[20].split()
    words[column] = "-" + words[column]
    lines[20] = " " + " ".join(words)
    return "\n".join(lines) + "\n"


SPOILED_DEVICES = {
    "garbled": spoil_devices,
    "rows_swapped": lambda text: swap_rows(text, 10, 11),
    "other_grid": lambda text: text.replace("e+00 ", "e-01 ", 1),
    "no_follower": lambda text: text.replace("xpix.xsf", "xoff.xsf"),
    "follower_other_model": lambda text: text.replace("xsf.msky130_fd_pr__pfet_01v8", "xsf.msky130_fd_pr__pfet_01v8_lvt"),
    "two_followers": lambda text: text.replace("xch.xamp.xmsink1.msky130_fd_pr__nfet_01v8",
                                               "xch.xpix.xsg.msky130_fd_pr__pfet_01v8"),
    "no_follower_flicker": lambda text: text.replace(".1overf", ".2overf"),
    "negative": negate_follower,
}


@pytest.mark.parametrize("fault", SPOILED_DEVICES)
def test_bad_device_spectra_fail(tmp_path, capsys, fault):
    frequency = grid(1.0, 1e9)
    write_run(tmp_path, frequency, single_pole(frequency, 50e-9, 700e3))
    path = tmp_path / "noise_devices.dat"
    text = path.read_text()
    spoiled = SPOILED_DEVICES[fault](text)
    assert spoiled != text
    path.write_text(spoiled)

    code, output = run(tmp_path, capsys)
    assert code != 0
    assert "noise:" in output.err


@pytest.mark.parametrize("missing", [SINK, LINK])
def test_devices_that_do_not_add_up_fail(tmp_path, capsys, missing):
    frequency = grid(1.0, 1e9)
    density = single_pole(frequency, 50e-9, 700e3)
    write_run(tmp_path, frequency, density)
    write_devices(tmp_path, frequency, density, shares={name: share for name, share in SHARES.items() if name != missing},
                  parts={FOLLOWER + ".1overf": 0.35, FOLLOWER + ".id": 0.15})
    code, output = run(tmp_path, capsys)
    assert code != 0
    assert "unexplained" in output.err


@pytest.mark.parametrize("sense_node", [(0.152, 0.140), (0.152, 0.164), (0.04, 0.152)])
def test_sense_node_off_its_reset_level_fails(tmp_path, capsys, sense_node):
    frequency = grid(1.0, 1e9)
    write_run(tmp_path, frequency, single_pole(frequency, 50e-9, 700e3), sense_node=sense_node)
    code, output = run(tmp_path, capsys)
    assert code != 0
    assert "reset level" in output.err


DECK = """* channel as run
.include cells.spice
xch A B C hespix_core
.subckt hespix_core A B C
xamp A B C colamp
xpix A B C pixel
.ends hespix_core
"""

CELLS = """* cells
.subckt colamp A B C
X1 foldl VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
X2 VSS VBN foldl VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
X3 foldr VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
.ends colamp
.subckt pixel A B C
X0 fd SN COL COL sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
.ends pixel
"""


def test_fingers_of_a_device_add_up(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    devices = noise.netlist_devices(tmp_path / "run.sp")
    assert devices["xch.xamp.x2"] == ("xch.xamp", "sky130_fd_pr__nfet_01v8_lvt", "VSS", "VBN", "foldl", "VSS")

    # two fingers of the left sink, each smaller than the right sink alone, outrank it together
    ranked = [("xch.xamp.x3", 3.0), ("xch.xpix.x0", 10.0), ("xch.xamp.x1", 2.0), ("r.xch.xbias.xrlink", 1.0),
              ("xch.xamp.x2", 2.5)]
    merged = noise.merge_fingers(ranked, devices)
    assert [round(power, 6) for _, power in merged] == [10.0, 4.5, 3.0, 1.0]
    assert merged[1][0] == "xch.xamp nfet_01v8_lvt, gate VBN, VSS/foldl, 2 fingers"
    assert merged[2][0] == "xch.xamp nfet_01v8_lvt, gate VBN, VSS/foldr"
    # the same powers in the other order give the same ranking
    assert noise.merge_fingers(ranked[::-1], devices) == merged


def test_fingers_need_every_device_in_the_netlist(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    with pytest.raises(MeasurementError):
        noise.merge_fingers([("xch.xamp.x9", 1.0)], noise.netlist_devices(tmp_path / "run.sp"))
    with pytest.raises(MeasurementError):
        noise.netlist_devices(tmp_path / "missing.sp")
