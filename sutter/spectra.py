# ---------------------------------------------------------------------------
# spectra.py   pulse-height spectra of the channel model
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

from sutter import model
from sutter.rawfile import RawFileError, read_raw

# name, line (C), channel.raw vector, column.raw vector, title
RANGES = (("hi", 4e-15,  "v(outh)", "v(south)", "high range"),
          ("lo", 16e-15, "v(outl)", "v(soutl)", "low range"))
SHAPERS = ("ideal", "fitted")
RATES  = (10e3, 100e3)
PULSES = 20000
SEED   = 1

STEP             = 1e-9
SPAN             = 1e-3
TRANSISTOR_PULSE = 3.5e-3
BASELINE_WINDOW  = 10e-6
FWHM_PER_SIGMA   = 2 * math.sqrt(2 * math.log(2))
PNG_LIMIT        = 100e3


class SpectrumError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Shaping
# ---------------------------------------------------------------------------

def crrc_shaped(time, fall, step=STEP, peaking_time=model.PEAKING_TIME):
    """Uniform grid and the fall behind an ideal CR-RC, step peak 1/e.

    The fall is resampled linearly onto the grid, and its steps are
    convolved with the shaper's step response (t/tau) exp(-t/tau).
    """
    grid = np.arange(time[0], time[-1], step)
    signal = np.interp(grid, time, fall)
    lag = np.arange(int(round(40 * peaking_time / step))) * step
    step_response = lag / peaking_time * np.exp(-lag / peaking_time)
    change = np.diff(signal, prepend=signal[0])

    # the model's span is a million samples, so convolve by FFT
    length = 1 << (change.size + lag.size - 2).bit_length()
    spectrum = np.fft.rfft(change, length) * np.fft.rfft(step_response, length)
    shaped = np.fft.irfft(spectrum, length)[:grid.size]
    return grid, shaped


def model_fall(p, range_name, charge, span=SPAN):
    """Fall of OUT after one pulse, with the reset tail."""
    time, states = model.pulse_response(p, range_name, charge, span=span)
    fall = -states[:, 4]
    if abs(fall[-1]) > 0.01 * np.max(fall):
        raise SpectrumError(f"{range_name} range: OUT not back within 1% in {span:g} s")
    return time, fall


def fitted_shaped(p, range_name, charge, step=STEP, span=SPAN):
    """Uniform grid and SOUT's rise after one pulse in the column, with the reset tail."""
    time, rise = model.shaped_pulse(p, range_name, charge, span=span)
    if abs(rise[-1]) > 0.01 * np.max(rise):
        raise SpectrumError(f"{range_name} range: SOUT not back within 1% in {span:g} s")
    grid = np.arange(0.0, time[-1], step)
    return grid, np.interp(grid, time, rise, left=0.0)


def pulse_record(path, vector, start, span):
    """Time, one vector and its mean level over the window before a pulse,
    from a transient that covers the pulse and span after it."""
    try:
        vectors = read_raw(path)
    except RawFileError as error:
        raise SpectrumError(str(error)) from error
    if "time" not in vectors or vector not in vectors:
        raise SpectrumError(f"{path}: no {vector} against time")
    time, output = vectors["time"].real, vectors[vector].real
    if time[0] > start - BASELINE_WINDOW or time[-1] < start + span:
        raise SpectrumError(f"{path}: the record does not cover the pulse at {start:g} s")
    before = np.linspace(start - BASELINE_WINDOW, start, 1000, endpoint=False)
    return time, output, float(np.mean(np.interp(before, time, output)))


def transistor_sout_pulse(path, vector, start=TRANSISTOR_PULSE):
    """SOUT's rise after one pulse in a column transient, from its level
    before the pulse, on the record's own sample times from the pulse."""
    time, output, baseline = pulse_record(path, vector, start, 4 * model.PEAKING_TIME)
    after = time >= start
    rise = output[after] - baseline
    if np.max(rise) < 1e-3:
        raise SpectrumError(f"{path}: {vector} shows no pulse at {start:g} s")
    return time[after] - start, rise


