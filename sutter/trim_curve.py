# ---------------------------------------------------------------------------
# trim_curve.py   trim transfer and trimmed spread of the datasheet
# ---------------------------------------------------------------------------

import argparse
import glob
import os
import re
import sys

import numpy as np

from sutter.model_bench import printed_values
from sutter.trim_post import MID_SCALE, TransferError, parse_transfer, transfer_span

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SAMPLE_FIGURES = ("trim_code", "sout_untrimmed_mv", "sout_trimmed_mv", "sout_cold_mv", "sout_hot_mv")


def read_lines(path):
    with open(path, errors="replace") as handle:
        return handle.read().splitlines()


def load_samples(folder):
    """Each sample's printed figures from the trim search's run logs."""
    paths = sorted(glob.glob(os.path.join(folder, "*_sample_*", "run.log")),
                   key=lambda path: int(re.search(r"_sample_(\d+)", path).group(1)))
    if not paths:
        raise TransferError(f"no sample logs in {folder}")
    samples = []
    for path in paths:
        values = printed_values(read_lines(path))
        missing = [name for name in SAMPLE_FIGURES if name not in values]
        if missing:
            raise TransferError(f"{path} lacks {', '.join(missing)}")
        samples.append(values)
    return {name: np.array([sample[name] for sample in samples]) for name in SAMPLE_FIGURES}


def plot(transfers, samples, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7, 3.0), dpi=100)
    codes = np.arange(len(next(iter(transfers.values()))))
    for corner, levels in transfers.items():
        axes[0].plot(codes, 1e3 * (levels - levels[MID_SCALE]), ".-", ms=3, lw=0.8,
                     color=COLOURS[corner], label=corner)
    axes[0].set_xlabel("trim code")
    axes[0].set_ylabel("SOUT baseline from code 32 (mV)")
    axes[0].grid(alpha=0.3)
    axes[0].legend(fontsize=7)

    untrimmed = samples["sout_untrimmed_mv"] - samples["sout_untrimmed_mv"].mean()
    trimmed = samples["sout_trimmed_mv"] - samples["sout_untrimmed_mv"].mean()
    bins = np.linspace(-8, 8, 33)
    axes[1].hist(untrimmed, bins=bins, color="tab:gray", alpha=0.6,
                 label=f"code 32, sigma {untrimmed.std(ddof=1):.2f} mV")
    axes[1].hist(trimmed, bins=bins, color="tab:blue", alpha=0.8,
                 label=f"trimmed, sigma {trimmed.std(ddof=1):.2f} mV")
    axes[1].set_xlabel("SOUT less the untrimmed mean (mV)")
    axes[1].set_ylabel(f"samples of {untrimmed.size}")
    axes[1].legend(fontsize=7)
    figure.suptitle("Trim DAC, schematic: transfer at each corner, 30 fixed seeds at tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim transfer and trimmed spread")
    parser.add_argument("runs", help="folder with CORNER/trim_transfer.log and trim_search/")
    parser.add_argument("plot", help="PNG to write")
    arguments = parser.parse_args(argv)
    try:
        transfers = {corner: parse_transfer(read_lines(os.path.join(arguments.runs, corner, "trim_transfer.log")))
                     for corner in CORNERS}
        samples = load_samples(os.path.join(arguments.runs, "trim_search"))
    except (OSError, TransferError) as error:
        print(f"trim_curve: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':<10} {'LSB (mV)':>9} {'code 0 (mV)':>12} {'code 63 (mV)':>13}")
    for corner, levels in transfers.items():
        lsb, down, up = transfer_span(levels)
        print(f"{corner:<10} {1e3 * lsb:>9.3f} {-1e3 * down:>12.2f} {1e3 * up:>13.2f}")
    print(f"samples = {samples['trim_code'].size}")
    print(f"codes = {int(samples['trim_code'].min())} to {int(samples['trim_code'].max())}")
    for name in SAMPLE_FIGURES[1:]:
        print(f"{name[:-3]}_sigma_mv = {samples[name].std(ddof=1):.3f}")
    plot(transfers, samples, arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
