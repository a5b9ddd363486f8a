# ---------------------------------------------------------------------------
# test_rawfile.py   ngspice ASCII raw reader
# ---------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from sutter.rawfile import RawFileError, read_raw

CASES = pathlib.Path(__file__).parent / "cases"


def test_complex_plot():
    vectors = read_raw(CASES / "ac_two_points.raw")
    assert vectors["frequency"].real == pytest.approx([1e3, 1e4])
    assert vectors["v(out)"][1] == pytest.approx(996.0676824071726 - 62.5847782705717j)


@pytest.mark.parametrize("name", ["ac_cut_short.raw", "ac_garbled_value.raw", "ac_no_values.raw",
                                  "no_such_file.raw"])
def test_damaged_file_fails(name):
    with pytest.raises(RawFileError):
        read_raw(CASES / name)


def test_nan_needs_leave():
    with pytest.raises(RawFileError):
        read_raw(CASES / "noise_nan_device.raw")
    vectors = read_raw(CASES / "noise_nan_device.raw", allow_nan=True)
    assert np.isnan(vectors["onoise.m.xa.msw"][0])