def transistor_shaped_pulse(path, vector, start=TRANSISTOR_PULSE):
    """Shaped fall of one pulse in a channel transient, from 1 us before it,
    and the record's own sample times, all from the pulse."""
    time, output, baseline = pulse_record(path, vector, start, 40 * model.PEAKING_TIME)
    after = time >= start
    window = np.concatenate([[start - 1e-6], time[after]])
    grid, shaped = crrc_shaped(window, baseline - np.interp(window, time, output))
    if np.max(shaped) < 1e-3:
        raise SpectrumError(f"{path}: {vector} shows no pulse at {start:g} s")
    return grid - start, shaped, window - start


def undershoot_pct(time, shaped, until):
    """Deepest fall below zero of a shaped pulse up to until, in % of its peak."""
    return -100 * float(np.min(shaped[time <= until])) / float(np.max(shaped))


# ---------------------------------------------------------------------------
# Pulse trains
# ---------------------------------------------------------------------------

def poisson_arrivals(rate, count, generator):
    return np.cumsum(generator.exponential(1.0 / rate, count))


def pulse_heights(arrivals, time, shaped, noise_rms, generator):
    """Shaped train at each pulse's peak time, superposed linearly.

    time and shaped are one pulse's shaped response on a uniform grid,
    zero beyond its end. White Gaussian noise of noise_rms is added to
    every height on its own, so pulses closer than a few peaking times
    do not share their noise as they would behind a real shaper.
    """
    arrivals = np.asarray(arrivals, dtype=float)
    count = arrivals.size
    peak_time = time[int(np.argmax(shaped))]
    heights = np.zeros(count)

    # the pulse itself and earlier pulses
    for offset in range(count):
        lag = peak_time + arrivals[offset:] - arrivals[:count - offset]
        if lag.min() > time[-1]:
            break
        heights[offset:] += np.interp(lag, time, shaped, right=0.0)

    # later pulses that arrive before the peak
    for offset in range(1, count):
        lag = peak_time - (arrivals[offset:] - arrivals[:count - offset])
        if lag.max() < time[0]:
            break
        heights[:count - offset] += np.interp(lag, time, shaped, left=0.0)

    return heights + generator.normal(0.0, noise_rms, count)


# ---------------------------------------------------------------------------
# Line figures
# ---------------------------------------------------------------------------

def half_maximum(middles, counts, top, peak, direction):
    """Where the counts fall through half the peak, on one side of bin top.

    A straight line is fitted through the bins between 30% and 70% of the
    peak, because one bin's counts are too noisy to interpolate on.
    """
    chosen = []
    index = top
    while 0 <= index < counts.size and counts[index] >= 0.3 * peak:
        if counts[index] <= 0.7 * peak:
            chosen.append(index)
        index += direction
    if len(chosen) < 2 or not 0 <= index < counts.size:
        raise SpectrumError("line: its flank is not inside the histogram")
    slope, offset = np.polyfit(middles[chosen], counts[chosen], 1)
    if slope * direction >= 0:
        raise SpectrumError("line: a flank does not fall")
    return (0.5 * peak - offset) / slope


