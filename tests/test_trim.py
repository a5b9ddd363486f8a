# ---------------------------------------------------------------------------
# test_trim.py   trim transfer figures against known transfers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from sutter import trim_post
from sutter.trim_post import TransferError, parse_transfer, transfer_figures

LSB = 0.8e-3
BASE = 1.6


def log_lines(levels):
    return ["Note: a line ngspice prints"] + [f"code {code} sout {level:.7g}" for code, level in enumerate(levels)]


def ideal():
    return BASE + LSB * np.arange(64)


def test_ideal_line():
    figures = transfer_figures(parse_transfer(log_lines(ideal())), 2e-3)
    assert figures["lsb_mv"] == pytest.approx(0.8, rel=1e-5)
    assert figures["down_mv"] == pytest.approx(32 * 0.8, rel=1e-5)
    assert figures["up_mv"] == pytest.approx(31 * 0.8, rel=1e-5)
    assert figures["worst_step_lsb"] == pytest.approx(1, abs=1e-4)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-4)
    # the shorter side, 31 LSB, over four sigma of 2 mV
    assert figures["range_ratio"] == pytest.approx(31 * 0.8 / 8, rel=1e-5)


def test_mid_scale_step_short():
    # the MSB 0.7 LSB short: code 31 to 32 steps back
    levels = ideal()
    levels[32:] -= 0.7 * LSB
    figures = transfer_figures(levels, 2e-3)
    lsb = (levels[-1] - levels[0]) / 63
    assert figures["worst_step_lsb"] == pytest.approx((LSB - 0.7 * LSB) / lsb, rel=1e-6)
    assert figures["worst_step_lsb"] < 0.5
    assert figures["down_mv"] < figures["up_mv"] + 0.8


def test_worst_step_found_in_either_half():
    low = ideal()
    low[10:] -= 0.5 * LSB
    high = ideal()
    high[50:] -= 0.5 * LSB
    for levels in (low, high):
        figures = transfer_figures(levels, 2e-3)
        assert figures["worst_step_lsb"] == pytest.approx(0.5 / (1 - 0.5 / 63), rel=1e-6)


def test_range_takes_the_shorter_side():
    down_short = ideal()
    down_short[:32] += 8 * LSB * np.linspace(1, 0, 32)
    up_short = ideal()
    up_short[33:] -= 8 * LSB * np.linspace(0, 1, 31)
    for levels in (down_short, up_short):
        figures = transfer_figures(levels, 1e-3)
        shorter = min(figures["down_mv"], figures["up_mv"])
        assert figures["range_ratio"] == pytest.approx(shorter / 4, rel=1e-6)
        assert shorter < 25.6 - 0.8 * 4


def test_falling_transfer_refused():
    with pytest.raises(TransferError):
        transfer_figures(ideal()[::-1].copy(), 2e-3)


def test_sigma_must_be_positive():
    with pytest.raises(TransferError):
        transfer_figures(ideal(), 0)


def test_missing_code_refused():
    lines = log_lines(ideal())
    del lines[20]
    with pytest.raises(TransferError, match="without a level"):
        parse_transfer(lines)


def test_garbled_value_refused():
    lines = log_lines(ideal())
    lines[5] = "code 4 sout 1.6o3"
    with pytest.raises(TransferError, match="unreadable"):
        parse_transfer(lines)


def test_twice_printed_code_refused():
    lines = log_lines(ideal()) + ["code 7 sout 1.7"]
    with pytest.raises(TransferError, match="twice"):
        parse_transfer(lines)


def test_code_out_of_range_refused():
    lines = log_lines(ideal()) + ["code 64 sout 1.7"]
    with pytest.raises(TransferError, match="outside"):
        parse_transfer(lines)


def test_main_prints_and_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("\n".join(log_lines(ideal())) + "\n")
    assert trim_post.main(["--sigma-mv", "2", "--log", str(log)]) == 0
    printed = capsys.readouterr().out
    assert "lsb_mv = 0.8" in printed
    log.write_text("\n".join(log_lines(ideal())[:40]) + "\n")
    assert trim_post.main(["--sigma-mv", "2", "--log", str(log)]) == 1
    assert trim_post.main(["--sigma-mv", "2", "--log", str(tmp_path / "absent.log")]) == 1


def write_samples(folder, rows):
    for number, row in enumerate(rows, start=1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir()
        sample.joinpath("run.log").write_text("".join(f"{name} = {value}\n" for name, value in row.items()))


def sample_row(untrimmed, trimmed):
    return {"trim_code": 32, "sout_untrimmed_mv": untrimmed, "sout_trimmed_mv": trimmed,
            "sout_cold_mv": trimmed + 240, "sout_hot_mv": trimmed - 210}


def test_samples_read_in_seed_order(tmp_path):
    from sutter.trim_curve import load_samples
    rows = [sample_row(1620.0 + number, 1623.0) for number in range(12)]
    write_samples(tmp_path, rows)
    samples = load_samples(str(tmp_path))
    # sample 10 sorts after sample 9, not after sample 1
    assert samples["sout_untrimmed_mv"][9] == pytest.approx(1629.0)
    assert samples["sout_untrimmed_mv"].std(ddof=1) == pytest.approx(np.arange(12).std(ddof=1))


def test_sample_without_a_figure_refused(tmp_path):
    from sutter.trim_curve import load_samples
    rows = [sample_row(1620.0, 1623.0), sample_row(1621.0, 1623.1)]
    del rows[1]["sout_trimmed_mv"]
    write_samples(tmp_path, rows)
    with pytest.raises(TransferError, match="lacks"):
        load_samples(str(tmp_path))


def test_no_samples_refused(tmp_path):
    from sutter.trim_curve import load_samples
    with pytest.raises(TransferError, match="no sample"):
        load_samples(str(tmp_path))
