# ---------------------------------------------------------------------------
# test_shaper_model.py   shaper model and its fits against known answers
# ---------------------------------------------------------------------------

import dataclasses
import json
import os
import pathlib

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

from sutter import curves, linearity, model, model_bench, spectra
from sutter.model import ModelError, NoiseTerms, Shaper
from sutter.model_bench import BenchError

from test_model import TYPICAL, typical

CASES = pathlib.Path(__file__).parent / "cases"

ELECTRON = 1.602176634e-19
TIME     = np.arange(0.0, 2.5e-6, 0.5e-9)
SHAPER   = Shaper(tau_d=120e-9, tau_f=80e-9, peak_gain=1.07, c_d=0.6e-12, lag=8e-9)
SLOWING  = 100e3
ADDED    = SLOWING * SHAPER.c_d
R_OUT    = 16.45e3
C_OUT    = 83.9e-15


# ---------------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------------

def test_equal_time_constants_give_the_crrc():
    tau = 100e-9
    expected = TIME / tau * np.exp(-TIME / tau)
    assert model.unit_step(tau, tau, TIME) == pytest.approx(expected, abs=1e-12)
    assert model.unit_peak(tau, tau) == pytest.approx(1 / np.e, rel=1e-12)


@pytest.mark.parametrize("tau_d, tau_f, peak", [(120e-9, 80e-9, 8 / 27), (80e-9, 120e-9, 4 / 9)])
def test_unequal_time_constants(tau_d, tau_f, peak):
    # tau_f / (tau_d - tau_f) (exp(-t/tau_d) - exp(-t/tau_f)), peak at 240 ln 1.5 ns
    expected = tau_f / (tau_d - tau_f) * (np.exp(-TIME / tau_d) - np.exp(-TIME / tau_f))
    assert model.unit_step(tau_d, tau_f, TIME) == pytest.approx(expected, abs=1e-12)
    assert model.unit_peak(tau_d, tau_f) == pytest.approx(peak, rel=1e-9)
    top = int(np.argmax(model.unit_step(tau_d, tau_f, TIME)))
    assert TIME[top] == pytest.approx(240e-9 * np.log(1.5), abs=0.5e-9)


def test_nearly_equal_time_constants_stay_exact():
    values = model.unit_step(100e-9, 100e-9 * (1 + 1e-12), TIME)
    assert values == pytest.approx(model.unit_step(100e-9, 100e-9, TIME), rel=1e-6, abs=1e-15)


def test_long_record_does_not_overflow():
    values = model.unit_step(80e-9, 120e-9, np.array([1e-3, 10e-3]))
    assert np.all(np.isfinite(values))
    assert np.all(values < 1e-300)


def test_nothing_before_the_step_or_the_lag():
    response = model.shaper_step(SHAPER, np.array([-1e-9, 0.0, 4e-9, 8e-9]))
    assert np.all(response == 0.0)


def test_shaper_step_peaks_at_its_peak_gain_after_its_lag():
    response = model.shaper_step(SHAPER, TIME)
    top = int(np.argmax(response))
    assert response[top] == pytest.approx(SHAPER.peak_gain, rel=1e-4)
    assert TIME[top] == pytest.approx(SHAPER.lag + 240e-9 * np.log(1.5), abs=0.5e-9)


def test_shaper_gain_is_c_d_over_c_f():
    # 2.9 / e at equal time constants
    shaper = Shaper(tau_d=100e-9, tau_f=100e-9, peak_gain=2.9 / np.e, c_d=0.6e-12)
    assert model.shaper_gain(shaper) == pytest.approx(2.9, rel=1e-12)


def test_transfer_at_the_centre():
    # k s tau / (1 + s tau)^2 is k / 2 at w tau = 1
    centre = 1 / (2 * np.pi * model.PEAKING_TIME)
    assert abs(model.shaper_transfer(model.IDEAL_SHAPER, centre)) == pytest.approx(0.5, rel=1e-12)


