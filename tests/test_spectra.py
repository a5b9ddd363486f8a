# ---------------------------------------------------------------------------
# test_spectra.py   line figures, pile-up and record checks of the spectra
# ---------------------------------------------------------------------------

import json

import numpy as np
import pytest

from sutter.model import ELECTRON_CHARGE
from sutter.spectra import (SpectrumError, crrc_shaped, line_figures, load_record, main,
                            poisson_arrivals, pulse_heights, transistor_shaped_pulse)

PEAKING = 100e-9

# Channel model parameters near tt, for the record checks only
PARAMETERS = {
    "c_a":        6.61e-14,
    "c_bank_hi":  7.97e-14,
    "c_bank_lo":  3.88e-13,
    "c_rest":     2.24e-14,
    "g_cc":       3.63e-13,
    "g_in":       9.17e-05,
    "c_in":       1.076e-12,
    "c_transfer": 3.21e-13,
    "g_m1":       5.55e-07,
    "c_gate_m1":  2.00e-13,
    "g_forward":  1.737e-08,
    "g_out":      1.741e-08,
    "c_f":        2.10e-11,
    "r_z":        2.60e+06,
    "c_g":        6.06e-13,
    "i_sink":     1.03e-09,
    "i_source":   1.65e-07,
    "a_buf":      0.996,
    "tau_buf":    1.79e-08,
    "c_boot":     7.00e-14,
    "noise":      {"white_parallel": 1.83e-26, "white_series": 2.20e-16,
                   "flicker": 4.16e-23, "residual": 0.078},
}


def write_record(folder, parameters=PARAMETERS, figures=None):
    figures = {"transistor_enc_e": 341.4} if figures is None else figures
    path = folder / "parameters.json"
    path.write_text(json.dumps({"corner": "tt", "parameters": parameters, "figures": figures}))
    return path


# ---------------------------------------------------------------------------
# Shaper and line
# ---------------------------------------------------------------------------

def test_step_peaks_at_one_over_e():
    time = np.array([-1e-6, 0.0, 1e-12, 5e-6])
    grid, shaped = crrc_shaped(time, np.array([0.0, 0.0, 1.0, 1.0]))
    assert np.max(shaped) == pytest.approx(1 / np.e, rel=1e-3)
    assert grid[np.argmax(shaped)] == pytest.approx(PEAKING, abs=2e-9)


def test_gaussian_line():
    sigma = 0.06
    heights = np.random.default_rng(3).normal(4.0, sigma, 20000)
    figures = line_figures(heights)
    assert figures["centroid_fc"] == pytest.approx(4.0, rel=2e-3)
    assert figures["fwhm_e"] == pytest.approx(2.355 * sigma * 1e-15 / ELECTRON_CHARGE, rel=0.04)
    assert figures["fwhm_pct"] == pytest.approx(100 * 2.355 * sigma / 4.0, rel=0.04)
    assert figures["above_pct"] < 0.5
    assert figures["below_pct"] < 0.5


def test_flat_heights_fail():
    with pytest.raises(SpectrumError, match="no spread"):
        line_figures(np.full(1000, 4.0))


# ---------------------------------------------------------------------------
# Pile-up
# ---------------------------------------------------------------------------

def test_two_pulse_pileup_share():
    # A neighbour lifts a height by more than 3 sigma while it sits where
    # the shaped pulse exceeds 3 sigma, so the share is about rate times
    # that time.
    step, noise, rate = 1e-9, 0.01, 80e3
    time = np.arange(0.0, 20e-6, step)
    shaped = time / PEAKING * np.exp(1 - time / PEAKING)
    resolving = step * np.count_nonzero(shaped > 3 * noise)

    generator = np.random.default_rng(5)
    arrivals = poisson_arrivals(rate, 20000, generator)
    figures = line_figures(pulse_heights(arrivals, time, shaped, noise, generator))
    assert figures["centroid_fc"] == pytest.approx(1.0, rel=0.01)
    assert figures["above_pct"] == pytest.approx(100 * rate * resolving, rel=0.1)
    assert figures["below_pct"] < 0.5


def test_lone_pulses_keep_their_height():
    time = np.arange(0.0, 2e-6, 1e-9)
    shaped = time / PEAKING * np.exp(1 - time / PEAKING)
    arrivals = np.array([10e-6, 20e-6, 20.1e-6])
    heights = pulse_heights(arrivals, time, shaped, 0.0, np.random.default_rng(1))
    assert heights[0] == pytest.approx(1.0, rel=1e-6)
    # the third pulse rides on the second's peak, the second sees the third's start
    assert heights[2] == pytest.approx(1.0 + shaped[200], rel=1e-3)
    assert heights[1] == pytest.approx(1.0, rel=1e-6)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def test_missing_record_fails(tmp_path, capsys):
    assert main([str(tmp_path / "parameters.json"), str(tmp_path / "spectra.png")]) == 1
    assert "not a model bench record" in capsys.readouterr().err
    assert not (tmp_path / "spectra.png").exists()


def test_garbled_record_fails(tmp_path, capsys):
    record = tmp_path / "parameters.json"
    record.write_text('{"parameters": {"c_a": 6.6e-14,')
    assert main([str(record), str(tmp_path / "spectra.png")]) == 1
    assert "not a model bench record" in capsys.readouterr().err


def test_parameter_as_text_fails(tmp_path):
    record = write_record(tmp_path, {**PARAMETERS, "g_in": "3.77e-05"})
    with pytest.raises(SpectrumError, match="g_in is not a finite number"):
        load_record(record)


def test_record_without_transistor_enc_fails(tmp_path):
    with pytest.raises(SpectrumError, match="transistor_enc_e"):
        load_record(write_record(tmp_path, figures={}))


def test_record_without_channel_transient_fails(tmp_path, capsys):
    record = write_record(tmp_path)
    assert main([str(record), str(tmp_path / "spectra.png")]) == 1
    assert "channel.raw" in capsys.readouterr().err


def test_transient_without_the_vector_fails(tmp_path):
    raw = tmp_path / "channel.raw"
    raw.write_text("Title: flat\nPlotname: Transient Analysis\nFlags: real\n"
                   "No. Variables: 2\nNo. Points: 2\nVariables:\n"
                   "\t0\ttime\ttime\n\t1\tv(outl)\tvoltage\nValues:\n"
                   " 0\t0.0\n\t0.88\n\n 1\t3.52e-3\n\t0.88\n")
    with pytest.raises(SpectrumError, match="no v\\(outh\\)"):
        transistor_shaped_pulse(raw, "v(outh)")
    with pytest.raises(SpectrumError, match="no pulse"):
        transistor_shaped_pulse(raw, "v(outl)")


def test_wrong_arguments(capsys):
    assert main(["parameters.json"]) == 2
    assert "usage" in capsys.readouterr().err
