# ---------------------------------------------------------------------------
# test_input_plot.py   reader and plot of the input testbench's curve
# ---------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from sutter import input_plot

CASES = pathlib.Path(__file__).parent / "cases"
POLE_HZ = 10e6


def write_raw(path, frequency, fraction, name="int_fraction"):
    """An ngspice ASCII raw file of one complex AC plot."""
    lines = ["Title: input case", "Date: case", "Plotname: AC Analysis", "Flags: complex",
             "No. Variables: 2", f"No. Points: {len(frequency)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3", f"\t1\t{name}\tnotype", "Values:"]
    for index, (point, value) in enumerate(zip(frequency, fraction)):
        lines.append(f" {index}\t{point:.15e},0.000000000000000e+00")
        lines.append(f"\t{value.real:.15e},{value.imag:.15e}")
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def single_pole(start=1e6, stop=300e6):
    frequency = np.logspace(np.log10(start), np.log10(stop), 100)
    return frequency, 0.9 / (1 + 1j * frequency / POLE_HZ)


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def test_single_pole_reads_back(tmp_path):
    frequency, fraction = single_pole()
    read_frequency, read_fraction = input_plot.load_fraction(write_raw(tmp_path / "input.raw", frequency, fraction))
    assert read_frequency == pytest.approx(frequency)
    magnitude = np.abs(read_fraction)
    assert input_plot.at_frequency(read_frequency, magnitude, POLE_HZ) == pytest.approx(0.9 / np.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("name, message", [
    ("ac_garbled_value.raw", "cannot read value"),
    ("ac_cut_short.raw", "values where"),
    ("no_such_file.raw", "cannot read"),
    ("ac_two_points.raw", "no vector int_fraction"),
])
def test_damaged_file_fails(name, message):
    with pytest.raises(input_plot.InputPlotError, match=message):
        input_plot.load_fraction(CASES / name)


def test_short_sweep_fails(tmp_path):
    frequency, fraction = single_pole(stop=100e6)
    with pytest.raises(input_plot.InputPlotError, match="does not cover"):
        input_plot.load_fraction(write_raw(tmp_path / "input.raw", frequency, fraction))


def test_falling_sweep_fails(tmp_path):
    frequency, fraction = single_pole()
    with pytest.raises(input_plot.InputPlotError, match="rising"):
        input_plot.load_fraction(write_raw(tmp_path / "input.raw", frequency[::-1], fraction[::-1]))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_plot_is_written(tmp_path, capsys):
    raw = write_raw(tmp_path / "input.raw", *single_pole())
    output = tmp_path / "input.png"
    assert input_plot.main([str(raw), str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    printed = capsys.readouterr().out
    assert "    10 MHz    0.636" in printed
    assert "peak 0.896 at 1 MHz" in printed
    assert f"wrote {output}" in printed


def test_garbled_file_writes_no_plot(tmp_path, capsys):
    output = tmp_path / "input.png"
    assert input_plot.main([str(CASES / "ac_garbled_value.raw"), str(output)]) == 1
    assert "input_plot:" in capsys.readouterr().err
    assert not output.exists()


def test_missing_folder_fails(tmp_path, capsys):
    raw = write_raw(tmp_path / "input.raw", *single_pole())
    assert input_plot.main([str(raw), str(tmp_path / "no_folder" / "input.png")]) == 1
    assert "no such folder" in capsys.readouterr().err
