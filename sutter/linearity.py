# ---------------------------------------------------------------------------
# linearity.py   gain error over each range from the model
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys

import numpy as np

from sutter import model

SHARES = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0)
SHAPERS = ("ideal", "fitted")
REFERENCE_SHARE = 0.2
TRAIN_ROW = re.compile(r"^\s*\d+\s+[-+.\deE]+\s+([-+.\deE]+)\s+([-+.\deE]+)\s*$")
TRAIN_RANGE = re.compile(r"^(hi|lo) range: small-signal gain")


# ---------------------------------------------------------------------------
# Large-signal height
# ---------------------------------------------------------------------------

def int_swing(p, range_name, charge):
    """INT's fall that stores charge on the bank's C(V) and the rest's."""
    curve = np.asarray(p.bank_curve[range_name], dtype=float)
    rest = np.asarray(p.rest_curve, dtype=float)
    if rest.shape != curve.shape or not np.allclose(rest[:, 0], curve[:, 0]):
        raise model.ModelError("the bank's and the rest's capacitance curves differ in their points")
    fall, capacitance = curve[:, 0], curve[:, 1] + rest[:, 1]
    stored = np.concatenate([[0.0], np.cumsum(np.diff(fall) * 0.5 * (capacitance[1:] + capacitance[:-1]))])
    if charge > stored[-1]:
        raise model.ModelError(f"{range_name} range: {charge:g} C lies beyond the bank's measured swing")
    return float(np.interp(charge, stored, fall))


def out_height(p, record, range_name, charge):
    """OUT's fall: the charge on INT at the peak, through C(V) and the
    buffer's DC transfer."""
    on_int = charge * model.charge_gain(p, range_name, charge) / model.ideal_gain(p, range_name)
    baseline = record["reference"]["int_base" if range_name == "hi" else "int_lo_base"]
    sweep, out = (np.asarray(values) for values in p.buffer_curve)
    fall = int_swing(p, range_name, on_int)
    if baseline - fall < sweep[0] or baseline > sweep[-1]:
        raise model.ModelError(f"{range_name} range: INT leaves the buffer's measured sweep")
    return float(np.interp(baseline, sweep, out) - np.interp(baseline - fall, sweep, out))


def shaped_share(p, range_name, charge, shaper):
    """Shaped peak over OUT's peak in the time response at charge.

    The time response holds the weak-inversion cascode and the follower's
    cut-off, so the transfer and the share that a shaper keeps move with
    the charge. "ideal" is the 100 ns CR-RC on OUT into 1 pF, "fitted" the
    column's SOUT against its own OUT.
    """
    if shaper == "ideal":
        time, states = model.pulse_response(p, range_name, charge, span=model.SHAPED_SPAN)
        fall = -states[:, 4]
        _, shaped = model.shape(model.IDEAL_SHAPER, time, fall)
        return float(np.max(shaped) / np.max(fall))
    time, states = model.pulse_response(p, range_name, charge, span=model.SHAPED_SPAN, column=True)
    return float(np.max(-states[:, 6]) / np.max(-states[:, 4]))


def height(p, record, range_name, charge, shaper=None):
    """OUT's height, or the shaped height with shaper "ideal" or "fitted"."""
    value = out_height(p, record, range_name, charge)
    return value if shaper is None else value * shaped_share(p, range_name, charge, shaper)


def gain_errors(p, record, range_name, shares=SHARES, shaper=None):
    """Percent gain error at each share of full scale, against 20% of it."""
    full = model.FULL_SCALE[range_name]
    reference = height(p, record, range_name, REFERENCE_SHARE * full, shaper) / (REFERENCE_SHARE * full)
    return [100 * (height(p, record, range_name, share * full, shaper) / (share * full) / reference - 1)
            for share in shares]


# ---------------------------------------------------------------------------
# Transistor points from the train testbench
# ---------------------------------------------------------------------------

def train_points(path):
    """{range: [(charge fC, error %)]} from the train testbench's post log."""
    points = {}
    current = None
    with open(path) as handle:
        for line in handle:
            heading = TRAIN_RANGE.match(line)
            if heading:
                current = heading.group(1)
                points[current] = []
                continue
            row = TRAIN_ROW.match(line)
            if row and current:
                points[current].append((float(row.group(1)), float(row.group(2))))
    if set(points) != {"hi", "lo"} or any(len(rows) != 8 for rows in points.values()):
        raise model.ModelError(f"{path}: eight train pulses in each range expected")
    return points


