# Phase noise and jitter of the loop

import math
from dataclasses import dataclass, field

import numpy as np

from model import loop

BOLTZMANN = 1.380649e-23
JITTER_BAND = (10e3, 50e6)
KINDS = ("reference", "pump", "r1", "r3", "rs", "vtune", "oscillator", "output")


def _spectrum(values, name, size=None):
    """Finite, non-negative 1-D spectrum, optionally of a given length."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} must be a 1-D spectrum of two or more points")
    if size is not None and array.size != size:
        raise ValueError(f"{name} has {array.size} points, expected {size}")
    if not np.all(np.isfinite(array)) or np.any(array < 0):
        raise ValueError(f"{name} must be finite and not negative")
    return array


def offset_grid(low=1e3, high=1e9, points_per_decade=40):
    """Log grid of offset frequencies in Hz."""
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * points_per_decade)) + 1)


def thermal_voltage_psd(resistance, kelvin):
    """One-sided thermal noise 4kTR of a resistor in V^2/Hz."""
    if not resistance > 0 or not kelvin > 0:
        raise ValueError("resistance and temperature must be positive")
    return 4 * BOLTZMANN * kelvin * resistance


def edge_phase_psd(edge_jitter, rate):
    """One-sided phase PSD in rad^2/Hz of independent edges with rms jitter edge_jitter (s) at rate (Hz).

    Each edge is a sample of the phase 2 pi rate t, and a white sequence at rate spreads its
    variance over 0 to rate/2.
    """
    if not edge_jitter >= 0 or not rate > 0:
        raise ValueError("edge jitter must not be negative and the rate must be positive")
    return 2 * (2 * np.pi * rate * edge_jitter) ** 2 / rate


def switched_current_psd(frequency, psd_on, duty, white=None):
    """Pump noise current seen by the loop when the pump conducts for duty of each reference cycle.

    A slow source is multiplied by the duty's mean, so it keeps duty^2 of its density, while
    white noise folds back from every harmonic of the window and keeps duty of it. The part of
    psd_on above its white level (flicker) is treated as slow.
    """
    frequency = _spectrum(frequency, "frequency")
    psd_on = _spectrum(psd_on, "pump noise", frequency.size)
    if not 0 < duty <= 1:
        raise ValueError(f"duty must lie in (0, 1], got {duty}")
    white = float(psd_on[-1]) if white is None else float(white)
    if not white >= 0:
        raise ValueError("white level must not be negative")
    return duty ** 2 * psd_on + (duty - duty ** 2) * white


def isf_phase_psd(frequency, sensitivity, white, slow=None):
    """Free-running phase PSD in rad^2/Hz from one cyclostationary current source.

    sensitivity holds the phase shift per injected charge (rad/C) at equally spaced instants of
    the cycle, white the source's white density (A^2/Hz) at the same instants, and slow an
    array (instants x frequency) of its density below the carrier (flicker and other baseband
    noise). The white part folds onto the carrier through the ISF's rms value and gives 1/f^2;
    the slow part is weighted by the mean of sensitivity times its amplitude and keeps its own
    slope, so flicker gives 1/f^3 (Hajimiri and Lee, A general theory of phase noise in
    electrical oscillators).
    """
    frequency = _spectrum(frequency, "frequency")
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = _spectrum(white, "white density")
    if sensitivity.ndim != 1 or sensitivity.size != white.size or not np.all(np.isfinite(sensitivity)):
        raise ValueError("sensitivity and white density must be finite and of equal length")
    omega = 2 * np.pi * frequency
    result = np.mean(sensitivity ** 2 * white) / omega ** 2
    if slow is not None:
        slow = np.asarray(slow, dtype=float)
        if slow.shape != (white.size, frequency.size) or not np.all(np.isfinite(slow)) or np.any(slow < 0):
            raise ValueError("slow density must be finite, not negative, instants by frequencies")
        weighted = np.mean(sensitivity[:, None] * np.sqrt(slow), axis=0)
        result = result + weighted ** 2 / omega ** 2
    return result


@dataclass
class Source:
    """One noise source, its density at the point where it enters, and the block it belongs to."""

    name: str
    kind: str
    psd: np.ndarray
    block: str = ""
    note: str = ""

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"unknown source kind {self.kind!r}")
        self.psd = _spectrum(self.psd, f"density of {self.name}")
        if not self.block:
            self.block = self.name


def transfer(params, frequency, kind):
    """Squared magnitude of the transfer from a source of this kind to the output phase.

    reference: rad at the detector input, shaped by N H
    pump: A at the pump node, (2 pi / Icp) N H
    r1, r3, rs: series V of that filter resistor, through the filter to vtune, then Kvco and 1 - H
    vtune: V at vtune, Kvco and 1 - H
    oscillator: free-running rad of the oscillator, 1 - H
    output: rad added past the divider's tap, outside the loop
    """
    s = loop.laplace(frequency)
    if kind == "reference":
        gain = params.n * loop.closed_loop(params, s)
    elif kind == "pump":
        gain = 2 * np.pi / params.icp * params.n * loop.closed_loop(params, s)
    elif kind in ("r1", "r3", "rs"):
        gain = loop.resistor_to_vtune(params, s, kind) * loop.vtune_to_output(params, s)
    elif kind == "vtune":
        gain = loop.vtune_to_output(params, s)
    elif kind == "oscillator":
        gain = loop.error_transfer(params, s)
    elif kind == "output":
        gain = np.ones_like(s)
    else:
        raise ValueError(f"unknown source kind {kind!r}")
    return np.abs(gain) ** 2


@dataclass
class Budget:
    """Output phase noise of every source and the jitter it gives."""

    frequency: np.ndarray
    carrier: float
    output: dict = field(default_factory=dict)
    blocks: dict = field(default_factory=dict)

    @property
    def total(self):
        return np.sum(list(self.output.values()), axis=0)

    def jitter(self, source=None, block=None, band=JITTER_BAND):
        """rms jitter in s of one source, of one block's sources, or of all of them."""
        if source is not None and block is not None:
            raise ValueError("give a source or a block, not both")
        if source is not None:
            psd = self.output[source]
        elif block is not None:
            psd = np.sum([self.output[name] for name in self.blocks[block]], axis=0)
        else:
            psd = self.total
        return rms_jitter(self.frequency, psd, self.carrier, band)


