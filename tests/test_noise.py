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


# row transients: times as the row's, a charge of 2 fC, OUT_A settling with ROW_TAU after it
ROW = {"row_taz_s": 3.4e-6, "row_tshr_s": 4.8e-6, "row_tshs_s": 7.8e-6, "row_inject_s": 3.45e-6,
       "row_inject_width_s": 1e-9, "row_inject_c": 2e-15}
ROW_TAU = 1e-6
ROW_LEVEL = 0.6
INN_SETTLED = -20e-3
INP_SETTLED = 80e-3
INP_CAP = 0.5e-12
AMPLIFIER_FLOOR, AMPLIFIER_POLE = 20e-9, 1e6
AMPLIFIER_SHARES = {"onoise.m.xch.xamp.xmaz.msky130_fd_pr__nfet_01v8": 0.3,
                    "onoise.m.xch.xamp.xmref.msky130_fd_pr__nfet_01v8": 0.2,
                    "onoise.m.xch.xamp.xmsink1.msky130_fd_pr__nfet_01v8": 0.5}
SEL_OHM, SEL_TRANSFER = 5000.0, 20.0
LEAKAGE = 0.45e-12


def row_settling(time, settled):
    start = ROW["row_inject_s"]
    return np.where(time > start, settled * (1 - np.exp(-(time - start) / ROW_TAU)), 0.0)


def residue_share():
    """Share of the settled step still to come at SHR and gone by SHS."""
    start = ROW["row_inject_s"]
    at_shr, at_shs = (math.exp(-(ROW[name] - start) / ROW_TAU) for name in ("row_tshr_s", "row_tshs_s"))
    return (at_shr - at_shs) / (1 - at_shs)


def write_table(path, columns):
    rows = [" " + " ".join(columns)]
    rows += [" " + " ".join(f"{column[k]:.12e}" for column in columns.values())
             for k in range(len(next(iter(columns.values()))))]
    path.write_text("\n".join(rows) + "\n")


def write_rows(run_dir, base_shift=0.0, inp_drift=0.0):
    # a 2 ns grid with the pulse's 0.1 ns points, in picoseconds so that none of them coincide
    picoseconds = np.union1d(np.arange(0, 7_840_001, 2000), 3_450_000 + np.arange(0, 1001, 100))
    time = picoseconds * 1e-12
    flat = np.full_like(time, ROW_LEVEL)
    start, width = ROW["row_inject_s"], ROW["row_inject_width_s"]
    step = np.clip((time - start) / width, 0, 1) * ROW["row_inject_c"] / INP_CAP
    step *= 1 + inp_drift * np.clip((time - start - width) / 10e-9, 0, 1)
    runs = {
        "base": (flat + base_shift, flat, flat),
        "inn": (flat + row_settling(time, INN_SETTLED), flat, flat),
        "inp": (flat + row_settling(time, INP_SETTLED), flat, flat + step),
    }
    for name, (out_a, inn, inp) in runs.items():
        write_table(run_dir / f"noise_row_{name}.dat", {"time": time, "v(out_a)": out_a,
                                                         "v(xch.xamp.inn)": inn, "v(xch.xamp.inp)": inp})


def write_autozero(run_dir, pole=AMPLIFIER_POLE, total_scale=1.0, nan_device=False):
    frequency = grid(1.0, 1e10, per_decade=50)
    total = single_pole(frequency, AMPLIFIER_FLOOR, pole)
    columns = {"frequency": frequency}
    columns.update({name: np.sqrt(share) * total for name, share in AMPLIFIER_SHARES.items()})
    if nan_device:
        columns["onoise.m.xch.xamp.xmtrack.msky130_fd_pr__nfet_g5v0d10v5"] = np.full_like(frequency, np.nan)
    columns["onoise_spectrum"] = total * total_scale
    write_table(run_dir / "noise_autozero.dat", columns)


def write_sel(run_dir, frequency, ohm=SEL_OHM):
    write_table(run_dir / "noise_sel.dat", {"frequency": frequency,
                                            "sel_outa_per_amp": np.full_like(frequency, SEL_TRANSFER),
                                            "sel_drain_ohm": np.full_like(frequency, ohm)})


