# Time-stepped loop model

import math
from typing import NamedTuple

import numpy as np
from scipy import interpolate, linalg

from model import measure

GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(12)
REFERENCE_POINTS_PER_CYCLE = 1000
SLOPE_STEP = 1e-4
TIME_TOLERANCE = 1e-18


class Trajectory(NamedTuple):
    """Per reference edge: time in s, phase error in s (positive when divided lags), vtune in V."""

    times: np.ndarray
    errors: np.ndarray
    vtune: np.ndarray


def oscillator_curve(vtune_points, freq_points):
    """Oscillator frequency in Hz as a callable of vtune, a cubic spline through the points and linear beyond.

    The callable's `derivative` gives the local slope in Hz/V, continuous across the points.
    """
    vtune_points = measure._vector(vtune_points, "vtune_points", 2)
    freq_points = measure._vector(freq_points, "freq_points", 2)
    if vtune_points.size != freq_points.size:
        raise ValueError("vtune_points and freq_points must have equal lengths")
    order = np.argsort(vtune_points)
    vtune_points, freq_points = vtune_points[order], freq_points[order]
    if np.any(np.diff(vtune_points) <= 0):
        raise ValueError("vtune_points must be distinct")
    if np.any(freq_points <= 0):
        raise ValueError("freq_points must be positive")

    # A spline keeps the slope smooth between points. A monotone cubic would flatten it at each
    # point towards the smaller neighbouring chord, which understates the gain mid-window.
    inside = interpolate.CubicSpline(vtune_points, freq_points, bc_type="not-a-knot")
    slope = inside.derivative()
    low, high = vtune_points[0], vtune_points[-1]

    # Take a monotone cubic where the spline overshoots a flat end of monotone points, and refuse
    # points that turn over.
    check = slope(np.linspace(low, high, 64 * vtune_points.size))
    if not (np.all(check > 0) or np.all(check < 0)):
        steps = np.diff(freq_points)
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise ValueError("the tuning curve is not monotone between its points")
        inside = interpolate.PchipInterpolator(vtune_points, freq_points)
        slope = inside.derivative()
    low_slope, high_slope = float(slope(low)), float(slope(high))

    def curve(vtune):
        vtune = np.asarray(vtune, dtype=float)
        inner = inside(np.clip(vtune, low, high))
        below = freq_points[0] + low_slope * (vtune - low)
        above = freq_points[-1] + high_slope * (vtune - high)
        return np.where(vtune < low, below, np.where(vtune > high, above, inner))

    def derivative(vtune):
        vtune = np.asarray(vtune, dtype=float)
        return np.where(vtune < low, low_slope, np.where(vtune > high, high_slope, slope(np.clip(vtune, low, high))))

    curve.derivative = derivative
    curve.window = (float(low), float(high))
    return curve


def _phi1(x):
    """(exp(x) - 1)/x, equal to 1 at x = 0."""
    safe = np.where(x == 0.0, 1.0, x)
    return np.where(x == 0.0, 1.0, np.expm1(x) / safe)


def _phi2(x):
    """(exp(x) - 1 - x)/x^2, equal to 1/2 at x = 0."""
    small = np.abs(x) < 1e-4
    safe = np.where(small, 1.0, x)
    series = 0.5 + x / 6.0 + x * x / 24.0
    return np.where(small, series, (np.expm1(safe) - safe) / (safe * safe))


