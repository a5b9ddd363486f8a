# ---------------------------------------------------------------------------
# curves.py   typical curves of the datasheet
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sutter import model
from sutter.noise import NoiseDataError, contributions
from sutter.noise_post import device_densities
from sutter.rawfile import RawFileError, read_raw

SIZE_IN = (5, 3.5)
DPI = 100

# Pulses of the channel and recovery testbenches start 3.5 ms after power-up.
PULSE_START = 3.5e-3
BASELINE_SPAN = 10e-6

PULSE_CHARGE = {"hi": 4e-15, "lo": 16e-15}
PULSE_SPAN = 20e-6
SHAPED_PLOT_SPAN = 1e-6
RESET_SPAN = 700e-6
RESET_BAND = 0.01

ENC_PEAKING_TIMES = (50e-9, 100e-9, 200e-9, 400e-9)
ENC_DETECTORS = np.linspace(0.5e-12, 2e-12, 31)
ENC_TABLE_DETECTORS = (0.5e-12, 1e-12, 2e-12)
SUPPLY_TABLE_HZ = (1e3, 100e3, 1e6)
NOISE_DEVICES = 4
NOISE_TOP_HZ = 100e6

RANGE_NAMES = {"hi": "high range", "lo": "low range"}
RANGE_VECTORS = {"hi": "v(outh)", "lo": "v(outl)"}
COLOURS = {"hi": "tab:blue", "lo": "tab:red"}
TRANSISTORS = ("transistors: integrator, bias loop and range bank\n"
               "extracted from layout, bias tree and buffer schematic")
COLUMN_TRANSISTORS = ("transistors: integrator, bias loop and range bank\n"
                      "extracted from layout, the other blocks schematic")


class CurveError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def load_raw(path, names, allow_nan=False):
    try:
        vectors = read_raw(path, allow_nan=allow_nan)
    except RawFileError as error:
        raise CurveError(str(error)) from error
    missing = [name for name in names if name not in vectors]
    if missing:
        raise CurveError(f"{path}: no vector {', '.join(missing)}")
    return vectors


def transient(path, names, span):
    """Time from the pulse, and each vector with its pre-pulse baseline."""
    vectors = load_raw(path, ["time", *names])
    time = vectors["time"].real - PULSE_START
    if time[0] > -BASELINE_SPAN or time[-1] < 0.999 * span:
        raise CurveError(f"{path}: the record does not hold {BASELINE_SPAN * 1e6:g} us "
                         f"before the pulse and {span * 1e6:g} us after it")
    traces = {}
    for name in names:
        value = vectors[name].real
        before = np.linspace(-BASELINE_SPAN, 0.0, 201)
        traces[name] = (value, float(np.mean(np.interp(before, time, value))))
    return time, traces


def supply_gain(path):
    vectors = load_raw(path, ["frequency", "v(out)"])
    frequency = vectors["frequency"].real
    gain = np.abs(vectors["v(out)"])
    if frequency.size < 20 or np.any(np.diff(frequency) <= 0) or np.any(gain <= 0):
        raise CurveError(f"{path}: not a rising sweep with a non-zero gain")
    return frequency, 20 * np.log10(gain)


def at_frequency(frequency, gain_db, target, path):
    if not frequency[0] <= target <= frequency[-1]:
        raise CurveError(f"{path}: sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses {target:g} Hz")
    return float(np.interp(np.log(target), np.log(frequency), gain_db))


