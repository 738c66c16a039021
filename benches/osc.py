#!/usr/bin/env python3
# Oscillator bench

import argparse
import itertools
import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.measure import crossings, phase_difference_deg, read_wrdata  # noqa: E402

LEVEL = "circuits/top/oscillator.sp"
LOADS = ("circuits/top/divider.sp", "circuits/top/outbuf.sp")
BANDS = tuple(range(16))
VTUNES = (0.4, 0.85, 1.3)
CURVE_POINTS = tuple(round(0.4 + 0.1 * k, 2) for k in range(10))
STEP = 6.25e-12
REST_STOP = 12e-9
REST_START = 8e-9
SWITCH_AT = 4e-9
SWITCH_STOP = 36e-9
SWITCH_START = 32e-9
RAMP_LOW = 0.35
RAMP_HIGH = 1.35
RAMP_SETTLE = 11e-9
RAMP_TIME = 25e-9
RAMP_FIT_HALF_WIDTH = 0.06
MIDDLE_WINDOW = (0.6, 1.1)
END_LOW = 0.4
END_HIGH = 1.3
END_STEP = 12e-9
END_HIGH_START = 16e-9
END_STOP = 20e-9
# Read the load near the pole that it sets with R1 and the shunt capacitance. At 25 MHz it read 15%
# lower, because the gates' bias resistors shunt the varactors' coupling capacitors.
LOAD_HZ = 10e6
LOAD_VPK = 0.01
LOAD_SETTLE = 12e-9
RIPPLE_HZ = 5e6
RIPPLE_VPP = 0.02
RIPPLE_SETTLE = 12e-9
MIN_SWING = 0.1
MODE_TOLERANCE = 0.003
TRIODE_LIMIT_V = 0.1
RESAMPLE_STEP = 0.5e-12
KIT_DEVICES = re.compile(r"sky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8|pfet_01v8_lvt|cap_var_lvt)$")

# switching devices of the cores, as (name, drain, source)
SWITCHES = (
    ("xm1a", "x1.ta_p", "x1.xcore.sa"),
    ("xm2a", "x1.ta_n", "x1.xcore.sa"),
    ("xm1b", "x1.tb_p", "x1.xcore.sb"),
    ("xm2b", "x1.tb_n", "x1.xcore.sb"),
)
WAVE_NODES = ("x1.a_p", "x1.a_n", "x1.b_p", "x1.b_n", "x1.ta_p", "x1.ta_n", "x1.tb_p", "x1.tb_n",
              "x1.xcore.sa", "x1.xcore.sb", "x1.ct_a", "x1.ct_b", "vtune", "outp", "outn")

# power-up run that gives each corner its own start state
POWER_UP_BAND = 0
POWER_UP_VTUNE = 0.35
POWER_UP_RAMP = 50e-9
POWER_UP_STEP = 20e-9
POWER_UP_TIME = 3e-6
POWER_UP_REST_V = 1e-3
POWER_UP_DRIVEN = {"0", "vdda", "vrest", "vserial", "en", "rst", "vtune", "vtune_in", "mode", "bank0", "bank1", "bank2"}
POWER_UP_GATE_LINES = {f"x1.xbank.{name}" for name in ("mode_b", "mode_on", "on0", "on1", "on2")}
POWER_UP_PER_LINE = 6
VARACTOR_INSIDE = re.compile(r"\.(p2|cg_int\d*)$")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    pass


def progress(text):
    print(text.replace(" = ", " at "), flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# measurements on waveforms

def _finite(values, name, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be {minimum} or more finite numbers")
    return array


def triode_share(t, drain, source, edges, limit=TRIODE_LIMIT_V):
    """Least share of a whole cycle, between consecutive edges, in which |drain - source| <= limit."""
    t = _finite(t, "t")
    drain = _finite(drain, "drain")
    source = _finite(source, "source")
    edges = _finite(edges, "edges")
    if not (t.size == drain.size == source.size):
        raise ValueError("t, drain and source must have equal lengths")
    if np.any(np.diff(t) <= 0) or np.any(np.diff(edges) <= 0):
        raise ValueError("t and edges must increase")
    edges = edges[(edges >= t[0]) & (edges <= t[-1])]
    if edges.size < 2:
        raise ValueError("triode share needs two edges inside the waveform")

    # resample evenly so that the solver's step sizes do not weight the count
    grid = np.arange(edges[0], edges[-1], RESAMPLE_STEP)
    near = np.abs(np.interp(grid, t, drain) - np.interp(grid, t, source)) <= limit
    cycle = np.searchsorted(edges, grid, side="right") - 1
    shares = np.bincount(cycle, weights=near, minlength=edges.size - 1) / np.bincount(cycle, minlength=edges.size - 1)
    return float(np.min(shares[: edges.size - 1]))


def stress_peak(values):
    """Greatest stress and its pair from {(a, b): volts}, or an error when a value is missing."""
    if not values:
        raise ValueError("no stress value")
    for pair, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"stress across {pair} is {value!r}")
    pair = max(values, key=values.get)
    return float(values[pair]), f"{pair[0]} to {pair[1]}"


def spur_dbc(edges, ripple_hz, start, stop):
    """Sideband at ripple_hz, relative to the carrier, from the phase of the output's rising crossings.

    A quadratic is fitted together with the ripple terms, so that a slow drift of the
    oscillator does not leak into the ripple bins.
    """
    edges = _finite(edges, "edges", 3)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 100:
        raise ValueError("too few cycles for the supply spur")
    if stop - start < 0.99 / ripple_hz:
        raise ValueError("the spur window must hold a whole ripple period")
    cycles = np.arange(edges.size)
    carrier_hz = (edges.size - 1) / (edges[-1] - edges[0])
    phase = 2 * np.pi * (cycles - carrier_hz * (edges - edges[0]))
    angle = 2 * np.pi * ripple_hz * edges
    span = (edges - edges.mean()) * ripple_hz
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(span), span, span ** 2])
    (cosine, sine, *_), *_ = np.linalg.lstsq(basis, phase, rcond=None)
    deviation = math.hypot(cosine, sine)
    return 20 * math.log10(deviation / 2), carrier_hz