def line_figures(heights):
    """Centroid, FWHM and the shares outside 3 sigma of a line in fC.

    The peak is the top of a parabola fitted to the log counts of the bins
    above 70% of the highest. The centroid is the mean height within the
    FWHM and sigma is FWHM / 2.355, so a line skewed by pile-up keeps its
    own width. Bins are an eighth of sigma, from the heights' spread and
    then from the first pass.
    """
    heights = np.asarray(heights, dtype=float)
    if heights.size < 100 or not np.all(np.isfinite(heights)):
        raise SpectrumError("line: fewer than 100 heights, or a height is not finite")
    centroid = float(np.median(heights))
    sigma = 1.4826 * float(np.median(np.abs(heights - centroid)))
    if sigma <= 0:
        raise SpectrumError("line: the heights have no spread")

    for _ in range(2):
        edges = centroid + sigma * np.arange(-8.0, 8.01, 0.125)
        counts, _ = np.histogram(heights, edges)
        middles = 0.5 * (edges[1:] + edges[:-1])
        top = int(np.argmax(counts))
        low, high = top, top
        while low > 0 and counts[low - 1] >= 0.7 * counts[top]:
            low -= 1
        while high < counts.size - 1 and counts[high + 1] >= 0.7 * counts[top]:
            high += 1
        if high - low < 2:
            raise SpectrumError("line: fewer than three bins above 70% of the peak")

        # log counts have variance 1/n, so each bin is weighted by sqrt(n)
        chosen = slice(low, high + 1)
        curve, slope, offset = np.polyfit(middles[chosen], np.log(counts[chosen]), 2,
                                          w=np.sqrt(counts[chosen]))
        if curve >= 0:
            raise SpectrumError("line: the peak is not a maximum")
        peak = math.exp(offset - slope**2 / (4 * curve))
        left = half_maximum(middles, counts, top, peak, -1)
        right = half_maximum(middles, counts, top, peak, 1)
        centroid = float(np.mean(heights[(heights >= left) & (heights <= right)]))
        sigma = float(right - left) / FWHM_PER_SIGMA

    fwhm = FWHM_PER_SIGMA * sigma
    return {
        "centroid_fc": centroid,
        "fwhm_e": 1e-15 * fwhm / model.ELECTRON_CHARGE,
        "fwhm_pct": 100 * fwhm / centroid,
        "above_pct": 100 * float(np.mean(heights > centroid + 3 * sigma)),
        "below_pct": 100 * float(np.mean(heights < centroid - 3 * sigma)),
    }


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def load_record(path):
    """Parameters, the transistors' ENC and channel.raw of a model bench record."""
    try:
        p, record = model.load_parameters(path)
    except model.ModelError as error:
        raise SpectrumError(str(error)) from error
    try:
        transistor_enc = float(record["figures"]["transistor_enc_e"])
    except (KeyError, TypeError, ValueError) as error:
        raise SpectrumError(f"{path}: no transistor_enc_e among the figures ({error})") from error
    if not transistor_enc > 0:
        raise SpectrumError(f"{path}: transistor_enc_e is {transistor_enc}")
    channel = os.path.join(os.path.dirname(os.path.abspath(path)), "channel.raw")
    return p, record, transistor_enc, channel


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

