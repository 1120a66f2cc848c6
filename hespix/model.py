"""The hespix model: conversion gain, follower noise, noise budget and the follower's width and length.

Equations are those of "Noise Reduction Techniques and Scaling Effects towards Photon Counting CMOS Image
Sensors" (Section 3 and 3.1 to 3.2), written for a follower whose n-well sits on its source, so its gain A
stands where that paper has 1/n, and for one correlated double sample (M = 1).
"""

import math

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from hespix.noise import BOLTZMANN, ELECTRON, cds_weighted_power


class ModelError(ValueError):
    """Model parameters that are missing, not finite or out of their physical range."""


def positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{name} = {value:g} is not positive")
    return value


def sense_node_capacitance(fixed, moving, follower_gain):
    """C_SN = C_fixed + (1 - A) C_moving, after Equation 2.

    C_fixed holds everything on the sense node that stays put when COL moves (the MiM, the junctions, the
    RST and TX overlaps, the follower's gate-drain overlap and the wiring to fixed nets). C_moving is what
    joins the sense node to COL (the follower's gate-source and gate-well capacitance and the wiring beside
    COL), which COL bootstraps by the follower gain A.
    """
    positive("fixed capacitance", fixed)
    if not (math.isfinite(moving) and moving >= 0):
        raise ModelError(f"moving capacitance = {moving:g} is negative")
    if not 0 < follower_gain <= 1:
        raise ModelError(f"follower gain {follower_gain:g} is not between 0 and 1")
    return fixed + (1 - follower_gain) * moving


def conversion_gain(follower_gain, sense_capacitance):
    """A q / C_SN in V/e-: Equation 2 with A for 1/n."""
    return follower_gain * ELECTRON / positive("sense-node capacitance", sense_capacitance)


def gate_capacitances(extrinsic, oxide, width, length):
    """Gate-drain C_e W and gate-source C_e W + 2/3 C_ox W L of a follower in saturation (Section 3)."""
    return extrinsic * width, extrinsic * width + 2 / 3 * oxide * width * length


def fit_gate_capacitance(widths, lengths, gate_drain, gate_source):
    """C_e (F/m) and C_ox (F/m^2) from the gate capacitances of followers of several sizes.

    In saturation the gate-drain capacitance is the overlap alone, C_e W. C_ox then follows from
    C_gs - C_e W = 2/3 C_ox W L, fitted with each size weighed by its own capacitance.
    """
    widths, lengths, gate_drain, gate_source = (np.asarray(values, dtype=float)
                                                for values in (widths, lengths, gate_drain, gate_source))
    if widths.size < 2 or len(set(zip(widths, lengths))) < 2:
        raise ModelError("two follower sizes at least are needed to fit C_ox")
    extrinsic = positive("fitted C_e", float(np.mean(gate_drain / widths)))
    intrinsic = gate_source - extrinsic * widths
    area = 2 / 3 * widths * lengths
    oxide = positive("fitted C_ox", float(np.sum(area * intrinsic / gate_source**2) / np.sum(area**2 / gate_source**2)))
    return extrinsic, oxide


