# ---------------------------------------------------------------------------
# model.py   behavioural model of the channel
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from sutter import pulse

ELECTRON_CHARGE = 1.602176634e-19
FULL_SCALE = {"hi": 20e-15, "lo": 80e-15}
DETECTOR = 1e-12
PEAKING_TIME = 100e-9
DEFICIT_SPAN = 2e-6

# Detector pulse of the testbenches: 1 ns edges, 8 ns flat
PULSE_EDGE = 1e-9
PULSE_FLAT = 8e-9


class ModelError(ValueError):
    pass


@dataclass
class NoiseTerms:
    white_parallel: float    # A^2/Hz
    white_series: float      # V^2/Hz
    flicker: float           # A_f in V^2, series density A_f / f
    residual: float          # rms relative error of the fit over its band


@dataclass
class Parameters:
    # INT node
    c_a: float               # lone MIM unit of C_a
    c_bank_hi: float         # range bank on INT, high range
    c_bank_lo: float         # range bank on INT, low range
    c_rest: float            # every other block on INT, with the route
    g_cc: float              # both regulated cascodes' output conductance
    # input regulated cascode: Y = g_in / (1 + s tau_booster) + s c_in
    # + s c_miller / (1 + s tau_booster) at IN besides the detector, and
    # g_in / (1 + s tau_booster) - s c_transfer from IN's fall to INT's current
    g_in: float              # g_m2 (1 + A) of the boosted cascode
    c_in: float              # IN's own capacitance, which the series noise sees
    c_transfer: float
    # bias loop
    g_m1: float
    c_gate_m1: float
    g_forward: float         # follower, INT to G
    g_out: float             # follower and sinks at G
    c_f: float
    r_z: float
    c_g: float               # the loop's own capacitance on G
    i_sink: float
    i_source: float          # PMOS source current into INT
    # buffer
    a_buf: float
    tau_buf: float
    c_boot: float            # the buffer's gate from INT to OUT
    noise: NoiseTerms = None
    # capacitance over the INT swing, (volts below baseline, C): the range
    # bank's in each range, and the rest of INT's
    bank_curve: dict = field(default_factory=dict)
    rest_curve: list = field(default_factory=list)
    # buffer's large-signal transfer, (INT, OUT)
    buffer_curve: tuple = None
    # the column: the buffer's output as a source, and the fitted shaper
    r_out: float = None      # buffer's output resistance
    c_out: float = None      # buffer's own capacitance at OUT
    shaper: "Shaper" = None
    # the baseline trim DAC as SOUT shows it
    trim: "Trim" = None
    # the booster's output pole, and C_M (1 + A) behind it (zero: no lag)
    tau_booster: float = 0.0
    c_miller: float = 0.0


# ---------------------------------------------------------------------------
# INT node
# ---------------------------------------------------------------------------

def c_int(p, range_name):
    """C_hi or C_lo: the bank's capacitance and the fixed rest on INT."""
    bank = {"hi": p.c_bank_hi, "lo": p.c_bank_lo}[range_name]
    return bank + p.c_rest


def c_p(p):
    """Fixed capacitance on INT besides C_a's unit."""
    return c_int(p, "hi") - p.c_a


def r_cc(p):
    return 1.0 / p.g_cc


def follower_gain(p):
    return p.g_forward / p.g_out


def ideal_gain(p, range_name):
    """A_buf / C, the gain with every charge on INT at once and no reset."""
    return p.a_buf / c_int(p, range_name)


# ---------------------------------------------------------------------------
# Time response
# ---------------------------------------------------------------------------
# States: IN, INT, G, C_F's plate, OUT. Both the input cascode and the loop
# follower run in weak inversion, so each current is I exp(V / n U_T) about
# its bias I, with n U_T = I / g_m. The cascode carries the PMOS source's
# current and its booster multiplies IN's fall, so a 4 fC pulse on 1 pF
# already drives it well past its small-signal current. The follower is
# linear over a few tens of mV and cuts off on a larger pulse, which is the
# slew phase of the reset.

EXPONENT_LIMIT = 30.0