# ---------------------------------------------------------------------------
# Report and plot
# ---------------------------------------------------------------------------

def plot(curves, shaped, train, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7, 3.6), dpi=100, sharey=True)
    for axis, range_name in zip(axes, ("hi", "lo")):
        full = model.FULL_SCALE[range_name]
        for (corner, values), colour in zip(curves[range_name].items(), ("C0", "C1", "C3")):
            axis.semilogx([100 * share for share in SHARES], values, "-", color=colour,
                          label=f"model, OUT, {corner}")
            for shaper, style, label in (("ideal", ":", "CR-RC"), ("fitted", "--", "SOUT")):
                axis.semilogx([100 * share for share in SHARES], shaped[shaper, range_name][corner], style,
                              color=colour, label=f"model, {label}, {corner}")
            points = train.get(corner, {}).get(range_name, [])
            axis.semilogx([100 * charge * 1e-15 / full for charge, _ in points],
                          [error for _, error in points], "o", color=colour, mfc="none",
                          label=f"transistors, {corner}")
        axis.set_title({"hi": "high range, 20 fC full scale", "lo": "low range, 80 fC full scale"}[range_name],
                       fontsize=9)
        axis.set_xlabel("charge (% of full scale)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gain error against 20% (%)")
    axes[1].legend(fontsize=5, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain error over each range from the model")
    parser.add_argument("runs", help="folder with CORNER/parameters.json and CORNER/train_post.log")
    parser.add_argument("plot", help="PNG to write")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow_cold", "fast_hot"])
    arguments = parser.parse_args(argv)

    curves = {"hi": {}, "lo": {}}
    shaped = {(shaper, range_name): {} for shaper in SHAPERS for range_name in ("hi", "lo")}
    train = {}
    at_train = {}
    try:
        for corner in arguments.corners:
            folder = os.path.join(arguments.runs, corner)
            path = os.path.join(folder, "parameters.json")
            p, record = model.load_parameters(path)
            model.need_shaper(p, path)
            train[corner] = train_points(os.path.join(folder, "train_post.log"))
            for range_name in ("hi", "lo"):
                curves[range_name][corner] = gain_errors(p, record, range_name)
                for shaper in SHAPERS:
                    shaped[shaper, range_name][corner] = gain_errors(p, record, range_name, shaper=shaper)
                seen = sorted(set(train[corner][range_name]))
                shares = [charge * 1e-15 / model.FULL_SCALE[range_name] for charge, _ in seen]
                at_train[corner, range_name] = list(zip(seen, gain_errors(p, record, range_name, shares)))
    except (OSError, model.ModelError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    print("Gain error (%) against the gain at 20% of full scale, model")
    print(f"{'range':<6} {'corner':<10} " + " ".join(f"{100 * share:>6.0f}%" for share in SHARES))
    for range_name in ("hi", "lo"):
        for corner, values in curves[range_name].items():
            print(f"{range_name:<6} {corner:<10} " + " ".join(f"{value:>7.2f}" for value in values))
    for shaper, title in (("ideal", "behind the ideal 100 ns CR-RC"), ("fitted", "at SOUT, behind the fitted shaper")):
        print(f"Gain error (%) against the gain at 20% of full scale, model, {title}")
        print(f"{'range':<6} {'corner':<10} " + " ".join(f"{100 * share:>6.0f}%" for share in SHARES))
        for range_name in ("hi", "lo"):
            for corner, values in shaped[shaper, range_name].items():
                print(f"{range_name:<6} {corner:<10} " + " ".join(f"{value:>7.2f}" for value in values))
    print("Train testbench (transistors) against the model at the same charge, error (%)")
    for corner in arguments.corners:
        for range_name in ("hi", "lo"):
            for (charge, error), value in at_train[corner, range_name]:
                print(f"{range_name:<6} {corner:<10} {charge:>7.2f} fC  transistors {error:>6.2f}  model {value:>6.2f}")
        worst = max(abs(value) for range_name in ("hi", "lo") for value in curves[range_name][corner])
        print(f"linearity_{corner}_worst_pct = {worst:.3f}")
        for shaper, name in (("ideal", "crrc"), ("fitted", "sout")):
            worst = max(abs(value) for range_name in ("hi", "lo") for value in shaped[shaper, range_name][corner])
            print(f"linearity_{corner}_{name}_worst_pct = {worst:.3f}")
    plot(curves, shaped, train, arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
