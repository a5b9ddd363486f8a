# ---------------------------------------------------------------------------
# model_bench.py   model parameters from block runs, against the channel
# ---------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, replace

import numpy as np

from sutter import model
from sutter.noise import NoiseDataError, enc_electrons, output_noise_v2
from sutter.noise_post import device_densities
from sutter.rawfile import RawFileError, read_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
FRONTEND = os.path.join(ROOT, "benches", "frontend.sp")
CHANNEL = os.path.join(ROOT, "blocks", "sutter_channel.sp")
COLUMN = os.path.join(ROOT, "blocks", "sutter_column.sp")
OWN_INCLUDES = {"column": [COLUMN], "trim": [COLUMN]}

# Block decks run two at a time beside the other benches of a sign-off run.
WORKERS = 2

DRIFT_LIMIT_MV = 0.5
RETURN_LIMIT_MV = 0.01
SECOND_DETECTOR = 1e-12

# The shaper deck's step at OUT, and the column deck's pulses
SHAPER_STEP = -10e-3
SLOWING = 100e3
STEP_START = 2e-6
PULSE_START = 3.5e-3
PEAK_WINDOW = 400e-9


def op_tolerance():
    """A block deck must see the channel's operating point within 5 mV.

    Under mismatch each deck draws its own offsets, so the check widens to
    50 mV, about seven times the baseline's sigma, and still catches a
    wrong state.
    """
    return 50e-3 if os.environ.get("SIGNOFF_SEED") else 5e-3


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$")
NODE_POINT = re.compile(rf"^node_point\s+({NUMBER})\s+({NUMBER})\s*$")
BANK_POINT = re.compile(rf"^bank_point\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Running block decks
# ---------------------------------------------------------------------------

def deck_text(name, values, header, netlist):
    with open(os.path.join(DECKS, name + ".sp")) as handle:
        title, *body = handle.read().splitlines()
    text = "\n".join(body)
    for key, value in values.items():
        text = text.replace("{" + key + "}", f"{value:.6g}")

    # a deck's own .param names stay for ngspice, since alterparam steps them
    own = set(re.findall(r"^\.param\s+(\w+)", text, re.MULTILINE | re.IGNORECASE))
    left = [key for key in re.findall(r"\{(\w+)\}", text) if key not in own]
    if left:
        raise BenchError(f"{name}: a deck value was not given ({', '.join(sorted(set(left)))})")
    paths = [header, netlist, CHANNEL, FRONTEND, *OWN_INCLUDES.get(name, [])]
    includes = [f".include {path}" for path in paths]
    return "\n".join([title, *includes, text, ""])


def run_deck(name, values, folder, header, netlist):
    """Run one deck in folder; return {printed name: value} and its log."""
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(deck_text(name, values, header, netlist))
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        lines = handle.read().splitlines()
    errors = [line for line in lines if re.match(r"\s*error", line, re.IGNORECASE)
              or "measure failed" in line.lower() or "no such vector" in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail}), see {log}")
    return printed_values(lines), lines


def printed_values(lines):
    """{name: value} of the "name = number" lines of an ngspice log."""
    return {match.group(1): float(match.group(2))
            for match in (PRINTED.match(line.strip()) for line in lines) if match}


def need(printed, names, deck):
    missing = [name for name in names if name not in printed]
    if missing:
        raise BenchError(f"{deck}: no value printed for {', '.join(missing)}")
    return [printed[name] for name in names]


def raw(folder, name, allow_nan=False):
    """Vectors of a raw file, with ngspice's i() and v() wrappers taken off."""
    try:
        vectors = read_raw(os.path.join(folder, name), allow_nan=allow_nan)
    except RawFileError as error:
        raise BenchError(str(error)) from error
    plain = {}
    for key, value in vectors.items():
        match = re.fullmatch(r"[iv]\((\w+)\)", key)
        plain[match.group(1) if match and key != "v(out)" else key] = value
    return Vectors(name, plain)


