# Loop plant around the control logic

import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import measure, timestep
from model.loop import LoopParameters

BANDS = 16
TRIM_STEPS = 16
LOCK_WINDOW = 0.5e-9

# far beyond the offset of a working pump, and short against the lock window
MAX_OFFSET = 0.2e-9


class PlantError(ValueError):
    pass


class MissingCurve(PlantError):
    """The loop closed on a band whose tuning curve was not given."""

    def __init__(self, band):
        super().__init__(f"band {band} has no tuning curve")
        self.band = band


@dataclass(frozen=True)
class Ladder:
    """Bands of the oscillator: each band's frequency at the preset vtune, and tuning curves.

    A band with its own curve uses it as it is. Any other band uses the shared curve scaled
    through its own frequency at the preset vtune, or fails when there is none.
    """

    preset: float
    centres: tuple
    curves: dict = field(default_factory=dict)
    shared: tuple = None

    def __post_init__(self):
        preset = measure._scalar(self.preset, "preset")
        centres = measure._vector(self.centres, "centres")
        if centres.size != BANDS:
            raise PlantError(f"a ladder needs {BANDS} band frequencies, got {centres.size}")
        if np.any(centres <= 0):
            raise PlantError("band frequencies must be positive")
        object.__setattr__(self, "preset", preset)
        object.__setattr__(self, "centres", tuple(float(value) for value in centres))
        built = {}
        for band, points in self.curves.items():
            if not 0 <= int(band) < BANDS:
                raise PlantError(f"curve for band {band}, outside 0 to {BANDS - 1}")
            built[int(band)] = _curve(points, f"band {band}")
        object.__setattr__(self, "_built", built)
        if self.shared is not None:
            shape = _curve(self.shared, "shared curve")
            object.__setattr__(self, "_shape", (shape, float(shape(preset))))

    def curve(self, band):
        """Frequency in Hz of one band as a callable of vtune."""
        if band in self._built:
            return self._built[band]
        if self.shared is None:
            raise MissingCurve(band)
        shape, at_preset = self._shape
        scale = self.centres[band] / at_preset

        def scaled(vtune):
            return scale * shape(vtune)
        return scaled


def _curve(points, name):
    try:
        vtune, frequency = points
        return timestep.oscillator_curve(vtune, frequency)
    except (TypeError, ValueError) as problem:
        raise PlantError(f"{name}: {problem}") from None


@dataclass(frozen=True)
class Pump:
    """Pump current Icp = I0 (1 + code/16), its polarity, the output's headroom and its static offset.

    The static offset (s) is the phase error, positive when the divided clock lags, at which the
    detector and pump give no net charge in a cycle.
    """

    unit: float
    polarity: float = 1.0
    low: float = 0.1
    high: float = 1.7
    offset: float = 0.0

    def __post_init__(self):
        if not measure._scalar(self.unit, "unit") > 0:
            raise PlantError("the pump's unit current must be positive")
        if self.polarity not in (1.0, -1.0):
            raise PlantError("the pump's polarity must be +1 or -1")
        if not self.low < self.high:
            raise PlantError("the pump's headroom window is empty")
        if not abs(measure._scalar(self.offset, "offset")) < MAX_OFFSET:
            raise PlantError(f"the pump's static offset must lie within {MAX_OFFSET * 1e9:g} ns")

    def current(self, code):
        return self.unit * (1 + code / TRIM_STEPS)


@dataclass
class Controls:
    """Outputs of the logic that the analog blocks obey."""

    bias_en: bool = False
    osc_en: bool = False
    band: int = 0
    trim: int = 0
    preset: bool = True
    hold: bool = False


