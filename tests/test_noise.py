# ---------------------------------------------------------------------------
# test_noise.py   CR-RC weighting and ENC against textbook answers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from sutter.noise import (NoiseDataError, crrc, enc_electrons, enc_shaped_electrons,
                          shaped_peak_per_coulomb)

ELECTRON = 1.602176634e-19
PEAKING = 100e-9
DETECTOR = 1e-12
FEEDBACK = 100e-15
FREQUENCY = np.logspace(2, 9, 141)


def integrator():
    """Ideal charge amplifier: OUT per ampere of input current."""
    return 1 / (2j * np.pi * FREQUENCY * FEEDBACK)


def textbook(series, parallel):
    # ENC^2 = (e^2/8) (e_n^2 C^2 / tau + i_n^2 tau) for a CR-RC shaper
    return np.e / np.sqrt(8) * np.sqrt(series**2 * DETECTOR**2 / PEAKING + parallel**2 * PEAKING) / ELECTRON


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_series_white_noise():
    series = 5e-9
    density = np.full_like(FREQUENCY, series * DETECTOR / FEEDBACK)
    enc = enc_electrons(FREQUENCY, density, FREQUENCY, integrator(), PEAKING)
    assert enc == pytest.approx(textbook(series, 0), rel=0.01)


def test_parallel_white_noise():
    parallel = 1e-13
    density = parallel * np.abs(integrator())
    enc = enc_electrons(FREQUENCY, density, FREQUENCY, integrator(), PEAKING)
    assert enc == pytest.approx(textbook(0, parallel), rel=0.01)


def test_both_sources_add_in_quadrature():
    series, parallel = 3e-9, 2e-13
    density = np.sqrt((series * DETECTOR / FEEDBACK) ** 2 + (parallel * np.abs(integrator())) ** 2)
    enc = enc_electrons(FREQUENCY, density, FREQUENCY, integrator(), PEAKING)
    assert enc == pytest.approx(textbook(series, parallel), rel=0.01)


def test_peaking_time_moves_series_and_parallel_apart():
    density = np.full_like(FREQUENCY, 5e-9 * DETECTOR / FEEDBACK)
    short = enc_electrons(FREQUENCY, density, FREQUENCY, integrator(), 50e-9)
    long = enc_electrons(FREQUENCY, density, FREQUENCY, integrator(), 200e-9)
    assert short / long == pytest.approx(2.0, rel=0.01)


def test_gain_scales_out():
    density = np.full_like(FREQUENCY, 1e-7)
    single = enc_electrons(FREQUENCY, density, FREQUENCY, integrator(), PEAKING)
    double = enc_electrons(FREQUENCY, density, FREQUENCY, 2 * integrator(), PEAKING)
    assert double == pytest.approx(single / 2, rel=1e-6)


def test_inverting_transfer_gives_the_same_enc():
    density = np.full_like(FREQUENCY, 1e-7)
    plain = enc_electrons(FREQUENCY, density, FREQUENCY, integrator(), PEAKING)
    inverted = enc_electrons(FREQUENCY, density, FREQUENCY, -integrator(), PEAKING)
    assert inverted == pytest.approx(plain, rel=1e-6)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("damage", ["negative", "nan", "short", "falling", "narrow", "complex"])
def test_bad_spectrum_fails(damage):
    frequency = FREQUENCY.copy()
    density = np.full_like(FREQUENCY, 1e-7)
    if damage == "negative":
        density[70] = -1e-7
    elif damage == "nan":
        density[70] = np.nan
    elif damage == "short":
        density = density[:-1]
    elif damage == "falling":
        frequency = frequency[::-1]
    elif damage == "narrow":
        frequency = np.logspace(5, 7, 41)
        density = np.full_like(frequency, 1e-7)
    elif damage == "complex":
        density = density.astype(complex)
    with pytest.raises(NoiseDataError):
        enc_electrons(frequency, density, FREQUENCY, integrator(), PEAKING)


def test_bad_transfer_fails():
    transfer = integrator()
    transfer[10] = np.inf
    with pytest.raises(NoiseDataError):
        enc_electrons(FREQUENCY, np.full_like(FREQUENCY, 1e-7), FREQUENCY, transfer, PEAKING)


def test_missing_transfer_fails():
    with pytest.raises(NoiseDataError):
        enc_electrons(FREQUENCY, np.full_like(FREQUENCY, 1e-7), [], [], PEAKING)


# ---------------------------------------------------------------------------
# Output already shaped
# ---------------------------------------------------------------------------

def shaped_integrator():
    """The ideal charge amplifier behind an ideal CR-RC, as a real shaper's
    output would be measured."""
    return integrator() * crrc(FREQUENCY, PEAKING)


def test_shaped_peak_is_one_over_e_c():
    peak = shaped_peak_per_coulomb(FREQUENCY, shaped_integrator(), PEAKING, weighted=False)
    assert peak == pytest.approx(1 / (np.e * FEEDBACK), rel=0.01)


@pytest.mark.parametrize("series, parallel", [(5e-9, 0), (0, 1e-13), (3e-9, 5e-14)])
def test_shaped_output_matches_weighted_input(series, parallel):
    shaped = np.abs(crrc(FREQUENCY, PEAKING))
    density = np.sqrt((series * DETECTOR / FEEDBACK)**2 + (parallel * np.abs(integrator()))**2) * shaped
    enc = enc_shaped_electrons(FREQUENCY, density, FREQUENCY, shaped_integrator())
    assert enc == pytest.approx(textbook(series, parallel), rel=0.01)


def test_shaped_enc_scales_with_the_gain():
    density = np.full_like(FREQUENCY, 1e-9) * np.abs(crrc(FREQUENCY, PEAKING))
    single = enc_shaped_electrons(FREQUENCY, density, FREQUENCY, shaped_integrator())
    double = enc_shaped_electrons(FREQUENCY, density, FREQUENCY, 2 * shaped_integrator())
    assert single == pytest.approx(2 * double, rel=1e-6)


def test_shaped_enc_with_nan_density_fails():
    density = np.full_like(FREQUENCY, 1e-9)
    density[50] = np.nan
    with pytest.raises(NoiseDataError):
        enc_shaped_electrons(FREQUENCY, density, FREQUENCY, shaped_integrator())


def test_shaped_enc_with_zero_transfer_fails():
    density = np.full_like(FREQUENCY, 1e-9)
    with pytest.raises(NoiseDataError):
        enc_shaped_electrons(FREQUENCY, density, FREQUENCY, 0 * shaped_integrator())