def write_run(run_dir, frequency, density, f3db=200e3, sense_node=(0.152, 0.1521)):
    rows = [" frequency       onoise_spectrum"]
    rows += [f" {f:.8e}  {s:.8e} " for f, s in zip(frequency, density)]
    (run_dir / "noise_outa.dat").write_text("\n".join(rows) + "\n")
    write_devices(run_dir, frequency, density)
    write_rows(run_dir)
    write_autozero(run_dir)
    write_sel(run_dir, frequency)

    outa_per_amp = CHARGE_GAIN / (2 * math.pi * F_CHARGE * 1.602176634e-19)
    (run_dir / "run.log").write_text(
        "Circuit: * hespix noise\n"
        f"sn_reset_v = {sense_node[0]:g}\n"
        f"sn_op_v = {sense_node[1]:g}\n"
        f"sn_leakage_a = {LEAKAGE:g}\n"
        f"outa_per_amp = {outa_per_amp:.8e}\n"
        f"f_charge_hz = {F_CHARGE:g}\n"
        f"f3db_hz = {f3db:g}\n"
        + "".join(f"{name} = {value:g}\n" for name, value in ROW.items()))


def run(run_dir, capsys, *options, environment=ROOM):
    code = main([str(run_dir), *options], environment)
    output = capsys.readouterr()
    return code, output


def printed(run_dir, capsys, *options):
    code, output = run(run_dir, capsys, *options)
    assert code == 0, output.err
    assert "estimate" in output.out
    names = ["noise_ota_path_uv", "charge_gain_uv_per_e", "kTC_clamp_uv", "kTC_hold_uv", "az_residue_uv",
             "noise_ota_path_e", "kTC_clamp_e", "kTC_hold_e", "az_residue_e", "read_noise_e", "sel_switch_uv",
             "inp_residue_uv", "az_amplifier_uv", "dark_shot_e", "dark_shot_uv", "sn_leakage_pa",
             "inn_transfer_pct", "inp_transfer_pct", "inp_cap_pf", "autozero_inputs_uv", "sel_on_ohm",
             "sel_switch_rank"]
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

    # hand values: kT = 4.1419e-21 J; 40.70 uV / 0.78; 91.02 uV / 0.78
    assert values["charge_gain_uv_per_e"] == pytest.approx(800.0, rel=1e-6)
    assert values["ktc_clamp_uv"] == pytest.approx(52.18, rel=1e-3)
    assert values["ktc_hold_uv"] == pytest.approx(116.69, rel=1e-3)
    assert values["ktc_hold_e"] == pytest.approx(116.69 / 800, rel=1e-3)

    # auto-zero charges: 2 fC settling with 1 us from 3.45 us, 0.2496 of it between SHR and SHS
    share = residue_share()
    assert share == pytest.approx(0.2496, rel=1e-3)
    assert values["inn_transfer_pct"] == pytest.approx(100 * share, rel=1e-3)
    assert values["inp_transfer_pct"] == pytest.approx(100 * share, rel=1e-3)
    assert values["inp_cap_pf"] == pytest.approx(0.5, rel=1e-3)
    inn_transfer = 20e-3 * (1 - math.exp(-4.35)) * share / 2e-15
    inp_transfer = 80e-3 * (1 - math.exp(-4.35)) * share / 2e-15
    az = math.sqrt(4.1419e-21 * 1.75e-12) * inn_transfer * 1e6
    inp = math.sqrt(4.1419e-21 * 0.5e-12) * inp_transfer * 1e6
    assert values["az_residue_uv"] == pytest.approx(az, rel=1e-3)
    assert values["inp_residue_uv"] == pytest.approx(inp, rel=1e-3)

    # amplifier in auto-zero: half of a single pole's power over all frequencies, the switches left out
    amplifier = math.sqrt(0.5 * AMPLIFIER_FLOOR**2 * AMPLIFIER_POLE * math.pi / 2)
    assert values["autozero_inputs_uv"] == pytest.approx(amplifier * 1e6, rel=2e-3)
    assert values["az_amplifier_uv"] == pytest.approx(amplifier * 1.75e-12 * inn_transfer * 1e6, rel=2e-3)

    # SEL: 4kT/5 kOhm through 20 V/A, white from 1 Hz to 1 GHz under the CDS weight
    floor = math.sqrt(4 * 4.1419e-21 / SEL_OHM) * SEL_TRANSFER
    sel = floor * math.sqrt(2 * (1e9 - 1) - (math.sin(2 * math.pi * 1e9 * T) - math.sin(2 * math.pi * T)) / (math.pi * T))
    assert values["sel_switch_uv"] == pytest.approx(sel * 1e6, rel=1e-3)
    assert values["sel_on_ohm"] == pytest.approx(SEL_OHM)

    # 0.45 pA over 3 us is 8.43 electrons
    assert values["sn_leakage_pa"] == pytest.approx(0.45, rel=1e-6)
    assert values["dark_shot_e"] == pytest.approx(2.9027, rel=1e-3)
    assert values["dark_shot_uv"] == pytest.approx(2.9027 * 800, rel=1e-3)

    ota = math.sqrt(single_pole_power(50e-9, 700e3, T)) * 1e6
    assert values["noise_ota_path_uv"] == pytest.approx(ota, rel=0.01)
    total = math.sqrt(ota**2 + 52.18**2 + 116.69**2 + az**2 + inp**2 + values["az_amplifier_uv"]**2 + sel**2 * 1e12
                      + (2.9027 * 800)**2) / 800
    assert values["read_noise_e"] == pytest.approx(total, rel=0.01)


