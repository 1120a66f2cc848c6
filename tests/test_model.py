"""The model's equations and the model bench's readers, on values with known answers."""

import math

import numpy as np
import pytest

from hespix import model, modelbench
from hespix.ngspice import MeasurementError

ELECTRON = model.ELECTRON


def test_conversion_gain_of_a_known_node():
    sense = model.sense_node_capacitance(3e-15, 1e-15, 0.9)
    assert sense == pytest.approx(3.1e-15)
    assert model.conversion_gain(0.9, sense) == pytest.approx(0.9 * ELECTRON / 3.1e-15)
    # a follower of gain 1 bootstraps its whole gate-source capacitance away
    assert model.sense_node_capacitance(3e-15, 1e-15, 1.0) == pytest.approx(3e-15)


@pytest.mark.parametrize("fixed, moving, gain", [(0, 1e-15, 0.9), (3e-15, -1e-16, 0.9), (3e-15, 1e-15, 1.2),
                                                 (3e-15, 1e-15, 0), (math.nan, 1e-15, 0.9)])
def test_conversion_gain_refuses_unphysical_parameters(fixed, moving, gain):
    with pytest.raises(model.ModelError):
        model.sense_node_capacitance(fixed, moving, gain)


def test_gate_capacitance_fit_recovers_known_parameters():
    extrinsic, oxide = 0.07e-9, 8.2e-3
    sizes = [(w * 1e-6, l * 1e-6) for w in (0.42, 0.84) for l in (0.35, 0.5, 1.0, 3.0)]
    widths, lengths = np.array(sizes).T
    drain, source = model.gate_capacitances(extrinsic, oxide, widths, lengths)
    fitted = model.fit_gate_capacitance(widths, lengths, drain, source)
    assert fitted == pytest.approx((extrinsic, oxide), rel=1e-9)

    # the same sizes in the other order
    order = np.arange(len(widths))[::-1]
    assert model.fit_gate_capacitance(widths[order], lengths[order], drain[order], source[order]) == \
        pytest.approx(fitted, rel=1e-12)


def test_gate_capacitance_fit_needs_two_sizes():
    with pytest.raises(model.ModelError):
        model.fit_gate_capacitance([0.42e-6], [0.5e-6], [3e-17], [1e-15])


def test_spectrum_fit_recovers_flicker_and_floor():
    frequency = np.geomspace(1, 1e8, 81)
    flicker, white = 1e-9, 8e-16
    density = np.sqrt(flicker / frequency + white)
    assert model.fit_spectrum(frequency, density, 10, 1e8) == pytest.approx((flicker, white), rel=1e-6)


def test_spectrum_fit_refuses_a_short_or_empty_band():
    frequency = np.geomspace(1, 100, 5)
    with pytest.raises(model.ModelError):
        model.fit_spectrum(frequency, np.ones(5) * 1e-7, 10, 1e8)
    with pytest.raises(model.ModelError):
        model.fit_spectrum(np.geomspace(10, 1e5, 20), np.full(20, np.nan))


def brute_weights(cutoff, interval, top):
    frequency = np.linspace(1, top, 4_000_001)
    weight = 4 * np.sin(np.pi * interval * frequency)**2 / (1 + (frequency / cutoff)**2)
    return np.trapezoid(weight / frequency, frequency), np.trapezoid(weight, frequency)


def test_cds_weights_against_a_dense_sum():
    cutoff, interval = 3.76e5, 3e-6
    alpha, beta = model.cds_weights(cutoff, interval)
    dense_alpha, dense_beta = brute_weights(cutoff, interval, 400 * cutoff)
    # the dense sum stops at 400 f_c; its white tail beyond is 2 f_c^2 / f integrated, its flicker tail negligible
    dense_beta += 2 * cutoff**2 / (400 * cutoff)
    assert alpha == pytest.approx(dense_alpha, rel=2e-3)
    assert beta == pytest.approx(dense_beta, rel=2e-3)
    # white noise behind one pole, differenced: twice the noise bandwidth pi/2 f_c
    assert beta == pytest.approx(math.pi * cutoff, rel=0.02)