def mode_error(phase_deg, switched_hz, rest_hz, tolerance=MODE_TOLERANCE):
    """True when a core pair runs in the wrong mode.

    phase_deg is core B against core A, with core B inverted in mode 0, so the right mode
    reads near 0 degrees and the wrong one near 180. The frequency must also match the
    band's run from rest within tolerance.
    """
    for name, value in (("phase", phase_deg), ("switched frequency", switched_hz), ("rest frequency", rest_hz)):
        if value is None or not math.isfinite(value):
            raise ValueError(f"{name} is missing")
    if rest_hz <= 0 or switched_hz <= 0:
        raise ValueError("frequencies must be positive")
    wrapped = (phase_deg + 180.0) % 360.0 - 180.0
    return abs(wrapped) > 90.0 or abs(switched_hz / rest_hz - 1) > tolerance


def cycle_frequency(t, signal, vtune, start):
    """Mid times, frequencies and mean vtune of every whole cycle after start."""
    edges = crossings(t, signal, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 20:
        raise ValueError("too few cycles")
    middle = 0.5 * (edges[1:] + edges[:-1])
    return middle, 1 / np.diff(edges), np.interp(middle, t, vtune)


def curve_at(volts, freqs, points, half_width=RAMP_FIT_HALF_WIDTH):
    """Frequency and slope at each point from a local quadratic fit of (volts, freqs)."""
    volts = _finite(volts, "volts", 3)
    freqs = _finite(freqs, "freqs", 3)
    if volts.size != freqs.size:
        raise ValueError("volts and freqs must have equal lengths")
    values, slopes = [], []
    for point in points:
        near = np.abs(volts - point) <= half_width
        if np.count_nonzero(near) < 5 or volts[near].min() > point or volts[near].max() < point:
            raise ValueError(f"too few cycles around {point} V")
        coefficients = np.polynomial.polynomial.polyfit(volts[near] - point, freqs[near], 2)
        values.append(float(coefficients[0]))
        slopes.append(float(coefficients[1]))
    return np.array(values), np.array(slopes)


def ramp_curve(volts, freqs, rising, points, half_width=RAMP_FIT_HALF_WIDTH):
    """Tuning curve from an up and down vtune ramp, the mean of both so that the lag cancels."""
    rising = np.asarray(rising, dtype=bool)
    volts = _finite(volts, "volts", 3)
    freqs = _finite(freqs, "freqs", 3)
    if rising.size != volts.size:
        raise ValueError("rising must match volts")
    up = curve_at(volts[rising], freqs[rising], points, half_width)
    down = curve_at(volts[~rising], freqs[~rising], points, half_width)
    return 0.5 * (up[0] + down[0]), 0.5 * (up[1] + down[1]), up[0] - down[0]


def band_summary(volts, freqs, slopes):
    """Edges, centre, v_centre and the slope there for one band."""
    volts = _finite(volts, "volts", 3)
    freqs = _finite(freqs, "freqs", 3)
    slopes = _finite(slopes, "slopes", 3)
    if np.any(np.diff(volts) <= 0):
        raise ValueError("volts must increase")
    low, high = float(freqs.min()), float(freqs.max())
    centre = 0.5 * (low + high)

    # place v_centre where the curve crosses the centre frequency
    sign = 1.0 if freqs[-1] >= freqs[0] else -1.0
    order = np.argsort(sign * freqs)
    v_centre = float(np.interp(sign * centre, sign * freqs[order], volts[order]))
    return {
        "f_low_hz": low,
        "f_high_hz": high,
        "f_centre_hz": centre,
        "v_centre_v": v_centre,
        "kvco_hz_v": float(np.interp(v_centre, volts, slopes)),
    }


def kvco_ratio(volts, slopes, window=MIDDLE_WINDOW):
    """Greatest over least Kvco at the curve's points inside the middle of the vtune window."""
    inside = [slope for volt, slope in zip(volts, slopes) if window[0] - 1e-9 <= volt <= window[1] + 1e-9]
    if len(inside) < 2:
        raise ValueError(f"fewer than two curve points from {window[0]} to {window[1]} V")
    if min(inside) <= 0:
        raise ValueError("a tuning curve that does not rise has no Kvco ratio")
    return max(inside) / min(inside)


def overlap_codes(summary):
    """Least overlap of adjacent bands, in steps between their centres.

    For bands k and k+1 the overlap is (f_high(k) - f_low(k+1)) / (centre(k+1) - centre(k)).
    A ladder that does not rise at some step counts as -1.
    """
    if len(summary) < 2:
        raise ValueError("overlap needs two bands or more")
    worst = math.inf
    bands = sorted(summary)
    for band, above_band in zip(bands[:-1], bands[1:]):
        this, above = summary[band], summary[above_band]
        step = above["f_centre_hz"] - this["f_centre_hz"]
        if step <= 0:
            progress(f"band ladder falls from band {band} to band {above_band}")
            return -1.0
        worst = min(worst, (this["f_high_hz"] - above["f_low_hz"]) / step)
    return worst


# netlist reading

def _subckts(text):
    cells, name = {}, None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            cells[name] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "lines": []}
        elif key == ".ends":
            name = None
        elif name:
            cells[name]["lines"].append([w.lower() for w in words])
    return cells