def test_dark_shot_noise():
    # 0.45 pA over 3 us: 8.43 electrons, 2.90 rms; the sign of the current does not matter
    assert noise.dark_shot_electrons(0.45e-12, 3e-6) == pytest.approx(2.9027, rel=1e-3)
    assert noise.dark_shot_electrons(-0.45e-12, 3e-6) == pytest.approx(2.9027, rel=1e-3)
    assert noise.dark_shot_electrons(0.9e-12, 3e-6) == pytest.approx(2.9027 * math.sqrt(2), rel=1e-3)
    assert noise.dark_shot_electrons(0.45e-12, 6e-6) == pytest.approx(2.9027 * math.sqrt(2), rel=1e-3)


def test_dark_shot_follows_the_interval(tmp_path, capsys):
    frequency = grid(1.0, 1e9)
    write_run(tmp_path, frequency, single_pole(frequency, 50e-9, 700e3))
    assert printed(tmp_path, capsys, "--cds-interval", "6e-6")["dark_shot_e"] == pytest.approx(4.1050, rel=1e-3)


def test_sel_switch_among_the_contributors(tmp_path, capsys):
    # a SEL term larger than every device puts it first
    frequency = grid(1.0, 1e9)
    write_run(tmp_path, frequency, single_pole(frequency, 50e-9, 700e3))
    write_sel(tmp_path, frequency, ohm=0.05)
    code, output = run(tmp_path, capsys)
    assert code == 0, output.err
    assert contributors(output.out)[1][0] == "SEL switch of xch.xpix, 4kT/R_on"
    assert read_values(output.out, ["sel_switch_rank"])["sel_switch_rank"] == 1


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
                                   "no_device_file", "no_sense_node", "no_leakage", "no_charge"])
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
    elif fault == "no_leakage":
        log.write_text(log.read_text().replace("sn_leakage_a = ", "sn_leakage_a = x"))
    elif fault == "no_charge":
        log.write_text(log.read_text().replace("row_inject_c", "row_inject"))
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
    assert [device for device, _ in ranked.values()] == ["xch.xpix.xsf", "xch.xamp.xmsink1", "r.xch.xbias.xrlink.rbody",
                                                         "SEL switch of xch.xpix, 4kT/R_on"]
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
    # the SEL switch comes back as its own term
    assert [device for device, _ in contributors(output.out).values()][-1] == "SEL switch of xch.xpix, 4kT/R_on"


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


