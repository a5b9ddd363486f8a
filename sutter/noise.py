# ---------------------------------------------------------------------------
# noise.py   CR-RC weighting of .noise spectra and ENC
# ---------------------------------------------------------------------------

import numpy as np

ELECTRON_CHARGE = 1.602176634e-19

# The integrals need the weighting's whole band: a 100 ns CR-RC has fallen
# by more than 40 dB at 100 Hz and at 1 GHz.
LOWEST_COVERED_HZ = 1e3
HIGHEST_COVERED_HZ = 100e6


class NoiseDataError(ValueError):
    pass


def crrc(frequency, peaking_time):
    """Ideal CR-RC shaper, unity gain at its centre, step peak 1/e."""
    s_tau = 2j * np.pi * np.asarray(frequency) * peaking_time
    return s_tau / (1 + s_tau) ** 2


def output_noise_v2(frequency, density):
    """Mean square of an output noise density (V/rtHz) over the whole sweep,
    for an output that is already shaped."""
    frequency, density = _check_spectrum(frequency, density, "noise")
    # integrate over log frequency, which suits a log sweep
    return float(np.trapezoid(density**2 * frequency, np.log(frequency)))


def weighted_noise_v2(frequency, density, peaking_time):
    """Mean square of an output noise density (V/rtHz) behind the shaper."""
    frequency, density = _check_spectrum(frequency, density, "noise")
    return output_noise_v2(frequency, density * np.abs(crrc(frequency, peaking_time)))


def shaped_peak_per_coulomb(frequency, transimpedance, peaking_time,
                            points=40001, time_points=1001, weighted=True):
    """Peak of the shaped response to a unit charge impulse at the input.

    transimpedance is the complex output voltage per ampere of input
    current from an .ac run. The response is the inverse Fourier transform
    of transimpedance times shaper, taken on a uniform grid. With weighted
    false the transfer is taken as already shaped, and peaking_time only
    sets the time window.
    """
    frequency, transimpedance = _check_transfer(frequency, transimpedance)
    top = min(frequency[-1], 2000 / (2 * np.pi * peaking_time))
    grid = np.linspace(0.0, top, points)
    # interpolate on log frequency, where the transfer is smooth
    # below the sweep the product is held at its first value
    clamped = np.maximum(grid, frequency[0])
    log_data = np.log(frequency)
    real = np.interp(np.log(clamped), log_data, transimpedance.real)
    imaginary = np.interp(np.log(clamped), log_data, transimpedance.imag)
    spectrum = real + 1j * imaginary
    if weighted:
        spectrum = spectrum * crrc(clamped, peaking_time)

    time = np.linspace(0.0, 10 * peaking_time, time_points)
    omega = 2 * np.pi * grid
    step = grid[1] - grid[0]
    response = np.empty_like(time)
    for index, moment in enumerate(time):
        # v(t) = (1/pi) int Re[Z H exp(j w t)] dw over w >= 0
        integrand = (spectrum * np.exp(1j * omega * moment)).real
        response[index] = 2 * step * np.trapezoid(integrand)
    return float(np.max(np.abs(response)))


def enc_electrons(noise_frequency, density, ac_frequency, transimpedance,
                  peaking_time=100e-9):
    """Equivalent noise charge in electrons rms."""
    noise_rms = np.sqrt(weighted_noise_v2(noise_frequency, density, peaking_time))
    peak = shaped_peak_per_coulomb(ac_frequency, transimpedance, peaking_time)
    if peak <= 0:
        raise NoiseDataError("the shaped signal is zero")
    return noise_rms / (peak * ELECTRON_CHARGE)


def contributions(noise_frequency, densities, ac_frequency, transimpedance,
                  peaking_time=100e-9, weighted=True):
    """ENC of each named density, largest first, as (name, electrons)."""
    peak = shaped_peak_per_coulomb(ac_frequency, transimpedance, peaking_time,
                                   weighted=weighted)
    if peak <= 0:
        raise NoiseDataError("the shaped signal is zero")
    table = []
    for name, density in densities.items():
        if weighted:
            value = np.sqrt(weighted_noise_v2(noise_frequency, density, peaking_time))
        else:
            value = np.sqrt(output_noise_v2(noise_frequency, density))
        table.append((name, value / (peak * ELECTRON_CHARGE)))
    return sorted(table, key=lambda row: -row[1])


def enc_shaped_electrons(noise_frequency, density, ac_frequency, transimpedance,
                         window=100e-9):
    """ENC of an output that a real shaper has already formed: the rms of
    its whole noise over the peak of its own charge response."""
    noise_rms = np.sqrt(output_noise_v2(noise_frequency, density))
    peak = shaped_peak_per_coulomb(ac_frequency, transimpedance, window, weighted=False)
    if peak <= 0:
        raise NoiseDataError("the shaped signal is zero")
    return noise_rms / (peak * ELECTRON_CHARGE)


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _check_axis(frequency, what):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 20:
        raise NoiseDataError(f"{what}: too few frequency points")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise NoiseDataError(f"{what}: frequencies must be finite and positive")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseDataError(f"{what}: frequencies must rise")
    if frequency[0] > LOWEST_COVERED_HZ or frequency[-1] < HIGHEST_COVERED_HZ:
        raise NoiseDataError(
            f"{what}: sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
            f"{LOWEST_COVERED_HZ:g} to {HIGHEST_COVERED_HZ:g} Hz")
    return frequency


def _check_spectrum(frequency, density, what):
    frequency = _check_axis(frequency, what)
    density = np.asarray(density)
    if np.iscomplexobj(density) or density.shape != frequency.shape:
        raise NoiseDataError(f"{what}: density must be real and match the frequencies")
    density = density.astype(float)
    if not np.all(np.isfinite(density)):
        raise NoiseDataError(f"{what}: density is not finite")
    # a negative density is a model fault (a fully-on 5 V switch), not noise
    if np.any(density < 0):
        raise NoiseDataError(f"{what}: negative noise density")
    return frequency, density


def _check_transfer(frequency, transimpedance):
    frequency = _check_axis(frequency, "transfer")
    transimpedance = np.asarray(transimpedance, dtype=complex)
    if transimpedance.shape != frequency.shape:
        raise NoiseDataError("transfer: length differs from the frequencies")
    if not np.all(np.isfinite(transimpedance)):
        raise NoiseDataError("transfer: value is not finite")
    return frequency, transimpedance
