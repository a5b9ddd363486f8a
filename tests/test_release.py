# ---------------------------------------------------------------------------
# test_release.py   clamp releases, excursion and ballistic deficit
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from sutter import startup_post
from sutter.pulse import WaveformError, ballistic_deficit, falling_crossings, largest_excursion

TIME = np.linspace(0, 1e-3, 100001)


def clamp(releases):
    """CLAMP high from 10 us, falling at each release time and rising 20 us later."""
    level = np.where(TIME > 10e-6, 3.0, 0.0)
    for release in releases:
        level = np.where((TIME >= release) & (TIME < release + 20e-6), 0.05, level)
    level[TIME >= releases[-1]] = 0.05
    return level


# ---------------------------------------------------------------------------
# Releases and excursion
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("releases", [[100e-6], [100e-6, 150e-6], [80e-6, 120e-6, 160e-6, 300e-6, 400e-6]])
def test_release_count_and_times(releases):
    falls = falling_crossings(TIME, clamp(releases), 0.6)
    assert falls == pytest.approx(releases, abs=1e-7)


def test_low_record_has_no_release():
    assert falling_crossings(TIME, np.full_like(TIME, 0.05), 0.6) == []


def test_rise_is_no_release():
    assert falling_crossings(TIME, np.linspace(0, 3, TIME.size), 0.6) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_excursion_after_start_either_sign(sign):
    values = 0.8 + sign * 0.3 * np.exp(-TIME / 50e-6) * (TIME > 200e-6)
    values[TIME < 100e-6] = 2.5
    assert largest_excursion(TIME, values, 0.8, 150e-6) == pytest.approx(0.3 * np.exp(-4), rel=1e-3)


def test_excursion_after_the_record_fails():
    with pytest.raises(WaveformError):
        largest_excursion(TIME, np.zeros_like(TIME), 0.0, 2e-3)


def test_garbled_clamp_fails():
    values = clamp([100e-6])
    values[500] = np.nan
    with pytest.raises(WaveformError):
        falling_crossings(TIME, values, 0.6)


def test_startup_post_counts_each_case(capsys):
    output = 0.8 + 0.4 * np.exp(-np.maximum(TIME - 100e-6, 0) / 50e-6)
    fine = {"time": TIME, "v(outj)": output, "v(outl)": output,
            "v(xchj.clamp)": clamp([100e-6]), "v(xchl.clamp)": clamp([100e-6, 130e-6])}
    coarse_time = np.linspace(0, 40e-3, 4001)
    coarse = {"time": coarse_time, "v(outj)": np.full_like(coarse_time, 0.8),
              "v(outl)": np.full_like(coarse_time, 0.8),
              "v(xchj.clamp)": np.full_like(coarse_time, 0.05),
              "v(xchl.clamp)": np.where(coarse_time > 20e-3, 3.0, 0.05)}
    coarse["v(xchl.clamp)"][coarse_time > 30e-3] = 0.05
    operating_point = {"v(outj)": np.array([0.8]), "v(outl)": np.array([0.8])}
    startup_post.judge(fine, coarse, operating_point)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["clamp_releases_joint"]) == 1
    assert float(lines["clamp_releases_late"]) == 3
    assert float(lines["out_excursion_joint_mv"]) == pytest.approx(400, rel=1e-3)


# ---------------------------------------------------------------------------
# Ballistic deficit
# ---------------------------------------------------------------------------

PULSE_TIME = np.linspace(0, 5e-6, 50001)


def exponential_fall(rise_time, height=0.04):
    delay = np.maximum(PULSE_TIME - 1e-6, 0)
    return 0.9 - height * (1 - np.exp(-delay / rise_time))


def test_ideal_step_loses_nothing():
    output = 0.9 - 0.04 * (PULSE_TIME >= 1e-6)
    assert ballistic_deficit(PULSE_TIME, output, 1e-6, 100e-9) == pytest.approx(0, abs=1e-3)


def test_slow_rise_loses_the_known_share():
    # exponential rise of tau_r into CR-RC of tau: peak at t* where
    # the response (convolution) is largest; 10 ns against 100 ns loses 0.57%
    deficit = ballistic_deficit(PULSE_TIME, exponential_fall(10e-9), 1e-6, 100e-9)
    assert deficit == pytest.approx(0.0057, abs=0.0005)


def test_deficit_grows_with_rise_time_not_height():
    slow = ballistic_deficit(PULSE_TIME, exponential_fall(40e-9), 1e-6, 100e-9)
    fast = ballistic_deficit(PULSE_TIME, exponential_fall(20e-9), 1e-6, 100e-9)
    tall = ballistic_deficit(PULSE_TIME, exponential_fall(40e-9, height=0.08), 1e-6, 100e-9)
    assert slow > 2 * fast > 0
    assert tall == pytest.approx(slow, rel=1e-6)


def test_rising_output_fails():
    output = 0.9 + 0.04 * (PULSE_TIME >= 1e-6)
    with pytest.raises(WaveformError):
        ballistic_deficit(PULSE_TIME, output, 1e-6, 100e-9)


def test_short_record_fails():
    with pytest.raises(WaveformError):
        ballistic_deficit(PULSE_TIME, exponential_fall(10e-9), 4e-6, 100e-9)