def channel_matrix(p, range_name, c_det):
    """M dx/dt = A x + i(x), with i(x) from weak_inversion_currents.

    Rows are node equations in amperes, except the buffer's, which is
    tau dv/dt = A_buf v_int - v_out. Part of the current that IN's fall
    draws through the booster input's Miller capacitance reaches INT
    (c_transfer). The buffer's gate couples INT to OUT, so INT carries its
    full capacitance until OUT follows.
    """
    c_gate = p.c_g + p.c_gate_m1
    c_fixed = c_int(p, range_name) - p.c_boot * (1 - p.a_buf)
    mass = np.diag([c_det + p.c_in, c_fixed + p.c_boot, c_gate, p.c_f, p.tau_buf])
    mass[1, 0] = p.c_transfer
    mass[1, 4] = -p.c_boot
    matrix = np.zeros((5, 5))

    # IN: M1's change out; INT: the cascodes' conductance
    matrix[0] = [0, 0, -p.g_m1, 0, 0]
    matrix[1] = [0, -p.g_cc, 0, 0, 0]
    # G: the follower's output conductance past its g_m, R_z to C_F
    matrix[2] = [0, 0, -(p.g_out - p.g_forward) - 1 / p.r_z, 1 / p.r_z, 0]
    matrix[3] = [0, 0, 1 / p.r_z, -1 / p.r_z, 0]
    # buffer: one pole
    matrix[4] = [0, p.a_buf, 0, 0, -1]
    return mass, matrix


def weak_inversion_currents(p, state):
    """Current change of the input cascode (INT to IN) and of the follower
    (into G) about their bias, and the Jacobian of the node currents."""
    cascode_slope = p.g_in / p.i_source
    cascode_exponent = min(-cascode_slope * state[0], EXPONENT_LIMIT)
    cascode = p.i_source * (np.exp(cascode_exponent) - 1)
    follower_slope = p.g_forward / p.i_sink
    follower_exponent = min(follower_slope * (state[1] - state[2]), EXPONENT_LIMIT)
    follower = p.i_sink * (np.exp(follower_exponent) - 1)

    currents = np.array([cascode, -cascode, follower, 0.0, 0.0])
    jacobian = np.zeros((5, 5))
    g_cascode = p.g_in * np.exp(cascode_exponent)
    jacobian[0, 0], jacobian[1, 0] = -g_cascode, g_cascode
    g_follower = p.g_forward * np.exp(follower_exponent)
    jacobian[2, 1], jacobian[2, 2] = g_follower, -g_follower
    return currents, jacobian


def detector_current(time, charge):
    """Trapezoidal pulse of the testbenches carrying charge."""
    peak = charge / (PULSE_EDGE + PULSE_FLAT)
    return peak * np.interp(time, [0, PULSE_EDGE, PULSE_EDGE + PULSE_FLAT, PULSE_FLAT + 2 * PULSE_EDGE],
                            [0, 1, 1, 0], right=0.0)


def time_grid(span, first_step=0.1e-9, growth=1.01, longest=0.1e-6):
    steps = []
    step, now = first_step, 0.0
    while now < span:
        # fine through the pulse, then growing
        if now > 2 * (PULSE_EDGE + PULSE_FLAT):
            step = min(step * growth, longest)
        now += step
        steps.append(now)
    return np.concatenate([[0.0], steps])


def booster_lag(p, mass, matrix):
    """One more state, IN's voltage behind the booster's output pole.

    The cascode's current follows the lagged voltage, and C_M (1 + A) draws
    its current from IN through the same pole.
    """
    size = mass.shape[0] + 1
    grown_mass, grown_matrix = np.zeros((size, size)), np.zeros((size, size))
    grown_mass[:-1, :-1], grown_matrix[:-1, :-1] = mass, matrix
    grown_mass[0, -1] = p.c_miller
    grown_mass[-1, -1] = p.tau_booster
    grown_matrix[-1, 0], grown_matrix[-1, -1] = 1.0, -1.0
    return grown_mass, grown_matrix


def pulse_response(p, range_name, charge, c_det=DETECTOR, span=20e-6, time=None, column=False):
    """Time and state record after a detector pulse of charge (C).

    Trapezoidal integration, with Newton steps for the weak-inversion
    currents. States are IN, INT, G, the C_F plate and OUT, and in the
    column also C_d's voltage and R_f's (column_matrix).
    """
    if time is None:
        time = time_grid(span)
    mass, matrix = column_matrix(p, range_name, c_det) if column else channel_matrix(p, range_name, c_det)
    lag = p.tau_booster > 0
    if lag:
        mass, matrix = booster_lag(p, mass, matrix)
    size = mass.shape[0]
    inject = np.zeros(size)
    inject[0] = -1.0
    states = np.zeros((time.size, size))
    source = detector_current(time, charge)

    def nonlinear(state):
        currents, jacobian = np.zeros(size), np.zeros((size, size))
        controls = state[:5].copy()
        if lag:
            controls[0] = state[-1]
        currents[:5], block = weak_inversion_currents(p, controls)
        jacobian[:5, :5] = block
        if lag:
            jacobian[:5, -1], jacobian[:5, 0] = block[:, 0], 0.0
        return currents, jacobian

    previous, _ = nonlinear(states[0])
    for index in range(1, time.size):
        step = time[index] - time[index - 1]
        known = (mass + 0.5 * step * matrix) @ states[index - 1] \
            + 0.5 * step * (previous + inject * (source[index] + source[index - 1]))
        state = states[index - 1].copy()
        for _ in range(30):
            currents, slopes = nonlinear(state)
            residual = (mass - 0.5 * step * matrix) @ state - 0.5 * step * currents - known
            change = np.linalg.solve(mass - 0.5 * step * (matrix + slopes), -residual)
            state += change
            if np.max(np.abs(change)) < 1e-10:
                break
        else:
            raise ModelError(f"step at {time[index]:g} s did not converge")
        states[index] = state
        previous, _ = nonlinear(state)
    return time, states