def _device_nodes(cells, cell, prefix, mapping, found):
    """Collect the terminal nodes of every 1.8 V kit device below cell, as bench vectors."""
    def net(node):
        if node in mapping:
            return mapping[node]
        return f"{prefix}.{node}" if prefix else node

    for words in cells[cell]["lines"]:
        if not words[0].startswith("x"):
            continue
        nets = [w for w in words[1:] if "=" not in w]
        model = nets[-1]
        if KIT_DEVICES.match(model):
            count = 3 if "cap_var" in model else 4
            found.append((f"{prefix}.{words[0]}", [net(n) for n in nets[:count]]))
        elif model in cells:
            inner = dict(zip(cells[model]["ports"], [net(n) for n in nets[:-1]]))
            _device_nodes(cells, model, f"{prefix}.{words[0]}", inner, found)


def stress_pairs(netlist, top_ports, level=ROOT / LEVEL):
    """Node pairs across every 1.8 V device in the oscillator, as (vector, vector)."""
    cells = _subckts(Path(netlist).read_text() + "\n" + Path(level).read_text())
    if "oscillator" not in cells:
        raise BenchError("oscillator level not found")
    mapping = dict(zip(cells["oscillator"]["ports"], top_ports))
    found = []
    _device_nodes(cells, "oscillator", "x1", mapping, found)
    if not found:
        raise BenchError("no 1.8 V device found in the oscillator")
    pairs = set()
    for _, nodes in found:
        for a, b in itertools.combinations(sorted(set(nodes)), 2):
            if a != b:
                pairs.add((a, b))
    return sorted(pairs)


# decks

TOP_PORTS = ["vdda", "0", "vtune", "en", "mode", "bank0", "bank1", "bank2", "ibo", "ibr", "iba", "ibb", "outp", "outn"]


def _level(bit):
    return "{vdd}" if bit else "0"


def split_level(folder):
    """Copy of the oscillator level with each tap buffer fed from a supply port of its own."""
    lines, taps = [], []
    for raw in (ROOT / LEVEL).read_text().splitlines():
        words = raw.split("$")[0].split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "osc_tap":
            name = f"vdd_{words[0][1:].lower()}"
            taps.append(name)
            raw = " ".join([words[0], name] + words[2:])
        lines.append(raw)
    if len(taps) != 2:
        raise BenchError(f"expected two tap buffers in the oscillator level, found {len(taps)}")
    text = "\n".join(lines)
    text = re.sub(r"^\.subckt oscillator (.*)$", lambda m: f".subckt oscillator_split {m.group(1)} {' '.join(taps)}",
                  text, count=1, flags=re.MULTILINE | re.IGNORECASE)
    text = re.sub(r"^\.ends oscillator\b", ".ends oscillator_split", text, count=1, flags=re.MULTILINE | re.IGNORECASE)
    path = Path(folder) / "oscillator_split.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "\n")
    return path, taps


def _supply(name, node, ripple):
    if ripple:
        return f"{name} {node} 0 sin({{vdd}} {RIPPLE_VPP / 2} {RIPPLE_HZ:g})"
    return f"{name} {node} 0 {{vdd}}"