def corner_path(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"{text!r}: give CORNER=PATH")
    return corner, path


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def figure():
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def finish(fig, axes, folder, name, legend_location, columns=1, title=TRANSISTORS):
    axes.legend(title=title, title_fontsize=6.5, fontsize=7, loc=legend_location, ncol=columns)
    fig.tight_layout()
    path = os.path.join(folder, name)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def plot_pulse(parameters, channel_raw, folder):
    time, traces = transient(channel_raw, list(RANGE_VECTORS.values()), PULSE_SPAN)
    fig, axes = figure()
    for range_name, vector in RANGE_VECTORS.items():
        charge = PULSE_CHARGE[range_name]
        label = f"{RANGE_NAMES[range_name]}, {charge * 1e15:g} fC"
        value, base = traces[vector]
        shown = (time >= -1e-6) & (time <= 1.001 * PULSE_SPAN)
        axes.plot(1e6 * time[shown], 1e3 * (value[shown] - base), color=COLOURS[range_name],
                  label=f"transistors, {label}")
        model_time, states = model.pulse_response(parameters, range_name, charge, span=PULSE_SPAN)
        axes.plot(1e6 * model_time, 1e3 * states[:, 4], color=COLOURS[range_name], linestyle="--",
                  label=f"model, {label}")
    axes.set_xlabel("time from the pulse (us)")
    axes.set_ylabel("OUT from its baseline (mV)")
    axes.set_xlim(-1, 1e6 * PULSE_SPAN)
    return finish(fig, axes, folder, "pulse.png", "lower right")


def plot_shaped_pulse(parameters, column_raw, folder):
    """OUT's fall and SOUT's rise after the same 4 fC pulse, high range."""
    time, traces = transient(column_raw, ["v(outh)", "v(south)"], SHAPED_PLOT_SPAN)
    charge = PULSE_CHARGE["hi"]
    shown = (time >= -0.1e-6) & (time <= SHAPED_PLOT_SPAN)
    fig, axes = figure()
    for vector, name, colour in (("v(outh)", "OUT", "tab:gray"), ("v(south)", "SOUT", "tab:blue")):
        value, base = traces[vector]
        axes.plot(1e9 * time[shown], 1e3 * (value[shown] - base), color=colour,
                  label=f"transistors, {name}")
    model_time, rise = model.shaped_pulse(parameters, "hi", charge, span=SHAPED_PLOT_SPAN)
    axes.plot(1e9 * model_time, 1e3 * rise, color="tab:blue", linestyle="--", label="model, SOUT")
    axes.set_xlabel(f"time from a {charge * 1e15:g} fC pulse, high range (ns)")
    axes.set_ylabel("change from the baseline (mV)")
    axes.set_xlim(-100, 1e9 * SHAPED_PLOT_SPAN)
    return finish(fig, axes, folder, "shaped.png", "lower right", title=COLUMN_TRANSISTORS)


def plot_reset(parameters, recovery_raw, folder):
    time, traces = transient(recovery_raw, list(RANGE_VECTORS.values()), RESET_SPAN)
    fig, axes = figure()
    axes.axhspan(-100 * RESET_BAND, 100 * RESET_BAND, color="0.85", label="1% band")
    after = time >= 0
    for range_name, vector in RANGE_VECTORS.items():
        charge = model.FULL_SCALE[range_name]
        label = f"{RANGE_NAMES[range_name]}, {charge * 1e15:g} fC"
        value, base = traces[vector]
        height = base - np.min(value[after])
        if not height > 0:
            raise CurveError(f"{recovery_raw}: {vector} shows no pulse")
        axes.plot(1e6 * time[after], 100 * (value[after] - base) / height, color=COLOURS[range_name],
                  label=f"transistors, {label}")
        model_time, states = model.pulse_response(parameters, range_name, charge, span=RESET_SPAN)
        out = states[:, 4]
        axes.plot(1e6 * model_time, 100 * out / -np.min(out), color=COLOURS[range_name],
                  linestyle="--", label=f"model, {label}")
    axes.set_xlabel("time from the pulse (us)")
    axes.set_ylabel("OUT from its baseline (% of the pulse)")
    axes.set_xlim(0, 400)
    axes.set_ylim(-20, 20)
    return finish(fig, axes, folder, "reset.png", "lower right")


def device_label(name):
    """m.xch.xint.x38.msky130_fd_pr__pfet_g5v0d10v5 reads as xint.x38 pfet."""
    match = re.fullmatch(r"m\.xch\.(.+)\.msky130_fd_pr__([np]fet)\w*", name)
    return f"{match.group(1)} {match.group(2)}" if match else name


