# Waveform measurements

import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall", "both")


def _vector(values, name, minimum=1):
    """Return values as a finite 1-D float array of at least `minimum` points."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _increasing(array, name, strict=False):
    """Raise unless array never decreases (or always increases when strict)."""
    steps = np.diff(array)
    if np.any(steps < 0) or (strict and np.any(steps == 0)):
        raise ValueError(f"{name} must be {'strictly ' if strict else ''}increasing")
    return array


def _waveform(t, v, minimum=2):
    """Check a sampled waveform and return it as two arrays."""
    t = _increasing(_vector(t, "t", minimum), "t")
    v = _vector(v, "v", minimum)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points and v has {v.size}")
    return t, v


def _scalar(value, name):
    """Return value as a finite float."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def _after(times, start):
    """Keep the times at or after start."""
    if start is None:
        return times
    return times[times >= _scalar(start, "start")]


def _wrap_degrees(angle):
    """Wrap an angle in degrees to (-180, 180]."""
    return angle - 360.0 * np.ceil((angle - 180.0) / 360.0)


def crossings(t, v, level=0.0, edge="rise"):
    """Times where v crosses level on the chosen edges, by linear interpolation."""
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")

    # find bracketing samples
    below = v < level
    rising = below[:-1] & ~below[1:]
    falling = ~below[:-1] & below[1:]
    if edge == "rise":
        index = np.flatnonzero(rising)
    elif edge == "fall":
        index = np.flatnonzero(falling)
    else:
        index = np.flatnonzero(rising | falling)

    # interpolate inside each bracket
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level=0.0, start=None):
    """Mean frequency in Hz from the rising crossings at or after start."""
    edges = _after(crossings(t, v, level, "rise"), start)
    if edges.size < 3:
        raise ValueError(f"frequency needs at least 3 rising crossings, found {edges.size}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_difference_deg(t, a, b, start=None):
    """Phase of b relative to a in degrees, wrapped to (-180, 180], positive when b lags."""
    t, a = _waveform(t, a)
    _, b = _waveform(t, b)
    edges_a = _after(crossings(t, a, 0.0, "rise"), start)
    edges_b = _after(crossings(t, b, 0.0, "rise"), start)
    if edges_a.size < 3:
        raise ValueError(f"a has {edges_a.size} rising crossings, needs at least 3")
    if edges_b.size < 1:
        raise ValueError("b has no rising crossing")
    period = (edges_a[-1] - edges_a[0]) / (edges_a.size - 1)

    # average each b edge against the last a edge before it on the unit circle
    previous = np.searchsorted(edges_a, edges_b, side="right") - 1
    used = previous >= 0
    if not np.any(used):
        raise ValueError("b has no rising crossing after the first one of a")
    delay = edges_b[used] - edges_a[previous[used]]
    angle = 2.0 * np.pi * delay / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float(_wrap_degrees(np.degrees(mean)))


def duty_cycle(t, v, level, start=None):
    """High time over period in percent, averaged over whole cycles at or after start."""
    rises = _after(crossings(t, v, level, "rise"), start)
    falls = _after(crossings(t, v, level, "fall"), start)
    if rises.size < 2:
        raise ValueError(f"duty cycle needs at least 2 rising crossings, found {rises.size}")

    # pair each cycle with the falling edge inside it
    first_fall = np.searchsorted(falls, rises[:-1], side="right")
    inside = first_fall < falls.size
    inside[inside] &= falls[first_fall[inside]] < rises[1:][inside]
    if not np.any(inside):
        raise ValueError("no falling crossing lies between two rising crossings")
    high = falls[first_fall[inside]] - rises[:-1][inside]
    period = rises[1:][inside] - rises[:-1][inside]
    return 100.0 * float(np.sum(high) / np.sum(period))


def kvco_fit(vtune, freq):
    """Slope df/dvtune in Hz/V at the middle of the points by a least-squares fit."""
    vtune = _vector(vtune, "vtune", 2)
    freq = _vector(freq, "freq", 2)
    if vtune.size != freq.size:
        raise ValueError(f"vtune has {vtune.size} points and freq has {freq.size}")
    degree = 2 if vtune.size >= 3 else 1
    if np.unique(vtune).size < degree + 1:
        raise ValueError(f"a degree {degree} fit needs {degree + 1} distinct vtune points")

    # fit about the middle so the linear term is the slope there
    middle = 0.5 * (vtune.min() + vtune.max())
    coefficients = np.polynomial.polynomial.polyfit(vtune - middle, freq, degree)
    return float(coefficients[1])


def edge_offsets(reference_edges, divided_edges):
    """For each reference edge, the nearest divided edge minus it (positive when divided lags)."""
    reference = _increasing(_vector(reference_edges, "reference_edges"), "reference_edges")
    divided = _increasing(_vector(divided_edges, "divided_edges"), "divided_edges")

    # compare the divided edges on each side
    after = np.clip(np.searchsorted(divided, reference), 0, divided.size - 1)
    before = np.clip(after - 1, 0, divided.size - 1)
    late = divided[after] - reference
    early = divided[before] - reference
    return np.where(np.abs(early) <= np.abs(late), early, late)


def phase_error_trajectory(t, reference, divided, level):
    """Rising edges of the reference and the phase error of the divided clock at each."""
    reference_edges = crossings(t, reference, level, "rise")
    divided_edges = crossings(t, divided, level, "rise")
    if reference_edges.size == 0:
        raise ValueError("reference has no rising crossing")
    if divided_edges.size == 0:
        raise ValueError("divided clock has no rising crossing")
    return reference_edges, edge_offsets(reference_edges, divided_edges)


def trajectory_difference(times_a, errors_a, times_b, errors_b, step):
    """Greatest |a - b| over a's times inside b's span, in percent of step."""
    times_a = _increasing(_vector(times_a, "times_a"), "times_a", strict=True)
    errors_a = _vector(errors_a, "errors_a")
    times_b = _increasing(_vector(times_b, "times_b", 2), "times_b", strict=True)
    errors_b = _vector(errors_b, "errors_b", 2)
    if times_a.size != errors_a.size or times_b.size != errors_b.size:
        raise ValueError("each trajectory needs as many errors as times")
    step = _scalar(step, "step")
    if step == 0.0:
        raise ValueError("step must not be zero")

    # compare only where both trajectories exist
    common = (times_a >= times_b[0]) & (times_a <= times_b[-1])
    if np.count_nonzero(common) < 2:
        raise ValueError("the trajectories share fewer than 2 reference cycles")
    interpolated = np.interp(times_a[common], times_b, errors_b)
    return 100.0 * float(np.max(np.abs(errors_a[common] - interpolated))) / abs(step)


def average_power(t, current, voltage):
    """Mean of current*voltage in W, with current positive when drawn from the supply (pass -i(vdd) from ngspice)."""
    t = _increasing(_vector(t, "t", 2), "t")
    current = _vector(current, "current", 2)
    voltage = _vector(voltage, "voltage", 2)
    if not t.size == current.size == voltage.size:
        raise ValueError("t, current and voltage must have equal lengths")
    span = t[-1] - t[0]
    if span <= 0.0:
        raise ValueError("t covers no time")
    power = np.trapezoid(current * voltage, t) / span
    if power <= 0.0:
        raise ValueError(f"mean power {power:.4g} W is not positive, so the current is missing or reversed")
    return float(power)


def read_wrdata(path, names):
    """Read an ngspice wrdata file (t, v1, t, v2, ...) into arrays keyed by names and "time"."""
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"names must be unique, non-empty and exclude 'time', got {names}")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"wrdata file {path} does not exist")

    # parse every non-blank line
    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"{path}:{number} has {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number} is not numeric: {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"wrdata file {path} holds no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} contains NaN or infinite values")

    # every vector must share one time axis
    time = table[:, 0]
    scale = max(float(np.max(np.abs(time))), 1e-30)
    for column in range(2, columns, 2):
        if np.max(np.abs(table[:, column] - time)) > 1e-9 * scale:
            raise ValueError(f"{path}: time column {column + 1} differs from the first")
    _increasing(time, f"time in {path}")

    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = table[:, 2 * index + 1]
    return result