class Plant:
    """Filter, oscillator, divider and detector, advanced from event to event.

    Times are in seconds from the plant's start. The caller gives the reference edges and the
    logic's controls, and the plant returns each divided edge. `pairs` holds the reference edge
    and phase error of every pair of edges that reset the detector. `early` follows the detector's
    lock window: UP, delayed by the window, is sampled when DN rises, and DN, delayed by the
    same window, when UP rises.

    The pump's own pulses start from the detector's edges, the UP pulse later by the pump's
    static offset when it is positive and the DN pulse later by its magnitude when it is negative,
    and end together once both have started. The net charge of a cycle is then Icp times the
    error less the offset, so the loop settles with the offset as its phase error.
    """

    def __init__(self, ladder, params, pump, window=LOCK_WINDOW, start_phase=0.0):
        if not isinstance(params, LoopParameters):
            raise PlantError("params must be LoopParameters")
        window = measure._scalar(window, "window")
        if window <= 0:
            raise PlantError("the lock window must be positive")
        start_phase = measure._scalar(start_phase, "start_phase")
        if not 0 <= start_phase < 1:
            raise PlantError("start_phase is a fraction of a divided period, from 0 to 1")
        self.ladder = ladder
        self.params = params
        self.pump = pump
        self.window = window
        self.n = params.n
        self.filter = timestep.LoopFilter(params)
        self.preset_state = self.filter.modes(ladder.preset)
        self.state = self.preset_state.copy()
        self.controls = Controls()
        self.time = 0.0
        self.start_phase = start_phase
        self.open_frequency = None
        self._oscillators = {}

        # divider: oscillator cycles left to the next divided edge
        self.running = False
        self.left = 0.0

        # detector, and the pump's pulses with their pending starts
        self.up = self.down = False
        self.pump_up = self.pump_down = False
        self.pump_up_at = self.pump_down_at = None
        self.up_time = self.down_time = 0.0
        self.sample_up = self.sample_down = False
        self.last_error = None
        self.pairs = []
        self.divided_edges = 0

    # controls

    def set_controls(self, controls):
        """Apply the logic's outputs from now on."""
        running = controls.bias_en and controls.osc_en
        if running and not self.running:
            self.left = self.n * (1.0 - self.start_phase)
        self.running = running
        self.controls = controls
        if self._preset():
            self.state = self.preset_state.copy()

    def open_loop(self, error, phase, reference):
        """Run the oscillator at N times the reference times (1 + error), whatever vtune does.

        The next divided edge falls phase divided periods after now.
        """
        self.open_frequency = self.n * reference * (1 + measure._scalar(error, "error"))
        self.left = self.n * (1.0 - measure._scalar(phase, "phase"))

    def _preset(self):
        return self.controls.preset or not self.controls.bias_en

    @property
    def vtune(self):
        return self.filter.vtune(self.state)

    @property
    def early(self):
        return self.sample_up or self.sample_down

    def frequency(self):
        """Oscillator frequency in Hz now."""
        if not self.running:
            return 0.0
        if self.open_frequency is not None:
            return self.open_frequency

        # while preset, each band runs at its own frequency at the preset vtune
        if self._preset():
            return self.ladder.centres[self.controls.band]
        return float(self._oscillator().frequency(self.vtune))

    def _oscillator(self):
        band = self.controls.band
        if band not in self._oscillators:
            self._oscillators[band] = timestep.Oscillator(self.ladder.curve(band), self.filter)
        return self._oscillators[band]

    # pump

    def _current(self):
        """Pump current into the filter, zero on hold, preset or past the output's headroom."""
        if self.controls.hold or self._preset():
            return 0.0
        current = self.pump.polarity * self.pump.current(self.controls.trim) * (self.pump_up - self.pump_down)
        node = float(self.filter.to_nodes[0] @ self.state)
        if (current > 0 and node >= self.pump.high) or (current < 0 and node <= self.pump.low):
            return 0.0
        return current

    # time

    def advance(self, limit):
        """Advance to the next divided edge, if it comes by limit, and return its time, or to limit."""
        limit = float(limit)
        if limit < self.time:
            raise PlantError(f"cannot step back from {self.time:.6g} s to {limit:.6g} s")

        # start each pending pump pulse at its own time, since it changes the current
        while (start := self._next_start()) is not None and start < limit:
            edge = self._advance(start)
            if edge is not None:
                return edge
            self._start_pulses()
        return self._advance(limit)

    def _next_start(self):
        pending = [time for time in (self.pump_up_at, self.pump_down_at) if time is not None]
        return min(pending) if pending else None

    def _start_pulses(self):
        if self.pump_up_at is not None and self.pump_up_at <= self.time:
            self.pump_up, self.pump_up_at = True, None
        if self.pump_down_at is not None and self.pump_down_at <= self.time:
            self.pump_down, self.pump_down_at = True, None
        self._pump_pair()

    def _advance(self, limit):
        span = limit - self.time
        current = self._current()

        if not self.running:
            self._move(current, span)
            return None

        # constant frequency while preset or open loop
        if self._preset() or self.open_frequency is not None:
            rate = self.frequency()
            if self.left <= rate * span:
                step = self.left / rate
                self._move(current, step)
                return self._divided_edge()
            self.left -= rate * span
            self._move(current, span)
            return None

        oscillator = self._oscillator()
        gained = oscillator.phase_advance(self.state, current, span)
        if gained < self.left:
            self.left -= gained
            self._move(current, span)
            return None
        step = oscillator.time_to(self.state, current, self.left, span)
        self._move(current, step)
        return self._divided_edge()

    def edge_within(self, span):
        """True when a divided edge comes within span from now, without moving the plant.

        A pump pulse that starts inside the span is left out, which moves the divided edge by far
        less than the picosecond in which the caller looks for it.
        """
        if not self.running or span < 0:
            return False
        if self._preset() or self.open_frequency is not None:
            return self.left <= self.frequency() * span
        return self._oscillator().phase_advance(self.state, self._current(), span) >= self.left

    def _move(self, current, span):
        if span > 0:
            if self._preset():
                self.state = self.preset_state.copy()
            else:
                self.state = self.filter.advance(self.state, current, span)
            self.time += span

    def _divided_edge(self):
        """DN rises: sample UP for the lock window, then reset both if UP is set."""
        self.left = float(self.n)
        self.divided_edges += 1
        if not self.down:
            self.sample_up = self.up and self.time - self.up_time > self.window
            self.down, self.down_time = True, self.time
            if not self.pump_down and self.pump_down_at is None:
                self.pump_down_at = self.time + max(-self.pump.offset, 0.0)
        self._pair()
        self._start_pulses()
        return self.time

    def reference_edge(self):
        """UP rises now: sample DN for the lock window, then reset both if DN is set."""
        if not self.up:
            self.sample_down = self.down and self.time - self.down_time > self.window
            self.up, self.up_time = True, self.time
            if not self.pump_up and self.pump_up_at is None:
                self.pump_up_at = self.time + max(self.pump.offset, 0.0)
        self._pair()
        self._start_pulses()

    def _pair(self):
        if self.up and self.down:
            self.last_error = self.down_time - self.up_time
            self.pairs.append((self.up_time, self.last_error))
            self.up = self.down = False

    def _pump_pair(self):
        if self.pump_up and self.pump_down:
            self.pump_up = self.pump_down = False


