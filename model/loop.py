# Linear loop model

import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg, optimize


@dataclass(frozen=True)
class LoopParameters:
    """Charge-pump loop parameters in SI units (A, Hz/V, ohm, F, Hz)."""

    icp: float
    kvco: float
    r1: float
    c1: float
    c2: float = 0.0
    r3: float = 0.0
    c3: float = 0.0
    cvt: float = 0.0
    rs: float = 0.0
    cs: float = 0.0
    n: int = 32
    fref: float = 100e6
    sampling_delay: bool = True

    def __post_init__(self):
        for name in ("icp", "kvco", "r1", "c1", "c2", "r3", "c3", "cvt", "rs", "cs", "n", "fref"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, got {value!r}")
        for name in ("icp", "r1", "c1", "n", "fref"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)}")
        for name in ("c2", "r3", "c3", "cvt", "rs", "cs"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative, got {getattr(self, name)}")
        if self.cs > 0 and self.rs <= 0:
            raise ValueError("a sense branch needs its series resistance rs")
        if self.kvco == 0:
            raise ValueError("kvco must not be zero")

    @property
    def c3_total(self):
        """Capacitance at vtune, C3 plus the oscillator's own."""
        return self.c3 + self.cvt

    @property
    def tref(self):
        """Reference period in s."""
        return 1.0 / self.fref

    @property
    def loop_constant(self):
        """Icp |Kvco| / N in 1/(s ohm), the gain that multiplies Z(s)/s."""
        return self.icp * abs(self.kvco) / self.n


def laplace(frequency):
    """Complex frequency s = j 2 pi f for f in Hz."""
    return 2j * np.pi * np.asarray(frequency, dtype=float)


def impedance(params, s):
    """Filter impedance Z(s) seen by the pump."""
    s = np.asarray(s, dtype=complex)
    c3 = params.c3_total
    series = s * params.c1 / (1 + s * params.r1 * params.c1)
    shunt = s * params.c2
    output = s * c3 / (1 + s * params.r3 * c3)
    sense = s * params.cs / (1 + s * params.rs * params.cs)
    return 1 / (series + shunt + output + sense)


def vtune_transfer(params, s):
    """Voltage transfer H3(s) from the pump node to vtune."""
    s = np.asarray(s, dtype=complex)
    return 1 / (1 + s * params.r3 * params.c3_total)


def open_loop_gain(params, s):
    """Open-loop gain G(s), with the pump's polarity following the sign of Kvco."""
    s = np.asarray(s, dtype=complex)
    detector = params.icp / (2 * np.pi)
    oscillator = 2 * np.pi * abs(params.kvco) / s
    gain = detector * impedance(params, s) * vtune_transfer(params, s) * oscillator / params.n
    if params.sampling_delay:
        gain = gain * np.exp(-s * params.tref / 2)
    return gain


def open_loop_phase_deg(params, frequency):
    """Phase of G(j 2 pi f) in degrees, unwrapped by summing its factors."""
    s = laplace(frequency)
    phase = np.degrees(np.angle(impedance(params, s)) + np.angle(vtune_transfer(params, s)))
    phase = phase - 90.0
    if params.sampling_delay:
        phase = phase - 360.0 * np.asarray(frequency) * params.tref / 2
    return phase


def crossover(params):
    """Unity-gain frequency of G in Hz."""
    def log_gain(frequency):
        return np.log(np.abs(open_loop_gain(params, laplace(frequency))))

    # bracket every crossing on a log grid
    grid = np.logspace(np.log10(params.fref) - 7, np.log10(params.fref) + 1, 4001)
    values = log_gain(grid)
    falling = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    rising = np.flatnonzero((values[:-1] <= 0) & (values[1:] > 0))
    if falling.size != 1 or rising.size != 0:
        raise ValueError(f"|G| crosses 1 {falling.size + rising.size} times, expected once")

    index = falling[0]
    return optimize.brentq(log_gain, grid[index], grid[index + 1], xtol=1e-9, rtol=1e-13)


def phase_margin(params):
    """Phase margin in degrees at the crossover."""
    return 180.0 + float(open_loop_phase_deg(params, crossover(params)))


def closed_loop(params, s):
    """Closed-loop transfer from reference phase to divided phase, G/(1+G)."""
    gain = open_loop_gain(params, s)
    return gain / (1 + gain)


def error_transfer(params, s):
    """Transfer from reference phase to phase error, 1/(1+G)."""
    return 1 / (1 + open_loop_gain(params, s))


def second_order_closed_form(params):
    """Crossover in Hz and phase margin in degrees of a loop with R1 and C1 alone and no delay."""
    if params.c2 != 0 or params.c3_total != 0 or params.sampling_delay:
        raise ValueError("the closed form holds only without C2, C3, Cvt and the sampling delay")

    # |G|^2 = K^2 (R1^2 + 1/(w C1)^2) / w^2 = 1 is a quadratic in w^2
    k = params.loop_constant
    b = (k * params.r1) ** 2
    w_squared = 0.5 * (b + math.sqrt(b * b + 4 * (k / params.c1) ** 2))
    w = math.sqrt(w_squared)
    return w / (2 * np.pi), math.degrees(math.atan(w * params.r1 * params.c1))


def pade_delay(delay, order):
    """Numerator and denominator of the Pade approximant of exp(-s delay), lowest power first."""
    k = np.arange(order + 1)
    terms = np.array([
        math.factorial(2 * order - i) * math.factorial(order)
        / (math.factorial(2 * order) * math.factorial(i) * math.factorial(order - i))
        for i in k]) * delay ** k
    return terms * (-1.0) ** k, terms


def _error_polynomials(params, pade_order):
    """Numerator and denominator of E(s) for a unit phase step, in powers of s Tref."""
    if params.cs > 0:
        raise ValueError("the closed-form step response has no sense branch; use the time-stepped model")
    P = np.polynomial.Polynomial
    t = params.tref
    c1, c2, c3 = params.c1 / t, params.c2 / t, params.c3_total / t
    r1, r3 = params.r1, params.r3

    # Z H3 = (1 + s R1 C1) / D, with every capacitance scaled by Tref
    zero = P([1, r1 * c1])
    pole = P([1, r3 * c3])
    admittance = P([0, 1]) * (c1 * pole + c2 * zero * pole + c3 * zero)
    if params.sampling_delay:
        numerator, denominator = pade_delay(0.5, pade_order)
        delay_numerator, delay_denominator = P(numerator), P(denominator)
    else:
        delay_numerator, delay_denominator = P([1]), P([1])

    # E = 1/(s (1 + G)) with G = K Tref Z H3 / (s Tref) times the delay
    k = params.loop_constant * t
    numerator = admittance * delay_denominator
    denominator = P([0, 1]) * admittance * delay_denominator + k * zero * delay_numerator
    return numerator.trim().coef, denominator.trim().coef


def phase_error_step(params, times, pade_order=6):
    """Linear phase error e(t)/e(0) after a phase step at t = 0 with the filter at rest."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)) or np.any(times < 0):
        raise ValueError("times must be a non-empty array of finite non-negative values")
    numerator, denominator = _error_polynomials(params, pade_order)

    # companion form of the strictly proper E(s), in units of Tref
    order = denominator.size - 1
    a = denominator[:-1] / denominator[-1]
    b = np.zeros(order)
    b[:numerator.size] = numerator / denominator[-1]
    state_matrix = np.zeros((order, order))
    state_matrix[1:, :-1] = np.eye(order - 1)
    state_matrix[:, -1] = -a
    output = np.zeros(order)
    output[-1] = 1.0

    # impulse response c exp(A t) b, stepped through the sorted times
    order_of_times = np.argsort(times)
    response = np.empty(times.size)
    transitions = {}
    state, previous = b, 0.0
    for index in order_of_times:
        tau = times[index] / params.tref
        key = round(tau - previous, 9)
        if key not in transitions:
            transitions[key] = linalg.expm(state_matrix * key)
        state = transitions[key] @ state
        previous += key
        response[index] = output @ state
    return response


def _closed_loop_db(params, frequency):
    return 20 * np.log10(np.abs(closed_loop(params, laplace(frequency))))


def _closed_loop_grid(params):
    """Log grid of |G/(1+G)| in dB up to half the reference, where the sampled loop ends."""
    grid = np.logspace(np.log10(params.fref) - 6, np.log10(params.fref / 2), 4001)
    return grid, _closed_loop_db(params, grid)


def closed_loop_bandwidth(params):
    """Highest frequency in Hz at which |G/(1+G)| falls through -3 dB."""
    level = 20 * math.log10(math.sqrt(0.5))
    grid, values = _closed_loop_grid(params)
    if values[0] < level:
        raise ValueError("the closed loop is below -3 dB at the lowest frequency")
    falling = np.flatnonzero((values[:-1] >= level) & (values[1:] < level))
    if falling.size == 0:
        raise ValueError("the closed loop never falls through -3 dB below half the reference")

    index = falling[-1]
    return optimize.brentq(lambda f: _closed_loop_db(params, f) - level, grid[index], grid[index + 1],
                           xtol=1e-9, rtol=1e-13)


def peaking_db(params):
    """Greatest |G/(1+G)| in dB, found on a log grid and refined about its peak."""
    grid, values = _closed_loop_grid(params)
    index = int(np.argmax(values))
    if index in (0, grid.size - 1):
        return float(max(values[index], 0.0))

    # refine between the neighbours of the grid's peak
    refined = optimize.minimize_scalar(lambda f: -_closed_loop_db(params, f), bounds=(grid[index - 1], grid[index + 1]),
                                       method="bounded", options={"xatol": grid[index] * 1e-9})
    return float(max(-refined.fun, values[index]))


def branch_admittances(params, s):
    """Admittances of the filter's branches at the pump node: R1-C1, C2, R3-C3 and the sense branch."""
    s = np.asarray(s, dtype=complex)
    c3 = params.c3_total
    return {
        "r1": s * params.c1 / (1 + s * params.r1 * params.c1),
        "c2": s * params.c2,
        "r3": s * c3 / (1 + s * params.r3 * c3),
        "rs": s * params.cs / (1 + s * params.rs * params.cs),
    }


def resistor_to_vtune(params, s, name):
    """Transfer to vtune from a noise voltage in series with filter resistor r1, r3 or rs, pump output open."""
    s = np.asarray(s, dtype=complex)
    branches = branch_admittances(params, s)
    if name not in ("r1", "r3", "rs"):
        raise ValueError(f"no filter resistor named {name!r}")
    z = impedance(params, s)
    h3 = vtune_transfer(params, s)

    # a source in R1 or in the sense branch drives the pump node through Z; one in R3 sits past it
    if name == "r3":
        return (1 - branches["r3"] * z) * h3
    return z * branches[name] * h3


def vtune_to_output(params, s):
    """Output phase in rad per volt of noise at vtune, inside the closed loop."""
    s = np.asarray(s, dtype=complex)
    return 2 * np.pi * abs(params.kvco) / s * error_transfer(params, s)
