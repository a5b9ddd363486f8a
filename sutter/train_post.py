# ---------------------------------------------------------------------------
# train_post.py   pulse-height error of the charge train
# ---------------------------------------------------------------------------

import os
import sys

from sutter.pulse import find_pulses, height_errors, pulse_height, worst
from sutter.rawfile import read_raw

# Each range's first pulse is its small-signal reference (20% of full scale).
RANGES = (("hi", "v(outh)", "i(vph)"), ("lo", "v(outl)", "i(vpl)"))
SHAPED_RANGES = (("hi", "v(south)", "i(vph)"), ("lo", "v(soutl)", "i(vpl)"))
TRAIN_LENGTH = 8


def judge(vectors, shaped=False):
    """Worst height error over both ranges. OUT falls for collected
    electrons and the shaper inverts, so SOUT's heights are read from its
    negative."""
    time = vectors["time"]
    worst_errors = []
    for name, output_name, current_name in (SHAPED_RANGES if shaped else RANGES):
        output = -vectors[output_name] if shaped else vectors[output_name]
        pulses = find_pulses(time, vectors[current_name])
        if len(pulses) != TRAIN_LENGTH + 1:
            raise SystemExit(f"{name} range: {len(pulses)} pulses found, "
                             f"{TRAIN_LENGTH + 1} expected")
        reference, train = pulses[0], pulses[1:]
        gain = pulse_height(time, output, reference) / reference.charge
        errors = height_errors(time, output, train, gain)

        print(f"{name} range: small-signal gain {gain * 1e-12:.4f} mV/fC")
        print(f"{'pulse':>6} {'start (us)':>11} {'charge (fC)':>12} {'error (%)':>10}")
        for number, (pulse, error) in enumerate(zip(train, errors), start=1):
            print(f"{number:>6} {pulse.start * 1e6:>11.3f} {pulse.charge * 1e15:>12.3f} {error:>10.3f}")
        worst_errors.append(worst(errors))

    print(f"height_error_pct = {abs(worst(worst_errors)):.4f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    judge(read_raw(os.path.join(folder, "train.raw")), shaped="--shaped" in sys.argv[1:])


if __name__ == "__main__":
    sys.exit(main())
