# ---------------------------------------------------------------------------
# gain_post.py   ballistic deficit of the high-range pulse
# ---------------------------------------------------------------------------

import os
import sys

from sutter.pulse import ballistic_deficit
from sutter.rawfile import read_raw

PULSE_START = 3.5e-3
PEAKING_TIME = 100e-9


def judge(vectors):
    deficit = ballistic_deficit(vectors["time"], vectors["v(outh)"], PULSE_START, PEAKING_TIME)
    print(f"ballistic_deficit_pct = {100 * deficit:.3f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    judge(read_raw(os.path.join(folder, "gain.raw")))


if __name__ == "__main__":
    sys.exit(main())