def plot_noise(parameters, spectrum_raw, ac_raw, folder):
    spectrum = load_raw(spectrum_raw, ["frequency"], allow_nan=True)
    ac = load_raw(ac_raw, ["frequency", "v(out)"])
    densities, dropped = device_densities(spectrum)
    frequency = spectrum["frequency"].real
    ac_frequency = ac["frequency"].real
    if frequency[0] < ac_frequency[0] or frequency[-1] > ac_frequency[-1]:
        raise CurveError(f"{ac_raw}: the transfer does not cover the noise sweep")
    transimpedance = np.interp(frequency, ac_frequency, np.abs(ac["v(out)"]))
    total = np.sqrt(sum(density**2 for density in densities.values()))
    try:
        largest = contributions(frequency, densities, ac_frequency, ac["v(out)"])[:NOISE_DEVICES]
    except NoiseDataError as error:
        raise CurveError(f"{spectrum_raw}: {error}") from error

    c_total = model.DETECTOR + parameters.c_in
    fitted = np.sqrt(model.input_noise_density(parameters.noise, frequency, c_total))
    band = (0.1 / (2 * np.pi * model.PEAKING_TIME), 10 / (2 * np.pi * model.PEAKING_TIME))

    shown = frequency <= NOISE_TOP_HZ
    fig, axes = figure()
    axes.axvspan(*band, color="0.9", label="fitted band")
    axes.loglog(frequency[shown], 1e15 * total[shown] / transimpedance[shown], color="black",
                label="transistors, total")
    for name, _ in largest:
        axes.loglog(frequency[shown], 1e15 * densities[name][shown] / transimpedance[shown],
                    linewidth=0.9, label=f"transistors, {device_label(name)}")
    axes.loglog(frequency[shown], 1e15 * fitted[shown], color="black", linestyle="--",
                label="model, three terms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise current (fA/rtHz)")
    axes.set_xlim(frequency[0], NOISE_TOP_HZ)

    # room for the legend
    bottom, top = axes.get_ylim()
    axes.set_ylim(bottom, top * 100)
    path = finish(fig, axes, folder, "noise.png", "upper center", columns=2)
    return path, dropped


def fitted_enc(parameters, c_det):
    """ENC at SOUT behind the fitted shaper, referred through the shaped gain
    at this detector, with and without the shaper's own noise."""
    gain = model.shaped_gain(parameters, "hi", c_det=c_det)
    quiet = dataclasses.replace(parameters, shaper=dataclasses.replace(parameters.shaper, noise=0.0))
    return (model.enc_sout(parameters, gain, "hi", c_det), model.enc_sout(quiet, gain, "hi", c_det))


def plot_enc(parameters, record, folder):
    try:
        transistor_enc = float(record["figures"]["transistor_enc_e"])
    except (KeyError, TypeError, ValueError) as error:
        raise CurveError(f"the model record holds no transistor ENC ({error})") from error
    shaper = parameters.shaper
    fig, axes = figure()
    for peaking_time in ENC_PEAKING_TIMES:
        enc = [model.enc(parameters, peaking_time, c_det) for c_det in ENC_DETECTORS]
        axes.plot(1e12 * ENC_DETECTORS, enc, label=f"model, {peaking_time * 1e9:g} ns CR-RC")
    fitted = f"{shaper.tau_d * 1e9:.0f} and {shaper.tau_f * 1e9:.0f} ns"
    with_own, channel_alone = zip(*(fitted_enc(parameters, c_det) for c_det in ENC_DETECTORS))
    axes.plot(1e12 * ENC_DETECTORS, with_own, color="black", linestyle="--",
              label=f"model, fitted shaper ({fitted})")
    axes.plot(1e12 * ENC_DETECTORS, channel_alone, color="black", linestyle=":",
              label="model, fitted shaper, channel alone")
    axes.plot([1.0], [transistor_enc], "ko", label="transistors, 100 ns CR-RC")
    axes.set_xlabel("detector capacitance (pF)")
    axes.set_ylabel("ENC (e- rms)")
    axes.set_xlim(1e12 * ENC_DETECTORS[0], 1e12 * ENC_DETECTORS[-1])

    # room for the legend
    axes.set_ylim(0, 1.5 * axes.get_ylim()[1])
    return finish(fig, axes, folder, "enc.png", "upper left", columns=2)


