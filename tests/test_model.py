# ---------------------------------------------------------------------------
# test_model.py   channel model against known answers
# ---------------------------------------------------------------------------

import dataclasses
import os
import pathlib

# Pin BLAS to one thread before numpy loads. The CR-RC convolution of the
# ballistic deficit runs on threaded dot products that stall on a busy machine.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

from sutter import model, model_bench, pulse
from sutter.model import ModelError, NoiseTerms
from sutter.model_bench import BenchError
from sutter.noise import enc_electrons

CASES = pathlib.Path(__file__).parent / "cases"

ELECTRON  = 1.602176634e-19
PEAKING   = 100e-9
DETECTOR  = 1e-12
FEEDBACK  = 100e-15
FREQUENCY = np.logspace(2, 9, 141)

# Typical corner, rounded from a model bench run
TYPICAL = {
    "c_a":       66.125e-15,
    "c_bank_hi": 79.75e-15,
    "c_bank_lo": 387.7e-15,
    "c_rest":    22.41e-15,
    "g_cc":      0.3626e-12,
    "g_in":      91.65e-6,
    "c_in":      1076e-15,
    "c_transfer": 321.1e-15,
    "g_m1":      0.5546e-6,
    "c_gate_m1": 199.6e-15,
    "g_forward": 17.37e-9,
    "g_out":     17.41e-9,
    "c_f":       20.95e-12,
    "r_z":       2.600e6,
    "c_g":       606.2e-15,
    "i_sink":    1.035e-9,
    "i_source":  165.2e-9,
    "a_buf":     0.9964,
    "tau_buf":   17.87e-9,
    "c_boot":    70.05e-15,
}
TYPICAL_NOISE = {"white_parallel": 1.826e-26, "white_series": 2.199e-16, "flicker": 4.159e-23,
                 "residual": 0.078}


def typical(**changes):
    values = {**TYPICAL, "noise": NoiseTerms(**TYPICAL_NOISE), **changes}
    return model.Parameters(**values)


# ---------------------------------------------------------------------------
# ENC behind the CR-RC shaper
# ---------------------------------------------------------------------------

def textbook(series, parallel, capacitance=DETECTOR, peaking_time=PEAKING):
    # ENC^2 = (e^2/8) (i_n^2 tau + e_n^2 C^2 / tau)
    charge2 = np.e**2 / 8 * (parallel**2 * peaking_time + series**2 * capacitance**2 / peaking_time)
    return np.sqrt(charge2) / ELECTRON


def integrator():
    return 1 / (2j * np.pi * FREQUENCY * FEEDBACK)


def test_white_series_noise():
    terms = NoiseTerms(white_parallel=0.0, white_series=(5e-9) ** 2, flicker=0.0, residual=0.0)
    enc = model.enc_crrc(terms, peaking_time=100e-9, c_total=1e-12)
    assert enc == pytest.approx(textbook(5e-9, 0.0), rel=1e-9)
    assert enc == pytest.approx(94.84, rel=1e-3)


def test_white_parallel_noise():
    terms = NoiseTerms(white_parallel=(100e-15) ** 2, white_series=0.0, flicker=0.0, residual=0.0)
    enc = model.enc_crrc(terms, peaking_time=100e-9, c_total=1e-12)
    assert enc == pytest.approx(textbook(0.0, 100e-15), rel=1e-9)
    assert enc == pytest.approx(189.7, rel=1e-3)


def test_white_terms_add_in_quadrature():
    terms = NoiseTerms(white_parallel=(100e-15) ** 2, white_series=(5e-9) ** 2, flicker=0.0, residual=0.0)
    assert model.enc_crrc(terms) == pytest.approx(textbook(5e-9, 100e-15), rel=1e-9)


def test_flicker_term_against_integration():
    # A_f of 1e-13 V^2 is 0.32 nV/rtHz at 1 MHz
    flicker = 1e-13
    terms = NoiseTerms(white_parallel=0.0, white_series=0.0, flicker=flicker, residual=0.0)
    density = np.sqrt(flicker / FREQUENCY) * DETECTOR / FEEDBACK
    integrated = enc_electrons(FREQUENCY, density, FREQUENCY, integrator(), PEAKING)
    assert model.enc_crrc(terms, PEAKING, DETECTOR) == pytest.approx(integrated, rel=0.01)


