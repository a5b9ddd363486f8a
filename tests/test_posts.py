# ---------------------------------------------------------------------------
# test_posts.py   figures of the train and noise post scripts
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from sutter import noise_post, shaped_noise_post, train_post

STARTS = [0.5e-3 + number * 1e-3 for number in range(9)]
# coarse record, with 1 ns steps around each pulse as a simulator takes them
TIME = np.unique(np.concatenate([np.linspace(0, 9.5e-3, 9501)]
                                + [start + np.linspace(-2e-6, 2e-6, 4001) for start in STARTS]))


def train(charges, gain, errors):
    """Detector current and OUT for one range: each pulse falls by its
    charge times gain times (1 + error), and OUT recovers before the next."""
    current = np.zeros_like(TIME)
    output = np.full_like(TIME, 0.9)
    for start, charge, error in zip(STARTS, charges, errors):
        current += np.interp(TIME, [start, start + 1e-9, start + 9e-9, start + 10e-9],
                             [0, charge / 9e-9, charge / 9e-9, 0], left=0, right=0)
        fall = charge * gain * (1 + error / 100)
        output -= fall * ((TIME >= start + 10e-9) & (TIME < start + 500e-6))
    return current, output


def vectors(hi_errors, lo_errors):
    hi_current, hi_output = train([4e-15] + [1e-15] * 8, 10e12, [0.0] + hi_errors)
    lo_current, lo_output = train([16e-15] + [4e-15] * 8, 2.5e12, [0.0] + lo_errors)
    return {"time": TIME, "v(outh)": hi_output, "v(outl)": lo_output,
            "i(vph)": hi_current, "i(vpl)": lo_current}


