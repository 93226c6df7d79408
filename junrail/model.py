# ------------------------------------------------------------------
# model.py  phase-domain loop model of the Junrail PLL
# ------------------------------------------------------------------

from dataclasses import dataclass, field, replace
from typing import NamedTuple

import numpy as np
from scipy import linalg, optimize, signal


class ModelError(Exception):
    """A loop or an input that cannot give a trustworthy figure."""


class UnstableLoop(ModelError):
    """A closed loop with a pole in the right half plane."""


BOLTZMANN       = 1.380649e-23   # J/K
GRID_PER_DECADE = 200
GRID_DECADES    = 3              # either side of the natural frequency


def _finite(value, name):
    array = np.asarray(value)
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a NaN or an infinite value")
    return array


def _positive(value, name):
    value = float(value)
    if not (np.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be positive and finite, not {value!r}")
    return value


def _frequencies(f, name="frequencies"):
    f = np.asarray(_finite(f, name), dtype=float)
    if f.ndim > 1:
        raise ModelError(f"{name} must be a scalar or a 1-D array")
    if np.any(f <= 0):
        raise ModelError(f"{name} must be positive")
    if f.ndim == 1 and np.any(np.diff(f) <= 0):
        raise ModelError(f"{name} must increase strictly")
    return f


def _psd(value, f, name, signed=False):
    value = np.asarray(_finite(value, name), dtype=float)
    if not signed and np.any(value < 0):
        raise ModelError(f"{name} holds a negative density")
    try:
        return np.broadcast_to(value, np.shape(f)).astype(float)
    except ValueError:
        raise ModelError(f"{name} has shape {value.shape}, frequencies {np.shape(f)}") from None


# ------------------------------------------------------------------
# Oscillator dynamics D(s)
# ------------------------------------------------------------------

class Dynamics:
    """Nbias-to-frequency response of the oscillator, one at DC."""

    rational = None
    f_max = np.inf

    def response(self, f):
        raise NotImplementedError


class Rational(Dynamics):
    """D(s) = num(s) / den(s), coefficients highest power first."""

    def __init__(self, num, den):
        num = np.trim_zeros(np.atleast_1d(_finite(num, "numerator")).astype(float), "f")
        den = np.trim_zeros(np.atleast_1d(_finite(den, "denominator")).astype(float), "f")
        if len(num) == 0 or len(den) == 0 or num[-1] == 0 or den[-1] == 0:
            raise ModelError("dynamics need a nonzero DC gain and no pole at DC")
        if len(num) > len(den):
            raise ModelError("dynamics must be proper (numerator degree at most the denominator's)")

        # D(0) = 1
        num = num * den[-1] / num[-1]
        if len(den) > 1 and np.any(np.roots(den).real >= 0):
            raise ModelError("dynamics have a pole in the right half plane")
        self.rational = (num, den)

    def response(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        num, den = self.rational
        return np.polyval(num, s) / np.polyval(den, s)


def ideal():
    """D(s) = 1."""
    return Rational([1.0], [1.0])


def fast_slow(fast, tau):
    """D(s) = fast + (1 - fast) / (1 + s tau), tau in seconds."""
    fast = float(fast)
    if not 0 <= fast <= 1:
        raise ModelError(f"fast fraction must lie in [0, 1], not {fast!r}")
    tau = _positive(tau, "tau")
    return Rational([fast * tau, 1.0], [tau, 1.0])


class Sampled(Dynamics):
    """Measured D(f), interpolated in magnitude and unwrapped phase."""

    def __init__(self, frequencies, values):
        frequencies = _frequencies(frequencies, "dynamics frequencies")
        values = np.asarray(_finite(values, "dynamics values"), dtype=complex)
        if frequencies.ndim != 1 or len(frequencies) < 2 or values.shape != frequencies.shape:
            raise ModelError("sampled dynamics need two or more frequencies and one value at each")
        if np.any(values == 0):
            raise ModelError("sampled dynamics hold a zero")

        # The lowest sample stands in for D(0), so the response is
        # normalised to it and held there below it.
        values = values / values[0]
        self.log_f = np.log(frequencies)
        self.magnitude = np.abs(values)
        self.phase = np.unwrap(np.angle(values))
        self.f_max = float(frequencies[-1])

    def response(self, f):
        f = np.asarray(f, dtype=float)
        if np.any(f > self.f_max * (1 + 1e-12)):
            raise ModelError(f"sampled dynamics end at {self.f_max:.6e} Hz, asked up to {np.max(f):.6e} Hz")
        log_f = np.log(f)
        magnitude = np.interp(log_f, self.log_f, self.magnitude)
        phase = np.interp(log_f, self.log_f, self.phase)
        return magnitude * np.exp(1j * phase)


class Response(Dynamics):
    """D(f) from a function of frequency in Hz, already one at DC."""

    def __init__(self, function):
        self.function = function

    def response(self, f):
        f = np.asarray(f, dtype=float)
        value = np.asarray(self.function(f), dtype=complex)
        try:
            value = np.broadcast_to(value, f.shape)
        except ValueError:
            raise ModelError(f"dynamics response has shape {value.shape}, frequencies {f.shape}") from None
        return _finite(value, "dynamics response")


def as_dynamics(value):
    """Dynamics from None or 1, a Dynamics, a callable or (frequencies, values)."""
    if value is None:
        return ideal()
    if isinstance(value, Dynamics):
        return value
    if callable(value):
        return Response(value)
    if isinstance(value, (tuple, list)) and len(value) == 2:
        return Sampled(*value)
    if np.isscalar(value) and value == 1:
        return ideal()
    raise ModelError(f"cannot take {type(value).__name__} as oscillator dynamics")


# ------------------------------------------------------------------
# Loop parameters
# ------------------------------------------------------------------

@dataclass(frozen=True)
class LoopParameters:
    icp: float                   # A
    r: float                     # ohm
    c1: float                    # F
    c2: float                    # F, zero for a second-order loop
    n: float
    kv: float                    # Hz/V
    f_ref: float = 250e6         # Hz
    dynamics: Dynamics = field(default=None)

    def __post_init__(self):
        for name in ("icp", "r", "c1", "n", "kv", "f_ref"):
            object.__setattr__(self, name, _positive(getattr(self, name), name))
        c2 = float(self.c2)
        if not (np.isfinite(c2) and c2 >= 0):
            raise ModelError(f"c2 must be zero or positive, not {c2!r}")
        object.__setattr__(self, "c2", c2)
        object.__setattr__(self, "dynamics", as_dynamics(self.dynamics))

    @property
    def cs(self):
        return self.c1 * self.c2 / (self.c1 + self.c2)


def scaled_filter(r, c1, c2, rscale=1.0, cscale=1.0):
    """Nominal R, C1, C2 scaled to a corner."""
    rscale = _positive(rscale, "rscale")
    cscale = _positive(cscale, "cscale")
    return r * rscale, c1 * cscale, c2 * cscale


# ------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------

def open_loop(p, f):
    """Open-loop gain L at frequencies f in Hz."""
    f = _frequencies(f)
    s = 2j * np.pi * f
    zero = 1 + s * p.r * p.c1
    pole = 1 + s * p.r * p.cs
    return p.icp * p.kv * p.dynamics.response(f) * zero / (p.n * (p.c1 + p.c2) * s**2 * pole)


def closed_loop(p, f):
    """Reference phase to output phase over N, L / (1 + L)."""
    loop = open_loop(p, f)
    return loop / (1 + loop)


def error_transfer(p, f):
    """Phase error and oscillator-side noise transfer, 1 / (1 + L)."""
    return 1 / (1 + open_loop(p, f))


def _rational_loop(p):
    # L = num / den in x = s / f_ref, so one time unit is one reference cycle
    if p.dynamics.rational is None:
        return None
    num_d, den_d = p.dynamics.rational
    num_d = num_d * p.f_ref ** np.arange(len(num_d) - 1, -1, -1)
    den_d = den_d * p.f_ref ** np.arange(len(den_d) - 1, -1, -1)
    gain = p.icp * p.kv / (p.n * (p.c1 + p.c2) * p.f_ref**2)
    num = gain * np.polymul([p.r * p.c1 * p.f_ref, 1.0], num_d)
    den = np.polymul([p.r * p.cs * p.f_ref, 1.0, 0.0, 0.0], den_d)
    return np.trim_zeros(num, "f"), np.trim_zeros(den, "f")


def closed_loop_poles(p):
    """Roots of 1 + L in s (rad/s), for rational dynamics only."""
    loop = _rational_loop(p)
    if loop is None:
        raise ModelError("closed-loop poles need rational dynamics")
    num, den = loop
    return np.roots(np.polyadd(den, num)) * p.f_ref


def _grid(p):
    natural = np.sqrt(p.icp * p.kv / (p.n * (p.c1 + p.c2))) / (2 * np.pi)
    low = natural * 10.0**-GRID_DECADES
    high = min(natural * 10.0**GRID_DECADES, p.dynamics.f_max)
    if high <= low * 10:
        raise ModelError(f"sampled dynamics end at {p.dynamics.f_max:.6e} Hz, too low for a loop near {natural:.6e} Hz")
    count = int(np.ceil(GRID_PER_DECADE * np.log10(high / low))) + 1
    return np.geomspace(low, high, count)


def check_stable(p):
    """Raise ModelError when the closed loop is unstable."""
    if p.dynamics.rational is not None:
        poles = closed_loop_poles(p)
        worst = poles[np.argmax(poles.real)]
        if worst.real >= -1e-9 * abs(worst):
            raise UnstableLoop(f"loop is unstable, closed-loop pole at {worst / (2 * np.pi):.4e} Hz")
        return

    # Measured dynamics have no polynomial, so the phase of L is checked
    # at every unity-gain crossing instead (a margin test, exact for a
    # loop of the usual shape).
    f = _grid(p)
    loop = open_loop(p, f)
    phase = np.unwrap(np.angle(loop))
    if phase[0] > 0:
        phase -= 2 * np.pi
    magnitude = np.abs(loop)
    crossing = np.flatnonzero(np.sign(magnitude[:-1] - 1) != np.sign(magnitude[1:] - 1))
    for index in crossing:
        if min(phase[index], phase[index + 1]) <= -np.pi:
            raise UnstableLoop(f"loop is unstable, no phase margin near {f[index]:.4e} Hz")


# ------------------------------------------------------------------
# Bandwidth and peaking
# ------------------------------------------------------------------

def bandwidth_hz(p):
    """Highest frequency where |H| falls through 1/sqrt(2), in Hz."""
    check_stable(p)
    f = _grid(p)
    excess = np.abs(closed_loop(p, f)) - 1 / np.sqrt(2)
    falling = np.flatnonzero((excess[:-1] >= 0) & (excess[1:] < 0))
    if len(falling) == 0 or excess[-1] >= 0:
        raise ModelError(f"no -3 dB point between {f[0]:.4e} and {f[-1]:.4e} Hz")

    index = falling[-1]
    def excess_at(log_f):
        return float(np.abs(closed_loop(p, np.exp(log_f))) - 1 / np.sqrt(2))
    log_f = optimize.brentq(excess_at, np.log(f[index]), np.log(f[index + 1]), xtol=1e-12)
    return float(np.exp(log_f))


def peaking_db(p):
    """20 log10 of the largest |H|, in dB."""
    check_stable(p)
    f = _grid(p)
    magnitude = np.abs(closed_loop(p, f))
    index = int(np.argmax(magnitude))
    if index in (0, len(f) - 1):
        return float(20 * np.log10(magnitude[index]))

    result = optimize.minimize_scalar(
        lambda log_f: -float(np.abs(closed_loop(p, np.exp(log_f)))),
        bounds=(np.log(f[index - 1]), np.log(f[index + 1])),
        method="bounded",
        options={"xatol": 1e-10},
    )
    return float(20 * np.log10(max(-result.fun, magnitude[index])))


# ------------------------------------------------------------------
# Phase-step response
# ------------------------------------------------------------------

class StepResponse(NamedTuple):
    cycle: np.ndarray            # reference cycle index
    time: np.ndarray             # reference edge time, s
    error: np.ndarray            # feedback minus reference edge time, s


def _cycles(cycles):
    if int(cycles) != cycles or cycles < 1:
        raise ModelError(f"cycles must be a positive whole number, not {cycles!r}")
    return int(cycles)


def step_continuous(p, step, cycles, offset=0.0):
    """Phase error per cycle of the continuous-time loop after a reference phase step.

    The error is read at (k + offset) / f_ref. The event model delivers
    the charge of cycle k at edge k, where the continuous pump spreads
    it over the cycle, so offset = 0.5 is the reading that lines up
    with step_events.
    """
    cycles = _cycles(cycles)
    step = float(_finite(step, "step"))
    offset = float(_finite(offset, "offset"))
    if not 0 <= offset < 1:
        raise ModelError(f"offset must lie in [0, 1) of a cycle, not {offset!r}")
    check_stable(p)
    loop = _rational_loop(p)
    if loop is None:
        raise ModelError("the continuous step response needs rational dynamics")
    num, den = loop

    # e(t) is the step response of 1 / (1 + L), with time in cycles
    a, b, c, d = signal.tf2ss(den, np.polyadd(den, num))
    size = len(a)
    def advance(span):
        block = np.zeros((size + 1, size + 1))
        block[:size, :size] = a * span
        block[:size, size] = b[:, 0] * span
        exponential = linalg.expm(block)
        return exponential[:size, :size], exponential[:size, size]

    state = advance(offset)[1]
    transition, forced = advance(1.0)
    response = np.empty(cycles)
    for k in range(cycles):
        response[k] = c[0] @ state + d[0, 0]
        state = transition @ state + forced

    index = np.arange(cycles)
    return StepResponse(index, (index + offset) / p.f_ref, step * response)


def _event_system(p):
    # States are the filter voltages, the dynamics states and the excess
    # divided phase in cycles. Time is in reference cycles and the input
    # is the net filter current in units of Icp.
    if p.c2 > 0:
        g = 1 / p.r
        a_f = np.array([[-g / p.c1, g / p.c1], [g / p.c2, -g / p.c2]]) / p.f_ref
        b_f = np.array([0.0, p.icp / (p.c2 * p.f_ref)])
        c_n = np.array([0.0, 1.0])
        d_n = 0.0
    else:
        a_f = np.zeros((1, 1))
        b_f = np.array([p.icp / (p.c1 * p.f_ref)])
        c_n = np.array([1.0])
        d_n = p.r * p.icp

    # dynamics, nbias in and effective control voltage out
    num, den = p.dynamics.rational
    if len(den) == 1:
        a_d, b_d, c_d, d_d = np.zeros((0, 0)), np.zeros(0), np.zeros(0), num[-1] / den[-1]
    else:
        num = num * p.f_ref ** np.arange(len(num) - 1, -1, -1)
        den = den * p.f_ref ** np.arange(len(den) - 1, -1, -1)
        a_d, b_d, c_d, d_d = signal.tf2ss(num, den)
        b_d, c_d, d_d = b_d[:, 0], c_d[0], float(d_d[0, 0])

    gain = p.kv / (p.n * p.f_ref)
    filters, states = len(b_f), len(b_d)
    size = filters + states + 1
    a = np.zeros((size, size))
    b = np.zeros(size)
    a[:filters, :filters] = a_f
    b[:filters] = b_f
    a[filters:-1, :filters] = np.outer(b_d, c_n)
    a[filters:-1, filters:-1] = a_d
    b[filters:-1] = b_d * d_n
    a[-1, :filters] = gain * d_d * c_n
    a[-1, filters:-1] = gain * c_d
    b[-1] = gain * d_d * d_n
    return a, b


class _EventLoop:
    def __init__(self, p):
        self.a, self.b = _event_system(p)
        self.size = len(self.b)

    def advance(self, state, current, span):
        # exact for a constant current, by the augmented exponential
        if span == 0:
            return state
        block = np.zeros((self.size + 1, self.size + 1))
        block[:-1, :-1] = self.a * span
        block[:-1, -1] = self.b * span
        exponential = linalg.expm(block)
        return exponential[:-1, :-1] @ state + exponential[:-1, -1] * current


def step_events(p, step, cycles, t_on=0.0, mismatch=0.0, leakage=0.0, charge=0.0):
    """Phase error per cycle of the sampled loop, edge by edge, after a reference phase step.

    UP sources icp + mismatch / 2 and DN sinks icp - mismatch / 2, both
    are on for t_on after the later edge, and a positive leakage drains
    nbias. The pump's switch edges add charge (C, positive into nbias)
    once a cycle beyond its DC currents, spread over the reset here.
    Times and step are in seconds, currents in A.
    """
    cycles = _cycles(cycles)
    step = float(_finite(step, "step"))
    t_on = float(_finite(t_on, "t_on"))
    mismatch = float(_finite(mismatch, "mismatch"))
    leakage = float(_finite(leakage, "leakage"))
    charge = float(_finite(charge, "charge"))
    if t_on < 0 or t_on * p.f_ref >= 0.5:
        raise ModelError(f"reset on-time {t_on:.4e} s must be zero or positive and under half a period")
    if abs(mismatch) >= p.icp:
        raise ModelError("pump mismatch must be smaller than icp")
    if charge and t_on == 0:
        raise ModelError("switching charge needs a reset on-time to be delivered in")
    if p.dynamics.rational is None:
        raise ModelError("the event model needs rational dynamics")
    check_stable(p)

    events = _EventLoop(p)
    idle = -leakage / p.icp
    up = (p.icp + mismatch / 2 - leakage) / p.icp
    down = -(p.icp - mismatch / 2 + leakage) / p.icp
    reset = (mismatch + (charge / t_on if charge else 0.0) - leakage) / p.icp
    offset = -step * p.f_ref

    # The loop rests in lock until the first edge, and the divided phase
    # reaches cycle k at u + theta(u) + offset = k.
    now = min(0.0, step * p.f_ref)
    state = np.zeros(events.size)
    error = np.zeros(cycles)
    for k in range(cycles):
        if now > k:
            raise ModelError(f"reset of cycle {k - 1} runs past the next reference edge")
        if now + state[-1] + offset - k > 1e-12:
            raise ModelError(f"feedback edge {k} came before cycle {k} began (cycle slip)")

        # which edge comes first
        at_ref = events.advance(state, idle, k - now)
        if at_ref[-1] + offset >= 0:
            anchor, anchor_time = state, now
            def late(span):
                return anchor_time + span + events.advance(anchor, idle, span)[-1] + offset - k
            if late(0.0) >= 0:
                span = 0.0
            else:
                span = optimize.brentq(late, 0.0, k - anchor_time, xtol=1e-13)
            edge = anchor_time + span
            state = events.advance(anchor, idle, span)
            state = events.advance(state, down, k - edge)
            now = k
        else:
            def late(span):
                return span + events.advance(at_ref, up, span)[-1] + offset
            high = 0.125
            while late(high) < 0:
                if high >= 1:
                    raise ModelError(f"phase error reached a reference period in cycle {k} (cycle slip)")
                high = min(2 * high, 1.0)
            span = optimize.brentq(late, 0.0, high, xtol=1e-13)
            edge = k + span
            state = events.advance(at_ref, up, span)
            now = edge
        error[k] = (edge - k) / p.f_ref

        # PFD reset
        state = events.advance(state, reset, t_on * p.f_ref)
        now += t_on * p.f_ref

    index = np.arange(cycles)
    return StepResponse(index, index / p.f_ref, error)


# ------------------------------------------------------------------
# Noise by source, one-sided output phase PSD in rad^2/Hz
# ------------------------------------------------------------------

def reference_noise(p, f, l_ref_dbc=-150.0):
    """Reference phase noise given as L(f) in dBc/Hz."""
    f = _frequencies(f)
    s_ref = 2 * 10.0 ** (_psd(l_ref_dbc, f, "reference noise", signed=True) / 10)
    return s_ref * p.n**2 * np.abs(closed_loop(p, f)) ** 2


def pump_noise(p, f, s_i):
    """Pump output current noise s_i in A^2/Hz."""
    f = _frequencies(f)
    s_i = _psd(s_i, f, "pump noise")
    return s_i * (2 * np.pi * p.n / p.icp) ** 2 * np.abs(closed_loop(p, f)) ** 2


def oscillator_input_noise(p, f, s_v, sensitivity, dynamics=None):
    """Voltage noise s_v in V^2/Hz on a node of sensitivity in Hz/V."""
    f = _frequencies(f)
    s_v = _psd(s_v, f, "oscillator input noise")
    sensitivity = float(_finite(sensitivity, "sensitivity"))
    response = as_dynamics(dynamics).response(f)
    return s_v * (sensitivity / f) ** 2 * np.abs(response) ** 2 * np.abs(error_transfer(p, f)) ** 2


def resistor_noise(p, f, temperature):
    """Thermal noise of the loop resistor at temperature in K."""
    f = _frequencies(f)
    temperature = _positive(temperature, "temperature")
    s = 2j * np.pi * f
    divider = p.c1 / (p.c1 + p.c2 + s * p.r * p.c1 * p.c2)
    s_nbias = 4 * BOLTZMANN * temperature * p.r * np.abs(divider) ** 2
    return oscillator_input_noise(p, f, s_nbias, p.kv, p.dynamics)


def oscillator_noise(p, f, s_phi_vco):
    """Free-running oscillator phase noise in rad^2/Hz."""
    f = _frequencies(f)
    s_phi_vco = _psd(s_phi_vco, f, "oscillator noise")
    return s_phi_vco * np.abs(error_transfer(p, f)) ** 2


@dataclass(frozen=True)
class DeviceNoise:
    psd: np.ndarray              # A^2/Hz, [phase position, offset]
    psd_carrier: np.ndarray      # A^2/Hz at f0, [phase position]


def ring_phase_noise(f, f0, x, gamma, sources, stages):
    """Free-running ring phase noise in rad^2/Hz from the impulse sensitivity.

    Each device is taken as independent of the others, noise near every
    harmonic of f0 as equal to its value at f0, and every stage as alike,
    so the node's sum is multiplied by the number of stages.
    """
    f = _frequencies(f)
    f0 = _positive(f0, "f0")
    x = np.asarray(_finite(x, "phase positions"), dtype=float)
    gamma = np.asarray(_finite(gamma, "impulse sensitivity"), dtype=float)
    if x.ndim != 1 or len(x) < 16:
        raise ModelError(f"impulse sensitivity needs 16 or more phase positions, not {x.size}")
    if np.any(x < 0) or np.any(x >= 1) or np.any(np.diff(x) <= 0):
        raise ModelError("phase positions must increase strictly within [0, 1)")
    if gamma.shape != x.shape:
        raise ModelError("impulse sensitivity needs one value at each phase position")
    if int(stages) != stages or stages < 1:
        raise ModelError(f"stages must be a positive whole number, not {stages!r}")
    if len(sources) == 0:
        raise ModelError("ring phase noise needs one noise source or more")

    # Cycle means use periodic trapezoid weights, which are 1/n on an
    # even grid and follow the spacing otherwise.
    weight = (np.roll(x, -1) - np.roll(x, 1)) % 1.0 / 2
    weight = weight / np.sum(weight)

    total = np.zeros(f.shape)
    for number, source in enumerate(sources):
        if not isinstance(source, DeviceNoise):
            source = DeviceNoise(*source)
        offsets = _finite(source.psd, f"device {number} noise")
        carrier = _finite(source.psd_carrier, f"device {number} carrier noise")
        if offsets.shape != (len(x), f.size) or carrier.shape != x.shape:
            raise ModelError(f"device {number} noise must be [{len(x)}, {f.size}] with [{len(x)}] at the carrier")
        if np.any(offsets < 0) or np.any(carrier < 0):
            raise ModelError(f"device {number} holds a negative density")

        low = (weight * gamma) @ np.sqrt(offsets)
        folded = weight @ (gamma**2 * carrier) - (weight @ (gamma * np.sqrt(carrier))) ** 2
        total += low.reshape(f.shape) ** 2 + max(folded, 0.0)

    return stages * total / (2 * np.pi * f) ** 2


# ------------------------------------------------------------------
# Integrated jitter
# ------------------------------------------------------------------

def integrated_phase(f, s_phi, f_low=10e3, f_high=100e6):
    """Integral of s_phi from f_low to f_high in rad^2, power law between points."""
    f = _frequencies(f)
    s_phi = _psd(s_phi, f, "phase noise")
    f_low, f_high = _positive(f_low, "f_low"), _positive(f_high, "f_high")
    if f.ndim != 1 or f_low >= f_high:
        raise ModelError("integration needs a frequency array and f_low below f_high")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise ModelError(f"phase noise covers {f[0]:.4e} to {f[-1]:.4e} Hz, not {f_low:.4e} to {f_high:.4e} Hz")

    # clip to the band, ends interpolated log-log
    inside = (f > f_low) & (f < f_high)
    ends = np.array([f_low, f_high])
    with np.errstate(divide="ignore", invalid="ignore"):
        end_density = np.exp(np.interp(np.log(ends), np.log(f), np.log(s_phi)))
    end_density = np.where(np.isfinite(end_density), end_density, np.interp(ends, f, s_phi))
    freq = np.concatenate(([f_low], f[inside], [f_high]))
    dens = np.concatenate(([end_density[0]], s_phi[inside], [end_density[1]]))

    # S = A f^alpha on each segment, trapezoid where a density is zero
    f_a, f_b, s_a, s_b = freq[:-1], freq[1:], dens[:-1], dens[1:]
    ratio = f_b / f_a
    power_law = (s_a > 0) & (s_b > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        exponent = np.where(power_law, np.log(s_b / s_a) / np.log(ratio) + 1, 1.0)
        area = np.where(
            np.abs(exponent) < 1e-9,
            s_a * f_a * np.log(ratio),
            s_a * f_a * (ratio**exponent - 1) / exponent,
        )
    area = np.where(power_law, area, 0.5 * (s_a + s_b) * (f_b - f_a))
    return float(np.sum(area))


def jitter_rms_s(f, s_phi, f_out, f_low=10e3, f_high=100e6):
    """RMS jitter in s of an output at f_out with phase noise s_phi."""
    f_out = _positive(f_out, "f_out")
    return float(np.sqrt(integrated_phase(f, s_phi, f_low, f_high)) / (2 * np.pi * f_out))


def jitter_shares(f, sources, f_out, f_low=10e3, f_high=100e6):
    """RMS jitter in s of each named source, and their RSS total."""
    if len(sources) == 0:
        raise ModelError("no noise source")
    shares = {name: jitter_rms_s(f, s_phi, f_out, f_low, f_high) for name, s_phi in sources.items()}
    total = float(np.sqrt(sum(share**2 for share in shares.values())))
    return shares, total


# ------------------------------------------------------------------
# Pump code and spread over N
# ------------------------------------------------------------------

PUMP_CODES = range(1, 16)


def pick_pump_code(p, target_hz, unit=2e-6):
    """Pump code whose bandwidth lies nearest target_hz, and that bandwidth.

    Codes that make the loop unstable are passed over, and any other
    failure is raised.
    """
    target_hz = _positive(target_hz, "target bandwidth")
    unit = _positive(unit, "unit current")
    best = None
    for code in PUMP_CODES:
        try:
            bandwidth = bandwidth_hz(replace(p, icp=code * unit))
        except UnstableLoop:
            continue
        if best is None or abs(bandwidth - target_hz) < abs(best[1] - target_hz):
            best = (code, bandwidth)
    if best is None:
        raise UnstableLoop("every pump code gives an unstable loop")
    return best


def pump_code_table(template, kv_by_n, target_hz, unit=2e-6, dynamics_by_n=None):
    """Pump code for each N from its measured Kv in Hz/V."""
    table = {}
    for n, kv in kv_by_n.items():
        dynamics = template.dynamics if dynamics_by_n is None else dynamics_by_n[n]
        table[n] = pick_pump_code(replace(template, n=n, kv=kv, dynamics=dynamics), target_hz, unit)[0]
    return table


class LoopSpread(NamedTuple):
    least_bandwidth_hz: float
    greatest_bandwidth_hz: float
    greatest_peaking_db: float


def loop_spread(loops):
    """Least and greatest bandwidth and greatest peaking over loops."""
    loops = list(loops)
    if not loops:
        raise ModelError("no loop to judge")
    bandwidths = [bandwidth_hz(p) for p in loops]
    peakings = [peaking_db(p) for p in loops]
    return LoopSpread(min(bandwidths), max(bandwidths), max(peakings))