class Vectors(dict):
    def __init__(self, name, vectors):
        super().__init__(vectors)
        self.name = name

    def __missing__(self, key):
        raise BenchError(f"{self.name}: no vector {key}")


def at(frequency, values, target):
    """Value at the sweep point nearest target (log distance)."""
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    return values[index], frequency[index]


# ---------------------------------------------------------------------------
# Parameters of each block
# ---------------------------------------------------------------------------

def check_operating_point(deck, node, value, channel):
    if abs(value - channel) > op_tolerance():
        raise BenchError(f"{deck}: {node} at {value:.4f} V, the channel at {channel:.4f} V")


def channel_reference(printed):
    names = ["drift_mv", "out_base", "int_base", "g_base", "in_base", "int_lo_base",
             "gain_hi_mv_fc", "gain_lo_mv_fc", "transfer_int_ns"]
    values = dict(zip(names, need(printed, names, "channel")))
    if values["drift_mv"] >= DRIFT_LIMIT_MV:
        raise BenchError(f"channel: baseline still drifts by {values['drift_mv']:.2f} mV")
    return values


def column_reference(printed, folder, reference):
    names = ["sout_drift_mv", "sout_base", "sout_lo_base", "out_base", "shaped_hi_mv_fc", "shaped_lo_mv_fc"]
    values = dict(zip(names, need(printed, names, "column")))
    if values["sout_drift_mv"] >= DRIFT_LIMIT_MV:
        raise BenchError(f"column: SOUT's baseline still drifts by {values['sout_drift_mv']:.2f} mV")
    check_operating_point("column", "OUT", values["out_base"], reference["out_base"])
    if min(values["shaped_hi_mv_fc"], values["shaped_lo_mv_fc"]) <= 0:
        raise BenchError("column: SOUT does not rise after a pulse")

    # time to SOUT's peak from the pulse, on the deck's 5 ns breakpoints
    plot = raw(folder, "column.raw")
    time, sout = plot["time"].real, plot["south"].real
    window = (time >= PULSE_START) & (time <= PULSE_START + PEAK_WINDOW)
    if np.count_nonzero(window) < 40:
        raise BenchError("column: too few points at SOUT's peak")
    values["sout_peak_ns"] = 1e9 * (time[window][np.argmax(sout[window])] - PULSE_START)
    return values


def node_parameters(printed, lines, folder, reference):
    excess_na, in_v, off_na = need(printed, ["int_excess_na", "in_v", "int_off_na"], "node")
    check_operating_point("node", "IN", in_v, reference["in_base"])

    int_plot = raw(folder, "node_int.raw")
    frequency = int_plot["frequency"].real
    y_int = int_plot["y_int"]
    y_low, _ = at(frequency, y_int, 1.0)
    y_band, f_band = at(frequency, y_int, 100e3)

    g_plot = raw(folder, "node_g.raw")
    y_m1, _ = at(g_plot["frequency"].real, g_plot["y_m1"], 1.0)
    y_gate, f_gate = at(g_plot["frequency"].real, g_plot["y_gate"], 1e3)

    # Transfers H = T / (s C + Y) with two detectors give the input's own
    # admittance Y and its transfer T to INT. They are fitted from 1 to 5 MHz,
    # about the input's own time constant. Below 1 MHz the booster's finite
    # gain adds a slow doublet that a single lag cannot follow.
    first, second = raw(folder, "node_in.raw"), raw(folder, "node_in_second.raw")
    f_in = first["frequency"].real
    band = (f_in >= 1e6) & (f_in <= 5e6)
    s = 2j * np.pi * f_in[band]
    h_one, h_two = first["h_transfer"][band], second["h_transfer"][band]
    c_one, c_two = model.DETECTOR, model.DETECTOR + SECOND_DETECTOR
    admittance = s * (h_two * c_two - h_one * c_one) / (h_one - h_two)
    transfer = h_one * (s * c_one + admittance)
    input_fit = model.fit_booster_input(f_in[band], admittance, transfer)

    points = [[float(group) for group in match.groups()]
              for match in (NODE_POINT.match(line.strip()) for line in lines) if match]
    if len(points) != 16:
        raise BenchError(f"node: {len(points)} capacitance points, 16 expected")
    points.sort(key=lambda point: -point[0])
    rest_curve = [[points[0][0] - voltage, capacitance] for voltage, capacitance in points]

    g_m1 = y_m1.real
    return {
        "rest_curve": rest_curve,
        "c_rest": y_band.imag / (2 * np.pi * f_band),
        "g_cc": y_low.real,
        "g_m1": g_m1,
        "c_gate_m1": y_gate.imag / (2 * np.pi * f_gate),
        # the leakage drawn with M1 off is the bench's 1 nA
        "i_source": 1e-9 * (1.0 + off_na),
        "g_shift_v": 1e-9 * excess_na / g_m1,
        "in_v": in_v,
        "input_fit_residual": input_fit.pop("residual"),
        **input_fit,
    }


