# ---------------------------------------------------------------------------
# test_trim_model.py   trim DAC in the model, bench and spread
# ---------------------------------------------------------------------------

import dataclasses
import json
import os
import pathlib

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

from sutter import model, model_bench, spread
from sutter.model import ModelError, Trim
from sutter.model_bench import BenchError

CASES = pathlib.Path(__file__).parent / "cases"

LSB   = 0.8e-3
EVEN  = Trim(lsb=LSB, down=32 * LSB, up=31 * LSB)
AIM   = 1.623
SIGMA = 2.71e-3


def sides(below, above):
    """Trim whose steps below and above code 32 are given (V)."""
    down, up = 32 * below, 31 * above
    return Trim(lsb=(down + up) / 63, down=down, up=up)


# ---------------------------------------------------------------------------
# Transfer
# ---------------------------------------------------------------------------

def test_fit_trim():
    trim = model.fit_trim(1.5986629758, 1.6230311551, 1.6465806155)
    assert trim.lsb == pytest.approx(0.76060e-3, rel=1e-4)
    assert trim.down == pytest.approx(24.3682e-3, rel=1e-4)
    assert trim.up == pytest.approx(23.5495e-3, rel=1e-4)


@pytest.mark.parametrize("levels", [(1.60, 1.62, 1.61), (1.63, 1.62, 1.64), (1.64, 1.62, 1.60)])
def test_fit_of_a_transfer_that_does_not_rise_fails(levels):
    with pytest.raises(ModelError, match="does not rise"):
        model.fit_trim(*levels)


@pytest.mark.parametrize("levels", [(float("nan"), 1.62, 1.64), (1.60, 1.62, float("inf"))])
def test_fit_of_a_missing_level_fails(levels):
    with pytest.raises(ModelError, match="not finite"):
        model.fit_trim(*levels)


def test_shift_at_the_ends_is_the_range():
    trim = sides(0.5e-3, 1e-3)
    assert model.trim_shift(trim, [0, 32, 63]) == pytest.approx([-16e-3, 0.0, 31e-3], abs=1e-15)
    assert model.trim_shift(trim, [31, 33]) == pytest.approx([-0.5e-3, 1e-3], abs=1e-15)


# ---------------------------------------------------------------------------
# Code and residual
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("error, code, residual", [
    (4.0e-3, 27, 0.0),
    (4.1e-3, 27, 0.1e-3),
    (-2.35e-3, 35, 0.05e-3),
    (0.0, 32, 0.0),
    (0.3e-3, 32, 0.3e-3),
])
def test_code_found(error, code, residual):
    # a baseline above its aim needs a code below 32
    assert model.trim_code(EVEN, error) == code
    assert model.trimmed_residual(EVEN, error) == pytest.approx(residual, abs=1e-12)


@pytest.mark.parametrize("error, code, residual", [
    (30e-3, 0, 30e-3 - 32 * LSB),
    (-30e-3, 63, -30e-3 + 31 * LSB),
    (25.6e-3, 0, 0.0),
    (-24.8e-3, 63, 0.0),
])
def test_code_limited_at_both_ends(error, code, residual):
    assert model.trim_code(EVEN, error) == code
    assert model.trimmed_residual(EVEN, error) == pytest.approx(residual, abs=1e-12)


@pytest.mark.parametrize("below, above", [(0.5e-3, 1e-3), (1e-3, 0.5e-3)])
def test_each_side_takes_its_own_step(below, above):
    trim = sides(below, above)
    assert model.trim_code(trim, 2e-3) == 32 - round(2e-3 / below)
    assert model.trim_code(trim, -2e-3) == 32 + round(2e-3 / above)
    assert model.trimmed_residual(trim, [2e-3, -2e-3]) == pytest.approx([0.0, 0.0], abs=1e-12)


def test_residual_within_half_an_lsb():
    errors = np.random.default_rng(5).uniform(-24e-3, 24e-3, 2000)
    residual = model.trimmed_residual(EVEN, errors)
    assert np.max(np.abs(residual)) <= 0.5 * LSB * (1 + 1e-9)

    # no other code lands closer
    shifts = model.trim_shift(EVEN, np.arange(64))
    best = np.min(np.abs(errors[:, None] + shifts[None, :]), axis=1)
    assert np.abs(residual) == pytest.approx(best, abs=1e-12)


def test_non_finite_error_fails():
    with pytest.raises(ModelError, match="not finite"):
        model.trim_code(EVEN, [1e-3, float("nan")])


# ---------------------------------------------------------------------------
# Trim deck
# ---------------------------------------------------------------------------

def trim_printed(name="model_trim.log"):
    return model_bench.printed_values((CASES / name).read_text().splitlines())


COLUMN = {"sout_base": 1.62303}