def test_shape_of_a_step():
    time = np.array([0.0, 1e-6, 1e-6 + 1e-12, 3e-6])
    grid, shaped = model.shape(SHAPER, time, np.array([0.0, 0.0, 1.0, 1.0]))
    top = int(np.argmax(shaped))
    assert shaped[top] == pytest.approx(SHAPER.peak_gain, rel=2e-3)
    assert grid[top] == pytest.approx(1e-6 + SHAPER.lag + 240e-9 * np.log(1.5), abs=1e-9)


# ---------------------------------------------------------------------------
# Shaped gain
# ---------------------------------------------------------------------------

def column(shaper=SHAPER, **changes):
    return typical(**{"r_out": R_OUT, "c_out": C_OUT, "shaper": shaper, **changes})


def instant_column(shaper=SHAPER):
    # IN's pole and the buffer's at 0.05 ns, no gate on INT, no reset and a
    # linear cascode, so the buffer's open-circuit output follows the charge
    return column(shaper, g_in=(1e-12 + TYPICAL["c_in"]) / 0.05e-9, r_out=1.0, c_out=0.05e-9, c_boot=0.0,
                  g_m1=0.0, g_cc=0.0, c_transfer=0.0, i_source=1.0)


def test_shaper_elements():
    r_d, c_d, r_f, c_f = model.shaper_elements(column())
    assert (r_d + R_OUT) * c_d == pytest.approx(SHAPER.tau_d, rel=1e-12)
    assert r_f * c_f == pytest.approx(SHAPER.tau_f, rel=1e-12)
    assert c_d / c_f == pytest.approx(model.shaper_gain(SHAPER), rel=1e-12)
    assert c_d == SHAPER.c_d


def test_tau_d_shorter_than_the_buffer_alone_fails():
    with pytest.raises(ModelError, match="shorter than the buffer"):
        model.shaper_elements(column(dataclasses.replace(SHAPER, c_d=10e-12)))


def test_column_step_is_the_shaper_step():
    # an instant step at the buffer's source through the column's equations
    p = instant_column()
    time, rise = model.shaped_pulse(p, "hi", 4e-15)

    # the buffer follows the charge delivered so far, through the fitted shaper
    source = np.arange(0.0, 2e-6, 0.05e-9)
    delivered = np.cumsum(model.detector_current(source, 4e-15)) * 0.05e-9
    grid, expected = model.shape(SHAPER, source, delivered * model.ideal_gain(p, "hi"))
    assert np.max(np.abs(rise - np.interp(time, grid, expected))) < 0.01 * np.max(expected)
    top = int(np.argmax(rise))
    assert time[top] == pytest.approx(5e-9 + SHAPER.lag + 240e-9 * np.log(1.5), abs=2e-9)


def test_shaped_gain_of_an_instant_step():
    p = instant_column()
    gain = model.shaped_gain(p, "hi")
    assert gain == pytest.approx(SHAPER.peak_gain * model.ideal_gain(p, "hi"), rel=5e-3)


@pytest.mark.parametrize("tau_d, tau_f", [(120e-9, 80e-9), (80e-9, 120e-9)])
def test_shaped_gain_follows_the_peak_gain(tau_d, tau_f):
    shaper = dataclasses.replace(SHAPER, tau_d=tau_d, tau_f=tau_f)
    doubled = dataclasses.replace(shaper, peak_gain=2 * shaper.peak_gain)
    assert model.shaped_gain(column(doubled), "hi") == pytest.approx(2 * model.shaped_gain(column(shaper), "hi"),
                                                                      rel=1e-6)


def test_shaped_gain_of_the_ranges():
    p = instant_column()
    ratio = model.shaped_gain(p, "hi") / model.shaped_gain(p, "lo")
    assert ratio == pytest.approx(model.ideal_gain(p, "hi") / model.ideal_gain(p, "lo"), rel=5e-3)


def test_shaped_gain_loses_to_the_transfer():
    # the typical channel's 70 ns transfer costs height behind a 100 ns shaper
    p = column(model.IDEAL_SHAPER)
    share = model.shaped_gain(p, "hi") / (model.ideal_gain(p, "hi") * model.IDEAL_SHAPER.peak_gain)
    assert 0.85 < share < 0.99


