# ---------------------------------------------------------------------------
# input_plot.py   share of the input current at INT
# ---------------------------------------------------------------------------

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sutter.rawfile import RawFileError, read_raw

SIZE_IN = (5, 3.5)
DPI = 100

SWEEP_HZ = (1e6, 300e6)
TABLE_HZ = (1e6, 10e6, 100e6)
FRACTION = "int_fraction"
TRANSISTORS = ("transistors: integrator, bias loop and range bank\n"
               "extracted from layout, bias tree and buffer schematic")


class InputPlotError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

def load_fraction(path):
    """Frequency and the complex share of the current at IN that reaches INT."""
    try:
        vectors = read_raw(path)
    except RawFileError as error:
        raise InputPlotError(str(error)) from error
    missing = [name for name in ("frequency", FRACTION) if name not in vectors]
    if missing:
        raise InputPlotError(f"{path}: no vector {', '.join(missing)}")

    frequency = vectors["frequency"].real
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise InputPlotError(f"{path}: not a rising frequency sweep")
    low, high = SWEEP_HZ
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise InputPlotError(f"{path}: sweep {frequency[0]:g} to {frequency[-1]:g} Hz "
                             f"does not cover {low:g} to {high:g} Hz")
    return frequency, vectors[FRACTION]


def at_frequency(frequency, magnitude, target):
    return float(np.interp(np.log(target), np.log(frequency), magnitude))


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

def plot(frequency, magnitude, corner, path):
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.grid(True, which="both", alpha=0.3)
    axes.semilogx(frequency, magnitude, color="tab:blue", label=f"transistors, {corner}")
    axes.axhline(1.0, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|current at INT / current into IN|")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(0, max(1.1, 1.05 * float(np.max(magnitude))))
    axes.legend(title=f"signoff sim input, high range, 1 pF detector\n{TRANSISTORS}",
                title_fontsize=6.5, fontsize=7, loc="best")
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m sutter.input_plot",
                                     description="Share of the input current at INT, as a PNG file.")
    parser.add_argument("raw", help="input.raw of the input testbench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--corner", default="tt", help="corner of the run, for the legend")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        frequency, fraction = load_fraction(options.raw)
        folder = os.path.dirname(options.output) or "."
        if not os.path.isdir(folder):
            raise InputPlotError(f"{folder}: no such folder")
    except InputPlotError as error:
        print(f"input_plot: {error}", file=sys.stderr)
        return 1

    magnitude = np.abs(fraction)
    print(f"share of the current at INT, {options.corner}")
    for target in TABLE_HZ:
        print(f"{target / 1e6:>6g} MHz {at_frequency(frequency, magnitude, target):>8.3f}")
    peak = int(np.argmax(magnitude))
    print(f"peak {magnitude[peak]:.3f} at {frequency[peak] / 1e6:.3g} MHz")

    plot(frequency, magnitude, options.corner, options.output)
    print(f"wrote {options.output} ({os.path.getsize(options.output) / 1e3:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