def figure(output, name):
    lines = [line for line in output.splitlines() if line.startswith(name + " = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


@pytest.mark.parametrize("hi, lo, expected", [
    ([1, -2, 0, 0, 0, 0, 0, 0], [0.5, 0, 0, 0, 0, 0, 0, -3], 3),
    ([0.5, 0, 0, 0, 0, 0, 0, -3], [1, -2, 0, 0, 0, 0, 0, 0], 3),
    ([4, 0, 0, 0, 0, 0, 0, 0], [0, 0, -1, 0, 0, 0, 0, 0], 4),
    ([0, 0, -1, 0, 0, 0, 0, 0], [4, 0, 0, 0, 0, 0, 0, 0], 4),
])
def test_train_worst_over_both_ranges(capsys, hi, lo, expected):
    train_post.judge(vectors(hi, lo))
    assert figure(capsys.readouterr().out, "height_error_pct") == pytest.approx(expected, abs=0.05)


def test_train_with_a_missing_pulse_fails():
    data = vectors([0] * 8, [0] * 8)
    data["i(vpl)"][TIME > 8e-3] = 0
    with pytest.raises(SystemExit):
        train_post.judge(data)


def test_nan_device_is_dropped_and_named():
    frequency = np.logspace(2, 9, 141)
    noise = {"frequency": frequency,
             "onoise.m.xa.msw": np.full_like(frequency, np.nan),
             "onoise.m.xa.msw.id": np.full_like(frequency, np.nan),
             "onoise_r1": np.full_like(frequency, 3e-8),
             "onoise_r1_thermal": np.full_like(frequency, 3e-8),
             "onoise_spectrum": np.full_like(frequency, 2e-8)}
    densities, dropped = noise_post.device_densities(noise)
    assert list(densities) == ["r1"]
    assert dropped == ["m.xa.msw"]


def test_noise_without_devices_fails():
    frequency = np.logspace(2, 9, 141)
    with pytest.raises(SystemExit):
        noise_post.device_densities({"frequency": frequency, "onoise_spectrum": frequency * 0})


def shaped_vectors(hi_errors, lo_errors):
    """SOUT rises where OUT falls: each pulse a short positive bump."""
    data = vectors(hi_errors, lo_errors)
    shaped = {"time": TIME, "i(vph)": data["i(vph)"], "i(vpl)": data["i(vpl)"]}
    for name in ("h", "l"):
        fall = 0.9 - data[f"v(out{name})"]
        # the shaper turns each step into a bump of the same height
        bump = fall - np.interp(TIME - 300e-9, TIME, fall, left=0)
        shaped[f"v(sout{name})"] = 1.2 + bump
    return shaped


@pytest.mark.parametrize("hi, lo, expected", [
    ([1.5, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, -0.5, 0, 0, 0], 1.5),
    ([0, 0, 0, 0, -0.5, 0, 0, 0], [1.5, 0, 0, 0, 0, 0, 0, 0], 1.5),
])
def test_shaped_train_reads_rising_pulses(capsys, hi, lo, expected):
    train_post.judge(shaped_vectors(hi, lo), shaped=True)
    assert figure(capsys.readouterr().out, "height_error_pct") == pytest.approx(expected, abs=0.05)


def test_shaped_train_with_falling_pulses_fails():
    data = shaped_vectors([0] * 8, [0] * 8)
    for name in ("v(south)", "v(soutl)"):
        data[name] = 2.4 - data[name]
    with pytest.raises(Exception):
        train_post.judge(data, shaped=True)


def shaped_noise_records(names):
    frequency = np.logspace(2, 9, 141)
    transfer = 1 / (2j * np.pi * frequency * 100e-15)
    s_tau = 2j * np.pi * frequency * 100e-9
    transfer = transfer * s_tau / (1 + s_tau) ** 2
    noise = {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 2e-8)}
    for name in names:
        noise["onoise_" + name] = np.full_like(frequency, 1e-8) * np.abs(s_tau / (1 + s_tau) ** 2)
        noise["onoise_" + name + "_thermal"] = noise["onoise_" + name]
    return {"frequency": frequency + 0j, "v(sout)": transfer}, noise


def test_shaped_noise_splits_the_shaper(capsys):
    ac, noise = shaped_noise_records(["r.xco.xshp.xrf1.rbody", "m.xco.xint.xmb.msky130",
                                      "r.xco.xdac.xrf.rbody", "m.xco.xdac.xs5a.msky130"])
    enc = shaped_noise_post.judge(ac, noise)
    output = capsys.readouterr().out
    # four equal sources: the shaper's share is half the total, the DAC's
    # two devices make half too
    assert figure(output, "enc_shaper_e") == pytest.approx(enc / 2, abs=0.01)
    assert figure(output, "enc_dac_e") == pytest.approx(enc / np.sqrt(2), abs=0.01)
    assert figure(output, "enc_shaped_e") == pytest.approx(enc, abs=0.01)


def test_shaped_noise_names_carry_the_code(capsys):
    ac, noise = shaped_noise_records(["r.xco.xshp.xrf1.rbody", "r.xco.xdac.xrf.rbody"])
    shaped_noise_post.judge(ac, noise, 63)
    output = capsys.readouterr().out
    assert figure(output, "enc_dac_code63_e") == pytest.approx(figure(output, "enc_shaper_code63_e"), abs=0.01)
    assert "enc_shaped_e = " not in output


def test_shaped_noise_reports_the_worst_code(capsys, monkeypatch):
    quiet = shaped_noise_records(["r.xco.xshp.xrf1.rbody", "r.xco.xdac.xrf.rbody"])
    loud = shaped_noise_records(["r.xco.xshp.xrf1.rbody", "r.xco.xdac.xrf.rbody", "m.xco.xdac.xs0a.msky130"])
    for order in ({0: quiet, 32: loud, 63: quiet}, {0: loud, 32: quiet, 63: quiet}):
        monkeypatch.setattr(shaped_noise_post, "load_run", lambda code, order=order: order[code])
        shaped_noise_post.main()
        output = capsys.readouterr().out
        louder = max(figure(output, f"enc_shaped_code{code}_e") for code in (0, 32, 63))
        assert figure(output, "enc_shaped_e") == pytest.approx(louder, abs=0.01)
        assert louder == pytest.approx(figure(output, "enc_shaped_code63_e") * np.sqrt(1.5), abs=0.01)


def test_shaped_noise_without_shaper_devices_fails():
    ac, noise = shaped_noise_records(["m.xco.xint.xmb.msky130", "r.xco.xdac.xrf.rbody"])
    with pytest.raises(SystemExit):
        shaped_noise_post.judge(ac, noise)


def test_shaped_noise_without_dac_devices_fails():
    ac, noise = shaped_noise_records(["m.xco.xint.xmb.msky130", "r.xco.xshp.xrf1.rbody"])
    with pytest.raises(SystemExit):
        shaped_noise_post.judge(ac, noise)