def test_column_reaches_the_channel_at_dc():
    # with no reset INT holds its charge, and OUT ends at A_buf times INT's fall
    p = column(g_m1=0.0, g_cc=0.0)
    time, states = model.pulse_response(p, "hi", 4e-15, span=5e-6, column=True)
    assert states[-1, 4] == pytest.approx(p.a_buf * states[-1, 1], rel=1e-3)
    assert abs(states[-1, 6]) < 1e-3 * np.max(np.abs(states[:, 6]))


def test_channel_without_a_pulse_has_no_shaped_gain():
    with pytest.raises(ModelError, match="no peak"):
        model.shaped_gain(column(), "hi", charge=0.0)


# ---------------------------------------------------------------------------
# Noise behind the shaper
# ---------------------------------------------------------------------------

TERMS = NoiseTerms(white_parallel=(135e-15) ** 2, white_series=(6.5e-9) ** 2, flicker=1e-13, residual=0.0)
C_TOTAL = 2e-12


def integrated_enc(terms, shaper, c_total):
    """ENC from the input current density through the shaper, summed numerically."""
    frequency = np.logspace(0, 11, 200001)
    omega = 2 * np.pi * frequency
    density = model.input_noise_density(terms, frequency, c_total)
    power = density * np.abs(model.shaper_transfer(shaper, frequency)) ** 2 / omega**2
    charge2 = np.trapezoid(power * frequency, np.log(frequency))
    return np.sqrt(charge2) / shaper.peak_gain / ELECTRON


@pytest.mark.parametrize("name", ["white_parallel", "white_series", "flicker"])
def test_equal_time_constants_give_the_crrc_enc(name):
    terms = NoiseTerms(**{"white_parallel": 0.0, "white_series": 0.0, "flicker": 0.0,
                          name: getattr(TERMS, name), "residual": 0.0})
    enc = model.enc_shaper(terms, model.IDEAL_SHAPER, C_TOTAL)
    assert enc == pytest.approx(model.enc_crrc(terms, model.PEAKING_TIME, C_TOTAL), rel=1e-9)


@pytest.mark.parametrize("tau_d, tau_f", [(120e-9, 80e-9), (80e-9, 120e-9), (150e-9, 60e-9)])
@pytest.mark.parametrize("name", ["white_parallel", "white_series", "flicker"])
def test_enc_against_integration(tau_d, tau_f, name):
    terms = NoiseTerms(**{"white_parallel": 0.0, "white_series": 0.0, "flicker": 0.0,
                          name: getattr(TERMS, name), "residual": 0.0})
    shaper = Shaper(tau_d=tau_d, tau_f=tau_f, peak_gain=1.07, c_d=0.6e-12)
    assert model.enc_shaper(terms, shaper, C_TOTAL) == pytest.approx(integrated_enc(terms, shaper, C_TOTAL),
                                                                      rel=2e-3)


def test_enc_ignores_the_gain_and_the_lag():
    other = dataclasses.replace(SHAPER, peak_gain=3.0, lag=30e-9)
    assert model.enc_shaper(TERMS, other, C_TOTAL) == pytest.approx(model.enc_shaper(TERMS, SHAPER, C_TOTAL),
                                                                     rel=1e-12)


def test_enc_at_sout_of_the_channel_alone():
    p = column()
    instant = model.ideal_gain(p, "hi") * SHAPER.peak_gain
    assert model.enc_sout(p, instant) == pytest.approx(model.enc_shaper(p.noise, SHAPER, 1e-12 + p.c_in),
                                                       rel=1e-12)
    # a shaped gain half the instant one doubles the ENC
    assert model.enc_sout(p, instant / 2) == pytest.approx(2 * model.enc_sout(p, instant), rel=1e-12)