def deck(header, netlist, level, taps, title, band, vtune_source, stop, pairs=(), start_mode=None, ripple=False,
         extra_vectors=(), through_filter=False, nodeset=None, step=STEP):
    """One oscillator run, fed by the bias block and loaded by the divider and output buffer.

    With through_filter the source drives the loop filter's input (node vtune_in) and the
    oscillator sees the filter's output, with the wire of the PLL level, as in the loop.
    """
    mode, bank = band >> 3, band & 7
    start_band = band if start_mode is None else (start_mode << 3) | bank
    if start_mode is None or start_mode == mode:
        mode_source = f"vmode mode 0 {_level(mode)}"
    else:
        first, last = _level(start_mode), _level(mode)
        mode_source = f"vmode mode 0 pwl(0 {first} {SWITCH_AT:.4g} {first} {SWITCH_AT + 0.1e-9:.4g} {last})"
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {level}",
    ]
    lines += [f".include {ROOT / name}" for name in LOADS]
    lines += [
        "",
        "* supplies: oscillator, tap buffers, the rest of the analog blocks, and the serializer's own",
        _supply("vosc", "vdda", ripple),
    ]
    lines += [_supply(f"v{name}", name, ripple) for name in taps]
    lines += [
        _supply("vrest", "vrest", ripple),
        "vserial vserial 0 {vdd}",
        "",
        "* controls",
        "ven en 0 {vdd}",
        "vrst rst 0 {vdd}",
        mode_source,
    ]
    if through_filter:
        lines += [
            f"vt vtune_in 0 {vtune_source}",
            "xfilter vtune_in vtune 0 lpf",
            "cwire_vtune vtune 0 15f $ 150 um, filter to varactors",
        ]
    else:
        lines.append(f"vt vtune 0 {vtune_source}")
    lines += [f"vb{k} bank{k} 0 {_level((bank >> k) & 1)}" for k in range(3)]
    lines += [
        "",
        "* bias block, oscillator and its loads",
        "xbias vrest 0 en ibo iba ibb ibd ibc ibx ibcp ibr bias",
        "x1 " + " ".join(TOP_PORTS + taps) + " oscillator_split",
        "xdiv vrest 0 outp outn div rst ibd ibc divider",
        "xout vrest 0 outp outn clkp clkn ibx outbuf",
        "xser 0 vserial clkp clkn serializer_load",
        "cwire_osc_p outp 0 10f $ 100 um, tap buffer to output buffer",
        "cwire_osc_n outn 0 10f $ 100 um",
        "",
        "* start from rest with a 250 fC kick, as noise would",
        "ikick 0 x1.a_p pwl(0 0 0.2n 0 0.25n 5m 0.3n 0)",
        f".include {nodeset if nodeset is not None else corner_state(header, netlist, level, taps)}",
        ".nodeset " + " ".join(f"v(x1.xbank.{node})={level:.3f}" for node, level in _gate_lines(start_band).items()),
        "",
        "* allow 1000 Newton iterations for the operating point, because a mismatch sample of the pump bench needed",
        "* more than the default 100 from the tt start state and fell back to gmin stepping",
        ".option method=trap bypass=1 itl1=1000",
        ".control",
        "set num_threads=1",
        f"tran {step:g} {stop:g} 0 {step:g}",
    ]
    if pairs:
        for index, (a, b) in enumerate(pairs):
            lines.append(f"let stress{index} = vecmax(abs({_node(a)} - {_node(b)}))")
        lines.append("print " + " ".join(f"stress{index}" for index in range(len(pairs))) + " > stress.txt")
    vectors = [f"v({node})" for node in WAVE_NODES] + [f"i(v{name})" for name in ["osc"] + taps] + list(extra_vectors)
    if through_filter:
        vectors.append("v(vtune_in)")
    lines += [
        "wrdata wave.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def power_up_deck(header, netlist, level, taps):
    """The bench's deck of band 0 at 0.35 V, powered up from zero in Gear steps that keep the tank at rest.

    Every source ramps from zero with its supply, so the run needs no operating point, and the bias
    start-up circuits find their state as on the chip. Steps of 20 ns damp the tank, so the cores stay
    at their unstable rest point while the bias, regulator and enable windows settle.
    """
    text = deck(header, netlist, level, taps, "oscillator power-up", POWER_UP_BAND, f"{POWER_UP_VTUNE}",
                POWER_UP_TIME, nodeset="")
    text = re.sub(r"^(v\w+ \S+ 0) (\{vdd\}|[0-9.]+)$", lambda m: f"{m.group(1)} pwl(0 0 {POWER_UP_RAMP:g} {m.group(2)})",
                  text, flags=re.MULTILINE)
    text = re.sub(r"^(ikick .*|\.include $|\.nodeset .*)$", "", text, flags=re.MULTILINE)
    text = text.replace(".option method=trap", ".option method=gear")
    control = re.compile(r"^\.control$.*?^\.endc$", re.MULTILINE | re.DOTALL)
    analysis = (f".control\nset num_threads=1\nset filetype=ascii\n"
                f"tran {POWER_UP_STEP:g} {POWER_UP_TIME:g} {POWER_UP_TIME - 3 * POWER_UP_STEP:g} {POWER_UP_STEP:g} uic\n"
                "write power_up.raw\n.endc")
    if not control.search(text):
        raise BenchError("the bench's deck has no control block")
    return control.sub(lambda _: analysis, text)


def last_point(path):
    """Every vector's value at the last point of an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise BenchError(f"{path.name} is no ASCII raw file") from None
    names = [line.split()[1].lower() for line in lines[first:first + count]]
    fields = " ".join(lines[start:]).split()
    if count < 2 or len(fields) < count + 1 or len(fields) % (count + 1):
        raise BenchError(f"{path.name}: {len(fields)} values do not fill points of {count} variables")
    values = {}
    for name, text in zip(names, fields[-count:]):
        try:
            values[name] = float(text)
        except ValueError:
            raise BenchError(f"{path.name}: unreadable value for {name}: {text!r}") from None
    return values


def rest_nodes(values, taps):
    """Node voltages of the power-up's last point that a start state may set.

    Driven nodes, the bank's gate lines and the divider, which change with the band and the divider's
    state, are left out, as are branch currents and the kit varactor's inner nodes. Those follow vtune, and
    at ff a deck that held vtune at 0.85 V needed gmin stepping against their power-up level of 0.35 V.
    """
    skip = POWER_UP_DRIVEN | POWER_UP_GATE_LINES | set(taps)
    nodes = {}
    for name, value in values.items():
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if name in skip or name == "time" or name.startswith("xdiv.") or VARACTOR_INSIDE.search(name) or "#" in name \
                or "(" in name:
            continue
        if not math.isfinite(value):
            raise BenchError(f"power-up: {name} is not finite")
        nodes[name] = value
    for positive, negative in (("x1.a_p", "x1.a_n"), ("x1.b_p", "x1.b_n")):
        if positive not in nodes or negative not in nodes:
            raise BenchError(f"power-up: no value for {positive} or {negative}")
        if abs(nodes[positive] - nodes[negative]) > POWER_UP_REST_V:
            raise BenchError(f"power-up: the tank is not at rest, {positive} and {negative} differ by "
                             f"{1e3 * abs(nodes[positive] - nodes[negative]):.1f} mV")
    return nodes


def nodeset_text(nodes, corner):
    names = sorted(nodes)
    lines = [f"* oscillator start state at {corner}, from the bench's power-up run"]
    for start in range(0, len(names), POWER_UP_PER_LINE):
        lines.append(".nodeset " + " ".join(f"v({name})={nodes[name]:.6g}"
                                            for name in names[start:start + POWER_UP_PER_LINE]))
    return "\n".join(lines) + "\n"


_STATES = {}
_STATES_LOCK = threading.Lock()


def corner_state(header, netlist, level, taps):
    """Start-state file of this corner, made once by a power-up run beside the split level."""
    key = (str(header), str(netlist))
    with _STATES_LOCK:
        if key not in _STATES:
            folder = Path(level).parent
            progress(f"powering up the oscillator for this corner's start state in {folder / 'power_up'}")
            place = run(folder, "power_up", power_up_deck(header, netlist, level, taps))
            nodes = rest_nodes(last_point(place / "power_up.raw"), taps)
            path = place / "start_state.sp"
            path.write_text(nodeset_text(nodes, os.environ.get("SIGNOFF_CORNER", "this corner")))
            progress(f"start state of {len(nodes)} nodes written to {path}")
            _STATES[key] = path
        return _STATES[key]


def _gate_lines(band):
    """Levels of the bank's gate lines in a band, for the start state."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    mode, bank = band >> 3, band & 7
    lines = {"mode_b": vdd * (1 - mode), "mode_on": vdd * mode}
    lines.update({f"on{k}": vdd * (1 - ((bank >> k) & 1)) for k in range(3)})
    return lines


def _node(name):
    return "0" if name == "0" else f"v({name})"


def wave_names(taps, extra=(), through_filter=False):
    names = list(WAVE_NODES) + [f"i_{name}" for name in ["osc"] + taps] + list(extra)
    return names + ["vtune_in"] if through_filter else names


def run(folder, name, text):
    """Write and run one deck, and fail on any ngspice error or on gmin or source stepping."""
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    (place / ".spiceinit").write_text(SPICEINIT)
    (place / "deck.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(place.resolve()))
    with open(place / "deck.log", "w") as handle:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, env=env,
                              stdout=handle, stderr=subprocess.STDOUT)
    log = (place / "deck.log").read_text(errors="replace")
    if proc.returncode != 0 or re.search(r"^\s*(error|fatal)|timestep too small|singular matrix|out of range",
                                         log, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed in {place} (exit {proc.returncode})")
    if re.search(r"gmin stepping|source stepping", log, re.IGNORECASE):
        raise BenchError(f"the operating point of {place} needed gmin or source stepping")
    return place


def read_stress(place, pairs):
    """Stress of every pair from the run's stress.txt."""
    path = Path(place) / "stress.txt"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*stress(\d+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{path} is garbled") from None
    if sorted(found) != list(range(len(found))):
        raise BenchError(f"{path} misses some pairs")
    values = [found[k] for k in sorted(found)]
    if len(values) != len(pairs):
        raise BenchError(f"{path} holds {len(values)} values for {len(pairs)} pairs")
    return dict(zip(pairs, values))


# runs

class Setup:
    """Paths, the split level and the stress pairs that every run of a corner shares."""

    def __init__(self, header, netlist, folder):
        self.header, self.netlist = str(header), str(netlist)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.level, self.taps = split_level(self.folder)
        self.pairs = stress_pairs(netlist, TOP_PORTS)

    def deck(self, title, band, vtune_source, stop, **options):
        return deck(self.header, self.netlist, self.level, self.taps, title, band, vtune_source, stop, **options)

    def wave(self, place, extra=(), through_filter=False):
        return read_wrdata(Path(place) / "wave.txt", wave_names(self.taps, extra, through_filter))


def _core_signals(data, mode):
    core_a = data["x1.a_p"] - data["x1.a_n"]
    core_b = data["x1.b_p"] - data["x1.b_n"]
    if mode == 0:
        core_b = -core_b
    return core_a, core_b


def settled(t, data, mode, start, stop=None):
    """Frequency, inter-core phase, swings, switching class and tap level between start and stop."""
    stop = t[-1] if stop is None else stop
    core_a, core_b = _core_signals(data, mode)
    window = (t >= start) & (t <= stop)
    swing_a = float(np.ptp(core_a[window])) / 2
    swing_b = float(np.ptp(core_b[window])) / 2
    if min(swing_a, swing_b) < MIN_SWING:
        raise BenchError(f"oscillation not sustained (core swings {swing_a:.3f} and {swing_b:.3f} V)")

    # compare the pairs' swing with the tank's, which shows that the pairs sit on the inner taps
    taps_a = data["x1.ta_p"] - data["x1.ta_n"]
    taps_b = data["x1.tb_p"] - data["x1.tb_n"]
    tap_ratio = max(float(np.ptp(taps_a[window])) / 2 / swing_a, float(np.ptp(taps_b[window])) / 2 / swing_b)

    # least deep-triode share of the four switching devices, cycle by cycle
    shares = {}
    for name, drain, source in SWITCHES:
        core = core_a if name.endswith("a") else core_b
        edges = crossings(t, core, 0.0, "rise")
        edges = edges[(edges >= start) & (edges <= stop)]
        shares[name] = triode_share(t, data[drain], data[source], edges)
    output = data["outp"] - data["outn"]
    edges = crossings(t, output, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise BenchError("too few output cycles")
    return {
        "f_hz": (edges.size - 1) / (edges[-1] - edges[0]),
        "phase_deg": phase_difference_deg(t[window], core_a[window], core_b[window]),
        "swing_a_v": swing_a,
        "swing_b_v": swing_b,
        "tap_ratio": tap_ratio,
        "triode_share": min(shares.values()),
        "triode_device": min(shares, key=shares.get),
        "tap_low_v": float(min(data[n][window].min() for n in ("x1.ta_p", "x1.ta_n", "x1.tb_p", "x1.tb_n"))),
        "vct_v": float(np.mean(0.5 * (data["x1.ct_a"][window] + data["x1.ct_b"][window]))),
    }


def _power(t, current, voltage, start):
    window = t >= start
    values = -current[window] * voltage
    span = t[window]
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span)) / (span[-1] - span[0]))


def static_run(setup, band, vtune, start_mode=None):
    """One run from rest (or from the other mode) at a fixed vtune, with its stress."""
    if start_mode is None:
        name, stop, start = f"band{band:02d}_v{vtune:.2f}", REST_STOP, REST_START
    else:
        name, stop, start = f"band{band:02d}_switched", SWITCH_STOP, SWITCH_START
    text = setup.deck(f"oscillator band {band} {name}", band, f"{vtune:.4f}", stop, pairs=setup.pairs,
                      start_mode=start_mode, through_filter=True)
    place = run(setup.folder, name, text)
    data = setup.wave(place, through_filter=True)
    try:
        result = settled(data["time"], data, band >> 3, start)
    except (BenchError, ValueError) as error:
        raise BenchError(f"{name}: {error}") from None
    result["vpeak_v"], result["vpeak_pair"] = stress_peak(read_stress(place, setup.pairs))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if math.isfinite(vdd):
        result["power_w"] = {name: _power(data["time"], data[f"i_{name}"], vdd, start) for name in ["osc"] + setup.taps}
    return result


def measure_bands(header, netlist, folder, bands=BANDS, vtunes=VTUNES, jobs=2, switch=True, switch_vtune=0.85):
    """Run every band from rest at each vtune, and from the other mode at switch_vtune, and measure them."""
    setup = Setup(header, netlist, folder)
    work = [(band, vtune, None) for band in bands for vtune in vtunes]
    if switch:
        work += [(band, switch_vtune, 1 - (band >> 3)) for band in bands]

    def one(job):
        band, vtune, start_mode = job
        result = static_run(setup, band, vtune, start_mode)
        label = "after the mode switch" if start_mode is not None else f"at {vtune:.2f} V"
        progress(f"band {band} {label}: {result['f_hz'] / 1e9:.4f} GHz, phase {result['phase_deg']:.2f} deg, "
                 f"triode share {result['triode_share']:.3f}")
        return job, result

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(one, work))
    results = {band: {"rest": {}, "switched": None} for band in bands}
    for (band, vtune, start_mode), result in done:
        if start_mode is None:
            results[band]["rest"][vtune] = result
        else:
            results[band]["switched"] = result
    return results