def test_follower_charge_scales_with_the_node():
    small = model.follower_charges(4e-15, 1e-9, 1e-15, 5.0, 1e6)
    large = model.follower_charges(8e-15, 1e-9, 1e-15, 5.0, 1e6)
    assert large == pytest.approx(tuple(2 * value for value in small))
    assert small[0] == pytest.approx(4e-15 * math.sqrt(5e-9) / ELECTRON)


def test_amplifier_and_sampling_charges_in_electrons():
    # 1 mV rms at OUT_A is 1 mV / (16 * 40 uV/e-) = 1.5625 e-
    assert model.amplifier_charge(1e-12, 1e6, 16, 40e-6) == pytest.approx(1.5625)
    volts = math.sqrt(model.BOLTZMANN * 300 / 1e-12) / 0.9
    assert model.sampling_charge(300, 1e-12, 0.9, 16, 40e-6) == pytest.approx(volts / (16 * 40e-6))


def test_dark_shot_charge_of_a_known_current():
    # 1 pA over 3 us is 18.72 e-, whose shot noise is its square root
    electrons = 1e-12 * 3e-6 / ELECTRON
    assert model.dark_shot_charge(1e-12, 3e-6) == pytest.approx(math.sqrt(electrons), rel=1e-9)
    assert model.dark_shot_charge(1e-12, 3e-6) == pytest.approx(4.3268, rel=1e-4)
    assert model.dark_shot_charge(-1e-12, 3e-6) == model.dark_shot_charge(1e-12, 3e-6)
    # four times the current over the same interval doubles it
    assert model.dark_shot_charge(4e-12, 3e-6) == pytest.approx(2 * model.dark_shot_charge(1e-12, 3e-6))


@pytest.mark.parametrize("current, interval", [(math.nan, 3e-6), (1e-12, 0), (1e-12, -3e-6)])
def test_dark_shot_charge_refuses_a_garbled_input(current, interval):
    with pytest.raises(model.ModelError):
        model.dark_shot_charge(current, interval)