def test_enc_at_sout_of_the_low_range():
    p = column()
    instant = model.ideal_gain(p, "lo") * SHAPER.peak_gain
    assert model.enc_sout(p, instant, "lo") == pytest.approx(model.enc_shaper(p.noise, SHAPER, 1e-12 + p.c_in),
                                                             rel=1e-12)


def test_enc_at_sout_of_the_shaper_alone():
    quiet = NoiseTerms(white_parallel=0.0, white_series=0.0, flicker=0.0, residual=0.0)
    p = column(dataclasses.replace(SHAPER, noise=200e-6), noise=quiet)
    # 200 uV at 10 mV/fC is 0.02 fC
    assert model.enc_sout(p, 10e12) == pytest.approx(0.02e-15 / ELECTRON, rel=1e-12)


def test_enc_at_sout_adds_in_quadrature():
    p = column(dataclasses.replace(SHAPER, noise=200e-6))
    alone = model.enc_sout(column(), 10e12)
    assert model.enc_sout(p, 10e12) == pytest.approx(np.hypot(alone, 0.02e-15 / ELECTRON), rel=1e-12)


# ---------------------------------------------------------------------------
# Shaper fit
# ---------------------------------------------------------------------------

STEP = -10e-3


def responses(shaper=SHAPER, added=ADDED, lag_slowed=9e-9, step=STEP):
    """SOUT and the slowed copy's SOUT from their levels before a step of
    step volts at OUT."""
    k = model.shaper_gain(shaper)
    slowed = dataclasses.replace(shaper, tau_d=shaper.tau_d + added, lag=lag_slowed,
                                 peak_gain=k * model.unit_peak(shaper.tau_d + added, shaper.tau_f))
    return -step * model.shaper_step(shaper, TIME), -step * model.shaper_step(slowed, TIME)


@pytest.mark.parametrize("tau_d, tau_f", [(120e-9, 80e-9), (80e-9, 120e-9), (100e-9, 100e-9)])
def test_fit_recovers_the_time_constants(tau_d, tau_f):
    truth = dataclasses.replace(SHAPER, tau_d=tau_d, tau_f=tau_f)
    sout, slowed = responses(truth)
    fitted = model.fit_shaper(TIME, STEP, sout, slowed, SLOWING)
    assert fitted.tau_d == pytest.approx(tau_d, rel=0.01)
    assert fitted.tau_f == pytest.approx(tau_f, rel=0.01)
    assert fitted.c_d == pytest.approx(SHAPER.c_d, rel=0.02)
    assert fitted.lag == pytest.approx(SHAPER.lag, abs=0.3e-9)
    assert fitted.peak_gain == pytest.approx(SHAPER.peak_gain, rel=1e-3)
    assert model.shaper_gain(fitted) == pytest.approx(model.shaper_gain(truth), rel=0.01)
    assert fitted.residual < 2e-3


def test_fit_under_ripple():
    sout, slowed = responses()
    ripple = 1e-3 * np.sin(2 * np.pi * TIME / 37e-9) * np.max(sout)
    fitted = model.fit_shaper(TIME, STEP, sout + ripple, slowed, SLOWING)
    assert fitted.tau_d == pytest.approx(SHAPER.tau_d, rel=0.02)
    assert fitted.tau_f == pytest.approx(SHAPER.tau_f, rel=0.02)


def test_fit_of_a_rising_step():
    sout, slowed = responses(step=+10e-3)
    fitted = model.fit_shaper(TIME, +10e-3, sout, slowed, SLOWING)
    assert fitted.peak_gain == pytest.approx(SHAPER.peak_gain, rel=1e-3)


def test_fit_of_a_follower_fails():
    # SOUT that follows OUT instead of inverting it
    sout, slowed = responses()
    with pytest.raises(ModelError, match="shaper fit: SOUT does not invert"):
        model.fit_shaper(TIME, STEP, -sout, slowed, SLOWING)
    with pytest.raises(ModelError, match="slowed SOUT does not invert"):
        model.fit_shaper(TIME, STEP, sout, -slowed, SLOWING)


