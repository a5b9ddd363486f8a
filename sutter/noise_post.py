# ---------------------------------------------------------------------------
# noise_post.py   ENC of the high range from .ac and .noise
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

from sutter.noise import contributions, enc_electrons
from sutter.rawfile import read_raw

LISTED = 12


def device_densities(noise):
    """Each device's output noise density, and the devices whose density is NaN.

    ngspice gives a device with negative noise power (the kit's fully-on
    5 V NMOS with no drain voltage) a NaN density and lets its negative
    power lower the total. Such devices are dropped and named, and the
    total is rebuilt from the rest.
    """
    names = [name for name in noise
             if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"]
    devices = [name for name in names
               if any(other.startswith((name + "_", name + ".")) for other in names)]
    if not devices:
        raise SystemExit("noise.raw lists no device contributions")
    valid = {name[len("onoise_"):]: noise[name] for name in devices
             if np.all(np.isfinite(noise[name]))}
    dropped = sorted(name[len("onoise_"):] for name in devices
                     if not np.all(np.isfinite(noise[name])))
    return valid, dropped


def judge(ac, noise):
    densities, dropped = device_densities(noise)
    total = np.sqrt(sum(density**2 for density in densities.values()))
    if not np.all(np.isfinite(noise["onoise_spectrum"])):
        raise SystemExit("the total output noise is not finite")

    frequency = ac["frequency"].real
    enc = enc_electrons(noise["frequency"], total, frequency, ac["v(out)"])
    enc_ngspice = enc_electrons(noise["frequency"], noise["onoise_spectrum"], frequency, ac["v(out)"])

    print_contributions(contributions(noise["frequency"], densities, frequency, ac["v(out)"])[:LISTED],
                        dropped)
    print(f"ngspice total, dropped devices included: {enc_ngspice:.1f} e-")
    print(f"enc_e = {enc:.2f}")


def print_contributions(rows, dropped=(), width=56):
    print(f"{'source':<{width}} {'ENC (e- rms)':>12}")
    for name, value in rows:
        print(f"{name:<{width}} {value:>12.1f}")
    for name in dropped:
        print(f"{name:<{width}} {'dropped, negative noise power':>12}")


def load_run():
    """The .ac and .noise records of the run in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return (read_raw(os.path.join(folder, "ac.raw")),
            read_raw(os.path.join(folder, "noise.raw"), allow_nan=True))


def main():
    judge(*load_run())


if __name__ == "__main__":
    sys.exit(main())