def end_run(setup, band):
    """Start a band from rest at the low end of the window, then step vtune to the high end.

    The step reaches the varactors through the filter within a nanosecond, but their coupling
    capacitors share it, and the gate bias takes back about 5% of it over 57 ns. The high end is
    therefore read up to about 0.05% low, which errs on the safe side for the range and the overlap.
    """
    source = f"pwl(0 {END_LOW} {END_STEP:.4e} {END_LOW} {END_STEP + 0.1e-9:.4e} {END_HIGH})"
    name = f"band{band:02d}_ends"
    place = run(setup.folder, name, setup.deck(f"oscillator band {band} window ends", band, source, END_STOP,
                                               pairs=setup.pairs, through_filter=True))
    data = setup.wave(place, through_filter=True)
    t = data["time"]
    try:
        low = settled(t, data, band >> 3, REST_START, END_STEP)
        high = settled(t, data, band >> 3, END_HIGH_START)
    except (BenchError, ValueError) as error:
        raise BenchError(f"{name}: {error}") from None
    low["vpeak_v"], low["vpeak_pair"] = stress_peak(read_stress(place, setup.pairs))
    high["vpeak_v"], high["vpeak_pair"] = low["vpeak_v"], low["vpeak_pair"]
    return {"low": low, "high": high}


