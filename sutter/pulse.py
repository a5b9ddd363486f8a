# ---------------------------------------------------------------------------
# pulse.py   charge pulses and pulse heights from transient waveforms
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np


SMALLEST_HEIGHT = 1e-6   # V


class WaveformError(ValueError):
    pass


@dataclass
class Pulse:
    start: float     # s
    end: float       # s
    charge: float    # C, positive for current drawn out of IN


def find_pulses(time, current, threshold=None):
    """Charge pulses in a detector current waveform, in time order.

    A pulse is a run of samples above threshold (by default 1% of the
    largest current); its charge is the integral over that run.
    """
    time, current = _check_waveform(time, current, "current")
    if threshold is None:
        threshold = 0.01 * np.max(np.abs(current))
    if threshold <= 0:
        raise WaveformError("current: no pulse in the waveform")

    above = current > threshold
    change = np.diff(above.astype(int))
    starts = np.flatnonzero(change == 1) + 1
    ends = np.flatnonzero(change == -1)
    if above[0] or above[-1]:
        raise WaveformError("current: a pulse runs over the edge of the record")
    if len(starts) != len(ends):
        raise WaveformError("current: unmatched pulse edges")

    pulses = []
    for first, last in zip(starts, ends):
        # widen by one sample each side to take in the edges
        low, high = max(first - 1, 0), min(last + 2, time.size)
        charge = float(np.trapezoid(current[low:high], time[low:high]))
        pulses.append(Pulse(time[low], time[high - 1], charge))
    return pulses


def pulse_height(time, output, pulse, before=1e-6, after=10e-6):
    """Fall of the output after a pulse, from the mean over `before` up to it.

    The output falls for charge drawn out of IN. A rise, or a record too
    short for either window, raises.
    """
    time, output = _check_waveform(time, output, "output")
    if pulse.start - before < time[0] or pulse.start + after > time[-1]:
        raise WaveformError("output: the record does not cover the pulse windows")

    # the window stops short of the pulse, so no sample of the fall enters it
    grid = np.linspace(pulse.start - before, pulse.start, 200, endpoint=False)
    baseline = float(np.mean(np.interp(grid, time, output)))
    window = (time >= pulse.start) & (time <= pulse.start + after)
    lowest = float(np.min(output[window]))
    height = baseline - lowest
    # a flat record leaves a rounding residue, not a height
    if height <= SMALLEST_HEIGHT:
        raise WaveformError("output: no fall after the pulse")
    return height


def height_errors(time, output, pulses, gain):
    """Percent error of each pulse height against charge times gain (V/C)."""
    if gain <= 0:
        raise WaveformError("gain must be positive")
    errors = []
    for pulse in pulses:
        if pulse.charge <= 0:
            raise WaveformError("a pulse carries no charge")
        height = pulse_height(time, output, pulse)
        errors.append(100.0 * (height / (pulse.charge * gain) - 1.0))
    return errors


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if len(errors) == 0:
        raise WaveformError("no errors to judge")
    errors = np.asarray(errors, dtype=float)
    return float(errors[np.argmax(np.abs(errors))])


def _check_waveform(time, values, what):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise WaveformError(f"{what}: time and values must be matching 1-D records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveformError(f"{what}: a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{what}: time must rise")
    return time, values


def settle_time(time, output, target, band):
    """Time after which the output stays within band of target to the end.

    An output still outside the band at the end of the record raises,
    because its settling time is unknown.
    """
    time, output = _check_waveform(time, output, "output")
    if band <= 0:
        raise WaveformError("band must be positive")
    outside = np.flatnonzero(np.abs(output - target) > band)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise WaveformError("output: not settled by the end of the record")
    return float(time[last + 1])


def falling_crossings(time, values, level):
    """Times at which the values fall through level, in order.

    A fall counts only after the values have been above level, so a record
    that starts low and stays low has none.
    """
    time, values = _check_waveform(time, values, "signal")
    above = values > level
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    times = []
    for index in falls:
        fraction = (values[index] - level) / (values[index] - values[index + 1])
        times.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return times


def largest_excursion(time, values, target, start):
    """Largest distance of the values from target at or after start."""
    time, values = _check_waveform(time, values, "signal")
    window = time >= start
    if not np.any(window):
        raise WaveformError("signal: nothing recorded after the start time")
    return float(np.max(np.abs(values[window] - target)))


def ballistic_deficit(time, output, start, peaking_time, span=2e-6, step=0.1e-9):
    """Share of a pulse lost behind an ideal CR-RC shaper, against its height.

    The output falls by the pulse height H after start. An ideal step of H
    gives a shaped peak of H/e, so the deficit is 1 - e * peak / H. The
    shaped signal is the fall convolved with the shaper's step response
    (t/tau) exp(-t/tau), differentiated.
    """
    time, output = _check_waveform(time, output, "output")
    if peaking_time <= 0:
        raise WaveformError("peaking time must be positive")
    if start - peaking_time < time[0] or start + span > time[-1]:
        raise WaveformError("output: the record does not cover the shaper's window")

    grid = np.arange(start - peaking_time, start + span, step)
    baseline = float(np.mean(np.interp(grid[grid < start], time, output)))
    fall = baseline - np.interp(grid, time, output)
    height = float(np.max(fall))
    if height <= -float(np.min(fall)):
        raise WaveformError("output: no fall after the pulse")

    lag = np.arange(grid.size) * step
    step_response = lag / peaking_time * np.exp(-lag / peaking_time)
    shaped = np.convolve(np.diff(fall, prepend=fall[0]), step_response)[:grid.size]
    return float(1.0 - np.e * np.max(shaped) / height)