def test_frozen_charge_is_kt_c():
    # 1 pF at 300 K holds 6.436e-17 C rms, 401.7 e-
    assert model.frozen_charge(300, 1e-12) == pytest.approx(math.sqrt(model.BOLTZMANN * 300 * 1e-12))
    assert model.frozen_charge(300, 1e-12) / ELECTRON == pytest.approx(401.7, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.frozen_charge(300, 0)


def test_residue_share_of_one_pole():
    assert model.residue_share(0, 1e-6, 4e-6, 1e-6) == pytest.approx(math.exp(-1) * (1 - math.exp(-3)))
    # the step 1 - exp(-t/tau) read at SHS less at SHR, AZ at 3.4 us
    tau, autozero, reset_sample, signal_sample = 1.13e-6, 3.4e-6, 4.8e-6, 7.8e-6
    step = [1 - math.exp(-(time - autozero) / tau) for time in (reset_sample, signal_sample)]
    assert model.residue_share(autozero, reset_sample, signal_sample, tau) == pytest.approx(step[1] - step[0])
    # a fast OUT_A leaves nothing for the CDS difference
    assert model.residue_share(autozero, reset_sample, signal_sample, 50e-9) < 1e-12


@pytest.mark.parametrize("times", [(4.8e-6, 3.4e-6, 7.8e-6), (3.4e-6, 7.8e-6, 4.8e-6), (3.4e-6, 4.8e-6, 4.8e-6)])
def test_residue_share_refuses_the_times_out_of_order(times):
    with pytest.raises(model.ModelError):
        model.residue_share(*times, 1e-6)


def test_residue_charge_in_electrons():
    # 1 fC settles to 10 mV at OUT_A over 0.1 pF; a quarter of it is 2.5 mV, 3.906 e- at 16 x 40 uV/e-
    assert model.residue_charge(1e-15, 1e13, 0.25, 16, 40e-6) == pytest.approx(3.90625)
    with pytest.raises(model.ModelError):
        model.residue_charge(1e-15, 0, 0.25, 16, 40e-6)


def test_optimum_length_of_equation_five():
    # C_P 3.23 fF, C_e 0.074 fF/um, C_ox 8.2 fF/um2, W 0.42 um
    length = model.optimum_length(3.23e-15, 0.074e-9, 8.2e-3, 0.42e-6)
    assert length == pytest.approx(1.434e-6, rel=1e-3)
    # it minimises (C_P + 2 C_e W + 2/3 C_ox W L)^2 / (W L)
    lengths = np.linspace(0.3e-6, 5e-6, 2001)
    cost = (3.23e-15 + 2 * 0.074e-9 * 0.42e-6 + 2 / 3 * 8.2e-3 * 0.42e-6 * lengths)**2 / lengths
    assert lengths[np.argmin(cost)] == pytest.approx(length, rel=3e-3)


def test_settling_limit():
    assert model.settling_limit(2.6e-6, 20e-3, 0.125e-3) == pytest.approx(2.6e-6 / math.log(160))
    with pytest.raises(model.ModelError):
        model.settling_limit(2.6e-6, 0, 1e-3)


def test_log_interpolator_holds_a_power_law():
    widths, lengths = (0.42, 0.84, 1.68), (0.35, 0.5, 1.0, 3.0)
    values = [w**0.5 / l**0.8 for w in widths for l in lengths]
    interpolate = model.log_interpolator(widths, lengths, values)
    assert float(interpolate(0.6, 0.7)) == pytest.approx(0.6**0.5 / 0.7**0.8, rel=1e-9)
    assert float(interpolate(0.84, 3.0)) == pytest.approx(0.84**0.5 / 3.0**0.8, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.log_interpolator(widths, lengths, [0.0] + values[1:])


PIXEL = """* pixel, extracted by Magic
.subckt pixel COL SN PD RST TX SEL VRST VSS
X0 fd SN COL COL sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.126 ps=1.44 w=0.42 l=0.5
X1 PD TX SN VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.5
X2 VSS SN sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X3 SN RST VRST VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.5
X4 VSS SEL fd VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
Cw1 COL SN 1.0483e-16
.ends
.subckt colsrc COL SEL
X9 a SN b b sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
.ends
"""


def test_pixel_devices_of_an_extracted_pixel(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PIXEL)
    follower, capacitors = modelbench.pixel_devices(netlist)
    assert follower == ("x0", 0.42, 0.5)
    assert capacitors == [("x2", 1.0, 1.0)]


def test_pixel_devices_of_the_schematic():
    follower, capacitors = modelbench.pixel_devices(modelbench.ROOT / "cells" / "pixel.spice")
    assert follower[0] == "xsf"
    # the sense node's capacitance is drawn wiring, with no MiM in the schematic
    assert capacitors == []


@pytest.mark.parametrize("text", [
    PIXEL.replace(".subckt pixel", ".subckt pixel_other"),
    PIXEL.replace("X0 fd SN COL COL sky130_fd_pr__pfet_01v8", "X0 fd SN COL COL sky130_fd_pr__pfet_01v8_lvt"),
    PIXEL.replace("X4 VSS SEL fd VSS sky130_fd_pr__nfet_g5v0d10v5",
                  "X4 fd2 SN COL COL sky130_fd_pr__pfet_01v8"),
])
def test_pixel_devices_refuse_a_wrong_pixel(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(MeasurementError):
        modelbench.pixel_devices(netlist)


def test_pixel_devices_of_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        modelbench.pixel_devices(tmp_path / "none.spice")


def write_spectra(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_amplifier_white_sums_the_amplifier_devices_only(tmp_path):
    frequency = np.geomspace(1, 1e8, 81)
    amplifier = "onoise.m.xch.xamp.x1.msky130_fd_pr__nfet_01v8"
    other = "onoise.m.xch.xamp.x2.msky130_fd_pr__pfet_01v8_lvt"
    pixel = "onoise.m.xch.xpix.x0.msky130_fd_pr__pfet_01v8"
    columns = {"frequency": frequency, "onoise_spectrum": np.full(81, 1e-6)}
    for name, thermal in ((amplifier, 3e-7), (other, 4e-7), (pixel, 9e-7)):
        columns[name] = np.full(81, 1e-6)
        columns[name + ".id"] = np.full(81, thermal)
        columns[name + ".1overf"] = np.full(81, 1e-7)
    write_spectra(tmp_path / "model_noise.dat", columns)
    assert modelbench.amplifier_white(tmp_path) == pytest.approx(9e-14 + 16e-14, rel=1e-5)


def test_amplifier_white_needs_an_amplifier_device(tmp_path):
    frequency = np.geomspace(1, 1e8, 81)
    pixel = "onoise.m.xch.xpix.x0.msky130_fd_pr__pfet_01v8"
    write_spectra(tmp_path / "model_noise.dat", {"frequency": frequency, "onoise_spectrum": np.full(81, 1e-6),
                                                 pixel: np.full(81, 1e-6), pixel + ".id": np.full(81, 1e-7)})
    with pytest.raises(MeasurementError):
        modelbench.amplifier_white(tmp_path)


def test_bench_fails_without_its_environment(capsys):
    assert modelbench.main([], environment={}) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def sweep_of(flicker_of_length, gm=1e-3):
    grid = [{"width_um": width, "length_um": length, "gm_s": gm, "flicker_v2": flicker_of_length(length),
             "white_v2_per_hz": 1e-18} for width in modelbench.WIDTHS for length in modelbench.LENGTHS]
    pixel = {"sense_total_f": 5.1e-15, "to_col_f": 1.35e-15}
    levels = {"col_cap_f": 4.3e-12}
    return modelbench.width_length_sweep(grid, pixel, levels, 0.065e-9, 8.4e-3, (0.42, 0.5), 0.99,
                                         (0.9, 0.06, 0.19), 41e-6, 5.0, 1.2e6)


def test_sweep_picks_the_quietest_follower_either_way():
    rising = sweep_of(lambda length: 1e-9 * length / 0.5)
    assert rising["best"][:2] == pytest.approx((min(modelbench.WIDTHS), min(modelbench.LENGTHS)))
    assert rising["best_narrow"][0] == pytest.approx(min(modelbench.LENGTHS))

    falling = sweep_of(lambda length: 1e-9 * (0.5 / length)**3)
    assert falling["best"][1] == pytest.approx(max(modelbench.LENGTHS))
    assert falling["best_narrow"][0] == pytest.approx(max(modelbench.LENGTHS))


def test_sweep_keeps_to_followers_that_settle():
    # a weak follower settles only when short: the quietest long one is out of reach
    falling = sweep_of(lambda length: 1e-9 * (0.5 / length)**3, gm=2e-5)
    limit = falling["tau_limit_s"]
    lengths = np.array(falling["lengths_um"])
    tau = np.array(falling["tau_s"])
    best_width = falling["widths_um"].index(falling["best"][0])
    best_length = int(np.argmin(abs(lengths - falling["best"][1])))
    assert tau[best_width, best_length] <= limit
    assert np.any(tau > limit)
    assert falling["best"][1] < max(modelbench.LENGTHS)


def test_sweep_meets_the_model_at_the_drawn_follower():
    # with the drawn follower on the sweep's first point, the amplifier's term keeps its size exactly
    pixel = {"sense_total_f": 5.1e-15, "to_col_f": 1.35e-15}
    gain = 0.99
    design_cg = model.conversion_gain(gain, model.sense_node_capacitance(5.1e-15 - 1.35e-15, 1.35e-15, gain))
    grid = [{"width_um": width, "length_um": length, "gm_s": 1e-3, "flicker_v2": 1e-9, "white_v2_per_hz": 1e-16}
            for width in modelbench.WIDTHS for length in modelbench.LENGTHS]
    design = (min(modelbench.WIDTHS), min(modelbench.LENGTHS))
    sweep = modelbench.width_length_sweep(grid, pixel, {"col_cap_f": 4.3e-12}, 0.065e-9, 8.4e-3, design, gain,
                                          (1.0, 0.0, 0.0), design_cg, 5.0, 1.2e6)
    flicker_e, thermal_e = model.follower_charges(5.1e-15, 1e-9, 1e-16, 5.0, 1.2e6)
    assert sweep["noise_e"][0][0] == pytest.approx(math.sqrt(flicker_e**2 + thermal_e**2 + 1.0), rel=1e-9)


def row_levels(**changes):
    # a 0.1 pF feedback and a 0.5 pF + input with a noise gain of 22, tau 1 us at INN and 1.2 us at INP
    levels = {"sn_leakage_a": 2.2e-13, "row_taz_s": 3.4e-6, "row_tshr_s": 4.8e-6, "row_tshs_s": 7.8e-6,
              "row_inn_plateau": 1e13 / (2 * math.pi), "row_corner_hz": 1 / (2 * math.pi * 1e-6),
              "row_inp_plateau": 22 / 0.5e-12 / (2 * math.pi), "row_inp_corner_hz": 1 / (2 * math.pi * 1.2e-6),
              "row_inp_node_hf": 1 / (2 * math.pi * 0.5e-12)}
    levels.update(changes)
    return levels


def test_row_terms_of_known_levels():
    terms = modelbench.row_terms(row_levels(), 300, 2.2e-12, 16, 40e-6)
    assert terms["tau_row_s"] == pytest.approx(1e-6)
    assert terms["tau_row_inp_s"] == pytest.approx(1.2e-6)
    assert terms["inp_cap_f"] == pytest.approx(0.5e-12)
    share = math.exp(-1.4) * (1 - math.exp(-3))
    share_inp = math.exp(-1.4 / 1.2) * (1 - math.exp(-3 / 1.2))
    assert terms["residue_share"] == pytest.approx(share)
    assert terms["residue_share_inp"] == pytest.approx(share_inp)
    kt = model.BOLTZMANN * 300
    assert terms["residue_inn_e"] == pytest.approx(math.sqrt(kt * 2.2e-12) * 1e13 * share / (16 * 40e-6))
    assert terms["residue_inp_e"] == pytest.approx(math.sqrt(kt / 0.5e-12) * 22 * share_inp / (16 * 40e-6))
    assert terms["residue_e"] == pytest.approx(math.hypot(terms["residue_inn_e"], terms["residue_inp_e"]))
    assert terms["dark_e"] == pytest.approx(math.sqrt(2.2e-13 * 3e-6 / ELECTRON))


@pytest.mark.parametrize("changes", [{"row_corner_hz": 0.0}, {"row_inp_corner_hz": -1.0},
                                     {"row_inp_node_hf": math.nan}, {"row_inn_plateau": -1e12},
                                     {"row_tshs_s": 9.8e-6}, {"row_taz_s": 5e-6}])
def test_row_terms_refuse_a_garbled_run(changes):
    with pytest.raises((MeasurementError, model.ModelError)):
        modelbench.row_terms(row_levels(**changes), 300, 2.2e-12, 16, 40e-6)


def test_sweep_keeps_the_sense_node_charges_apart():
    # a dark charge on the sense node stays as it is; a charge at OUT_A scales with the conversion gain
    pixel = {"sense_total_f": 5.1e-15, "to_col_f": 1.35e-15}
    grid = [{"width_um": width, "length_um": length, "gm_s": 1e-3, "flicker_v2": 1e-9, "white_v2_per_hz": 1e-16}
            for width in modelbench.WIDTHS for length in modelbench.LENGTHS]
    design = (min(modelbench.WIDTHS), min(modelbench.LENGTHS))
    design_cg = model.conversion_gain(0.99, model.sense_node_capacitance(5.1e-15 - 1.35e-15, 1.35e-15, 0.99))

    def noise(others, fixed):
        sweep = modelbench.width_length_sweep(grid, pixel, {"col_cap_f": 4.3e-12}, 0.065e-9, 8.4e-3, design, 0.99,
                                              others, design_cg, 5.0, 1.2e6, fixed)
        return np.array(sweep["noise_e"])**2

    follower = noise((0.0,), ())
    fixed = noise((0.0,), (2.0,)) - follower
    scaled = noise((2.0,), ()) - follower
    assert fixed == pytest.approx(np.full(follower.shape, 4.0), rel=1e-9)
    assert scaled[0, 0] == pytest.approx(4.0, rel=1e-9)
    # the widest, longest follower loads the sense node most, so its conversion gain is lowest
    assert scaled[-1, -1] > 1.1 * 4.0