def test_fit_with_the_sign_of_the_step_swapped_fails():
    sout, slowed = responses()
    with pytest.raises(ModelError, match="does not invert"):
        model.fit_shaper(TIME, -STEP, sout, slowed, SLOWING)


def square_pulse():
    return np.where((TIME > 20e-9) & (TIME < 200e-9), -STEP, 0.0)


@pytest.mark.parametrize("which", ["sout", "slowed"])
def test_fit_of_a_response_that_is_not_two_time_constants_fails(which):
    sout, slowed = responses()
    if which == "sout":
        sout = square_pulse()
    else:
        slowed = square_pulse()
    with pytest.raises(ModelError, match="residual"):
        model.fit_shaper(TIME, STEP, sout, slowed, SLOWING)


@pytest.mark.parametrize("damage", ["short", "nan", "length", "no_step", "unsettled", "time", "no_slowing"])
def test_fit_of_bad_records_fails(damage):
    time = TIME
    sout, slowed = responses()
    step, slowing = STEP, SLOWING
    if damage == "short":
        time, sout, slowed = time[:40], sout[:40], slowed[:40]
    elif damage == "nan":
        slowed[300] = np.nan
    elif damage == "length":
        sout = sout[:-1]
    elif damage == "no_step":
        step = 0.0
    elif damage == "unsettled":
        time, sout, slowed = time[:400], sout[:400], slowed[:400]
    elif damage == "time":
        time = time[::-1]
    elif damage == "no_slowing":
        slowing = 0.0
    with pytest.raises(ModelError, match="shaper fit"):
        model.fit_shaper(time, step, sout, slowed, slowing)


# ---------------------------------------------------------------------------
# Shaper and column decks
# ---------------------------------------------------------------------------

def log_lines(name):
    return (CASES / name).read_text().splitlines()


@pytest.fixture
def run_folder(tmp_path):
    """A run folder holding the case records under the bench's names."""
    for case, name in (("model_column.raw", "column.raw"), ("model_shaper_step.raw", "shaper_step.raw"),
                       ("model_shaper_noise.raw", "shaper_noise.raw")):
        (tmp_path / name).write_bytes((CASES / case).read_bytes())
    return tmp_path


def column_printed():
    return model_bench.printed_values(log_lines("model_column.log"))


CHANNEL = {"out_base": 0.8852}


def test_column_reference(run_folder):
    column = model_bench.column_reference(column_printed(), run_folder, CHANNEL)
    assert column["shaped_hi_mv_fc"] == pytest.approx(9.89275)
    assert column["shaped_lo_mv_fc"] == pytest.approx(2.566125)
    assert column["sout_base"] == pytest.approx(1.50056)
    assert 120 < column["sout_peak_ns"] < 150


@pytest.mark.parametrize("hi, lo", [(0.6, 0.0), (0.0, 0.6)])
def test_column_drift_fails(hi, lo, run_folder):
    # the deck prints the larger of the two ranges' drifts
    printed = {**column_printed(), "sout_drift_mv": max(hi, lo)}
    with pytest.raises(BenchError, match="still drifts"):
        model_bench.column_reference(printed, run_folder, CHANNEL)


@pytest.mark.parametrize("name", ["shaped_hi_mv_fc", "shaped_lo_mv_fc"])
def test_column_without_a_pulse_fails(name, run_folder):
    printed = {**column_printed(), name: -0.01}
    with pytest.raises(BenchError, match="does not rise"):
        model_bench.column_reference(printed, run_folder, CHANNEL)


def test_column_without_a_value_fails(run_folder):
    printed = column_printed()
    del printed["shaped_lo_mv_fc"]
    with pytest.raises(BenchError, match="column: no value printed for shaped_lo_mv_fc"):
        model_bench.column_reference(printed, run_folder, CHANNEL)


def test_column_away_from_the_channel_fails(run_folder):
    with pytest.raises(BenchError, match="column: OUT at"):
        model_bench.column_reference(column_printed(), CASES, {"out_base": 0.8952})


def test_column_without_its_record_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        model_bench.column_reference(column_printed(), tmp_path, CHANNEL)


