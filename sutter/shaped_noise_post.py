# ---------------------------------------------------------------------------
# shaped_noise_post.py   ENC at the shaper's output from .ac and .noise
# ---------------------------------------------------------------------------

import sys

import numpy as np

from sutter.noise import contributions, enc_shaped_electrons
from sutter.noise_post import device_densities, load_run, print_contributions

LISTED = 12
WIDTH = 60

# devices of the shaper and of its reference, by instance path
SHAPER_PARTS = (".xshp.", ".xref.")


def shaper_device(name):
    return any(part in "." + name + "." for part in SHAPER_PARTS)


def judge(ac, noise):
    densities, dropped = device_densities(noise)
    if not np.all(np.isfinite(noise["onoise_spectrum"])):
        raise SystemExit("the total output noise is not finite")
    shaper = {name: value for name, value in densities.items() if shaper_device(name)}
    if not shaper:
        raise SystemExit("noise.raw lists no device of the shaper")

    frequency = ac["frequency"].real
    transfer = ac["v(sout)"]
    total = np.sqrt(sum(density**2 for density in densities.values()))
    shaper_total = np.sqrt(sum(density**2 for density in shaper.values()))
    enc = enc_shaped_electrons(noise["frequency"], total, frequency, transfer)
    enc_shaper = enc_shaped_electrons(noise["frequency"], shaper_total, frequency, transfer)
    enc_ngspice = enc_shaped_electrons(noise["frequency"], noise["onoise_spectrum"], frequency, transfer)

    print_contributions(contributions(noise["frequency"], densities, frequency, transfer,
                                      weighted=False)[:LISTED], dropped, WIDTH)
    print("shaper and reference alone:")
    print_contributions(contributions(noise["frequency"], shaper, frequency, transfer, weighted=False),
                        width=WIDTH)
    print(f"ngspice total, dropped devices included: {enc_ngspice:.1f} e-")
    print(f"enc_shaper_e = {enc_shaper:.2f}")
    print(f"enc_shaped_e = {enc:.2f}")


def main():
    judge(*load_run())


if __name__ == "__main__":
    sys.exit(main())