def _table(data, key, where):
    if key not in data:
        raise PlantError(f"{where} has no {key}")
    return data[key]


def _number(data, key, where):
    value = _table(data, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlantError(f"{where}: {key} must be a number, got {value!r}")
    return float(value)


def read_plant(path):
    """Ladder, loop parameters, pump and lock window from a plant file, TOML or JSON."""
    path = Path(path)
    if not path.is_file():
        raise PlantError(f"plant file {path} does not exist")
    try:
        if path.suffix == ".json":
            data = json.loads(path.read_text())
        else:
            data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, json.JSONDecodeError) as problem:
        raise PlantError(f"{path.name}: {problem}") from None
    return plant_from(data, path.name)


def plant_from(data, where):
    """Ladder, loop parameters, pump and lock window from the tables of a plant file."""
    if not isinstance(data, dict):
        raise PlantError(f"{where} holds no tables")
    oscillator = _table(data, "oscillator", where)
    centres = [value * 1e9 for value in _table(oscillator, "centres_ghz", where)]
    shared = None
    if "curve" in oscillator:
        curve = oscillator["curve"]
        shared = (_table(curve, "vtune_v", where), [value * 1e9 for value in _table(curve, "f_ghz", where)])
    curves = {}
    for band, curve in oscillator.get("curves", {}).items():
        if not str(band).isdigit():
            raise PlantError(f"{where}: curve for band {band!r}")
        curves[int(band)] = (_table(curve, "vtune_v", where), [value * 1e9 for value in _table(curve, "f_ghz", where)])
    if shared is None and not curves:
        raise PlantError(f"{where} has no tuning curve")
    try:
        ladder = Ladder(preset=_number(oscillator, "preset_v", where), centres=centres, curves=curves, shared=shared)
    except (TypeError, ValueError) as problem:
        raise PlantError(f"{where}: {problem}") from None

    loop = _table(data, "loop", where)
    values = {name: _number(loop, name, where) for name in ("r1", "c1", "c2", "r3", "c3", "cvt")}
    for name in ("rs", "cs"):
        if name in loop:
            values[name] = _number(loop, name, where)
    kvco = _number(loop, "kvco", where)
    if kvco == 0:
        raise PlantError(f"{where}: kvco must not be zero")
    offset = _number(loop, "pump_offset", where) if "pump_offset" in loop else 0.0
    try:
        pump = Pump(unit=_number(loop, "pump_unit", where), polarity=math.copysign(1.0, kvco), offset=offset)
    except PlantError as problem:
        raise PlantError(f"{where}: {problem}") from None
    try:
        params = LoopParameters(icp=pump.current(8), kvco=kvco, n=int(_number(loop, "n", where)), **values)
    except ValueError as problem:
        raise PlantError(f"{where}: {problem}") from None
    window = _number(data["detector"], "window", where) if "detector" in data else LOCK_WINDOW
    return ladder, params, pump, window