def fit_spectrum(frequency, density, low=10.0, high=1e5):
    """Flicker coefficient a (V^2) and white floor b (V^2/Hz) of a gate-referred spectrum S(f) = a/f + b.

    Equation 3 gives the flicker part as K_F / (C_ox^2 W L f), so a = K_F / (C_ox^2 W L). The fit weighs
    each point by its own size, so both ends of the band count.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    band = (frequency >= low) & (frequency <= high) & np.isfinite(density)
    if np.count_nonzero(band) < 5:
        raise ModelError(f"the spectrum holds fewer than 5 points from {low:g} to {high:g} Hz")
    power = density[band]**2
    matrix = np.column_stack([1 / frequency[band], np.ones(np.count_nonzero(band))]) / power[:, None]
    (flicker, white), *_ = np.linalg.lstsq(matrix, np.ones_like(power), rcond=None)
    positive("flicker coefficient", flicker)
    positive("white floor", white)
    return float(flicker), float(white)


def flicker_parameter(flicker, oxide, width, length):
    """K_F of Equation 3 from the fitted coefficient a = K_F / (C_ox^2 W L)."""
    return flicker * oxide**2 * width * length


def cds_weights(cutoff, interval):
    """The flicker and white integrals of one CDS behind a one-pole chain with corner f_c.

    alpha = integral of (1/f) 4 sin^2(pi T f) / (1 + (f/f_c)^2) df, Equation 6 with M = 1, and
    beta = integral of 4 sin^2(pi T f) / (1 + (f/f_c)^2) df in Hz, the white part of Equation 9. Both are
    weighed as the noise bench weighs its spectra, on a grid from 1 Hz to 1000 f_c; past its end the weight
    averages 2, and below 1 Hz it is negligible.
    """
    positive("cutoff", cutoff)
    positive("CDS interval", interval)
    top = 1000 * cutoff
    frequency = np.geomspace(1.0, top, 200001)
    response = 1 / (1 + (frequency / cutoff)**2)
    alpha = cds_weighted_power(frequency, np.sqrt(response / frequency), interval) + cutoff**2 / top**2
    beta = cds_weighted_power(frequency, np.sqrt(response), interval) + 2 * cutoff * (math.pi / 2 - math.atan(1000))
    return alpha, beta


def follower_charges(total, flicker, white, alpha, beta):
    """Flicker and thermal charge of the follower in e- rms: Equation 5 and the follower part of Equation 8.

    A gate-referred noise voltage v of the follower moves COL as a charge v C_T on the sense node, with C_T
    the sense node's whole capacitance while COL is held (C_P + 2 C_e W + 2/3 C_ox W L in Equation 5).
    """
    positive("total sense-node capacitance", total)
    return (total * math.sqrt(flicker * alpha) / ELECTRON,
            total * math.sqrt(white * beta) / ELECTRON)


def amplifier_charge(white_output, beta, column_gain, gain):
    """Thermal charge of the column amplifier in e- rms from its white noise density at OUT_A (V^2/Hz).

    The conversion gain is in V/e-, so the charge comes out in electrons.
    """
    positive("amplifier density", white_output)
    return math.sqrt(white_output * beta) / (column_gain * positive("conversion gain", gain))


def sampling_charge(kelvin, capacitance, clamp_gain, column_gain, gain):
    """kT/C of a CDS capacitor in e- rms, referred from OUT_A through the clamp gain k."""
    volts = math.sqrt(BOLTZMANN * kelvin / positive("sampling capacitance", capacitance)) / clamp_gain
    return volts / (column_gain * positive("conversion gain", gain))


def dark_shot_charge(current, interval):
    """Shot noise in e- rms of the sense node's dark current I over the CDS interval T, sqrt(|I| T / q).

    The current flows in the signal sample and not in the reset sample, so its charge I T arrives with
    Poisson statistics. Either sign of I is a leakage current of the same size.
    """
    if not math.isfinite(current):
        raise ModelError(f"dark current = {current:g} is not finite")
    return math.sqrt(abs(current) * positive("CDS interval", interval) / ELECTRON)


def frozen_charge(kelvin, capacitance):
    """Charge in C rms that a switch opening freezes on a node of capacitance C, sqrt(k T C)."""
    return math.sqrt(BOLTZMANN * positive("temperature", kelvin) * positive("held capacitance", capacitance))


def residue_share(autozero, reset_sample, signal_sample, tau):
    """Share of a step begun when AZ falls that OUT_A delivers between SHR and SHS, for one pole of tau.

    exp(-(t_SHR - t_AZ)/tau) (1 - exp(-(t_SHS - t_SHR)/tau)): what is still to come at SHR, less what is
    still to come at SHS.
    """
    positive("row time constant", tau)
    if not autozero < reset_sample < signal_sample:
        raise ModelError(f"the row's times are not AZ ({autozero:g} s), SHR ({reset_sample:g} s), "
                         f"SHS ({signal_sample:g} s) in that order")
    return math.exp(-(reset_sample - autozero) / tau) * (1 - math.exp(-(signal_sample - reset_sample) / tau))


def residue_charge(frozen, settled, share, column_gain, gain):
    """Auto-zero residue in e- rms: a frozen charge's settled step at OUT_A (settled in V/C) times its share
    in the CDS difference, referred to the sense node through the column gain and the conversion gain."""
    volts = positive("frozen charge", frozen) * positive("settled step", settled) * share
    return volts / (column_gain * positive("conversion gain", gain))


def optimum_length(other, extrinsic, oxide, width):
    """The length that minimises Equation 5 at width W: L = (C_P + 2 C_e W) / (2/3 C_ox W)."""
    return (positive("parasitic capacitance", other) + 2 * extrinsic * width) / (2 / 3 * oxide * width)


def settling_limit(interval, step, error):
    """Longest column time constant that settles a step to within error in the interval."""
    return interval / math.log(positive("step", step) / positive("error", error))


def log_interpolator(widths, lengths, values):
    """Interpolation in log W and log L over a rectangular grid of positive values, itself in log."""
    widths, lengths = np.unique(widths), np.unique(lengths)
    values = np.asarray(values, dtype=float).reshape(len(widths), len(lengths))
    if not np.all(np.isfinite(values) & (values > 0)):
        raise ModelError("a grid value is not positive")
    grid = np.log(values)

    function = RegularGridInterpolator((np.log(widths), np.log(lengths)), grid, bounds_error=False, fill_value=None)

    def value(width, length):
        points = np.column_stack([np.log(np.ravel(width)), np.log(np.ravel(length))])
        return np.exp(function(points)).reshape(np.shape(width))
    return value
