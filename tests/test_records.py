# ---------------------------------------------------------------------------
# test_records.py   linearity and spread records against known answers
# ---------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from sutter import linearity, loading, model, spread
from sutter.model import ModelError

from test_model import typical

CASES = pathlib.Path(__file__).parent / "cases"
FALLS = [0.02 * step for step in range(16)]


def with_curves(capacitance_hi, capacitance_lo, rest, slope=1.0, **changes):
    """Typical parameters with flat or given C(V) curves and a straight buffer."""
    p = typical(**changes)
    p.bank_curve = {"hi": [[fall, capacitance_hi(fall)] for fall in FALLS],
                    "lo": [[fall, capacitance_lo(fall)] for fall in FALLS]}
    p.rest_curve = [[fall, rest(fall)] for fall in FALLS]
    sweep = np.linspace(1.5, 2.1, 121)
    p.buffer_curve = [sweep.tolist(), (slope * (sweep - 1.1)).tolist()]
    return p


RECORD = {"reference": {"int_base": 2.0, "int_lo_base": 2.0, "g_base": 1.4, "out_base": 0.9},
          "extras": {"g_shift_v": 0.0, "follower_shift_v": 0.0, "out_v": 0.9}}


# ---------------------------------------------------------------------------
# INT swing and height
# ---------------------------------------------------------------------------

def test_swing_on_a_flat_capacitance():
    p = with_curves(lambda v: 80e-15, lambda v: 390e-15, lambda v: 20e-15)
    assert linearity.int_swing(p, "hi", 10e-15) == pytest.approx(0.1, rel=1e-9)
    assert linearity.int_swing(p, "lo", 82e-15) == pytest.approx(0.2, rel=1e-9)


def test_swing_on_a_falling_capacitance():
    # C = C0 (1 - k v): Q = C0 (v - k v^2 / 2)
    c0, k = 100e-15, 0.5
    p = with_curves(lambda v: 0.8 * c0 * (1 - k * v), lambda v: 4 * c0, lambda v: 0.2 * c0 * (1 - k * v))
    fall = 0.2
    charge = c0 * (fall - k * fall**2 / 2)
    assert linearity.int_swing(p, "hi", charge) == pytest.approx(fall, rel=1e-3)


def test_swing_beyond_the_curve_fails():
    p = with_curves(lambda v: 80e-15, lambda v: 390e-15, lambda v: 20e-15)
    with pytest.raises(ModelError, match="beyond"):
        linearity.int_swing(p, "hi", 40e-15)


def test_curves_on_different_points_fail():
    p = with_curves(lambda v: 80e-15, lambda v: 390e-15, lambda v: 20e-15)
    p.rest_curve = p.rest_curve[:10]
    with pytest.raises(ModelError, match="differ"):
        linearity.int_swing(p, "hi", 4e-15)


def test_flat_channel_has_no_gain_error():
    p = with_curves(lambda v: 79.75e-15, lambda v: 387.7e-15, lambda v: 22.41e-15, slope=0.9964)
    errors = linearity.gain_errors(p, RECORD, "hi", shares=(0.05, 1.0))
    assert max(abs(error) for error in errors) < 0.15


def test_falling_capacitance_raises_the_gain():
    # 10% less capacitance over 200 mV: the full-scale pulse reads high
    flat = with_curves(lambda v: 80e-15, lambda v: 390e-15, lambda v: 22e-15)
    falling = with_curves(lambda v: 80e-15 * (1 - 0.5 * v), lambda v: 390e-15, lambda v: 22e-15)
    flat_error = linearity.gain_errors(flat, RECORD, "hi", shares=(1.0,))[0]
    falling_error = linearity.gain_errors(falling, RECORD, "hi", shares=(1.0,))[0]
    assert falling_error - flat_error == pytest.approx(3.4, abs=1.0)


def test_buffer_sweep_too_short_fails():
    p = with_curves(lambda v: 80e-15, lambda v: 390e-15, lambda v: 22e-15)
    sweep = np.linspace(1.95, 2.1, 31)
    p.buffer_curve = [sweep.tolist(), (sweep - 1.1).tolist()]
    with pytest.raises(ModelError, match="sweep"):
        linearity.out_height(p, RECORD, "hi", 20e-15)