def plot_spectra(spectra, corner, shaper, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9.0, 3.6))
    styles = {"ideal": ("-", "ideal CR-RC"), "fitted": ("--", "fitted shaper")}
    for axis, (range_name, line, _, _, title) in zip(axes, RANGES):
        edges = np.linspace(0.0, 3.2e15 * line, 321)
        for colour, rate in zip(("C0", "C1"), RATES):
            for name in SHAPERS:
                counts, _ = np.histogram(spectra[name, range_name, rate], edges)
                style, label = styles[name]
                axis.stairs(counts, edges, color=colour, linestyle=style,
                            label=f"{rate * 1e-3:g} kHz, {label}")
        axis.set_yscale("log")
        axis.set_ylim(bottom=0.7)
        axis.set_xlim(edges[0], edges[-1])
        axis.set_xlabel("pulse height (fC)")
        axis.set_ylabel("counts per bin")
        axis.set_title(f"{title}, {line * 1e15:g} fC line", fontsize=10)
        axis.legend(fontsize=7)
    figure.suptitle(f"Pulse-height spectra from the channel model ({corner}), {PULSES} pulses per spectrum: "
                    f"ideal {model.PEAKING_TIME * 1e9:g} ns CR-RC, and the fitted shaper "
                    f"({shaper.tau_d * 1e9:.0f} and {shaper.tau_f * 1e9:.0f} ns)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    if os.path.getsize(path) > PNG_LIMIT:
        raise SpectrumError(f"{path}: {os.path.getsize(path)} bytes, more than {PNG_LIMIT:g}")


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def run(record_path, png_path):
    p, record, transistor_enc, channel = load_record(record_path)
    corner = record.get("corner") or "unnamed corner"
    transistor = {range_name: transistor_shaped_pulse(channel, vector)
                  for range_name, _, vector, _, _ in RANGES}
    try:
        shaper = model.need_shaper(p, record_path)
    except model.ModelError as error:
        raise SpectrumError(str(error)) from error
    column = os.path.join(os.path.dirname(os.path.abspath(record_path)), "column.raw")
    transistor_sout = {range_name: transistor_sout_pulse(column, vector)
                       for range_name, _, _, vector, _ in RANGES}

    spectra, figures, checks, encs = {}, {}, [], {}
    for range_index, (range_name, line, _, _, title) in enumerate(RANGES):
        fall_time, fall = model_fall(p, range_name, line)
        pulses = {"ideal": crrc_shaped(fall_time, fall), "fitted": fitted_shaped(p, range_name, line)}
        for name in SHAPERS:
            time, shaped = pulses[name]
            gain = float(np.max(shaped)) / line
            encs[name, range_name] = model.enc(p) if name == "ideal" else model.enc_sout(p, gain, range_name)
            noise_rms = encs[name, range_name] * model.ELECTRON_CHARGE * gain
            for rate_index, rate in enumerate(RATES):
                # both shapers see the same arrivals and noise draws
                generator = np.random.default_rng([SEED, range_index, rate_index])
                arrivals = poisson_arrivals(rate, PULSES, generator)
                heights = pulse_heights(arrivals, time, shaped, noise_rms, generator)
                spectra[name, range_name, rate] = 1e15 * heights / gain
                figures[name, range_name, rate] = line_figures(spectra[name, range_name, rate])

        # channel.raw keeps the simulator's own steps, near 100 ns around the
        # shaped peak, so the model is also shaped from its values at those times.
        time, shaped = pulses["ideal"]
        gain = float(np.max(shaped)) / line
        reference_time, reference, samples = transistor[range_name]
        sampled_time, sampled = crrc_shaped(samples, np.interp(samples, fall_time, fall, left=0.0))
        until = reference_time[-1]
        checks.append((f"shaped_{range_name}_mv_fc", f"{title} height (mV/fC)",
                       1e-12 * gain, 1e-12 * float(np.max(sampled)) / line,
                       1e-12 * float(np.max(reference)) / line))
        checks.append((f"undershoot_{range_name}_pct", f"{title} undershoot (%)",
                       undershoot_pct(time, shaped, until),
                       undershoot_pct(sampled_time, sampled, until),
                       undershoot_pct(reference_time, reference, until)))

        # column.raw holds SOUT on 5 ns breakpoints through its peak
        time, shaped = pulses["fitted"]
        sout_time, sout = transistor_sout[range_name]
        until = sout_time[-1]
        checks.append((f"sout_{range_name}_mv_fc", f"{title} SOUT height (mV/fC)",
                       1e-12 * float(np.max(shaped)) / line, None, 1e-12 * float(np.max(sout)) / line))
        checks.append((f"sout_undershoot_{range_name}_pct", f"{title} SOUT undershoot (%)",
                       undershoot_pct(time, shaped, until), None, undershoot_pct(sout_time, sout, until)))
    checks.append(("enc_e", "ENC (e- rms)", encs["ideal", "hi"], None, transistor_enc))

    plot_spectra(spectra, corner, shaper, png_path)
    report(corner, encs, shaper, figures, checks, transistor, png_path)


def report(corner, encs, shaper, figures, checks, transistor, png_path):
    print(f"Pulse-height spectra from the channel model at {corner}: {PULSES} pulses per spectrum, "
          f"Poisson arrivals (seed {SEED}), each behind two shapers with the same arrivals and noise draws.")
    print(f"Ideal {model.PEAKING_TIME * 1e9:g} ns CR-RC on OUT, white noise of the model's ENC "
          f"({encs['ideal', 'hi']:.1f} e- rms).")
    print(f"Fitted shaper on the column's OUT (tau_d {shaper.tau_d * 1e9:.1f} ns, tau_f {shaper.tau_f * 1e9:.1f} ns, "
          f"lag {shaper.lag * 1e9:.1f} ns), white noise of the model's ENC at SOUT with the shaper's own noise "
          f"({encs['fitted', 'hi']:.1f} e- rms high range, {encs['fitted', 'lo']:.1f} e- rms low range).")
    print("Every pulse's response is superposed linearly, so the slew of a large pile-up "
          "is not modelled.")
    print("Heights are read at the single shaped pulse's peak time against the zero baseline, "
          "each with its own noise draw. Above and below count the heights more than 3 sigma "
          "from the line, with sigma = FWHM / 2.355.")
    print()
    print(f"{'shaper':<7} {'range':<6} {'rate (kHz)':>10} {'centroid (fC)':>14} {'FWHM (e-)':>10} "
          f"{'FWHM (%)':>9} {'above (%)':>10} {'below (%)':>10}")
    for (shaper_name, range_name, rate), values in figures.items():
        print(f"{shaper_name:<7} {range_name:<6} {rate * 1e-3:>10g} {values['centroid_fc']:>14.4f} "
              f"{values['fwhm_e']:>10.1f} {values['fwhm_pct']:>9.3f} "
              f"{values['above_pct']:>10.3f} {values['below_pct']:>10.3f}")
    print()
    for (shaper_name, range_name, rate), values in figures.items():
        prefix = "spectrum" if shaper_name == "ideal" else "spectrum_fitted"
        for name, value in values.items():
            print(f"{prefix}_{range_name}_{rate * 1e-3:g}khz_{name} = {value:.5g}")
    print()

    print("Model against the transistors: one pulse of each range in channel.raw through the "
          "same CR-RC (step peak 1/e), SOUT in column.raw against the fitted shaper, and the record's "
          "transistor ENC. The undershoot is the shaped pulse's deepest fall below zero within the "
          "transient's span. The sampled column shapes the model from its values at channel.raw's "
          "own time points.")
    print(f"{'figure':<32} {'model':>9} {'sampled':>9} {'transistors':>12} "
          f"{'difference (%)':>15} {'sampled (%)':>12}")
    for _, label, mine, sampled, theirs in checks:
        if sampled is None:
            print(f"{label:<32} {mine:>9.4g} {'':>9} {theirs:>12.4g} "
                  f"{100 * (mine / theirs - 1):>15.2f}")
        else:
            print(f"{label:<32} {mine:>9.4g} {sampled:>9.4g} {theirs:>12.4g} "
                  f"{100 * (mine / theirs - 1):>15.2f} {100 * (sampled / theirs - 1):>12.2f}")
    for range_name, _, vector, _, _ in RANGES:
        reference_time, _, samples = transistor[range_name]
        steps = np.diff(samples[(samples >= 0) & (samples <= 300e-9)])
        print(f"{vector}: {samples.size - 1} points over {reference_time[-1] * 1e6:.1f} us "
              f"after its pulse, steps up to {steps.max() * 1e9:.0f} ns in the first 300 ns.")
    print()
    for name, _, mine, sampled, theirs in checks:
        print(f"model_{name} = {mine:.5g}")
        if sampled is not None:
            print(f"model_sampled_{name} = {sampled:.5g}")
        print(f"transistor_{name} = {theirs:.5g}")
        print(f"{name}_difference_pct = {100 * (mine / theirs - 1):.4g}")
        if sampled is not None:
            print(f"{name}_sampled_difference_pct = {100 * (sampled / theirs - 1):.4g}")
    print(f"plot written to {png_path}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m sutter.spectra RECORD.json OUTPUT.png", file=sys.stderr)
        return 2
    try:
        run(*argv)
    except (SpectrumError, model.ModelError, OSError) as error:
        print(f"spectra: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
