# ---------------------------------------------------------------------------
# spread.py   many-channel gain, baseline and trim spread from the model
# ---------------------------------------------------------------------------

import argparse
import glob
import os
import sys

import numpy as np

from sutter import model

CHANNELS = 10000
SEED = 20261225


# ---------------------------------------------------------------------------
# Block quantities of one mismatch sample
# ---------------------------------------------------------------------------

def block_quantities(p, record):
    """What each block's mismatch moves, from one model bench record.

    g_required is the G at which M1 and the PMOS source balance at INT,
    follower_vgs the loop follower's gate-source voltage at its own
    balance, buffer_vgs INT less OUT at the buffer's operating point.
    """
    extras = record["extras"]
    vint, vg = record["reference"]["int_base"], record["reference"]["g_base"]
    return {
        "c_bank_hi": p.c_bank_hi,
        "c_rest": p.c_rest,
        "a_buf": p.a_buf,
        "g_required": vg + extras["g_shift_v"],
        "follower_vgs": vint - vg - extras["follower_shift_v"],
        "buffer_vgs": vint - extras["out_v"],
    }


def sout_baseline(record):
    """SOUT's untrimmed baseline (V) from a record's column transient."""
    try:
        value = record["column"]["sout_base"]
    except (KeyError, TypeError) as error:
        raise model.ModelError(f"the record holds no column transient ({error})") from error
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise model.ModelError(f"the column's SOUT baseline is not a finite number ({value!r})")
    return float(value)


def channel_gain(quantities, loss):
    """High-range gain (mV/fC): A_buf / C_hi less the nominal transfer loss."""
    return 1e-12 * quantities["a_buf"] / (quantities["c_bank_hi"] + quantities["c_rest"]) * loss


def channel_baseline(quantities):
    """OUT's baseline (V): INT sits one follower V_GS above the G that M1
    needs, and OUT one buffer V_GS below INT."""
    return quantities["g_required"] + quantities["follower_vgs"] - quantities["buffer_vgs"]


def beyond_trim(trim, residual):
    """Channels left more than half a step from the aim, past the DAC's range."""
    return np.abs(residual) > 0.5 * max(model.trim_steps(trim)) * (1 + 1e-9)


def trimmed_baseline(trim, baseline, aim):
    """SOUT's baseline (V) once each channel is trimmed towards aim."""
    return aim + model.trimmed_residual(trim, np.asarray(baseline, dtype=float) - aim)


# ---------------------------------------------------------------------------
# Monte Carlo of channels
# ---------------------------------------------------------------------------

def draw_channels(samples, count=CHANNELS, seed=SEED):
    """Each block quantity drawn on its own from a normal law with the
    samples' mean and sigma."""
    if len(samples) < 10:
        raise model.ModelError(f"{len(samples)} mismatch samples, at least 10 needed")
    generator = np.random.default_rng(seed)
    names = samples[0].keys()
    table = {name: np.array([sample[name] for sample in samples]) for name in names}
    return {name: generator.normal(values.mean(), values.std(ddof=1), count)
            for name, values in table.items()}