# ---------------------------------------------------------------------------
# Gain, transfer and ballistic deficit
# ---------------------------------------------------------------------------

def charge_gain(p, range_name, charge=None, c_det=DETECTOR):
    """OUT's peak fall per charge (V/C), with the charge left on the
    detector at the peak and the reset's decay during the transfer."""
    if charge is None:
        charge = 0.2 * FULL_SCALE[range_name]
    time, states = pulse_response(p, range_name, charge, c_det, span=10e-6)
    return float(-np.min(states[:, 4]) / charge)


def transfer_time(p, c_det=DETECTOR, charge=4e-15):
    """10 to 90% of INT's fall after a high-range pulse."""
    time, states = pulse_response(p, "hi", charge, c_det, span=2e-6)
    fall = -states[:, 1]
    height = np.max(fall)
    return first_crossing(time, fall, 0.9 * height) - first_crossing(time, fall, 0.1 * height)


def first_crossing(time, values, level):
    """First time that values reach level, linearly interpolated."""
    index = int(np.argmax(values >= level))
    if values[index] < level or index == 0:
        raise ModelError(f"no crossing of {level:g}")
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def ballistic_deficit(p, range_name="hi", c_det=DETECTOR, peaking_time=PEAKING_TIME):
    """1 - e * (CR-RC peak of OUT's fall) / (OUT's height), as the gain
    testbench reads it, on a settled baseline before the pulse."""
    charge = 0.2 * FULL_SCALE[range_name]
    step = 0.1e-9
    time = np.arange(0.0, DEFICIT_SPAN + step, step)
    _, states = pulse_response(p, range_name, charge, c_det, time=time)
    time = np.concatenate([[-peaking_time], time])
    out = np.concatenate([[0.0], states[:, 4]])
    return pulse.ballistic_deficit(time, out, 0.0, peaking_time, span=DEFICIT_SPAN, step=step)


# ---------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------

def recovery_time(p, range_name, charge=None, share=0.01, span=1e-3):
    """Time until OUT stays within share of the pulse height."""
    if charge is None:
        charge = FULL_SCALE[range_name]
    time, states = pulse_response(p, range_name, charge, span=span)
    out = states[:, 4]
    height = -np.min(out)
    outside = np.flatnonzero(np.abs(out) > share * height)
    if height <= 0 or outside.size == 0:
        raise ModelError(f"{range_name} range: OUT does not fall after the pulse")
    if outside[-1] == time.size - 1:
        raise ModelError(f"{range_name} range: OUT not back within {share:.0%} in {span:g} s")
    return float(time[outside[-1] + 1])


def pulse_rate_limit(recovery):
    """Highest periodic rate at which each full-scale pulse sees a
    baseline within 1% of its height, from recovery_time."""
    return 1.0 / recovery


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

def baseline_shift_per_ampere(p):
    """OUT's shift per ampere of leakage: the loop moves G by I / g_m1."""
    return p.a_buf / (p.g_m1 * follower_gain(p) + p.g_cc)


def leakage_limit(p):
    """Leakage at which M1 carries no current: the PMOS source's current."""
    return p.i_source


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def input_noise_density(terms, frequency, c_total):
    """Input-referred current noise (A^2/Hz) of the three terms."""
    omega_c = 2 * np.pi * np.asarray(frequency) * c_total
    return terms.white_parallel + omega_c**2 * (terms.white_series + terms.flicker / np.asarray(frequency))


