# ---------------------------------------------------------------------------
# shaped_noise_post.py   ENC at the shaper's output from .ac and .noise
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

from sutter.noise import contributions, enc_shaped_electrons
from sutter.noise_post import device_densities, print_contributions
from sutter.rawfile import read_raw

LISTED = 12
WIDTH = 60
CODES = (0, 32, 63)

# devices of the shaper and of the trim DAC, by instance path
SHAPER_PARTS = (".xshp.",)
DAC_PARTS = (".xdac.",)


def part_of(name, parts):
    return any(part in "." + name + "." for part in parts)


def judge(ac, noise, code=None):
    """ENC at SOUT of one run, with the shaper's and the DAC's shares;
    returns the ENC. With a code, each figure's name carries it."""
    densities, dropped = device_densities(noise)
    if not np.all(np.isfinite(noise["onoise_spectrum"])):
        raise SystemExit("the total output noise is not finite")
    shaper = {name: value for name, value in densities.items() if part_of(name, SHAPER_PARTS)}
    dac = {name: value for name, value in densities.items() if part_of(name, DAC_PARTS)}
    if not shaper:
        raise SystemExit("the noise record lists no device of the shaper")
    if not dac:
        raise SystemExit("the noise record lists no device of the trim DAC")

    frequency = ac["frequency"].real
    transfer = ac["v(sout)"]

    def enc(parts):
        total = np.sqrt(sum(density**2 for density in parts.values()))
        return enc_shaped_electrons(noise["frequency"], total, frequency, transfer)

    enc_ngspice = enc_shaped_electrons(noise["frequency"], noise["onoise_spectrum"], frequency, transfer)
    print("" if code is None else f"trim code {code}:")
    print_contributions(contributions(noise["frequency"], densities, frequency, transfer,
                                      weighted=False)[:LISTED], dropped, WIDTH)
    print("shaper and trim DAC alone:")
    print_contributions(contributions(noise["frequency"], {**shaper, **dac}, frequency, transfer,
                                      weighted=False), width=WIDTH)
    print(f"ngspice total, dropped devices included: {enc_ngspice:.1f} e-")
    tag = "" if code is None else f"_code{code}"
    figures = {"enc_shaper": enc(shaper), "enc_dac": enc(dac), "enc_shaped": enc(densities)}
    for name, value in figures.items():
        print(f"{name}{tag}_e = {value:.2f}")
    return figures["enc_shaped"]


def load_run(code):
    """The .ac and .noise records of one code in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return (read_raw(os.path.join(folder, f"ac_{code}.raw")),
            read_raw(os.path.join(folder, f"noise_{code}.raw"), allow_nan=True))


def main():
    worst = max(judge(*load_run(code), code) for code in CODES)
    print(f"enc_shaped_e = {worst:.2f}")


if __name__ == "__main__":
    sys.exit(main())