def shaper_printed():
    return model_bench.printed_values(log_lines("model_shaper.log"))


COLUMN = {"sout_base": 1.50056}


def test_shaper_parameters(run_folder):
    shaper, dropped = model_bench.shaper_parameters(shaper_printed(), run_folder, COLUMN)
    assert dropped == []
    assert 60e-9 < shaper.tau_d < 140e-9
    assert 60e-9 < shaper.tau_f < 140e-9
    assert 0.9 < shaper.peak_gain < 1.2
    assert shaper.residual < 0.01
    # the drawn C_d is 17.2 um square, about 600 fF
    assert 450e-15 < shaper.c_d < 700e-15
    # R_d's share alone is kT/C-like, far below a mV and far above a uV
    assert 50e-6 < shaper.noise < 1e-3


def test_shaper_fit_reproduces_the_case(run_folder):
    shaper, _ = model_bench.shaper_parameters(shaper_printed(), run_folder, COLUMN)
    plot = model_bench.raw(run_folder, "shaper_step.raw")
    time = plot["time"].real
    after = time >= model_bench.STEP_START
    base = np.mean(plot["sout"].real[(time >= 1.5e-6) & ~after])
    measured = (plot["sout"].real[after] - base) / -model_bench.SHAPER_STEP
    fitted = model.shaper_step(shaper, time[after] - model_bench.STEP_START)
    assert np.sqrt(np.mean((fitted - measured) ** 2)) < 0.015 * shaper.peak_gain

    # the lag stands in for the OTA's pole, so the first tens of ns differ most
    later = time[after] - model_bench.STEP_START > 3 * shaper.lag
    assert np.max(np.abs(fitted - measured)[later]) < 0.03 * shaper.peak_gain


@pytest.mark.parametrize("name, value, message", [
    ("sout_v", 1.5106, "shaper: SOUT at"),
    ("drift_mv", 0.6, "drifts"),
    ("sout_before", 1.5016, "settles at"),
])
def test_shaper_off_its_operating_point_fails(name, value, message, run_folder):
    printed = {**shaper_printed(), name: value}
    with pytest.raises(BenchError, match=message):
        model_bench.shaper_parameters(printed, run_folder, COLUMN)


def test_shaper_without_a_value_fails(run_folder):
    printed = shaper_printed()
    del printed["drift_mv"]
    with pytest.raises(BenchError, match="shaper: no value printed for drift_mv"):
        model_bench.shaper_parameters(printed, run_folder, COLUMN)


def test_shaper_without_its_records_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        model_bench.shaper_parameters(shaper_printed(), tmp_path, COLUMN)


@pytest.mark.parametrize("name", ["column", "shaper"])
def test_new_decks_need_their_values(name):
    with pytest.raises(BenchError, match="not given"):
        model_bench.deck_text(name, {"vint": 1.986}, "header.spice", "netlist.spice")


def test_column_deck_includes_the_column():
    text = model_bench.deck_text("column", {"vdd": 3.3, "dvdd": 1.8}, "header.spice", "netlist.spice")
    assert f".include {model_bench.COLUMN}" in text.splitlines()[1:6]
    assert "{" not in text
    shaper = model_bench.deck_text("shaper", {"vdd": 3.3, "dvdd": 1.8, "vout": 0.885, "vlow": 0.875, "rbuf": 16.4e3,
                                              "cbuf": 84e-15, "rslow": 100e3}, "header.spice", "netlist.spice")
    assert f".include {model_bench.COLUMN}" not in shaper
    assert "VDRV  DRIVE 0 dc 0.885 ac 1 pwl(0 0.885 2u 0.885 2.0001u 0.875)" in shaper


# ---------------------------------------------------------------------------
# Records with a shaper
# ---------------------------------------------------------------------------

def write_record(tmp_path, shaper, **buffer):
    record = json.loads((CASES / "model_parameters.json").read_text())
    record["parameters"].update({"r_out": R_OUT, "c_out": C_OUT, **buffer})
    record["parameters"]["shaper"] = shaper
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(record))
    return path


