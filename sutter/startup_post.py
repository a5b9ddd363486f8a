# ---------------------------------------------------------------------------
# startup_post.py   settling time after power-up
# ---------------------------------------------------------------------------

import os
import sys

from sutter.pulse import settle_time
from sutter.rawfile import read_raw

BAND = 5e-3
CASES = (("joint ramp", "v(outj)"), ("reference 1 ms late", "v(outl)"))


def judge(transient, operating_point):
    times = []
    for name, vector in CASES:
        target = float(operating_point[vector][0])
        time = settle_time(transient["time"], transient[vector], target, BAND)
        print(f"{name}: OUT settles at {time * 1e3:.3f} ms onto {target * 1e3:.1f} mV")
        times.append(time)
    print(f"settle_ms = {max(times) * 1e3:.4f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    judge(read_raw(os.path.join(folder, "startup.raw")),
          read_raw(os.path.join(folder, "startup_op.raw")))


if __name__ == "__main__":
    sys.exit(main())