def plot(gains, baselines, transistor_gains, transistor_baselines, souts, trimmed, transistor_souts, trim, aim,
         path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(10.5, 3.0), dpi=100)
    axes[0].hist(gains, bins=60, density=True, color="C0", alpha=0.6, label=f"model, {gains.size} channels")
    axes[0].hist(transistor_gains, bins=12, density=True, histtype="step", color="C3",
                 label=f"transistors, {transistor_gains.size} seeds")
    axes[0].set_xlabel("high-range gain (mV/fC)")
    axes[1].hist(1e3 * baselines, bins=60, density=True, color="C0", alpha=0.6, label="model")
    axes[1].hist(1e3 * transistor_baselines, bins=12, density=True, histtype="step", color="C3",
                 label="transistors")
    axes[1].set_xlabel("OUT baseline (mV)")

    # quarter-LSB bins, so the trimmed spread shows beside the untrimmed one
    low, high = np.percentile(1e3 * (souts - aim), [0.05, 99.95])
    bins = np.arange(low, high, 250 * trim.lsb)
    axes[2].hist(1e3 * (souts - aim), bins=bins, density=True, color="C0", alpha=0.6, label="model, untrimmed")
    axes[2].hist(1e3 * (trimmed - aim), bins=bins, density=True, color="C2", alpha=0.6, label="model, trimmed")
    axes[2].hist(1e3 * (transistor_souts - aim), bins=12, density=True, histtype="step", color="C3",
                 label="transistors, untrimmed")
    axes[2].set_xlabel("SOUT baseline from nominal (mV)")
    for axis in axes:
        axis.set_yticks([])
        axis.legend(fontsize=6)
    figure.suptitle("Channel spread at tt, mismatch only", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="many-channel spread from the model")
    parser.add_argument("nominal", help="parameters.json of the run without mismatch")
    parser.add_argument("samples", help="folder holding the samples' CORNER_sample_N/parameters.json")
    parser.add_argument("plot", help="PNG to write")
    arguments = parser.parse_args(argv)

    # SOUT's baseline goes last in each sample, so the block quantities keep their draws from the seed
    try:
        p, record = model.load_parameters(arguments.nominal)
        paths = sorted(glob.glob(os.path.join(arguments.samples, "*_sample_*", "parameters.json")))
        records = [model.load_parameters(path) for path in paths]
        samples = []
        for path, (sample, sample_record) in zip(paths, records):
            try:
                samples.append({**block_quantities(sample, sample_record), "sout_base": sout_baseline(sample_record)})
            except model.ModelError as error:
                raise model.ModelError(f"{path}: {error}") from error
        channels = draw_channels(samples)
        trim = model.need_trim(p, arguments.nominal)
        aim = sout_baseline(record)
        trimmed = trimmed_baseline(trim, channels["sout_base"], aim)
        loss = model.charge_gain(p, "hi") / model.ideal_gain(p, "hi")
    except model.ModelError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1

    gains = channel_gain(channels, loss)
    baselines = channel_baseline(channels)
    transistor_gains = np.array([sample_record["reference"]["gain_hi_mv_fc"] for _, sample_record in records])
    transistor_baselines = np.array([sample_record["reference"]["out_base"] for _, sample_record in records])
    transistor_souts = np.array([sample["sout_base"] for sample in samples])
    model_samples = np.array([channel_gain(sample, loss) for sample in samples])

    print(f"{len(records)} mismatch samples of the block testbenches, {CHANNELS} model channels")
    print(f"{'block quantity':<16} {'mean':>12} {'sigma':>12}")
    for name in samples[0]:
        values = np.array([sample[name] for sample in samples])
        print(f"{name:<16} {values.mean():>12.5g} {values.std(ddof=1):>12.4g}")
    figures = {
        "model_gain_sigma_over_mean": gains.std() / gains.mean(),
        "model_gain_mean_mv_fc": gains.mean(),
        "model_baseline_sigma_mv": 1e3 * baselines.std(),
        "model_baseline_mean_v": baselines.mean(),
        "transistor_gain_sigma_over_mean": transistor_gains.std(ddof=1) / transistor_gains.mean(),
        "transistor_gain_mean_mv_fc": transistor_gains.mean(),
        "transistor_baseline_sigma_mv": 1e3 * transistor_baselines.std(ddof=1),
        "transistor_baseline_mean_v": transistor_baselines.mean(),
        "model_of_samples_gain_sigma_over_mean": model_samples.std(ddof=1) / model_samples.mean(),
        "trim_lsb_mv": 1e3 * trim.lsb,
        "trim_down_mv": 1e3 * trim.down,
        "trim_up_mv": 1e3 * trim.up,
        "model_sout_untrimmed_sigma_mv": 1e3 * channels["sout_base"].std(),
        "model_sout_trimmed_sigma_mv": 1e3 * trimmed.std(),
        "model_sout_trimmed_worst_mv": 1e3 * np.max(np.abs(trimmed - aim)),
        "model_beyond_trim_share": np.mean(beyond_trim(trim, trimmed - aim)),
        "transistor_sout_untrimmed_sigma_mv": 1e3 * transistor_souts.std(ddof=1),
        "transistor_sout_mean_from_nominal_mv": 1e3 * (transistor_souts.mean() - aim),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    plot(gains, baselines, transistor_gains, transistor_baselines, channels["sout_base"], trimmed,
         transistor_souts, trim, aim, arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