def fit_noise(frequency, density, c_total, band):
    """White parallel, white series and 1/f terms of an input-referred
    current density (A/rtHz), fitted over band (Hz, Hz).

    Least squares on the relative error, with every term held at zero or
    above: each subset of terms is solved and the best feasible one kept.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 5:
        raise ModelError("noise fit: fewer than five points in the band")
    if not np.all(np.isfinite(density[inside])) or np.any(density[inside] <= 0):
        raise ModelError("noise fit: the density is not finite and positive in the band")
    f, target = frequency[inside], density[inside] ** 2
    scale = (2 * np.pi * c_total) ** 2
    basis = np.column_stack([np.ones_like(f), scale * f**2, scale * f]) / target[:, None]

    # the columns span many decades, so each is normalised before solving
    norms = np.linalg.norm(basis, axis=0)
    best = None
    for mask in range(1, 8):
        chosen = [column for column in range(3) if mask >> column & 1]
        solution, *_ = np.linalg.lstsq(basis[:, chosen] / norms[chosen], np.ones_like(f), rcond=None)
        if np.any(solution < 0):
            continue
        terms = np.zeros(3)
        terms[chosen] = solution / norms[chosen]
        error = float(np.sqrt(np.mean((basis @ terms - 1.0) ** 2)))
        if best is None or error < best[1]:
            best = (terms, error)
    if best is None:
        raise ModelError("noise fit: no non-negative solution")
    terms, error = best
    return NoiseTerms(white_parallel=terms[0], white_series=terms[1], flicker=terms[2], residual=error)


def enc_crrc(terms, peaking_time=PEAKING_TIME, c_total=DETECTOR):
    """ENC (electrons rms) behind an ideal CR-RC shaper.

    ENC^2 = (e^2/8) (i_n^2 tau + e_n^2 C^2 / tau) + (e^2/2) A_f C^2
    """
    charge2 = (np.e**2 / 8) * (terms.white_parallel * peaking_time
                               + terms.white_series * c_total**2 / peaking_time) \
        + (np.e**2 / 2) * terms.flicker * c_total**2
    return float(np.sqrt(charge2) / ELECTRON_CHARGE)


def enc(p, peaking_time=PEAKING_TIME, c_det=DETECTOR):
    return enc_crrc(p.noise, peaking_time, c_det + p.c_in)


# ---------------------------------------------------------------------------
# Shaper
# ---------------------------------------------------------------------------
# From the buffer's open-circuit output to SOUT's rise,
#   H(s) = k s tau_f exp(-s t_lag) / ((1 + s tau_d)(1 + s tau_f))
# with k = C_d / C_f and t_lag the OTA's closed-loop delay. tau_d holds R_d
# and the buffer's output resistance. Signals are taken as OUT's fall and
# SOUT's rise, so every gain below is positive.

SHAPED_SPAN = 2e-6
SHAPED_STEP = 0.1e-9
SHAPER_FIT_LIMIT = 0.02


@dataclass
class Shaper:
    tau_d: float             # C_d with R_d and the buffer's output resistance
    tau_f: float             # R_f C_f
    peak_gain: float         # SOUT's peak rise per volt of a step fall at OUT
    c_d: float               # from tau_d's shift with a known series resistance
    lag: float = 0.0         # the OTA's closed-loop delay
    noise: float = 0.0       # SOUT's own rms noise, OUT held, 100 Hz to 1 GHz (V)
    residual: float = 0.0    # rms misfit of the step response, share of its peak


# C_d of the plan
IDEAL_SHAPER = Shaper(tau_d=PEAKING_TIME, tau_f=PEAKING_TIME, peak_gain=1 / np.e, c_d=0.6e-12)


def _slow_and_rate(tau_d, tau_f):
    slow = max(tau_d, tau_f)
    return slow, 1.0 / min(tau_d, tau_f) - 1.0 / slow


def unit_step(tau_d, tau_f, time):
    """Step response of tau_f s / ((1 + s tau_d)(1 + s tau_f)).

    tau_f / (tau_d - tau_f) (exp(-t/tau_d) - exp(-t/tau_f)) is written as
    exp(-t/slow) (1 - exp(-r t)) / (r tau_d), which stays exact as the two
    time constants meet and never overflows on a long record.
    """
    time = np.asarray(time, dtype=float)
    slow, rate = _slow_and_rate(tau_d, tau_f)
    after = np.maximum(time, 0.0)
    if rate * slow < 1e-9:
        rise = after
    else:
        rise = -np.expm1(-rate * after) / rate
    return np.where(time > 0, np.exp(-after / slow) * rise / tau_d, 0.0)


def unit_peak(tau_d, tau_f):
    """Peak of unit_step, at t = ln(slow / fast) / r."""
    slow, rate = _slow_and_rate(tau_d, tau_f)
    peak_time = slow if rate * slow < 1e-9 else np.log(slow * rate + 1.0) / rate
    return float(unit_step(tau_d, tau_f, peak_time))


def shaper_gain(shaper):
    """k, the CR-RC's C_d / C_f as its peak gain and time constants show it."""
    return shaper.peak_gain / unit_peak(shaper.tau_d, shaper.tau_f)