class LoopFilter:
    """Filter state equations C dx/dt = -G x + e i in modal form, exact for a constant pump current."""

    def __init__(self, params):
        pump_capacitance = params.c2
        three_nodes = params.r3 > 0 and params.c3_total > 0
        if params.r3 == 0:
            pump_capacitance += params.c3_total
        if pump_capacitance <= 0:
            raise ValueError("the time-stepped model needs capacitance at the pump node (C2, or C3 with R3 = 0)")

        # nodes: pump, C1, vtune, and the pump's sense branch where it has one
        g1 = 1.0 / params.r1
        if three_nodes:
            g3 = 1.0 / params.r3
            capacitance = [pump_capacitance, params.c1, params.c3_total]
            conductance = [[g1 + g3, -g1, -g3], [-g1, g1, 0.0], [-g3, 0.0, g3]]
        else:
            capacitance = [pump_capacitance, params.c1]
            conductance = [[g1, -g1], [-g1, g1]]
        output = len(capacitance) - 1
        self.sensed = params.cs > 0
        if self.sensed:
            gs = 1.0 / params.rs
            conductance = [row + [0.0] for row in conductance] + [[0.0] * len(capacitance) + [gs]]
            conductance[0][0] += gs
            conductance[0][-1] = conductance[-1][0] = -gs
            capacitance.append(params.cs)
        capacitance, conductance = np.array(capacitance), np.array(conductance)

        # symmetric form gives real modes, one of them the charge-holding zero mode
        scale = 1.0 / np.sqrt(capacitance)
        rates, vectors = linalg.eigh(scale[:, None] * conductance * scale[None, :])
        rates[rates < 1e-12 * rates.max()] = 0.0
        self.eigenvalues = -rates
        self.to_nodes = scale[:, None] * vectors
        self.from_nodes = vectors.T * np.sqrt(capacitance)[None, :]
        self.input = vectors[0, :] * scale[0]
        self.vtune_row = self.to_nodes[output, :]
        self.c1_row = self.to_nodes[1, :]
        self.sense_row = self.to_nodes[-1, :] if self.sensed else None

    def modes(self, voltage):
        """Modal state with every node at voltage."""
        return self.from_nodes @ np.full(self.from_nodes.shape[1], float(voltage))

    def modes_from(self, voltages):
        """Modal state from the voltages of the pump node, C1 and vtune, and the sense node if any."""
        voltages = measure._vector(voltages, "voltages", 2)
        expected = 4 if self.sensed else 3
        if voltages.size != expected:
            raise ValueError(f"expected {expected} node voltages, got {voltages.size}")
        count = self.from_nodes.shape[1]
        if count == 2 + self.sensed:
            voltages = np.delete(voltages, 2)
        return self.from_nodes @ voltages

    def advance(self, state, current, duration):
        """Modal state after duration with a constant pump current."""
        x = self.eigenvalues * duration
        return np.exp(x) * state + duration * _phi1(x) * self.input * current

    def vtune(self, state):
        """Voltage at vtune."""
        return float(self.vtune_row @ state)

    def sense_lag(self, state):
        """Voltage of C1 above the sense node, in V.

        C1 stands for the pump node without the pulses' ripple, which the sense branch is there to
        keep out of the servo.
        """
        if self.sense_row is None:
            raise ValueError("the filter has no sense branch")
        return float((self.c1_row - self.sense_row) @ state)

    def vtune_along(self, state, current, times):
        """vtune at each time after the state, with a constant pump current."""
        x = np.outer(times, self.eigenvalues)
        modal = np.exp(x) * state + times[:, None] * _phi1(x) * (self.input * current)
        return modal @ self.vtune_row

    def vtune_integral(self, state, current, duration):
        """Integral of vtune over duration, with a constant pump current."""
        x = self.eigenvalues * duration
        modal = duration * _phi1(x) * state + duration ** 2 * _phi2(x) * self.input * current
        return float(self.vtune_row @ modal)


class Oscillator:
    """Oscillator phase in cycles, integrated as an exact linear part plus a quadrature of the rest."""

    def __init__(self, curve, loop_filter):
        self.curve = curve
        self.filter = loop_filter
        self.slope = getattr(curve, "slope", None)

    def frequency(self, vtune):
        """Frequency in Hz, which must stay positive."""
        value = np.asarray(self.curve(vtune), dtype=float)
        if not np.all(np.isfinite(value)) or np.any(value <= 0):
            raise ValueError(f"oscillator frequency is not positive at vtune {vtune}")
        return value

    def phase_advance(self, state, current, duration):
        """Cycles gained over duration with a constant pump current."""
        if duration <= 0.0:
            return 0.0
        start = self.filter.vtune(state)
        integral = self.filter.vtune_integral(state, current, duration)

        # exact for a straight tuning curve
        if self.slope is not None:
            return float(self.frequency(start)) * duration + self.slope * (integral - start * duration)

        # linear part
        values = self.frequency(np.array([start, start - SLOPE_STEP, start + SLOPE_STEP]))
        slope = (values[2] - values[1]) / (2 * SLOPE_STEP)
        linear = values[0] * duration + slope * (integral - start * duration)

        # curvature by Gauss-Legendre quadrature
        times = 0.5 * duration * (GAUSS_NODES + 1.0)
        vtune = self.filter.vtune_along(state, current, times)
        residual = self.frequency(vtune) - values[0] - slope * (vtune - start)
        return linear + 0.5 * duration * float(GAUSS_WEIGHTS @ residual)

    def time_to(self, state, current, cycles, span):
        """Time within span at which the phase has gained the given cycles, by guarded Newton steps."""
        low, high = 0.0, span
        time = min(span, cycles / float(self.frequency(self.filter.vtune(state))))
        for _ in range(60):
            miss = self.phase_advance(state, current, time) - cycles
            if miss < 0:
                low = time
            else:
                high = time
            rate = float(self.frequency(self.filter.vtune(self.filter.advance(state, current, time))))
            step = time - miss / rate
            if abs(step - time) <= TIME_TOLERANCE:
                return min(max(step, low), high)
            if not low < step < high:
                step = 0.5 * (low + high)
            time = step
        raise RuntimeError("divided edge search did not converge")