def plot_supply(sweeps, folder):
    fig, axes = figure()
    for corner, (frequency, gain_db) in sweeps.items():
        axes.semilogx(frequency, gain_db, label=f"transistors, {corner}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain from VDD to OUT (dB)")
    axes.set_xlim(min(sweep[0][0] for sweep in sweeps.values()),
                  max(sweep[0][-1] for sweep in sweeps.values()))

    # room for the legend
    bottom, top = axes.get_ylim()
    axes.set_ylim(bottom, top + 0.6 * (top - bottom))
    return finish(fig, axes, folder, "supply.png", "upper right")


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def print_supply(sweeps, paths):
    print("gain from VDD to OUT (dB), transistors")
    labels = ("1 kHz", "100 kHz", "1 MHz", "peak", "at (kHz)")
    print(f"{'corner':<12}" + "".join(f"{label:>10}" for label in labels))
    for corner, (frequency, gain_db) in sweeps.items():
        values = [at_frequency(frequency, gain_db, target, paths[corner]) for target in SUPPLY_TABLE_HZ]
        peak = int(np.argmax(gain_db))
        values += [gain_db[peak], 1e-3 * frequency[peak]]
        print(f"{corner:<12}" + "".join(f"{value:>10.1f}" for value in values))


def print_enc(parameters, record):
    shaper = parameters.shaper
    print(f"model ENC (e- rms), corner {record.get('corner')}: ideal {model.PEAKING_TIME * 1e9:g} ns CR-RC, "
          f"and at SOUT behind the fitted shaper (tau_d {shaper.tau_d * 1e9:.1f} ns, tau_f "
          f"{shaper.tau_f * 1e9:.1f} ns, {shaper.noise * 1e6:.0f} uV rms of its own)")
    print(f"{'detector (pF)':<14}{'CR-RC':>10}{'SOUT':>10}{'channel alone':>15}")
    for c_det in ENC_TABLE_DETECTORS:
        with_own, channel_alone = fitted_enc(parameters, c_det)
        print(f"{c_det * 1e12:<14.1f}{model.enc(parameters, model.PEAKING_TIME, c_det):>10.1f}"
              f"{with_own:>10.1f}{channel_alone:>15.1f}")
    print(f"transistors at 1 pF, 100 ns CR-RC: {record['figures']['transistor_enc_e']:.1f} e- rms")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m sutter.curves",
                                     description="Typical curves of the datasheet, as PNG files.")
    parser.add_argument("--model-run", required=True,
                        help="model bench folder (parameters.json, channel.raw, column.raw, noise_spectrum.raw, noise_ac.raw)")
    parser.add_argument("--recovery", required=True, help="recovery.raw of the recovery testbench")
    parser.add_argument("--supply", required=True, action="append", type=corner_path,
                        metavar="CORNER=PATH", help="supply.raw of the supply testbench, once per corner")
    parser.add_argument("--output", required=True, help="folder for the PNG files")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        if not os.path.isdir(options.output):
            raise CurveError(f"{options.output}: no such folder")
        run = options.model_run
        parameters, record = model.load_parameters(os.path.join(run, "parameters.json"))
        model.need_shaper(parameters, os.path.join(run, "parameters.json"))
        supply_paths = dict(options.supply)
        if len(supply_paths) != len(options.supply):
            raise CurveError("a corner is given twice")
        sweeps = {corner: supply_gain(path) for corner, path in supply_paths.items()}

        written = [
            plot_pulse(parameters, os.path.join(run, "channel.raw"), options.output),
            plot_shaped_pulse(parameters, os.path.join(run, "column.raw"), options.output),
            plot_reset(parameters, options.recovery, options.output),
        ]
        noise_path, dropped = plot_noise(parameters, os.path.join(run, "noise_spectrum.raw"),
                                         os.path.join(run, "noise_ac.raw"), options.output)
        written += [noise_path, plot_enc(parameters, record, options.output),
                    plot_supply(sweeps, options.output)]

        print_supply(sweeps, supply_paths)
        print()
        print_enc(parameters, record)
    except (CurveError, model.ModelError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1

    print()
    for name in dropped:
        print(f"noise: {name} dropped, negative noise power")
    for path in written:
        print(f"wrote {path} ({os.path.getsize(path) / 1e3:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