def output_budget(params, frequency, sources, carrier):
    """Phase noise at the output of every source, referred through the loop."""
    frequency = _spectrum(frequency, "frequency")
    if not carrier > 0:
        raise ValueError("carrier must be positive")
    budget = Budget(frequency=frequency, carrier=carrier)
    for source in sources:
        if source.psd.size != frequency.size:
            raise ValueError(f"{source.name} has {source.psd.size} points on a grid of {frequency.size}")
        if source.name in budget.output:
            raise ValueError(f"two sources are named {source.name}")
        budget.output[source.name] = source.psd * transfer(params, frequency, source.kind)
        budget.blocks.setdefault(source.block, []).append(source.name)
    if not budget.output:
        raise ValueError("no noise source")
    return budget


def rms_jitter(frequency, psd, carrier, band=JITTER_BAND):
    """rms jitter in s of a one-sided phase PSD (rad^2/Hz) integrated over band at the carrier."""
    frequency = _spectrum(frequency, "frequency")
    psd = _spectrum(psd, "phase noise", frequency.size)
    low, high = band
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must increase")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"the grid {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover the band")

    # integrate in log frequency, interpolating the log density onto a fine grid
    fine = np.logspace(math.log10(low), math.log10(high), 4001)
    floor = np.finfo(float).tiny
    density = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(psd, floor))))
    density[np.interp(np.log(fine), np.log(frequency), psd) <= 0] = 0.0
    variance = np.trapezoid(density * fine, np.log(fine))
    return math.sqrt(variance) / (2 * np.pi * carrier)


def ssb_dbc(psd):
    """Single-sideband phase noise L(f) in dBc/Hz from a one-sided phase PSD."""
    return 10 * np.log10(np.maximum(np.asarray(psd, dtype=float), 1e-300) / 2)
