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
    # input regulated cascode: Y = g_in + s c_in at IN besides the detector,
    # and g_in - s c_transfer from IN's fall to INT's current
    g_in: float              # g_m2 (1 + A) of the boosted cascode
    c_in: float              # with the booster input's Miller capacitance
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


def pulse_response(p, range_name, charge, c_det=DETECTOR, span=20e-6, time=None):
    """Time and state record after a detector pulse of charge (C).

    Trapezoidal integration, with Newton steps for the weak-inversion
    currents. States are IN, INT, G, the C_F plate and OUT.
    """
    if time is None:
        time = time_grid(span)
    mass, matrix = channel_matrix(p, range_name, c_det)
    inject = np.array([-1.0, 0, 0, 0, 0])
    states = np.zeros((time.size, 5))
    source = detector_current(time, charge)
    previous, _ = weak_inversion_currents(p, states[0])
    for index in range(1, time.size):
        step = time[index] - time[index - 1]
        known = (mass + 0.5 * step * matrix) @ states[index - 1] \
            + 0.5 * step * (previous + inject * (source[index] + source[index - 1]))
        state = states[index - 1].copy()
        for _ in range(30):
            currents, slopes = weak_inversion_currents(p, state)
            residual = (mass - 0.5 * step * matrix) @ state - 0.5 * step * currents - known
            change = np.linalg.solve(mass - 0.5 * step * (matrix + slopes), -residual)
            state += change
            if np.max(np.abs(change)) < 1e-10:
                break
        else:
            raise ModelError(f"step at {time[index]:g} s did not converge")
        states[index] = state
        previous, _ = weak_inversion_currents(p, state)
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
# Fits of block results
# ---------------------------------------------------------------------------

INPUT_FIT_LIMIT = 0.05


def fit_input(frequency, admittance):
    """g_in and c_in of Y = g_in + s c_in, least squares on the relative error."""
    s = 2j * np.pi * np.asarray(frequency)
    y = np.asarray(admittance, dtype=complex)
    if y.size < 3 or not np.all(np.isfinite(y)):
        raise ModelError("input fit: too few or non-finite points")
    columns = np.column_stack([np.ones_like(s), s]) / y[:, None]
    rows = np.vstack([columns.real, columns.imag])
    norms = np.linalg.norm(rows, axis=0)
    target = np.concatenate([np.ones(y.size), np.zeros(y.size)])
    solution, *_ = np.linalg.lstsq(rows / norms, target, rcond=None)
    g_in, c_in = solution / norms
    if g_in <= 0:
        raise ModelError("input fit: the cascode shows no input conductance")
    residual = float(np.sqrt(np.mean(np.abs((g_in + s * c_in) / y - 1) ** 2)))
    if residual > INPUT_FIT_LIMIT:
        raise ModelError(f"input fit: residual {100 * residual:.1f}%, the admittance is not g + sC")
    return {"g_in": float(g_in), "c_in": float(c_in), "residual": residual}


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
        parameters = Parameters(**values)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: not a model bench record ({error})") from error

    numbers = [(name, getattr(parameters, name)) for name in Parameters.__dataclass_fields__
               if name not in ("noise", "bank_curve", "rest_curve", "buffer_curve")]
    numbers += [(name, getattr(parameters.noise, name)) for name in NoiseTerms.__dataclass_fields__]
    for name, value in numbers:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ModelError(f"{path}: parameter {name} is not a finite number ({value!r})")
    return parameters, record