def ramp_run(setup, band):
    """Start a band from rest at the low end, then ramp vtune up and down across the window."""
    turn = RAMP_SETTLE + RAMP_TIME
    stop = turn + RAMP_TIME
    source = (f"pwl(0 {RAMP_LOW} {RAMP_SETTLE:.4e} {RAMP_LOW} {turn:.4e} {RAMP_HIGH} {stop:.4e} {RAMP_LOW})")
    name = f"band{band:02d}_ramp"
    place = run(setup.folder, name, setup.deck(f"oscillator band {band} vtune ramp", band, source, stop,
                                               pairs=setup.pairs, through_filter=True))
    data = setup.wave(place, through_filter=True)
    t = data["time"]
    try:
        rest = settled(t, data, band >> 3, REST_START, RAMP_SETTLE)
        whole = settled(t, data, band >> 3, REST_START)
        core_a, _ = _core_signals(data, band >> 3)
        # Read vtune at the filter's input, because vtune itself carries the varactors' ripple at
        # 2 f0, and a sample taken at the same phase every cycle is biased by it.
        middle, freqs, volts = cycle_frequency(t, core_a, data["vtune_in"], RAMP_SETTLE)
        inside = middle <= stop
        values, slopes, lag = ramp_curve(volts[inside], freqs[inside], middle[inside] < turn, CURVE_POINTS)
    except (BenchError, ValueError) as error:
        raise BenchError(f"{name}: {error}") from None
    whole["vpeak_v"], whole["vpeak_pair"] = stress_peak(read_stress(place, setup.pairs))
    return {"rest": rest, "whole": whole, "vtune_v": list(CURVE_POINTS), "f_hz": values.tolist(),
            "kvco_hz_v": slopes.tolist(), "lag_hz": lag.tolist(),
            "cycles": (volts[inside], freqs[inside], middle[inside] < turn)}


def ramp_frequency(ramp, volts):
    """Frequency read from a band's ramp at any vtune inside its window."""
    values, _, _ = ramp_curve(*ramp["cycles"], [volts])
    return float(values[0])


def tuning_curves(header, netlist, folder, bands, jobs=1):
    """Tuning curve of each band at ten vtune points, with the oscillator fed and loaded as in the loop."""
    setup = Setup(header, netlist, folder)

    def one(band):
        result = ramp_run(setup, band)
        progress(f"band {band} curve: " + ", ".join(f"{f / 1e9:.4f}" for f in result["f_hz"]) + " GHz")
        return band, result

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = dict(pool.map(one, bands))
    return {band: {"vtune_v": done[band]["vtune_v"], "f_hz": done[band]["f_hz"]} for band in bands}


def vtune_load(header, netlist, folder, band, vtune):
    """Capacitance at vtune in farads while the oscillator runs in band at vtune.

    A LOAD_VPK sine at LOAD_HZ rides on vtune after the start, and the vtune charge is fitted
    over one whole period. Fit the charge rather than the current, because the varactors'
    RF current is far larger than the test current and leaks into a current fit.
    """
    setup = Setup(header, netlist, folder)
    stop = LOAD_SETTLE + 1 / LOAD_HZ
    source = f"sin({vtune:.4f} {LOAD_VPK:g} {LOAD_HZ:g} {LOAD_SETTLE:g})"

    # drive vtune directly, because the model adds this load to the filter it fits on its own
    name = f"load_band{band:02d}_v{vtune:.3f}"
    place = run(setup.folder, name, setup.deck(f"vtune load band {band}", band, source, stop,
                                               extra_vectors=["i(vt)"]))
    data = setup.wave(place, ["i_vt"])
    t = data["time"]
    core_a, _ = _core_signals(data, band >> 3)
    if float(np.ptp(core_a[t >= LOAD_SETTLE])) / 2 < MIN_SWING:
        raise BenchError(f"{name}: oscillation not sustained")
    window = t >= LOAD_SETTLE
    current = -data["i_vt"]
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])[window]
    angle = 2 * np.pi * LOAD_HZ * (t[window] - LOAD_SETTLE)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle), t[window] - t[window].mean()])
    (charge_sin, *_), *_ = np.linalg.lstsq(basis, charge, rcond=None)
    capacitance = charge_sin / LOAD_VPK
    if not capacitance > 0:
        raise BenchError(f"{name}: vtune load {capacitance:.3g} F is not positive")
    return float(capacitance)