# ---------------------------------------------------------------------------
# Train testbench's heights
# ---------------------------------------------------------------------------

def test_train_points():
    points = linearity.train_points(CASES / "records_train_post.log")
    assert [charge for charge, _ in points["hi"]][:4] == [0.999, 5.0, 10.0, 20.0]
    assert points["lo"][3] == (80.0, 0.113)


def test_train_with_a_pulse_missing_fails():
    with pytest.raises(ModelError, match="eight"):
        linearity.train_points(CASES / "records_train_post_short.log")


def test_train_log_missing_fails():
    with pytest.raises(OSError):
        linearity.train_points(CASES / "records_absent.log")


# ---------------------------------------------------------------------------
# Spread
# ---------------------------------------------------------------------------

def test_baseline_of_one_channel():
    quantities = {"g_required": 1.40, "follower_vgs": 0.60, "buffer_vgs": 1.10}
    assert spread.channel_baseline(quantities) == pytest.approx(0.90)


def test_gain_of_one_channel():
    quantities = {"a_buf": 1.0, "c_bank_hi": 80e-15, "c_rest": 20e-15}
    assert spread.channel_gain(quantities, loss=0.99) == pytest.approx(9.9)


def test_block_quantities_of_a_record():
    p = typical()
    record = {"reference": {"int_base": 2.0, "g_base": 1.4},
              "extras": {"g_shift_v": 0.002, "follower_shift_v": -0.001, "out_v": 0.9}}
    found = spread.block_quantities(p, record)
    assert found["g_required"] == pytest.approx(1.402)
    assert found["follower_vgs"] == pytest.approx(0.601)
    assert found["buffer_vgs"] == pytest.approx(1.1)


def test_drawn_channels_keep_each_sigma():
    generator = np.random.default_rng(3)
    samples = [{"first": value, "second": 2 * value}
               for value in generator.normal(1.0, 0.01, 30)]
    channels = spread.draw_channels(samples, count=20000)
    for name in ("first", "second"):
        values = np.array([sample[name] for sample in samples])
        assert channels[name].std() == pytest.approx(values.std(ddof=1), rel=0.03)
        assert channels[name].mean() == pytest.approx(values.mean(), abs=0.001)


def test_independent_blocks_add_in_quadrature():
    generator = np.random.default_rng(5)
    samples = [{"g_required": 1.4 + generator.normal(0, 0.004),
                "follower_vgs": 0.6 + generator.normal(0, 0.006),
                "buffer_vgs": 1.1 + generator.normal(0, 0.002)} for _ in range(30)]
    channels = spread.draw_channels(samples, count=50000)
    sigmas = [np.std([sample[name] for sample in samples], ddof=1) for name in samples[0]]
    expected = np.sqrt(sum(sigma**2 for sigma in sigmas))
    assert spread.channel_baseline(channels).std() == pytest.approx(expected, rel=0.03)


def test_too_few_samples_fail():
    with pytest.raises(ModelError, match="at least 10"):
        spread.draw_channels([{"first": 1.0}] * 5)


def test_spread_without_samples_fails(tmp_path, capsys):
    nominal = tmp_path / "parameters.json"
    nominal.write_text((CASES / "model_parameters.json").read_text())
    status = spread.main([str(nominal), str(tmp_path), str(tmp_path / "spread.png")])
    assert status == 1
    assert "0 mismatch samples" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Detector testbench's figures
# ---------------------------------------------------------------------------

def test_detector_testbench_figures():
    found = loading.detector_testbench(CASES / "records_detector.log")
    assert found[0.5e-12] == (pytest.approx(9.747, abs=1e-3), pytest.approx(62.0))
    assert found[2e-12][1] == pytest.approx(89.0)


def test_detector_testbench_with_a_figure_missing_fails():
    with pytest.raises(ModelError, match="transfer_two_ns"):
        loading.detector_testbench(CASES / "records_detector_short.log")