def test_flicker_term_ignores_peaking_time():
    terms = NoiseTerms(white_parallel=0.0, white_series=0.0, flicker=1e-13, residual=0.0)
    assert model.enc_crrc(terms, 50e-9) == pytest.approx(model.enc_crrc(terms, 200e-9), rel=1e-9)


def test_all_terms_against_integration():
    terms = NoiseTerms(white_parallel=(100e-15) ** 2, white_series=(5e-9) ** 2, flicker=1e-13, residual=0.0)
    series_power = terms.white_series + terms.flicker / FREQUENCY
    density = np.sqrt(series_power * (DETECTOR / FEEDBACK) ** 2
                      + terms.white_parallel * np.abs(integrator()) ** 2)
    integrated = enc_electrons(FREQUENCY, density, FREQUENCY, integrator(), PEAKING)
    assert model.enc_crrc(terms, PEAKING, DETECTOR) == pytest.approx(integrated, rel=0.01)


# ---------------------------------------------------------------------------
# Gain
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("range_name, bank", [("hi", "c_bank_hi"), ("lo", "c_bank_lo")])
def test_ideal_gain(range_name, bank):
    capacitance = TYPICAL[bank] + TYPICAL["c_rest"]
    assert model.ideal_gain(typical(), range_name) == pytest.approx(TYPICAL["a_buf"] / capacitance, rel=1e-12)


def test_doubled_parasitic_scales_the_gain():
    plain = typical()
    parasitic = model.c_p(plain)
    assert 1e15 * parasitic == pytest.approx(79.75 + 22.41 - 66.125, rel=1e-12)

    doubled = typical(c_rest=TYPICAL["c_rest"] + parasitic)
    expected = (plain.c_a + parasitic) / (plain.c_a + 2 * parasitic)
    ratio = model.charge_gain(doubled, "hi") / model.charge_gain(plain, "hi")
    assert ratio == pytest.approx(expected, rel=0.01)


# ---------------------------------------------------------------------------
# Noise fit
# ---------------------------------------------------------------------------

# Series 1/f corner at 1 MHz, so that every term shows in the band
NOISE      = NoiseTerms(white_parallel=1.8e-26, white_series=2.25e-16, flicker=2.25e-10, residual=0.0)
TERMS      = ("white_parallel", "white_series", "flicker")
C_TOTAL    = DETECTOR + TYPICAL["c_in"]
NOISE_BAND = (0.1 / (2 * np.pi * PEAKING), 10 / (2 * np.pi * PEAKING))
NOISE_AXIS = np.logspace(3, 8, 101)
RIPPLE     = 0.02
TOLERANCE  = 0.05


def spectrum(terms, ripple=RIPPLE):
    density = np.sqrt(model.input_noise_density(terms, NOISE_AXIS, C_TOTAL))
    return density * (1 + ripple * np.random.default_rng(1).standard_normal(NOISE_AXIS.size))


def misses(fitted, terms):
    """Names of the terms that fitted does not reproduce."""
    names = []
    for name in TERMS:
        value, target = getattr(fitted, name), getattr(terms, name)
        if target == 0:
            # a term absent from the spectrum must come out below 1% of its typical size
            wrong = not 0 <= value <= 0.01 * getattr(NOISE, name)
        else:
            wrong = abs(value / target - 1) > TOLERANCE
        if wrong:
            names.append(name)
    return names


def test_fit_recovers_three_terms():
    fitted = model.fit_noise(NOISE_AXIS, spectrum(NOISE), C_TOTAL, NOISE_BAND)
    assert misses(fitted, NOISE) == []


@pytest.mark.parametrize("zero", [
    "white_parallel",
    "white_series",
    "flicker",
])
def test_fit_with_one_term_zero(zero):
    terms = dataclasses.replace(NOISE, **{zero: 0.0})
    fitted = model.fit_noise(NOISE_AXIS, spectrum(terms), C_TOTAL, NOISE_BAND)
    assert misses(fitted, terms) == []


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("name", TERMS)
def test_factor_two_error_is_caught(name, factor):
    wrong = dataclasses.replace(NOISE, **{name: factor * getattr(NOISE, name)})
    assert misses(wrong, NOISE) == [name]

    # the fit's own error measure still tells the wrong terms from the true ones under the ripple
    inside = (NOISE_AXIS >= NOISE_BAND[0]) & (NOISE_AXIS <= NOISE_BAND[1])
    measured = spectrum(NOISE)[inside] ** 2

    def misfit(terms):
        power = model.input_noise_density(terms, NOISE_AXIS[inside], C_TOTAL)
        return np.sqrt(np.mean((power / measured - 1) ** 2))

    assert misfit(wrong) > 2 * misfit(NOISE)