def vtune_capacitance(header, netlist, folder, summary):
    """Capacitance at vtune of every band in summary, each in its own band at its v_centre."""
    loads = {}
    for band, entry in sorted(summary.items()):
        volts = entry["v_centre_v"] if math.isfinite(entry["v_centre_v"]) else 0.85
        loads[band] = vtune_load(header, netlist, Path(folder) / f"band{band:02d}", band, volts)
    return loads


def supply_spur(setup, band, vtune):
    """Spur of a 20 mVpp, 5 MHz ripple on every analog supply, in the band's own mode and bank."""
    stop = RIPPLE_SETTLE + 1 / RIPPLE_HZ

    # run a little past the window, because a deck stopping exactly there once failed on its last step
    place = run(setup.folder, "ripple", setup.deck(f"oscillator supply ripple band {band}", band, f"{vtune:.4f}",
                                                   stop + 0.5e-9, ripple=True))
    data = setup.wave(place)
    edges = crossings(data["time"], data["outp"] - data["outn"], 0.0, "rise")
    return spur_dbc(edges, RIPPLE_HZ, RIPPLE_SETTLE, stop)


def switch_resistance(header, netlist, folder, common_v):
    """On-resistance of S1 (mode 1) and S2 (mode 0) at the tank's common-mode voltage.

    Each deck ramps its sources up from zero and reads the current after 50 ns, because at ff
    the bank alone reached no operating point without gmin or source stepping.
    """
    def ramp(level):
        return f"pwl(0 0 1n {level})"

    values = {}
    for mode, switch in ((1, "s1"), (0, "s2")):
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        lines = [
            f"coupling switch resistance, {switch}",
            f".include {header}",
            f".include {netlist}",
            f"vdd vdda 0 {ramp(vdd)}",
            f"vap a_p 0 {ramp(common_v + 0.005)}",
            f"vbp b_p 0 {ramp(common_v - 0.005)}",
            f"van a_n 0 {ramp(common_v + 0.005)}",
            f"vbn b_n 0 {ramp(common_v - 0.005)}",
            f"vmode mode 0 {ramp(vdd * mode)}",
            "vb0 bank0 0 0",
            "vb1 bank1 0 0",
            "vb2 bank2 0 0",
            "xbank a_p a_n b_p b_n mode bank0 bank1 bank2 vdda 0 osc_bank",
            ".control",
            "set num_threads=1",
            "tran 10p 50n 0 10p uic",
            f"let {switch} = 0.01/(-i(vap)[length(i(vap)) - 1])",
            f"print {switch} > ron.txt",
            ".endc",
            ".end",
        ]
        place = run(folder, f"ron_{switch}", "\n".join(lines) + "\n")
        found = re.findall(rf"{switch}\s*=\s*([-+0-9.eE]+)", (place / "ron.txt").read_text())
        if not found:
            raise BenchError(f"switch resistance run of {switch} returned no result")
        values[switch] = float(found[0])
    return values["s1"], values["s2"]


# plot