def test_trim_parameters():
    trim = model_bench.trim_parameters(trim_printed(), COLUMN)
    assert trim.lsb == pytest.approx(0.7606e-3, rel=1e-4)
    assert trim.down == pytest.approx(24.368e-3, rel=1e-4)
    assert trim.up == pytest.approx(23.549e-3, rel=1e-4)


def test_trim_deck_text():
    text = model_bench.deck_text("trim", {"vdd": 3.3, "dvdd": 1.8}, "header.spice", "netlist.spice")
    assert f".include {model_bench.COLUMN}" in text.splitlines()[1:6]
    assert "VDVDD DVDD  0 dc 1.8 pwl(0 0 100u 1.8)" in text
    # the code stays a deck parameter for alterparam
    assert "bench_code code={trim_code}" in text


def test_trim_deck_needs_dvdd():
    with pytest.raises(BenchError, match=r"trim: a deck value was not given \(dvdd\)"):
        model_bench.deck_text("trim", {"vdd": 3.3}, "header.spice", "netlist.spice")


def test_garbled_trim_log_fails():
    with pytest.raises(BenchError, match="trim: no value printed for sout_code63"):
        model_bench.trim_parameters(trim_printed("model_trim_garbled.log"), COLUMN)


@pytest.mark.parametrize("name", ["settle_error_mv", "sout_code0", "sout_code32_again"])
def test_trim_without_a_value_fails(name):
    printed = trim_printed()
    del printed[name]
    with pytest.raises(BenchError, match=f"trim: no value printed for {name}"):
        model_bench.trim_parameters(printed, COLUMN)


@pytest.mark.parametrize("settle, fails", [(0.49, False), (0.5, True), (float("nan"), True)])
def test_trim_off_its_settled_transient(settle, fails):
    printed = {**trim_printed(), "settle_error_mv": settle}
    if fails:
        with pytest.raises(BenchError, match="from the settled transient"):
            model_bench.trim_parameters(printed, COLUMN)
    else:
        model_bench.trim_parameters(printed, COLUMN)


@pytest.mark.parametrize("shift", [20e-6, -20e-6])
def test_trim_whose_code_32_does_not_come_back_fails(shift):
    printed = trim_printed()
    printed["sout_code32_again"] = printed["sout_code32"] + shift
    with pytest.raises(BenchError, match="came back"):
        model_bench.trim_parameters(printed, COLUMN)


@pytest.mark.parametrize("shift", [6e-3, -6e-3])
def test_trim_away_from_the_column_fails(shift):
    with pytest.raises(BenchError, match="trim: SOUT at"):
        model_bench.trim_parameters(trim_printed(), {"sout_base": COLUMN["sout_base"] + shift})


def test_trim_with_its_ends_swapped_fails():
    printed = trim_printed()
    printed["sout_code0"], printed["sout_code63"] = printed["sout_code63"], printed["sout_code0"]
    with pytest.raises(BenchError, match="does not rise"):
        model_bench.trim_parameters(printed, COLUMN)


# ---------------------------------------------------------------------------
# Records with a trim
# ---------------------------------------------------------------------------

TRIM = model.fit_trim(1.5986629758, 1.6230311551, 1.6465806155)


def write_record(path, trim, sout_base=AIM, seed=None, offset=0.0):
    """A model bench record; offset moves its gain and OUT a little, as mismatch would."""
    record = json.loads((CASES / "model_parameters.json").read_text())
    if trim is not None:
        record["parameters"]["trim"] = trim
    record["parameters"]["c_rest"] *= 1 + 0.01 * offset
    record["seed"] = seed
    record["reference"] = {"int_base": 1.986, "g_base": 1.393, "out_base": 0.8852 + 1e-3 * offset,
                           "gain_hi_mv_fc": 9.81 + 0.05 * offset}
    record["extras"] = {"g_shift_v": 1e-3 * offset, "follower_shift_v": 0.0, "out_v": 0.8852}
    if sout_base is not None:
        record["column"] = {"sout_base": sout_base}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


def test_record_with_a_trim(tmp_path):
    path = write_record(tmp_path / "parameters.json", dataclasses.asdict(TRIM))
    parameters, _ = model.load_parameters(path)
    assert model.need_trim(parameters, path) == TRIM


def test_record_without_a_trim_has_none():
    parameters, _ = model.load_parameters(CASES / "model_parameters.json")
    with pytest.raises(ModelError, match="no trim DAC"):
        model.need_trim(parameters, "model_parameters.json")


@pytest.mark.parametrize("change, message", [
    ({"lsb": -TRIM.lsb}, "must be positive"),
    ({"down": 0.0}, "must be positive"),
    ({"lsb": 2 * TRIM.lsb}, "does not span its range"),
    ({"up": float("nan")}, "not a finite number"),
    ({"down": "24m"}, "not a finite number"),
    ({"offset": 0.0}, "not a model bench record"),
])
def test_record_with_a_bad_trim_fails(tmp_path, change, message):
    path = write_record(tmp_path / "parameters.json", {**dataclasses.asdict(TRIM), **change})
    with pytest.raises(ModelError, match=message):
        model.load_parameters(path)