# auto-zero charges, SEL and the auto-zero run, broken
def spoil_row(run_dir, name, change):
    path = run_dir / f"noise_row_{name}.dat"
    path.write_text(change(path.read_text()))


BROKEN_ROWS = {
    "no_inn_row": lambda run_dir: (run_dir / "noise_row_inn.dat").unlink(),
    "garbled_base": lambda run_dir: spoil_row(run_dir, "base", lambda text: text.replace("e-01", "e-0x", 1)),
    "no_out_a": lambda run_dir: spoil_row(run_dir, "inp", lambda text: text.replace("v(out_a)", "v(out)")),
    "runs_apart": lambda run_dir: write_rows(run_dir, base_shift=1e-3),
    "inp_drifting": lambda run_dir: write_rows(run_dir, inp_drift=0.2),
    "no_sel": lambda run_dir: (run_dir / "noise_sel.dat").unlink(),
    "sel_negative": lambda run_dir: write_sel(run_dir, grid(1.0, 1e9), ohm=-5000.0),
    "sel_other_grid": lambda run_dir: write_sel(run_dir, grid(1.0, 1e8)),
    "no_autozero": lambda run_dir: (run_dir / "noise_autozero.dat").unlink(),
    "autozero_not_converged": lambda run_dir: write_autozero(run_dir, pole=1e12),
    "autozero_total_short": lambda run_dir: write_autozero(run_dir, total_scale=0.9),
    "autozero_total_long": lambda run_dir: write_autozero(run_dir, total_scale=1.1),
    "autozero_no_switch": lambda run_dir: (run_dir / "noise_autozero.dat").write_text(
        (run_dir / "noise_autozero.dat").read_text().replace("xmref", "xmreg")),
}


@pytest.mark.parametrize("fault", BROKEN_ROWS)
def test_broken_charge_runs_fail(tmp_path, capsys, fault):
    frequency = grid(1.0, 1e9)
    write_run(tmp_path, frequency, single_pole(frequency, 50e-9, 700e3))
    BROKEN_ROWS[fault](tmp_path)
    code, output = run(tmp_path, capsys)
    assert code != 0
    assert "noise:" in output.err


def test_autozero_device_without_a_spectrum_is_named(tmp_path, capsys):
    # a fully-on switch with a nan spectrum stays out, and the output says so; the total 5% short of the other
    # devices' sum is the negative noise that such a switch puts into it
    frequency = grid(1.0, 1e9)
    write_run(tmp_path, frequency, single_pole(frequency, 50e-9, 700e3))
    write_autozero(tmp_path, nan_device=True, total_scale=0.975)
    code, output = run(tmp_path, capsys)
    assert code == 0, output.err
    assert "note: the auto-zero run leaves out xch.xamp.xmtrack" in output.out
    assert "autozero_unresolved_pct = -5.1" in output.out


def test_feedback_capacitor_checks_the_settled_step(tmp_path, capsys):
    # the settled step is 2 fC over 100 fF; half that capacitor is a factor of 2 off
    frequency = grid(1.0, 1e9)
    write_run(tmp_path, frequency, single_pole(frequency, 50e-9, 700e3))
    code, output = run(tmp_path, capsys, "--feedback-cap", "50e-15")
    assert code != 0
    assert "feedback capacitor" in output.err


def test_autozero_switches_from_the_netlist(tmp_path):
    cells = CELLS.replace(".ends colamp", "X17 FB AZ inn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                                          "X24 VREF AZ inp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends colamp")
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(cells)
    devices = noise.netlist_devices(tmp_path / "run.sp")
    assert noise.autozero_switches(devices, "xch.xamp") == ["xch.xamp.x17", "xch.xamp.x24"]
    (tmp_path / "cells.spice").write_text(CELLS)
    with pytest.raises(MeasurementError):
        noise.autozero_switches(noise.netlist_devices(tmp_path / "run.sp"), "xch.xamp")