def test_fit_needs_five_points_in_the_band():
    with pytest.raises(ModelError, match="fewer than five points"):
        model.fit_noise(NOISE_AXIS, spectrum(NOISE), C_TOTAL, (1.1e6, 1.3e6))


@pytest.mark.parametrize("value", [
    0.0,
    -1e-13,
    np.nan,
])
def test_fit_rejects_a_bad_density(value):
    density = spectrum(NOISE)
    density[50] = value
    with pytest.raises(ModelError, match="not finite and positive"):
        model.fit_noise(NOISE_AXIS, density, C_TOTAL, NOISE_BAND)


# ---------------------------------------------------------------------------
# Input fit
# ---------------------------------------------------------------------------

INPUT_AXIS = np.logspace(np.log10(300e3), 7, 31)


INPUT_CASES = [
    # g_in (uS), tau (ns), c_transfer, c_in, c_miller (pF)
    (617.0, 18.0, 0.3, 0.4, 5.0),
    (120.0, 4.0, -0.2, 1.1, 0.0),
    (2.0, 60.0, 0.0, 0.05, 0.5),
]


def booster_input(g_in_us, tau_ns, c_transfer_pf, c_in_pf, c_miller_pf):
    s = 2j * np.pi * INPUT_AXIS
    lag = 1 + s * 1e-9 * tau_ns
    transfer = 1e-6 * g_in_us / lag - s * 1e-12 * c_transfer_pf
    admittance = transfer + s * 1e-12 * (c_in_pf + c_miller_pf / lag)
    return admittance, transfer


@pytest.mark.parametrize("case", INPUT_CASES)
def test_booster_input_fit(case):
    g_in_us, tau_ns, c_transfer_pf, c_in_pf, c_miller_pf = case
    admittance, transfer = booster_input(*case)
    fitted = model.fit_booster_input(INPUT_AXIS, admittance, transfer)
    assert 1e6 * fitted["g_in"] == pytest.approx(g_in_us, rel=1e-2)
    assert 1e9 * fitted["tau_booster"] == pytest.approx(tau_ns, rel=1e-2)
    assert 1e12 * fitted["c_transfer"] == pytest.approx(c_transfer_pf, rel=2e-2, abs=2e-3)
    assert 1e12 * fitted["c_in"] == pytest.approx(c_in_pf, rel=2e-2, abs=2e-3)
    assert 1e12 * fitted["c_miller"] == pytest.approx(c_miller_pf, rel=2e-2, abs=2e-3)
    assert fitted["residual"] < 1e-2


@pytest.mark.parametrize("damage", ["short", "nan", "no_conductance", "second_order", "lengths"])
def test_booster_input_fit_rejects_bad_data(damage):
    frequency = INPUT_AXIS
    admittance, transfer = booster_input(*INPUT_CASES[0])
    if damage == "short":
        frequency, admittance, transfer = frequency[:3], admittance[:3], transfer[:3]
    elif damage == "nan":
        admittance[10] = np.nan
    elif damage == "no_conductance":
        admittance, transfer = -admittance, -transfer
    elif damage == "second_order":
        # a transfer with two equal poles is no single lag
        s = 2j * np.pi * INPUT_AXIS
        transfer = 617e-6 / (1 + s * 18e-9) ** 2
    elif damage == "lengths":
        transfer = transfer[:-1]
    with pytest.raises(ModelError, match="input fit"):
        model.fit_booster_input(frequency, admittance, transfer)


# ---------------------------------------------------------------------------
# Transfer and ballistic deficit
# ---------------------------------------------------------------------------