def lock_error(errors, cycles):
    """Greatest |error| over the last `cycles` reference cycles."""
    errors = _vector(errors, "errors")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
    if errors.size < cycles:
        raise ValueError(f"errors holds {errors.size} cycles, fewer than the {cycles} asked for")
    return float(np.max(np.abs(errors[-cycles:])))


def window_slope(t, v, start, stop, minimum=10):
    """Least-squares slope of v in units per second over the samples from start to stop."""
    t, v = _waveform(t, v)
    start, stop = _scalar(start, "start"), _scalar(stop, "stop")
    if not stop > start:
        raise ValueError(f"stop {stop:.4g} s must come after start {start:.4g} s")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < minimum:
        raise ValueError(f"{np.count_nonzero(inside)} samples from {start:.4g} to {stop:.4g} s, "
                         f"needs at least {minimum}")
    times, values = t[inside], v[inside]
    if times[-1] - times[0] < 0.9 * (stop - start):
        raise ValueError(f"samples cover {times[-1] - times[0]:.4g} s of the {stop - start:.4g} s asked for")
    centred = times - times.mean()
    return float(np.dot(centred, values - values.mean()) / np.dot(centred, centred))


def edge_delays(t, source, target, level, cycles):
    """Delay from each of the last `cycles` rising crossings of source to the next rising crossing of target."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
    starts = crossings(t, source, level, "rise")
    ends = crossings(t, target, level, "rise")

    # pair every source edge with the first target edge after it, before the next source edge
    after = np.searchsorted(ends, starts)
    paired = after < ends.size
    starts, after = starts[paired], after[paired]
    delays = ends[after] - starts
    following = np.append(starts[1:], np.inf)
    delays = delays[ends[after] < following]
    if delays.size < cycles:
        raise ValueError(f"{delays.size} paired rising edges, fewer than the {cycles} asked for")
    return delays[-cycles:]


def input_skew(t, reference, reference_pin, divided, divided_pin, level, cycles):
    """Mean reference delay to its pin minus mean divided delay to its pin over the last cycles.

    Positive when the reference's path is the slower, which a loop that aligns the pins turns into
    a divided clock lagging by as much at the reading point.
    """
    reference_delays = edge_delays(t, reference, reference_pin, level, cycles)
    divided_delays = edge_delays(t, divided, divided_pin, level, cycles)
    return float(reference_delays.mean() - divided_delays.mean())


def high_widths(t, v, level):
    """Width of every whole pulse above level, from its rising to its falling crossing."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size == 0:
        raise ValueError("no rising crossing")
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    if count == 0:
        raise ValueError("no pulse ends after the first rising crossing")
    rises, falls = rises[:count], falls[:count]
    if np.any(falls < rises) or np.any(rises[1:] < falls[:-1]):
        raise ValueError("rising and falling crossings do not alternate")
    return falls - rises
