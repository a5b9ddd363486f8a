# ---------------------------------------------------------------------------
# test_logic.py   trim register testbenches and their figures
# ---------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from conftest import ROOT
from sutter import logic_bench

CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


def patched_rtl(tmp_path, patch):
    """The register's RTL in a copy, with one deliberate test bug applied."""
    (tmp_path / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "sutter_trim_register.sv", tmp_path / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    return tmp_path / "rtl" / "sutter_trim_register.sv"


def printed(capsys):
    return logic_bench.figures(capsys.readouterr().out, ["checks", "failures", "reset_unknown"])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_figures_are_read_once_each():
    text = "channels = 2\nchecks = 12\nfailures = 0\n"
    assert logic_bench.figures(text, ["checks", "failures"]) == {"checks": 12, "failures": 0}


def test_missing_figure_is_an_error():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.figures("checks = 12\n", ["checks", "failures"])


def test_repeated_figure_is_an_error():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.figures("failures = 0\nfailures = 3\n", ["failures"])


def test_garbled_figure_is_not_read():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.figures("failures = none\n", ["failures"])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def test_register_passes_both_testbenches(tmp_path, capsys):
    assert logic_bench.main(["--folder", str(tmp_path), "--channels", "2"]) == 0
    figures = printed(capsys)
    assert figures["checks"] > 0
    assert figures["failures"] == 0
    assert figures["reset_unknown"] == 0


def test_load_that_keeps_shifting_fails_the_random_testbench(tmp_path, capsys):
    rtl = patched_rtl(tmp_path / "copy", FAULTS / "load_keeps_shifting.patch")
    assert logic_bench.main(["--rtl", str(rtl), "--folder", str(tmp_path), "--channels", "2"]) == 0
    assert printed(capsys)["failures"] > 0


def test_reset_that_waits_for_the_clock_leaves_outputs_unknown(tmp_path, capsys):
    rtl = patched_rtl(tmp_path / "copy", CASES / "logic_sync_reset.patch")
    assert logic_bench.main(["--rtl", str(rtl), "--folder", str(tmp_path), "--channels", "2"]) == 0
    assert printed(capsys)["reset_unknown"] == 2 * (6 * 2 + 1)


def test_missing_simulator_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main(["--folder", str(tmp_path), "--channels", "1"]) == 1


def test_unknown_build_fails_the_bench(tmp_path):
    assert logic_bench.main(["--folder", str(tmp_path), "--channels", "3"]) == 1


def test_missing_netlist_fails_the_gate_level_run(tmp_path):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.gate_level(str(tmp_path), str(tmp_path / "6_final.v"))


def test_chain_length_is_read_from_the_netlist():
    text = "module sutter_trim_register (LOAD,\n    CODE);\n input LOAD;\n output [95:0] CODE;\n"
    assert logic_bench.netlist_channels(text) == 16


@pytest.mark.parametrize("text", [" output SDO;\n", " output [94:0] CODE;\n"])
def test_netlist_without_whole_stages_fails(text):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.netlist_channels(text)