def one_pole_transfer_time(tau, charge=4e-15, span=2e-6):
    """10 to 90% time of the charge that one pole passes on from the
    detector pulse (1 ns edges, 8 ns flat), against the height at span."""
    step = 1e-12
    time = np.arange(0.0, 10e-9 + step / 2, step)
    current = np.interp(time, [0, 1e-9, 9e-9, 10e-9], [0, 1, 1, 0]) * charge / 9e-9

    # charge held on IN, exact decay per step
    decay = np.exp(-step / tau)
    inflow = 0.5 * (current[1:] + current[:-1]) * tau * (1 - decay)
    held = np.zeros_like(time)
    for index in range(1, time.size):
        held[index] = held[index - 1] * decay + inflow[index - 1]
    delivered = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * step)])
    moved = delivered - held
    height = charge - held[-1] * np.exp(-(span - time[-1]) / tau)

    def crossing(share):
        level = share * height
        if moved[-1] >= level:
            return float(np.interp(level, moved, time))
        return float(time[-1] + tau * np.log(held[-1] / (charge - level)))

    return crossing(0.9) - crossing(0.1)


def direct_transfer(**changes):
    # no loop, no reset and no buffer load, so INT only sums what IN passes
    # on; no coupling to INT, and a cascode bias so large that it stays linear
    return typical(g_m1=0.0, g_cc=0.0, c_boot=0.0, c_transfer=0.0, i_source=1.0, **changes)


def test_transfer_through_the_input_pole():
    p = direct_transfer()
    tau = (DETECTOR + p.c_in) / p.g_in
    assert 1e9 * model.transfer_time(p) == pytest.approx(1e9 * one_pole_transfer_time(tau), rel=0.005)


def test_transfer_of_a_short_pulse():
    p = direct_transfer(g_in=3.769e-6, c_in=0.0)
    tau = (DETECTOR + p.c_in) / p.g_in
    assert tau > 20 * 10e-9
    transfer = 1e9 * model.transfer_time(p)
    assert transfer == pytest.approx(1e9 * one_pole_transfer_time(tau), rel=0.005)
    assert transfer == pytest.approx(1e9 * np.log(9) * tau, rel=0.01)


def shaped_deficit(p):
    """Deficit of the model's own OUT from pulse.ballistic_deficit."""
    time, states = model.pulse_response(p, "hi", 0.2 * model.FULL_SCALE["hi"], span=2.5e-6)
    # baseline before the pulse, where the model starts at rest
    time = np.concatenate([[-1e-6], time])
    out = np.concatenate([[0.0], states[:, 4]])
    return pulse.ballistic_deficit(time, out, 0.0, PEAKING)


def test_ballistic_deficit_against_the_pulse_tools():
    p = typical()
    deficit = model.ballistic_deficit(p)
    assert 0.01 < deficit < 0.5
    assert deficit == pytest.approx(shaped_deficit(p), abs=5e-4)


def test_instant_transfer_has_no_deficit():
    # IN's pole and the buffer's at 0.5 ns
    p = typical(g_in=(DETECTOR + TYPICAL["c_in"]) / 0.5e-9, tau_buf=0.5e-9)
    deficit = model.ballistic_deficit(p)
    assert abs(deficit) < 2e-3
    assert deficit == pytest.approx(shaped_deficit(p), abs=5e-4)


# ---------------------------------------------------------------------------
# Reset and leakage
# ---------------------------------------------------------------------------

def test_recovery_beyond_the_span_fails():
    with pytest.raises(ModelError, match="OUT not back"):
        model.recovery_time(typical(), "hi", span=20e-6)


def test_channel_without_reset_never_recovers():
    with pytest.raises(ModelError, match="OUT not back"):
        model.recovery_time(typical(g_m1=0.0, g_cc=0.0), "hi")


def test_baseline_shift_per_ampere():
    p = typical()
    expected = 0.9964 / (0.5546e-6 * 17.37e-9 / 17.41e-9 + 0.3626e-12)
    assert model.baseline_shift_per_ampere(p) == pytest.approx(expected, rel=1e-12)


# ---------------------------------------------------------------------------
# Block results
# ---------------------------------------------------------------------------

def log_lines(name):
    return (CASES / name).read_text().splitlines()


def printed(name):
    values = {}
    for line in log_lines(name):
        match = model_bench.PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def test_bank_parameters():
    found = model_bench.bank_parameters(log_lines("model_bank.log"))
    assert 1e15 * found["c_a"] == pytest.approx(66.125)
    assert 1e15 * found["c_bank_hi"] == pytest.approx(79.7487)
    assert 1e15 * found["c_bank_lo"] == pytest.approx(387.688)
    hi, lo = np.array(found["bank_curve"]["hi"]), np.array(found["bank_curve"]["lo"])
    assert hi.shape == lo.shape == (16, 2)
    assert hi[0] * [1, 1e15] == pytest.approx([0.0, 79.7487])
    assert lo[-1] * [1, 1e15] == pytest.approx([0.3, 386.945])


