# ---------------------------------------------------------------------------
# startup_post.py   clamp releases and settling after power-up
# ---------------------------------------------------------------------------

import os
import sys

from sutter.pulse import falling_crossings, largest_excursion, settle_time
from sutter.rawfile import read_raw

BAND = 5e-3
RELEASE_LEVEL = 0.6
CASES = (("joint", "joint ramp", "v(outj)", "v(xchj.clamp)"),
         ("late", "reference 1 ms late", "v(outl)", "v(xchl.clamp)"))


def releases(fine, long, clamp):
    """CLAMP releases over the fine record and over the long one."""
    fine_falls = falling_crossings(fine["time"], fine[clamp], RELEASE_LEVEL)
    long_falls = falling_crossings(long["time"], long[clamp], RELEASE_LEVEL)
    return fine_falls, long_falls


def judge(fine, long, operating_point):
    times = []
    for key, name, output, clamp in CASES:
        target = float(operating_point[output][0])
        fine_falls, long_falls = releases(fine, long, clamp)
        # the long record repeats the fine one's span at a coarse step
        late_falls = [t for t in long_falls if t > fine["time"][-1]]
        count = len(fine_falls) + len(late_falls)
        if fine_falls:
            excursion = largest_excursion(fine["time"], fine[output], target, fine_falls[0])
            first = fine_falls[0]
            print(f"{name}: CLAMP released {count} time(s), first at {first * 1e6:.1f} us, "
                  f"OUT within {excursion * 1e3:.1f} mV of {target * 1e3:.1f} mV after it")
            print(f"out_excursion_{key}_mv = {excursion * 1e3:.2f}")
        else:
            print(f"{name}: CLAMP never released in the fine record")
        print(f"clamp_releases_{key} = {count}")

        time = settle_time(long["time"], long[output], target, BAND)
        print(f"{name}: OUT settles at {time * 1e3:.3f} ms onto {target * 1e3:.1f} mV")
        times.append(time)
    print(f"settle_ms = {max(times) * 1e3:.4f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    judge(read_raw(os.path.join(folder, "startup_release.raw")),
          read_raw(os.path.join(folder, "startup.raw")),
          read_raw(os.path.join(folder, "startup_op.raw")))


if __name__ == "__main__":
    sys.exit(main())
