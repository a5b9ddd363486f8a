# ---------------------------------------------------------------------------
# trim_post.py   LSB, range and steps of the trim DAC's transfer
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys

import numpy as np

from sutter.model import TRIM_CODES as CODES
from sutter.model import TRIM_MID as MID_SCALE

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CODE_LINE = re.compile(rf"^code\s+(\S+)\s+sout\s+(\S+)\s*$")


class TransferError(ValueError):
    pass


def parse_transfer(lines):
    """SOUT (V) of every code, from the deck's "code N sout V" lines."""
    levels = {}
    for line in lines:
        match = CODE_LINE.match(line.strip())
        if not match:
            continue
        code, value = match.groups()
        if not re.fullmatch(r"\d+", code) or not re.fullmatch(NUMBER, value):
            raise TransferError(f"unreadable transfer line: {line.strip()!r}")
        code = int(code)
        if not 0 <= code < CODES:
            raise TransferError(f"code {code} is outside 0 to {CODES - 1}")
        if code in levels:
            raise TransferError(f"code {code} printed twice")
        levels[code] = float(value)
    missing = sorted(set(range(CODES)) - set(levels))
    if missing:
        raise TransferError(f"{len(missing)} codes without a level, first {missing[0]}")
    levels = np.array([levels[code] for code in range(CODES)])
    if not np.all(np.isfinite(levels)):
        raise TransferError("a level is not finite")
    return levels


def transfer_span(levels):
    """End-point LSB and the two sides from mid-scale (V) of a transfer."""
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if lsb <= 0:
        raise TransferError("the transfer falls from code 0 to code 63")
    return lsb, levels[MID_SCALE] - levels[0], levels[-1] - levels[MID_SCALE]


def transfer_figures(levels, sigma):
    """Figures of a transfer: the LSB is the end-point slope, steps are in
    LSB, and the range is the shorter side from mid-scale over four sigma."""
    if sigma <= 0:
        raise TransferError("the untrimmed sigma must be positive")
    lsb, down, up = transfer_span(levels)
    steps = np.diff(levels) / lsb
    line = levels[0] + lsb * np.arange(CODES)
    return {
        "lsb_mv": 1e3 * lsb,
        "down_mv": 1e3 * down,
        "up_mv": 1e3 * up,
        "worst_step_lsb": steps.min(),
        "largest_step_lsb": steps.max(),
        "dnl_lsb": np.abs(steps - 1).max(),
        "inl_lsb": np.abs(levels - line).max() / lsb,
        "range_ratio": min(down, up) / (4 * sigma),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the trim DAC's transfer")
    parser.add_argument("--sigma-mv", type=float, required=True,
                        help="untrimmed SOUT sigma that the range must cover four times")
    parser.add_argument("--log", help="deck log (default: run.log in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    path = arguments.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path, errors="replace") as handle:
            levels = parse_transfer(handle.read().splitlines())
        figures = transfer_figures(levels, 1e-3 * arguments.sigma_mv)
    except (OSError, TransferError) as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
