# ---------------------------------------------------------------------------
# test_pulse.py   pulse charge, height, worst pick and settling
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from sutter.pulse import (Pulse, WaveformError, find_pulses, height_errors, pulse_height,
                          settle_time, worst)

TIME = np.linspace(0, 40e-6, 40001)


def trapezoid(start, charge, edge=1e-9, flat=8e-9):
    current = charge / (flat + edge)
    return np.interp(TIME, [start, start + edge, start + edge + flat, start + 2 * edge + flat],
                     [0, current, current, 0], left=0, right=0)


# ---------------------------------------------------------------------------
# Pulses from the detector current
# ---------------------------------------------------------------------------

def test_charges_and_order():
    current = trapezoid(5e-6, 4e-15) + trapezoid(15e-6, 16e-15) + trapezoid(25e-6, 1e-15)
    pulses = find_pulses(TIME, current)
    assert [pulse.charge for pulse in pulses] == pytest.approx([4e-15, 16e-15, 1e-15], rel=0.02)
    assert [pulse.start for pulse in pulses] == pytest.approx([5e-6, 15e-6, 25e-6], abs=2e-9)


def test_pulse_over_the_record_edge_fails():
    current = trapezoid(5e-6, 4e-15)
    current[-1] = current.max()
    with pytest.raises(WaveformError):
        find_pulses(TIME, current)


def test_flat_current_fails():
    with pytest.raises(WaveformError):
        find_pulses(TIME, np.zeros_like(TIME))


# ---------------------------------------------------------------------------
# Heights
# ---------------------------------------------------------------------------

def test_step_on_a_ramp():
    # OUT rises at 1 mV/us and falls by 40 mV at 20 us. The mean over the
    # last microsecond sits half a microsecond back on the ramp.
    slope, height, start = 1e3, 40e-3, 20e-6
    output = 0.9 + slope * TIME - height * (TIME >= start)
    measured = pulse_height(TIME, output, Pulse(start, start + 10e-9, 4e-15))
    assert measured == pytest.approx(height - 0.5e-6 * slope, rel=1e-3)


def test_rising_step_fails():
    output = 0.9 + 40e-3 * (TIME >= 20e-6)
    with pytest.raises(WaveformError):
        pulse_height(TIME, output, Pulse(20e-6, 20.01e-6, 4e-15))


def test_pulse_too_close_to_the_start_fails():
    output = 0.9 - 40e-3 * (TIME >= 0.5e-6)
    with pytest.raises(WaveformError):
        pulse_height(TIME, output, Pulse(0.5e-6, 0.51e-6, 4e-15))


def test_errors_against_gain():
    gain = 10e12
    start = 20e-6
    output = 0.9 - 41e-3 * (TIME >= start)
    errors = height_errors(TIME, output, [Pulse(start, start + 10e-9, 4e-15)], gain)
    assert errors == pytest.approx([2.5], abs=1e-6)


def test_garbled_waveform_fails():
    output = np.full_like(TIME, 0.9)
    output[100] = np.nan
    with pytest.raises(WaveformError):
        pulse_height(TIME, output, Pulse(20e-6, 20.01e-6, 4e-15))
    with pytest.raises(WaveformError):
        pulse_height(TIME[::-1], output, Pulse(20e-6, 20.01e-6, 4e-15))


# ---------------------------------------------------------------------------
# Worst of several
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("errors, expected", [
    ([1.0, -3.0, 2.0], -3.0),
    ([2.0, -3.0, 1.0], -3.0),
    ([-1.0, 3.5, -2.0], 3.5),
    ([-2.0, 3.5, -1.0], 3.5),
])
def test_worst_picks_the_largest_magnitude(errors, expected):
    assert worst(errors) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(WaveformError):
        worst([])


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    target, tau = 0.9, 2e-6
    output = target * (1 - np.exp(-TIME / tau))
    expected = tau * np.log(target / 5e-3)
    assert settle_time(TIME, output, target, 5e-3) == pytest.approx(expected, abs=2e-9)


def test_settle_time_counts_a_late_excursion():
    output = np.full_like(TIME, 0.9)
    output[(TIME > 30e-6) & (TIME < 31e-6)] = 0.92
    assert settle_time(TIME, output, 0.9, 5e-3) == pytest.approx(31e-6, abs=2e-9)


def test_unsettled_output_fails():
    output = 0.9 + 1e3 * TIME
    with pytest.raises(WaveformError):
        settle_time(TIME, output, 0.9, 5e-3)