def plot(summary, target, ramp, static, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4.5))
    for band, entry in sorted(summary.items()):
        ends = np.array([entry["f_low_hz"], entry["f_high_hz"]]) / 1e9
        axes.plot([END_LOW, END_HIGH], ends, "o:", color="C0" if band >> 3 else "C1", linewidth=0.8, markersize=3)
        axes.annotate(str(band), (END_HIGH, ends[-1]), fontsize=6)
    axes.plot(ramp["vtune_v"], np.array(ramp["f_hz"]) / 1e9, ".-", color="k", linewidth=1.2, markersize=4)
    axes.plot(list(static), np.array(list(static.values())) / 1e9, "x", color="k", markersize=6)
    axes.axhspan(3.12, 3.28, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Band ends from rest (mode 0 orange, mode 1 blue),\nband {target} ramp (black) and static runs (x)",
                   fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


# main

def main():
    parser = argparse.ArgumentParser(description="Oscillator bench")
    parser.add_argument("--plot", help="write the tuning curves to this PNG")
    args = parser.parse_args()

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not value or not Path(value).is_file():
            print(f"osc bench cannot run: {name} is unset or names no file", file=sys.stderr)
            return 2
    if not folder or not os.environ.get("SIGNOFF_VDD"):
        print("osc bench cannot run: SIGNOFF_DIR or SIGNOFF_VDD is unset", file=sys.stderr)
        return 2
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    folder = Path(folder).resolve()
    jobs = int(os.environ.get("FOGEL_JOBS", "2"))
    cpu_before = children_cpu()

    try:
        setup = Setup(header, netlist, folder)

        # window ends of every band, each started from rest
        progress(f"running 16 bands from rest at {END_LOW} V, then at {END_HIGH} V, {jobs} jobs")
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            ends = dict(pool.map(lambda band: (band, end_run(setup, band)), BANDS))
        summary = {}
        for band, end in sorted(ends.items()):
            low, high = end["low"]["f_hz"], end["high"]["f_hz"]
            summary[band] = {"f_low_hz": min(low, high), "f_high_hz": max(low, high), "f_centre_hz": 0.5 * (low + high)}
            progress(f"band {band}: {low / 1e9:.4f} GHz at {END_LOW} V, {high / 1e9:.4f} GHz at {END_HIGH} V, "
                     f"triode share {min(end['low']['triode_share'], end['high']['triode_share']):.3f}, "
                     f"taps down to {min(end['low']['tap_low_v'], end['high']['tap_low_v']):.3f} V")

        # mode check from the other mode, against the run from rest at the same vtune
        progress(f"starting every band from the other mode at {END_LOW} V")
        switched = measure_bands(header, netlist, folder, BANDS, (), jobs, switch=True, switch_vtune=END_LOW)
        mode_errors = 0
        for band in BANDS:
            result = switched[band]["switched"]
            expected = ends[band]["low"]["f_hz"]
            if mode_error(result["phase_deg"], result["f_hz"], expected):
                progress(f"band {band} after the mode switch runs at {result['f_hz'] / 1e9:.4f} GHz and "
                         f"{result['phase_deg']:.1f} deg against {expected / 1e9:.4f} GHz from rest")
                mode_errors += 1

        # tuning curve of the band nearest 3.2 GHz, and its static points
        target = min(summary, key=lambda b: abs(summary[b]["f_centre_hz"] - 3.2e9))
        progress(f"tuning curve of band {target} from a vtune ramp")
        ramp = ramp_run(setup, target)
        curve = band_summary(ramp["vtune_v"], ramp["f_hz"], ramp["kvco_hz_v"])
        progress(f"band {target}: " + ", ".join(
            f"{v:.1f} V {f / 1e9:.4f} GHz {k / 1e6:.0f} MHz/V"
            for v, f, k in zip(ramp["vtune_v"], ramp["f_hz"], ramp["kvco_hz_v"])))
        progress(f"static runs in band {target} against its ramp")
        static = measure_bands(header, netlist, folder, [target], [v for v in VTUNES if v != END_LOW], jobs,
                               switch=False)[target]["rest"]
        static[END_LOW] = ends[target]["low"]
        ramp_error = max(abs(static[v]["f_hz"] / ramp_frequency(ramp, v) - 1) for v in VTUNES)
        power = static[0.85]["power_w"]

        progress(f"supply ripple run in band {target}")
        spur, _ = supply_spur(setup, target, curve["v_centre_v"])
        ron_s1, ron_s2 = switch_resistance(header, netlist, folder, static[0.85]["vct_v"])
    except (BenchError, ValueError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        return 1

    # gather the worst cases over every run
    runs = [(f"band {b} at {END_LOW} V", ends[b]["low"]) for b in BANDS]
    runs += [(f"band {b} stepped to {END_HIGH} V", ends[b]["high"]) for b in BANDS]
    runs += [(f"band {b} switched", switched[b]["switched"]) for b in BANDS]
    runs += [(f"band {target} ramp", ramp["whole"])]
    runs += [(f"band {target} at {v} V", static[v]) for v in VTUNES if v != END_LOW]
    peak_run = max(runs, key=lambda item: item[1]["vpeak_v"])
    triode_run = min(runs, key=lambda item: item[1]["triode_share"])
    progress(f"worst stress {peak_run[1]['vpeak_v']:.3f} V across {peak_run[1]['vpeak_pair']}, {peak_run[0]}")
    progress(f"least triode share {triode_run[1]['triode_share']:.3f} in {triode_run[1]['triode_device']}, "
             f"{triode_run[0]}")
    cpu = children_cpu() - cpu_before

    figures = {
        "fmin_ghz": min(e["f_low_hz"] for e in summary.values()) / 1e9,
        "fmax_ghz": max(e["f_high_hz"] for e in summary.values()) / 1e9,
        "overlap_codes": overlap_codes(summary),
        "vpeak_v": peak_run[1]["vpeak_v"],
        "supply_spur_dbc": spur,
        "core_phase_deg": max(abs(r["phase_deg"]) for _, r in runs),
        "tap_swing_ratio": max(r["tap_ratio"] for _, r in runs),
        "triode_share_min": triode_run[1]["triode_share"],
        "tap_low_v": min(r["tap_low_v"] for _, r in runs),
        "vct_v": static[0.85]["vct_v"],
        "mode_errors": mode_errors,
        "switch_ron_ohm": ron_s1,
        "switch2_ron_ohm": ron_s2,
        "kvco_band": target,
        "kvco_mhz_v": curve["kvco_hz_v"] / 1e6,
        "kvco_ratio": kvco_ratio(ramp["vtune_v"], ramp["kvco_hz_v"]),
        "vcentre_v": curve["v_centre_v"],
        "ramp_static_error_pct": 100 * ramp_error,
        "core_power_mw": power["osc"] * 1e3,
        "tapa_power_mw": power[setup.taps[0]] * 1e3,
        "tapb_power_mw": power[setup.taps[1]] * 1e3,
        "cpu_s": cpu,
    }
    for band, entry in sorted(summary.items()):
        figures[f"band{band}_f_ghz"] = entry["f_centre_hz"] / 1e9
        figures[f"band{band}_flow_ghz"] = entry["f_low_hz"] / 1e9
        figures[f"band{band}_fhigh_ghz"] = entry["f_high_hz"] / 1e9
        figures[f"band{band}_phase_deg"] = max(abs(ends[band]["low"]["phase_deg"]), abs(ends[band]["high"]["phase_deg"]),
                                               abs(switched[band]["switched"]["phase_deg"]))

    (folder / "osc_bands.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "summary": {str(b): e for b, e in summary.items()},
         "curves": {str(target): {k: ramp[k] for k in ("vtune_v", "f_hz", "kvco_hz_v", "lag_hz")}},
         "static": {str(v): r["f_hz"] for v, r in static.items()}, "target": target}, indent=1))
    if args.plot:
        plot(summary, target, ramp, {v: r["f_hz"] for v, r in static.items()}, args.plot)

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"osc bench failed: figure {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