@pytest.mark.parametrize("name", ["model_bank_short.log", "model_bank_garbled.log"])
def test_bank_with_too_few_points_fails(name):
    with pytest.raises(BenchError, match="16 each expected"):
        model_bench.bank_parameters(log_lines(name))


def test_missing_printed_value_fails():
    with pytest.raises(BenchError, match="node: no value printed for int_excess_na, int_off_na"):
        model_bench.need({"in_v": 0.767}, ["int_excess_na", "in_v", "int_off_na"], "node")


def test_raw_takes_the_wrappers_off():
    vectors = model_bench.raw(CASES, "model_node_in.raw")
    assert sorted(vectors) == ["frequency", "h_transfer", "v(out)"]
    assert vectors["h_transfer"][1] == pytest.approx(0.9999849578185723 - 2.096348499820725e-4j)
    with pytest.raises(BenchError, match="no vector y_int"):
        vectors["y_int"]


def test_raw_of_a_missing_file_fails():
    with pytest.raises(BenchError, match="cannot read"):
        model_bench.raw(CASES, "model_absent.raw")


def test_raw_of_a_garbled_file_fails():
    with pytest.raises(BenchError, match="cannot read value"):
        model_bench.raw(CASES, "model_node_in_garbled.raw")


def test_channel_reference():
    reference = model_bench.channel_reference(printed("model_channel.log"))
    assert reference["gain_hi_mv_fc"] == pytest.approx(9.812525)
    assert reference["transfer_int_ns"] == pytest.approx(73.0)


@pytest.mark.parametrize("drift, fails", [(0.49, False), (0.5, True), (3.0, True)])
def test_channel_reference_drift(drift, fails):
    values = {**printed("model_channel.log"), "drift_mv": drift}
    if fails:
        with pytest.raises(BenchError, match="still drifts"):
            model_bench.channel_reference(values)
    else:
        assert model_bench.channel_reference(values)["drift_mv"] == drift


def test_channel_reference_without_a_value_fails():
    values = printed("model_channel.log")
    del values["transfer_int_ns"]
    with pytest.raises(BenchError, match="no value printed for transfer_int_ns"):
        model_bench.channel_reference(values)


@pytest.mark.parametrize("name", ["bank", "buffer", "channel", "loop", "node", "noise"])
def test_deck_without_supply_fails(name):
    with pytest.raises(BenchError, match="not given"):
        model_bench.deck_text(name, {"vint": 1.986, "vg": 1.393}, "header.spice", "netlist.spice")


def test_deck_without_operating_point_fails():
    with pytest.raises(BenchError, match="node: a deck value was not given"):
        model_bench.deck_text("node", {"vdd": 3.3}, "header.spice", "netlist.spice")


def test_deck_text():
    text = model_bench.deck_text("node", {"vdd": 3.3, "vint": 1.986197, "vg": 1.392662},
                                 "header.spice", "netlist.spice")
    lines = text.splitlines()
    assert lines[0] == "sutter-charge model: INT node, input sink and input transfer"
    assert lines[1:3] == [".include header.spice", ".include netlist.spice"]
    assert "VINT  INT 0 dc 1.9862 ac 0" in lines
    assert "{" not in text


# ---------------------------------------------------------------------------
# Parameter records
# ---------------------------------------------------------------------------

def test_load_parameters():
    parameters, record = model.load_parameters(CASES / "model_parameters.json")
    assert parameters == typical()
    assert record["corner"] == "tt"


@pytest.mark.parametrize("name", ["model_parameters_garbled.json", "model_parameters_incomplete.json",
                                  "model_absent.json"])
def test_load_parameters_of_a_bad_record_fails(name):
    with pytest.raises(ModelError, match="not a model bench record"):
        model.load_parameters(CASES / name)


@pytest.mark.parametrize("name", ["model_parameters_nan.json", "model_parameters_text.json"])
def test_load_parameters_of_a_bad_value_fails(name):
    with pytest.raises(ModelError):
        model.load_parameters(CASES / name)