def bank_parameters(lines):
    points = {0: [], 1: []}
    for line in lines:
        match = BANK_POINT.match(line.strip())
        if match:
            level, voltage, c_bank, c_unit = (float(group) for group in match.groups())
            if level not in (0, 1):
                raise BenchError(f"bank: a point of range level {level:g}")
            points[int(level)].append((voltage, c_bank, c_unit))
    if len(points[0]) != 16 or len(points[1]) != 16:
        raise BenchError(f"bank: {len(points[0])} and {len(points[1])} points, 16 each expected")
    for level in points:
        points[level].sort(key=lambda point: -point[0])
    top = points[0][0][0]
    curve = {name: [[top - voltage, c_bank] for voltage, c_bank, _ in points[level]]
             for name, level in (("hi", 0), ("lo", 1))}
    return {"c_a": points[0][0][2], "c_bank_hi": points[0][0][1],
            "c_bank_lo": points[1][0][1], "bank_curve": curve}


def buffer_parameters(printed, folder, reference):
    (out_v,) = need(printed, ["out_v"], "buffer")
    check_operating_point("buffer", "OUT", out_v, reference["out_base"])
    ac = raw(folder, "buffer_ac.raw")
    frequency = ac["frequency"].real
    gain = ac["a_out"]
    a_buf = abs(gain[0])
    below = np.flatnonzero(np.abs(gain) < a_buf / np.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise BenchError("buffer: no -3 dB point in the sweep")
    # -3 dB point interpolated on log frequency
    first = below[0]
    share = (abs(gain[first - 1]) - a_buf / np.sqrt(2)) / (abs(gain[first - 1]) - abs(gain[first]))
    corner = np.exp(np.log(frequency[first - 1]) + share * np.log(frequency[first] / frequency[first - 1]))
    # Y = s (C_0 + C_boot (1 - A(s))) with the measured A(s)
    band = (frequency >= 100e3) & (frequency <= 100e6)
    s = 2j * np.pi * frequency[band]
    admittance = ac["y_buffer"][band]
    columns = np.column_stack([s, s * (1 - gain[band])]) / admittance[:, None]
    rows = np.vstack([columns.real, columns.imag]) * 1e13
    target = np.concatenate([np.ones(s.size), np.zeros(s.size)])
    (_, c_boot), *_ = np.linalg.lstsq(rows, target, rcond=None)
    c_boot *= 1e13
    if c_boot <= 0:
        raise BenchError("buffer: no gate capacitance found at INT")

    # output resistance and the buffer's own capacitance at OUT, for the shaper
    output = raw(folder, "buffer_out.raw")
    y_low, _ = at(output["frequency"].real, output["y_out"], 1e3)
    y_high, f_high = at(output["frequency"].real, output["y_out"], 10e6)
    if y_low.real <= 0:
        raise BenchError("buffer: no output conductance")
    c_out = y_high.imag / (2 * np.pi * f_high)
    if c_out < 0:
        raise BenchError(f"buffer: output capacitance of {1e15 * c_out:.1f} fF")

    dc = raw(folder, "buffer_dc.raw")
    sweep = dc["v(v-sweep)"].real
    return {"a_buf": a_buf, "tau_buf": 1 / (2 * np.pi * corner), "c_boot": c_boot,
            "out_v": out_v, "r_out": 1 / y_low.real, "c_out": c_out,
            "buffer_curve": [sweep.tolist(), dc["v(out)"].real.tolist()]}


def loop_parameters(printed, folder):
    excess_na, sink_na = need(printed, ["g_excess_na", "sink_na"], "loop")
    forward = raw(folder, "loop_forward.raw")
    g_forward = forward["y_forward"][0].real
    plot = raw(folder, "loop_g.raw")
    frequency = plot["frequency"].real
    y_g = plot["y_g"]
    g_out = y_g[0].real

    y_high, f_high = at(frequency, y_g, 100e3)
    r_z = 1.0 / (y_high.real - g_out)
    y_mid, f_mid = at(frequency, y_g, 10.0)
    c_high = y_high.imag / (2 * np.pi * f_high)
    c_f = y_mid.imag / (2 * np.pi * f_mid) - c_high
    # C_F's branch still adds 1/(w R_z^2 C_F) at 100 kHz
    c_g = c_high - 1.0 / ((2 * np.pi * f_high) ** 2 * r_z**2 * c_f)
    return {"g_forward": g_forward, "g_out": g_out, "r_z": r_z, "c_f": c_f, "c_g": c_g,
            "i_sink": 1e-9 * sink_na, "follower_shift_v": 1e-9 * excess_na / g_out}


def noise_parameters(printed, folder, reference, c_total):
    (out_v,) = need(printed, ["out_v"], "noise")
    check_operating_point("noise", "OUT", out_v, reference["out_base"])
    ac = raw(folder, "noise_ac.raw")
    spectrum = raw(folder, "noise_spectrum.raw", allow_nan=True)
    densities, dropped = device_densities(spectrum)
    total = np.sqrt(sum(density**2 for density in densities.values()))
    frequency = spectrum["frequency"].real
    transimpedance = np.interp(frequency, ac["frequency"].real, np.abs(ac["v(out)"]))
    input_density = total / transimpedance
    band = (0.1 / (2 * np.pi * model.PEAKING_TIME), 10 / (2 * np.pi * model.PEAKING_TIME))
    terms = model.fit_noise(frequency, input_density, c_total, band)
    transistor_enc = enc_electrons(frequency, total, ac["frequency"].real, ac["v(out)"])
    return terms, transistor_enc, dropped


def shaper_parameters(printed, folder, column):
    sout_v, drift_mv, sout_before = need(printed, ["sout_v", "drift_mv", "sout_before"], "shaper")
    check_operating_point("shaper", "SOUT", sout_v, column["sout_base"])
    if drift_mv >= DRIFT_LIMIT_MV:
        raise BenchError(f"shaper: SOUT drifts by {drift_mv:.2f} mV before the step")
    if abs(sout_before - sout_v) >= 1e-3 * DRIFT_LIMIT_MV:
        raise BenchError(f"shaper: the transient settles at {sout_before:.4f} V, "
                         f"the operating point at {sout_v:.4f} V")

    step = raw(folder, "shaper_step.raw")
    time = step["time"].real
    before = (time >= STEP_START - 0.5e-6) & (time < STEP_START)
    after = time >= STEP_START
    if np.count_nonzero(before) < 10:
        raise BenchError("shaper: too few points before the step")
    sout, slowed = (step[name].real[after] - np.mean(step[name].real[before]) for name in ("sout", "sout2"))
    shaper = model.fit_shaper(time[after] - STEP_START, SHAPER_STEP, sout, slowed, SLOWING)

    spectrum = raw(folder, "shaper_noise.raw", allow_nan=True)
    densities, dropped = device_densities(spectrum)
    total = np.sqrt(sum(density**2 for density in densities.values()))
    try:
        noise = np.sqrt(output_noise_v2(spectrum["frequency"].real, total))
    except NoiseDataError as error:
        raise BenchError(f"shaper: {error}") from error
    return replace(shaper, noise=float(noise)), dropped


def trim_parameters(printed, column):
    names = ["settle_error_mv", "sout_code0", "sout_code32", "sout_code63", "sout_code32_again"]
    settle_mv, low, mid, high, again = need(printed, names, "trim")
    if not settle_mv < DRIFT_LIMIT_MV:
        raise BenchError(f"trim: SOUT's operating point lies {settle_mv:.3f} mV from the settled transient")
    if not abs(again - mid) < 1e-3 * RETURN_LIMIT_MV:
        raise BenchError(f"trim: SOUT at code 32 came back {1e3 * (again - mid):.4f} mV away after the resets")
    check_operating_point("trim", "SOUT", mid, column["sout_base"])
    try:
        return model.fit_trim(low, mid, high)
    except model.ModelError as error:
        raise BenchError(str(error)) from error


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def build(folder, header, netlist, vdd, dvdd):
    def run(name, values):
        return run_deck(name, values, folder, header, netlist)

    # The shaper's deck waits for the column's levels and the buffer's output.
    supplies = {"vdd": vdd, "dvdd": dvdd}
    with ThreadPoolExecutor(WORKERS) as pool:
        channel_run = pool.submit(run, "channel", supplies)
        column_run = pool.submit(run, "column", supplies)
        reference = channel_reference(channel_run.result()[0])
        values = {**supplies, "vint": reference["int_base"], "vg": reference["g_base"]}
        runs = {name: pool.submit(run, name, values) for name in ["buffer", "node", "bank", "loop", "noise"]}
        runs["trim"] = pool.submit(run, "trim", supplies)
        column = column_reference(column_run.result()[0], folder, reference)
        buffer = buffer_parameters(runs["buffer"].result()[0], folder, reference)
        shaper_values = {**supplies, "vout": column["out_base"], "vlow": column["out_base"] + SHAPER_STEP,
                         "rbuf": buffer["r_out"], "cbuf": buffer["c_out"], "rslow": SLOWING}
        runs["shaper"] = pool.submit(run, "shaper", shaper_values)
        runs = {name: future.result() for name, future in runs.items()}

    found = {}
    found.update(node_parameters(*runs["node"], folder, reference))
    found.update(bank_parameters(runs["bank"][1]))
    found.update(buffer)
    found.update(loop_parameters(runs["loop"][0], folder))
    extras = {key: found.pop(key) for key in
              ("g_shift_v", "in_v", "out_v", "follower_shift_v", "input_fit_residual")}
    parameters = model.Parameters(**found)
    terms, transistor_enc, dropped = noise_parameters(
        runs["noise"][0], folder, reference, model.DETECTOR + parameters.c_in)
    parameters.noise = terms
    parameters.shaper, shaper_dropped = shaper_parameters(runs["shaper"][0], folder, column)
    parameters.trim = trim_parameters(runs["trim"][0], column)
    dropped += [f"{name} (shaper)" for name in shaper_dropped]
    return parameters, reference, column, extras, transistor_enc, dropped


def report(parameters, reference, column, extras, transistor_enc, dropped):
    p = parameters
    shaper = p.shaper
    # one shaped pulse gives the high range's gain and its time to peak
    charge_hi = 0.2 * model.FULL_SCALE["hi"]
    peak_time, peak_hi = model.shaped_peak(*model.shaped_pulse(p, "hi", charge_hi), "hi")
    shaped_hi = 1e-12 * peak_hi / charge_hi
    shaped_lo = 1e-12 * model.shaped_gain(p, "lo")
    r_d, c_d, r_f, c_f = model.shaper_elements(p)
    recovery = {range_name: model.recovery_time(p, range_name) for range_name in ("hi", "lo")}
    gain_hi = 1e-12 * model.charge_gain(p, "hi")
    gain_lo = 1e-12 * model.charge_gain(p, "lo")
    error = 100 * abs(gain_hi / reference["gain_hi_mv_fc"] - 1)

    print(f"{'parameter':<34} {'value':>12}")
    rows = [
        ("C_a, lone unit (fF)", 1e15 * p.c_a),
        ("range bank, high range (fF)", 1e15 * p.c_bank_hi),
        ("range bank, low range (fF)", 1e15 * p.c_bank_lo),
        ("rest of INT (fF)", 1e15 * p.c_rest),
        ("r_cc at INT (GOhm)", 1e-9 * model.r_cc(p)),
        ("g_in at IN (uS)", 1e6 * p.g_in),
        ("C_in at IN (fF)", 1e15 * p.c_in),
        ("C in the transfer to INT (fF)", 1e15 * p.c_transfer),
        ("booster pole (ns)", 1e9 * p.tau_booster),
        ("C_M (1 + A) behind the pole (pF)", 1e12 * p.c_miller),
        ("input fit residual (%)", 100 * extras["input_fit_residual"]),
        ("g_m1 (uS)", 1e6 * p.g_m1),
        ("M1 gate (fF)", 1e15 * p.c_gate_m1),
        ("follower g_m (nS)", 1e9 * p.g_forward),
        ("follower gain", model.follower_gain(p)),
        ("R_z (MOhm)", 1e-6 * p.r_z),
        ("C_F (pF)", 1e12 * p.c_f),
        ("loop C on G (fF)", 1e15 * p.c_g),
        ("sink current (nA)", 1e9 * p.i_sink),
        ("PMOS source current (nA)", 1e9 * p.i_source),
        ("buffer gain", p.a_buf),
        ("buffer pole (MHz)", 1e-6 / (2 * np.pi * p.tau_buf)),
        ("buffer gate on INT (fF)", 1e15 * p.c_boot),
        ("white parallel (fA/rtHz)", 1e15 * np.sqrt(p.noise.white_parallel)),
        ("white series (nV/rtHz)", 1e9 * np.sqrt(p.noise.white_series)),
        ("1/f at 1 MHz (nV/rtHz)", 1e9 * np.sqrt(p.noise.flicker / 1e6)),
        ("buffer output resistance (kOhm)", 1e-3 * p.r_out),
        ("buffer output capacitance (fF)", 1e15 * p.c_out),
        ("shaper tau_d (ns)", 1e9 * shaper.tau_d),
        ("shaper tau_f (ns)", 1e9 * shaper.tau_f),
        ("shaper C_d / C_f", model.shaper_gain(shaper)),
        ("shaper C_d (fF)", 1e15 * c_d),
        ("shaper R_d (kOhm)", 1e-3 * r_d),
        ("shaper C_f (fF)", 1e15 * c_f),
        ("shaper R_f (kOhm)", 1e-3 * r_f),
        ("shaper lag (ns)", 1e9 * shaper.lag),
        ("shaper step peak gain", shaper.peak_gain),
        ("shaper fit residual (%)", 100 * shaper.residual),
        ("shaper output noise (uV rms)", 1e6 * shaper.noise),
        ("trim LSB (mV)", 1e3 * p.trim.lsb),
        ("trim range below code 32 (mV)", 1e3 * p.trim.down),
        ("trim range above code 32 (mV)", 1e3 * p.trim.up),
    ]
    for name, value in rows:
        print(f"{name:<34} {value:>12.4g}")
    for name in dropped:
        print(f"noise: {name} dropped, negative noise power")
    print(f"channel transient: gain_hi {reference['gain_hi_mv_fc']:.4f} mV/fC, "
          f"gain_lo {reference['gain_lo_mv_fc']:.4f} mV/fC, transfer {reference['transfer_int_ns']:.1f} ns")
    print(f"column transient: shaped gain_hi {column['shaped_hi_mv_fc']:.4f} mV/fC, "
          f"gain_lo {column['shaped_lo_mv_fc']:.4f} mV/fC, SOUT peak {column['sout_peak_ns']:.0f} ns "
          f"after the pulse, SOUT at {column['sout_base']:.4f} V")

    figures = {
        "gain_hi_mv_fc": gain_hi,
        "gain_lo_mv_fc": gain_lo,
        "ratio": gain_hi / gain_lo,
        "transistor_gain_hi_mv_fc": reference["gain_hi_mv_fc"],
        "gain_error_pct": error,
        "ratio_error_pct": 100 * abs((gain_hi / gain_lo)
                                     / (reference["gain_hi_mv_fc"] / reference["gain_lo_mv_fc"]) - 1),
        "c_p_ff": 1e15 * model.c_p(p),
        "transfer_ns": 1e9 * model.transfer_time(p),
        "transistor_transfer_ns": reference["transfer_int_ns"],
        "ballistic_deficit_pct": 100 * model.ballistic_deficit(p),
        "recovery_hi_us": 1e6 * recovery["hi"],
        "recovery_lo_us": 1e6 * recovery["lo"],
        "rate_limit_hi_khz": 1e-3 * model.pulse_rate_limit(recovery["hi"]),
        "rate_limit_lo_khz": 1e-3 * model.pulse_rate_limit(recovery["lo"]),
        "shift_mv_per_na": 1e-6 * model.baseline_shift_per_ampere(p),
        "leakage_limit_na": 1e9 * model.leakage_limit(p),
        "enc_e": model.enc(p),
        "transistor_enc_e": transistor_enc,
        "noise_fit_residual_pct": 100 * p.noise.residual,
        "shaped_gain_hi_mv_fc": shaped_hi,
        "shaped_gain_lo_mv_fc": shaped_lo,
        "shaped_ratio": shaped_hi / shaped_lo,
        "transistor_shaped_gain_hi_mv_fc": column["shaped_hi_mv_fc"],
        "transistor_shaped_gain_lo_mv_fc": column["shaped_lo_mv_fc"],
        "shaped_error_pct": 100 * abs(shaped_hi / column["shaped_hi_mv_fc"] - 1),
        "shaped_ratio_error_pct": 100 * abs((shaped_hi / shaped_lo)
                                            / (column["shaped_hi_mv_fc"] / column["shaped_lo_mv_fc"]) - 1),
        "sout_peak_ns": 1e9 * peak_time,
        "transistor_sout_peak_ns": column["sout_peak_ns"],
        "tau_d_ns": 1e9 * shaper.tau_d,
        "tau_f_ns": 1e9 * shaper.tau_f,
        "shaper_peak_gain": shaper.peak_gain,
        "shaper_fit_residual_pct": 100 * shaper.residual,
        "shaper_noise_uv": 1e6 * shaper.noise,
        "enc_sout_e": model.enc_sout(p, 1e12 * shaped_hi),
        "trim_lsb_mv": 1e3 * p.trim.lsb,
        "trim_down_mv": 1e3 * p.trim.down,
        "trim_up_mv": 1e3 * p.trim.up,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return figures


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        dvdd = float(os.environ["SIGNOFF_DVDD"])
    except (KeyError, ValueError) as error:
        print(f"model bench: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        parameters, reference, column, extras, transistor_enc, dropped = build(folder, header, netlist, vdd, dvdd)
        figures = report(parameters, reference, column, extras, transistor_enc, dropped)
    except (BenchError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED"),
                   "parameters": asdict(parameters), "reference": reference, "column": column,
                   "extras": extras, "figures": figures}, handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