def test_record_with_a_shaper(tmp_path):
    path = write_record(tmp_path, dataclasses.asdict(SHAPER))
    parameters, _ = model.load_parameters(path)
    assert parameters == column()
    assert model.need_shaper(parameters, path) == SHAPER


def test_record_without_a_shaper_has_none():
    parameters, _ = model.load_parameters(CASES / "model_parameters.json")
    with pytest.raises(ModelError, match="no fitted shaper"):
        model.need_shaper(parameters, "model_parameters.json")


@pytest.mark.parametrize("change, message", [
    ({"tau_d": -100e-9}, "must be positive"),
    ({"c_d": 0.0}, "must be positive"),
    ({"peak_gain": 0.0}, "must be positive"),
    ({"tau_f": "80n"}, "not a finite number"),
    ({"lag": float("nan")}, "not a finite number"),
    ({"ringing": 1.0}, "not a model bench record"),
])
def test_record_with_a_bad_shaper_fails(tmp_path, change, message):
    path = write_record(tmp_path, {**dataclasses.asdict(SHAPER), **change})
    with pytest.raises(ModelError, match=message):
        model.load_parameters(path)


def test_record_with_a_shaper_missing_a_field_fails(tmp_path):
    shaper = dataclasses.asdict(SHAPER)
    del shaper["tau_f"]
    with pytest.raises(ModelError, match="not a model bench record"):
        model.load_parameters(write_record(tmp_path, shaper))


@pytest.mark.parametrize("buffer, message", [
    ({"r_out": None}, "r_out is not a finite number"),
    ({"c_out": "84f"}, "c_out is not a finite number"),
    ({"r_out": -16e3}, "must be positive"),
])
def test_record_with_a_shaper_and_a_bad_buffer_fails(tmp_path, buffer, message):
    with pytest.raises(ModelError, match=message):
        model.load_parameters(write_record(tmp_path, dataclasses.asdict(SHAPER), **buffer))


# ---------------------------------------------------------------------------
# Records behind the shaper
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("shaper, share", [("ideal", 1 / np.e), ("fitted", SHAPER.peak_gain)])
def test_shaped_share_of_an_instant_step(shaper, share):
    # OUT into 1 pF needs its own pole fast too
    p = dataclasses.replace(instant_column(), tau_buf=0.05e-9)
    assert linearity.shaped_share(p, "hi", 4e-15, shaper) == pytest.approx(share, rel=5e-3)


def test_shaped_share_of_a_slow_transfer_is_lower():
    p = column()
    for shaper in ("ideal", "fitted"):
        instant = dataclasses.replace(instant_column(), tau_buf=0.05e-9)
        assert linearity.shaped_share(p, "hi", 4e-15, shaper) < linearity.shaped_share(instant, "hi", 4e-15, shaper)


def test_fitted_spectrum_pulse():
    p = column()
    grid, rise = spectra.fitted_shaped(p, "hi", 4e-15, span=50e-6)
    assert np.max(rise) / 4e-15 == pytest.approx(model.shaped_gain(p, "hi"), rel=2e-3)
    assert np.all(np.diff(grid) == pytest.approx(spectra.STEP))


def test_fitted_spectrum_pulse_cut_short_fails():
    with pytest.raises(spectra.SpectrumError, match="SOUT not back"):
        spectra.fitted_shaped(column(), "hi", 4e-15, span=0.3e-6)


def test_fitted_enc_of_the_curves():
    p = column(dataclasses.replace(SHAPER, noise=200e-6))
    quiet = column(dataclasses.replace(SHAPER, noise=0.0))
    with_own, channel_alone = curves.fitted_enc(p, 1e-12)
    assert channel_alone == pytest.approx(curves.fitted_enc(quiet, 1e-12)[0], rel=1e-9)
    assert with_own > channel_alone
    assert curves.fitted_enc(p, 2e-12)[0] > curves.fitted_enc(p, 0.5e-12)[0]