def test_record_with_a_trim_missing_a_field_fails(tmp_path):
    trim = dataclasses.asdict(TRIM)
    del trim["up"]
    with pytest.raises(ModelError, match="not a model bench record"):
        model.load_parameters(write_record(tmp_path / "parameters.json", trim))


# ---------------------------------------------------------------------------
# Spread
# ---------------------------------------------------------------------------

def test_trimmed_spread_of_a_normal_law():
    # uniform quantisation of a spread far wider than the LSB: LSB / sqrt(12)
    souts = np.random.default_rng(7).normal(AIM, SIGMA, 20000)
    trimmed = spread.trimmed_baseline(EVEN, souts, AIM)
    assert np.std(trimmed) == pytest.approx(LSB / np.sqrt(12), rel=0.03)
    assert np.mean(trimmed) == pytest.approx(AIM, abs=0.02 * LSB)
    assert not np.any(spread.beyond_trim(EVEN, trimmed - AIM))


def test_trimmed_spread_of_an_offset_sample():
    # three LSB high, and three LSB low, come back to the aim
    trimmed = spread.trimmed_baseline(EVEN, [AIM + 3 * LSB, AIM - 3 * LSB], AIM)
    assert trimmed == pytest.approx([AIM, AIM], abs=1e-12)


def test_spread_beyond_the_range():
    souts = np.array([AIM + 40e-3, AIM - 40e-3, AIM + 1e-3])
    trimmed = spread.trimmed_baseline(EVEN, souts, AIM)
    assert trimmed - AIM == pytest.approx([40e-3 - 32 * LSB, -40e-3 + 31 * LSB, 0.2e-3], abs=1e-12)
    assert list(spread.beyond_trim(EVEN, trimmed - AIM)) == [True, True, False]


@pytest.mark.parametrize("column, message", [
    (None, "no column transient"),
    ({}, "no column transient"),
    ({"sout_base": None}, "not a finite number"),
    ({"sout_base": float("nan")}, "not a finite number"),
    ({"sout_base": "1.62"}, "not a finite number"),
])
def test_sout_baseline_of_a_bad_record_fails(column, message):
    record = {} if column is None else {"column": column}
    with pytest.raises(ModelError, match=message):
        spread.sout_baseline(record)


# untrimmed SOUT of twelve samples, sigma 2.71 mV about a mean 1 mV above the aim
OFFSETS = np.array([-1.2, 1.0, 0.3, -0.8, 1.6, -0.4, 0.9, -1.5, 0.1, 0.6, -0.2, -0.4])
SAMPLE_SOUTS = AIM + 1e-3 + SIGMA * OFFSETS / OFFSETS.std(ddof=1)


def spread_run(tmp_path, nominal_trim=dataclasses.asdict(TRIM), broken=None):
    nominal = write_record(tmp_path / "tt" / "parameters.json", nominal_trim)
    for index, sout in enumerate(SAMPLE_SOUTS):
        value = broken if broken is not None and index == 5 else sout
        write_record(tmp_path / "samples" / f"tt_sample_{index}" / "parameters.json", None, value, seed=index,
                     offset=OFFSETS[(index + 3) % OFFSETS.size])
    return [str(nominal), str(tmp_path / "samples"), str(tmp_path / "spread.png")]


def printed_figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_spread_prints_the_trimmed_sigma(tmp_path, capsys):
    assert spread.main(spread_run(tmp_path)) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["transistor_sout_untrimmed_sigma_mv"] == pytest.approx(2.71, rel=1e-4)
    assert figures["transistor_sout_mean_from_nominal_mv"] == pytest.approx(1.0, rel=1e-4)
    assert figures["model_sout_untrimmed_sigma_mv"] == pytest.approx(2.71, rel=0.03)
    assert figures["model_sout_trimmed_sigma_mv"] == pytest.approx(1e3 * TRIM.lsb / np.sqrt(12), rel=0.05)
    assert figures["trim_lsb_mv"] == pytest.approx(0.7606, rel=1e-4)
    assert figures["model_beyond_trim_share"] == 0
    assert (tmp_path / "spread.png").stat().st_size > 0


def test_spread_without_a_nominal_trim_fails(tmp_path, capsys):
    assert spread.main(spread_run(tmp_path, nominal_trim=None)) == 1
    assert "no trim DAC" in capsys.readouterr().err


@pytest.mark.parametrize("broken, message", [(float("nan"), "not a finite number"), ("", "not a finite number")])
def test_spread_with_a_garbled_sample_fails(tmp_path, capsys, broken, message):
    assert spread.main(spread_run(tmp_path, broken=broken)) == 1
    error = capsys.readouterr().err
    assert "tt_sample_5" in error and message in error