def reference_edges(schedule, stop):
    """Rising reference edges from 0 to stop for a frequency schedule, the first at t = 0."""
    step = 1.0 / (REFERENCE_POINTS_PER_CYCLE * float(_evaluate(schedule, np.zeros(1))[0]))
    midpoints = (np.arange(int(math.ceil(stop / step)) + 1) + 0.5) * step
    frequency = _evaluate(schedule, midpoints)

    # integrate the phase cell by cell, then interpolate each whole cycle
    phase = np.concatenate(([0.0], np.cumsum(frequency * step)))
    cycles = np.arange(1, int(math.floor(phase[-1])) + 1)
    index = np.searchsorted(phase, cycles, side="left")
    fraction = (cycles - phase[index - 1]) / (phase[index] - phase[index - 1])
    edges = (index - 1 + fraction) * step
    return np.concatenate(([0.0], edges[edges <= stop]))


def _evaluate(schedule, times):
    """Call a frequency schedule on an array, one point at a time if it is not vectorized."""
    try:
        values = np.asarray(schedule(times), dtype=float)
    except (TypeError, ValueError):
        values = None
    if values is None or values.shape not in ((), times.shape):
        values = np.array([float(schedule(t)) for t in times])
    values = np.broadcast_to(values, times.shape)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("reference frequency must be finite and not negative")
    return values


