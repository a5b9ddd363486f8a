# ---------------------------------------------------------------------------
# loading.py   detector and leakage sweeps from the model
# ---------------------------------------------------------------------------

import argparse
import os
import sys

from sutter import model
from sutter.model_bench import printed_values

DETECTORS = (0.5e-12, 1e-12, 1.5e-12, 2e-12)
LEAKAGES = (1e-9, 5e-9, 20e-9)

# detector testbench's figures for 0.5, 1 and 2 pF
TRANSISTOR_DETECTORS = {0.5e-12: "half", 1e-12: "one", 2e-12: "two"}


def detector_testbench(path):
    """{C_det: (gain mV/fC, transfer ns)} from the detector testbench's log."""
    with open(path, errors="replace") as handle:
        printed = printed_values(handle)
    try:
        return {c_det: (printed[f"gain_{name}_mv_fc"], printed[f"transfer_{name}_ns"])
                for c_det, name in TRANSISTOR_DETECTORS.items()}
    except KeyError as error:
        raise model.ModelError(f"{path}: no figure {error} in the detector testbench's log") from error


def detector_row(p, c_det):
    """High-range gain (mV/fC), transfer time (ns) and ballistic deficit (%)."""
    return (1e-12 * model.charge_gain(p, "hi", c_det=c_det),
            1e9 * model.transfer_time(p, c_det=c_det),
            100 * model.ballistic_deficit(p, "hi", c_det=c_det))


def main(argv=None):
    parser = argparse.ArgumentParser(description="detector and leakage sweeps from the model")
    parser.add_argument("runs", help="folder with CORNER/parameters.json")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow_cold", "fast_hot"])
    arguments = parser.parse_args(argv)

    try:
        records = {corner: model.load_parameters(os.path.join(arguments.runs, corner, "parameters.json"))[0]
                   for corner in arguments.corners}
        transistors = {corner: detector_testbench(os.path.join(arguments.runs, corner, "detector.log"))
                       for corner in arguments.corners}
        print("High range against the detector capacitance, model and detector testbench (transistors)")
        print(f"{'corner':<10} {'C_det (pF)':>10} {'gain (mV/fC)':>13} {'transistors':>12} "
              f"{'transfer (ns)':>14} {'transistors':>12} {'deficit (%)':>12}")
        for corner, p in records.items():
            for c_det in DETECTORS:
                gain, transfer, deficit = detector_row(p, c_det)
                seen = transistors[corner].get(c_det)
                seen_gain = f"{seen[0]:>12.4f}" if seen else f"{'':>12}"
                seen_transfer = f"{seen[1]:>12.1f}" if seen else f"{'':>12}"
                print(f"{corner:<10} {1e12 * c_det:>10.1f} {gain:>13.4f} {seen_gain} "
                      f"{transfer:>14.1f} {seen_transfer} {deficit:>12.2f}")
    except (OSError, model.ModelError) as error:
        print(f"loading: {error}", file=sys.stderr)
        return 1

    print("OUT's baseline shift against the detector leakage, model (linear in the leakage)")
    print(f"{'corner':<10} " + " ".join(f"{1e9 * leakage:>8.0f} nA" for leakage in LEAKAGES)
          + f" {'limit (nA)':>11}")
    for corner, p in records.items():
        shifts = [1e3 * model.baseline_shift_per_ampere(p) * leakage for leakage in LEAKAGES]
        print(f"{corner:<10} " + " ".join(f"{shift:>8.2f} mV" for shift in shifts)
              + f" {1e9 * model.leakage_limit(p):>11.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