def shaper_step(shaper, time):
    """SOUT's rise per volt of a step fall at OUT at time 0."""
    return step_response(shaper.peak_gain, shaper.tau_d, shaper.tau_f, shaper.lag, time)


def shaper_transfer(shaper, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return shaper_gain(shaper) * s * shaper.tau_f * np.exp(-s * shaper.lag) \
        / ((1 + s * shaper.tau_d) * (1 + s * shaper.tau_f))


def shape(shaper, time, fall, step=SHAPED_STEP):
    """Uniform grid and the fall (zero before time[0]) through the shaper.

    The fall is resampled linearly onto the grid and its steps are
    convolved with the shaper's step response.
    """
    grid = np.arange(time[0], time[-1], step)
    signal = np.interp(grid, time, fall)
    delay = np.arange(int(round((40 * max(shaper.tau_d, shaper.tau_f) + shaper.lag) / step))) * step
    response = shaper_step(shaper, delay)
    change = np.diff(signal, prepend=signal[0])

    # long records run to a million samples, so convolve by FFT
    length = 1 << (change.size + delay.size - 2).bit_length()
    spectrum = np.fft.rfft(change, length) * np.fft.rfft(response, length)
    return grid, np.fft.irfft(spectrum, length)[:grid.size]


def shaper_elements(p):
    """R_d (tau_d less the buffer's share), C_d, R_f and C_f of the fitted shaper."""
    shaper = p.shaper
    r_d = shaper.tau_d / shaper.c_d - p.r_out
    if r_d <= 0:
        raise ModelError("the shaper's tau_d is shorter than the buffer's R_out C_d")
    c_f = shaper.c_d / shaper_gain(shaper)
    return r_d, shaper.c_d, shaper.tau_f / c_f, c_f


def column_matrix(p, range_name, c_det):
    """The channel's equations with OUT loaded by the shaper in place of 1 pF.

    The buffer becomes A_buf v_int behind R_out, with its own C_out on OUT.
    OUT's current i_d = (v_out - v_cd) / R_d charges C_d into the virtual
    ground and flows on through R_f || C_f, so R_f's voltage v_f is -SOUT's
    rise. OUT follows INT faster than into 1 pF, so the buffer's gate on
    INT is bootstrapped sooner and INT's own fall changes too.
    """
    r_d, c_d, r_f, _ = shaper_elements(p)
    channel_mass, channel_matrix_ = channel_matrix(p, range_name, c_det)
    mass, matrix = np.zeros((7, 7)), np.zeros((7, 7))
    mass[:5, :5], matrix[:5, :5] = channel_mass, channel_matrix_

    # OUT: R_out C_out dv/dt = A_buf v_int - v_out - R_out i_d
    mass[4, 4] = p.r_out * p.c_out
    matrix[4] = [0, p.a_buf, 0, 0, -1 - p.r_out / r_d, p.r_out / r_d, 0]
    # C_d, then R_f C_f dv_f/dt = R_f i_d - v_f
    mass[5, 5] = c_d
    matrix[5] = [0, 0, 0, 0, 1 / r_d, -1 / r_d, 0]
    mass[6, 6] = p.shaper.tau_f
    matrix[6] = [0, 0, 0, 0, r_f / r_d, -r_f / r_d, -1]
    return mass, matrix


def shaped_pulse(p, range_name, charge, c_det=DETECTOR, span=SHAPED_SPAN):
    """Time and SOUT's rise after a detector pulse, in the column."""
    time, states = pulse_response(p, range_name, charge, c_det, span=span, column=True)
    return time + p.shaper.lag, -states[:, 6]


def shaped_peak(time, rise, range_name):
    """Time and height of SOUT's peak in a shaped pulse."""
    top = int(np.argmax(rise))
    if rise[top] <= 0 or top == rise.size - 1:
        raise ModelError(f"{range_name} range: SOUT shows no peak within {time[-1]:g} s")
    return float(time[top]), float(rise[top])


def shaped_gain(p, range_name, charge=None, c_det=DETECTOR):
    """SOUT's peak rise per charge (V/C) against its level before the pulse."""
    if charge is None:
        charge = 0.2 * FULL_SCALE[range_name]
    _, height = shaped_peak(*shaped_pulse(p, range_name, charge, c_det), range_name)
    return height / charge


def enc_shaper(terms, shaper, c_total=DETECTOR):
    """ENC (electrons rms) of the three noise terms behind the shaper.

    With a = tau_d, b = tau_f and u the step response's peak for k = 1,
    ENC^2 u^2 = i_n^2 b^2 / 4(a + b) + e_n^2 C^2 b / 4a(a + b)
                + A_f C^2 b^2 ln(a/b) / (a^2 - b^2),
    which is the CR-RC formula at a = b.
    """
    a, b = shaper.tau_d, shaper.tau_f
    if abs(a - b) < 1e-9 * (a + b):
        flicker = 1 / (2 * a * b)
    else:
        flicker = np.log(a / b) / (a**2 - b**2)
    charge2 = terms.white_parallel * b**2 / (4 * (a + b)) \
        + terms.white_series * c_total**2 * b / (4 * a * (a + b)) \
        + terms.flicker * c_total**2 * b**2 * flicker
    return float(np.sqrt(charge2) / unit_peak(a, b) / ELECTRON_CHARGE)


def enc_sout(p, gain, range_name="hi", c_det=DETECTOR):
    """ENC (electrons rms) at SOUT with the shaper's own noise.

    The channel's noise reaches SOUT as its ENC times the gain of an
    instant charge, and both parts are referred back through gain, the
    shaped gain (V/C) with the ballistic deficit.
    """
    shaper = p.shaper
    instant = ideal_gain(p, range_name) * shaper.peak_gain
    channel = enc_shaper(p.noise, shaper, c_det + p.c_in) * ELECTRON_CHARGE * instant
    return float(np.hypot(channel, shaper.noise) / gain / ELECTRON_CHARGE)


def simplex(function, start, scales, iterations=600):
    """Nelder-Mead minimum of function from start, with a first simplex of scales."""
    points = [np.asarray(start, dtype=float)]
    for index, scale in enumerate(scales):
        point = points[0].copy()
        point[index] += scale
        points.append(point)
    values = [function(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[index] for index in order]
        values = [values[index] for index in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = 2 * centre - points[-1]
        value = function(reflected)
        if value < values[0]:
            expanded = 3 * centre - 2 * points[-1]
            expanded_value = function(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = 0.5 * (centre + points[-1])
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [0.5 * (points[0] + point) for point in points]
                values = [function(point) for point in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def step_response(peak, tau_d, tau_f, lag, time):
    """Two time constants and a lag, scaled to peak."""
    return peak / unit_peak(tau_d, tau_f) * unit_step(tau_d, tau_f, np.asarray(time) - lag)


def _response(time, step, sout, name):
    sout = np.asarray(sout, dtype=float)
    if sout.shape != time.shape or not np.all(np.isfinite(sout)):
        raise ModelError(f"shaper fit: {name} is not a finite record matching the time")
    response = -sout / step
    top = int(np.argmax(response))
    peak = float(response[top])
    if peak <= 0 or -np.min(response) >= peak:
        raise ModelError(f"shaper fit: {name} does not invert the step at OUT")
    if top == 0 or time[-1] < 10 * time[top]:
        raise ModelError(f"shaper fit: {name} has not settled within the record")
    return response, peak, float(time[top])


def fit_shaper(time, step, sout, slowed, slowing):
    """Shaper from a step of step volts at OUT at time 0.

    sout and slowed are SOUT from its level before the step, the second
    with slowing ohms more in series, which lengthens tau_d alone by
    slowing C_d. A step response on its own is symmetric in the two time
    constants, so only the pair shows which is which. Each response keeps
    its measured peak and its own lag (the OTA's closed-loop delay), and the
    five unknowns are found by a simplex search from three starts.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 50:
        raise ModelError("shaper fit: fewer than 50 points")
    if not np.all(np.isfinite(time)) or time[0] < 0 or np.any(np.diff(time) <= 0):
        raise ModelError("shaper fit: time must rise from the step")
    if not np.isfinite(step) or step == 0:
        raise ModelError("shaper fit: no step")
    if not slowing > 0:
        raise ModelError("shaper fit: the slowed copy has no added resistance")
    response, peak, peak_time = _response(time, step, sout, "SOUT")
    response_slowed, peak_slowed, _ = _response(time, step, slowed, "the slowed SOUT")

    def misfits(x):
        tau_d, tau_f, added = np.exp(x[:3]) * peak_time
        lag, lag_slowed = x[3:] * peak_time
        first = step_response(peak, tau_d, tau_f, lag, time) - response
        second = step_response(peak_slowed, tau_d + added, tau_f, lag_slowed, time) - response_slowed
        return (float(np.sqrt(np.mean(first**2))) / peak,
                float(np.sqrt(np.mean(second**2))) / peak_slowed)

    def cost(x):
        return float(np.hypot(*misfits(x)))

    best = None
    for tau_d, tau_f in ((1.0, 1.0), (1.5, 0.7), (0.7, 1.5)):
        found = simplex(cost, [np.log(tau_d), np.log(tau_f), np.log(0.5), 0.0, 0.0], [0.2, 0.2, 0.3, 0.05, 0.05])
        if best is None or found[1] < best[1]:
            best = found
    x = best[0]
    tau_d, tau_f, added = np.exp(x[:3]) * peak_time
    if not (0.1 < tau_d / peak_time < 10 and 0.1 < tau_f / peak_time < 10):
        raise ModelError("shaper fit: a time constant lies beyond a tenth to ten times the peaking time")
    residual = max(misfits(x))
    if residual > SHAPER_FIT_LIMIT:
        raise ModelError(f"shaper fit: residual {100 * residual:.1f}% of the peak, "
                         f"the responses are not two time constants and a lag")
    return Shaper(tau_d=float(tau_d), tau_f=float(tau_f), peak_gain=peak, c_d=float(added / slowing),
                  lag=float(x[3] * peak_time), residual=residual)


# ---------------------------------------------------------------------------
# Baseline trim
# ---------------------------------------------------------------------------
# SOUT follows TRIM one for one, and TRIM rises by one LSB a code from its
# level at code 32. The model draws the transfer as two straight lines
# through codes 0, 32 and 63, so each side keeps its own measured range.

TRIM_CODES = 64
TRIM_MID = 32


@dataclass
class Trim:
    lsb: float               # end-point slope, codes 0 to 63 (V)
    down: float              # SOUT's fall from code 32 to code 0 (V)
    up: float                # SOUT's rise from code 32 to code 63 (V)


def fit_trim(sout_low, sout_mid, sout_high):
    """Trim DAC from SOUT (V) at codes 0, 32 and 63."""
    levels = np.array([sout_low, sout_mid, sout_high], dtype=float)
    if not np.all(np.isfinite(levels)):
        raise ModelError("trim: a level is not finite")
    down, up = levels[1] - levels[0], levels[2] - levels[1]
    if down <= 0 or up <= 0:
        raise ModelError(f"trim: SOUT does not rise with the code ({1e3 * down:.3f} mV below code 32, "
                         f"{1e3 * up:.3f} mV above)")
    return Trim(lsb=float((levels[2] - levels[0]) / (TRIM_CODES - 1)), down=float(down), up=float(up))


def trim_steps(trim):
    """SOUT's step per code below and above code 32."""
    return trim.down / TRIM_MID, trim.up / (TRIM_CODES - 1 - TRIM_MID)


def trim_shift(trim, code):
    """SOUT's shift from its level at code 32."""
    code = np.asarray(code)
    below, above = trim_steps(trim)
    return (code - TRIM_MID) * np.where(code < TRIM_MID, below, above)


def trim_code(trim, error):
    """Code that brings a baseline error (V) closest to zero, within 0 to 63.

    code = 32 - error / step, rounded, with the step of the side the code
    lands on: a baseline above its aim needs a code below 32.
    """
    error = np.asarray(error, dtype=float)
    if not np.all(np.isfinite(error)):
        raise ModelError("trim: a baseline error is not finite")
    below, above = trim_steps(trim)
    step = np.where(error > 0, below, above)
    return np.clip(np.rint(TRIM_MID - error / step), 0, TRIM_CODES - 1).astype(int)


def trimmed_residual(trim, error):
    """Baseline error left at the code that trim_code finds."""
    return np.asarray(error, dtype=float) + trim_shift(trim, trim_code(trim, error))


# ---------------------------------------------------------------------------
# Fits of block results
# ---------------------------------------------------------------------------

INPUT_FIT_LIMIT = 0.05


def fit_booster_input(frequency, admittance, transfer):
    """g_in, tau_booster, c_transfer, c_in and c_miller of the boosted input.

    T = g_in / (1 + s tau) - s c_transfer is fitted first, with tau scanned
    on a fine logarithmic grid and the rest by least squares on the relative
    error, then Y - T = s (c_in + c_miller / (1 + s tau)) with tau held.
    """
    s = 2j * np.pi * np.asarray(frequency)
    y = np.asarray(admittance, dtype=complex)
    t = np.asarray(transfer, dtype=complex)
    if y.size < 4 or y.size != t.size or not (np.all(np.isfinite(y)) and np.all(np.isfinite(t))):
        raise ModelError("input fit: too few or non-finite points")

    def solve(columns, target):
        scaled = columns / target[:, None]
        rows = np.vstack([scaled.real, scaled.imag])
        norms = np.linalg.norm(rows, axis=0)
        ones = np.concatenate([np.ones(target.size), np.zeros(target.size)])
        solution, *_ = np.linalg.lstsq(rows / norms, ones, rcond=None)
        return solution / norms

    best = None
    for tau in np.geomspace(1e-11, 1e-5, 3001):
        g_in, c_t = solve(np.column_stack([1 / (1 + s * tau), -s]), t)
        error = float(np.sqrt(np.mean(np.abs((g_in / (1 + s * tau) - s * c_t) / t - 1) ** 2)))
        if best is None or error < best[0]:
            best = (error, g_in, tau, c_t)
    _, g_in, tau, c_transfer = best
    if g_in <= 0:
        raise ModelError("input fit: the cascode shows no input conductance")
    booster = g_in / (1 + s * tau) - s * c_transfer
    c_in, c_miller = solve(np.column_stack([s, s / (1 + s * tau)]), y - booster)
    fitted_y = booster + s * (c_in + c_miller / (1 + s * tau))
    residual = max(best[0], float(np.sqrt(np.mean(np.abs(fitted_y / y - 1) ** 2))))
    if residual > INPUT_FIT_LIMIT:
        raise ModelError(f"input fit: residual {100 * residual:.1f}%, the input is not a lagged g with C")
    return {"g_in": float(g_in), "tau_booster": float(tau), "c_transfer": float(c_transfer),
            "c_in": float(c_in), "c_miller": float(c_miller), "residual": residual}


# ---------------------------------------------------------------------------
# Parameters written by the model bench
# ---------------------------------------------------------------------------

def load_parameters(path):
    """Parameters, and the whole record, from a model bench's parameters.json."""
    import json

    try:
        with open(path) as handle:
            record = json.load(handle)
        values = dict(record["parameters"])
        values["noise"] = NoiseTerms(**values["noise"])
        if values.get("shaper") is not None:
            values["shaper"] = Shaper(**values["shaper"])
        if values.get("trim") is not None:
            values["trim"] = Trim(**values["trim"])
        parameters = Parameters(**values)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: not a model bench record ({error})") from error

    column = ("r_out", "c_out", "shaper")
    numbers = [(name, getattr(parameters, name)) for name in Parameters.__dataclass_fields__
               if name not in ("noise", "bank_curve", "rest_curve", "buffer_curve", "trim", *column)]
    numbers += [(name, getattr(parameters.noise, name)) for name in NoiseTerms.__dataclass_fields__]
    if parameters.shaper is not None:
        numbers += [(name, getattr(parameters, name)) for name in column[:2]]
        numbers += [(f"shaper {name}", getattr(parameters.shaper, name)) for name in Shaper.__dataclass_fields__]
    if parameters.trim is not None:
        numbers += [(f"trim {name}", getattr(parameters.trim, name)) for name in Trim.__dataclass_fields__]
    for name, value in numbers:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ModelError(f"{path}: parameter {name} is not a finite number ({value!r})")
    shaper = parameters.shaper
    if shaper is not None and min(shaper.tau_d, shaper.tau_f, shaper.peak_gain, shaper.c_d, parameters.r_out) <= 0:
        raise ModelError(f"{path}: the shaper's time constants, peak gain, C_d and R_out must be positive")
    trim = parameters.trim
    if trim is not None:
        if min(trim.lsb, trim.down, trim.up) <= 0:
            raise ModelError(f"{path}: the trim's LSB and both sides of its range must be positive")
        # the LSB is the end-point slope, so it must agree with the two sides
        if abs(trim.lsb * (TRIM_CODES - 1) / (trim.down + trim.up) - 1) > 1e-6:
            raise ModelError(f"{path}: the trim's LSB of {1e3 * trim.lsb:.4g} mV does not span its range")
    return parameters, record


def need_shaper(parameters, path):
    """The record's fitted shaper; a record from before the column has none."""
    if parameters.shaper is None:
        raise ModelError(f"{path}: the record holds no fitted shaper")
    return parameters.shaper


def need_trim(parameters, path):
    """The record's trim DAC; a record from before the DAC has none."""
    if parameters.trim is None:
        raise ModelError(f"{path}: the record holds no trim DAC")
    return parameters.trim