def simulate(params, vtune, error, reference=None, duration=1.2e-6, curve=None,
             up_current=None, down_current=None, reset_width=0.0, watchdog=False, nodes=None, servo_gain=0.0,
             servo_overlap=0.0, offset=0.0):
    """Run the loop from a phase error (s, positive when divided lags) and return a Trajectory.

    The filter starts at rest at vtune, or from nodes, the voltages of the pump node, C1 and vtune.
    A non-zero servo_gain (A/V) adds that much DN current for each volt by which C1 stands above
    the sense node, as a pump servo that sees its output through the sense branch.
    That current flows while DN is on, and for servo_overlap after every reset, the time for which
    the real pump's DN stays on with UP. The matched currents of that overlap are left out.
    A static offset (s) is the error at which the detector and pump give no net charge. It moves
    the pulses' zero, and so every error, by that amount.
    """
    schedule = _schedule(params, reference)
    fref = float(_evaluate(schedule, np.zeros(1))[0])
    if fref <= 0:
        raise ValueError("the reference must be running at t = 0")
    tref = 1.0 / fref
    error = measure._scalar(error, "error")
    vtune = measure._scalar(vtune, "vtune")
    duration = measure._scalar(duration, "duration")
    offset = measure._scalar(offset, "offset")
    if abs(error) >= tref / 2 or abs(error - offset) >= tref / 2:
        raise ValueError(f"initial error {error:.3g} s must be within half a reference period")
    if duration <= 0:
        raise ValueError("duration must be positive")
    if curve is None:
        curve = _linear_curve(params.n * fref, params.kvco, vtune)
    up_current = measure._scalar(params.icp if up_current is None else up_current, "up_current")
    down_current = measure._scalar(params.icp if down_current is None else down_current, "down_current")
    reset_width = measure._scalar(reset_width, "reset_width")
    if up_current < 0 or down_current < 0 or reset_width < 0:
        raise ValueError("pump currents and the reset width must not be negative")
    servo_gain = measure._scalar(servo_gain, "servo_gain")
    servo_overlap = measure._scalar(servo_overlap, "servo_overlap")
    if servo_overlap < 0:
        raise ValueError("the servo's overlap must not be negative")
    polarity = math.copysign(1.0, params.kvco)

    loop_filter = LoopFilter(params)
    if servo_gain and not loop_filter.sensed:
        raise ValueError("a servo gain needs a filter with a sense branch")
    oscillator = Oscillator(curve, loop_filter)

    # run until the divided edge after the last reference edge is in
    stop = duration + 0.75 * tref
    edges = reference_edges(schedule, stop)

    # start with the filter at rest and the divided edge at the error that the detector sees
    seen = error - offset
    time = min(0.0, seen)
    state = loop_filter.modes(vtune) if nodes is None else loop_filter.modes_from(nodes)
    phase = -(seen - time) * float(oscillator.frequency(vtune))
    cycle = 0
    target = 0.0
    edge = 0
    up = down = hold = False
    reset_end = None
    overlap_end = None
    divided_since_reference = 0
    reference_times, reference_vtune, divided_times = [], [], []

    while time < stop:
        down_now = down_current
        if down and servo_gain:
            down_now = max(0.0, down_current + servo_gain * loop_filter.sense_lag(state))
        current = 0.0 if hold else polarity * (up_current * up - down_now * down)
        if overlap_end is not None and not hold:
            current -= polarity * servo_gain * loop_filter.sense_lag(state)

        # next scheduled event
        candidates = [time + tref / 2, stop]
        if edge < edges.size:
            candidates.append(edges[edge])
        if reset_end is not None:
            candidates.append(reset_end)
        if overlap_end is not None:
            candidates.append(overlap_end)
        next_time = max(min(candidates), time)
        span = next_time - time

        # divided edge inside the span
        divided = phase >= target
        if divided:
            span = 0.0
        else:
            gained = oscillator.phase_advance(state, current, span)
            if phase + gained >= target:
                divided = True
                span = oscillator.time_to(state, current, target - phase, span)

        state = loop_filter.advance(state, current, span)
        time = time + span if divided else next_time

        # divided edge sets DN
        if divided:
            phase = target
            divided_times.append(time)
            cycle += 1
            target = cycle * params.n
            down = True
            divided_since_reference += 1
            if watchdog and divided_since_reference >= 2:
                hold = True
        else:
            phase += gained
            if reset_end is not None and time >= reset_end:
                up = down = False
                reset_end = None
            if overlap_end is not None and time >= overlap_end:
                overlap_end = None

            # reference edge sets UP
            if edge < edges.size and time >= edges[edge]:
                reference_times.append(time)
                reference_vtune.append(loop_filter.vtune(state))
                edge += 1
                up = True
                divided_since_reference = 0
                hold = False

        # both set start the reset
        if up and down and reset_end is None:
            if reset_width > 0:
                reset_end = time + reset_width
            else:
                up = down = False
            if servo_gain and servo_overlap > 0:
                overlap_end = time + servo_overlap

    times = np.array(reference_times)
    keep = times <= duration
    if not divided_times:
        raise ValueError("the divided clock produced no edge")
    errors = measure.edge_offsets(times[keep], np.array(divided_times)) + offset
    return Trajectory(times[keep], errors, np.array(reference_vtune)[keep])


def _linear_curve(centre, kvco, vtune):
    """Oscillator frequency rising by Kvco per volt from the centre frequency at vtune."""
    def curve(value):
        return centre + kvco * (np.asarray(value, dtype=float) - vtune)
    curve.slope = kvco
    return curve


def _schedule(params, reference):
    """Reference frequency as a callable of time."""
    if reference is None:
        reference = params.fref
    if callable(reference):
        return reference
    value = measure._scalar(reference, "reference")
    return lambda t: np.full(np.shape(t), value) if np.ndim(t) else value


def settle_time(times, errors, threshold):
    """First time after which |error| stays below threshold."""
    times = measure._increasing(measure._vector(times, "times"), "times")
    errors = measure._vector(errors, "errors")
    if times.size != errors.size:
        raise ValueError("times and errors must have equal lengths")
    threshold = measure._scalar(threshold, "threshold")
    if threshold <= 0:
        raise ValueError("threshold must be positive")

    outside = np.flatnonzero(np.abs(errors) >= threshold)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        raise ValueError(f"the error never stays below {threshold:.3g}")
    return float(times[outside[-1] + 1])
