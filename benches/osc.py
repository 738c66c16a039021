#!/usr/bin/env python3
# Oscillator bench

import argparse
import itertools
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.measure import crossings, frequency, kvco_fit, phase_difference_deg, read_wrdata  # noqa: E402

LEVEL = "circuits/top/oscillator.sp"
BANDS = tuple(range(16))
VTUNES = (0.4, 0.85, 1.3)
STEP = 6.25e-12
REST_STOP = 12e-9
REST_START = 8e-9
SWITCH_AT = 6e-9
SWITCH_STOP = 20e-9
SWITCH_START = 14e-9
KVCO_STEP_V = 0.05
KVCO_HF_HZ = 10e6
KVCO_HF_VPK = 0.01
KVCO_HF_START = 12e-9
RIPPLE_HZ = 5e6
RIPPLE_VPP = 0.02
RIPPLE_SETTLE = 12e-9
MIN_SWING = 0.1
MODE_TOLERANCE = 0.003
KIT_DEVICES = re.compile(r"sky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8|pfet_01v8_lvt|cap_var_lvt)$")

# Load every output with the inputs of div_cml and cml2cmos (estimate, 15 fF each).
NEXT_STAGE_FF = 30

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


def stress_pairs(netlist, top_ports):
    """Node pairs across every 1.8 V device in the oscillator, as (vector, vector)."""
    cells = _subckts(Path(netlist).read_text() + "\n" + (ROOT / LEVEL).read_text())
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

TOP_PORTS = ["vdda", "0", "vtune", "en", "mode", "bank0", "bank1", "bank2", "ibo", "iba", "ibb", "outp", "outn"]


def _level(bit):
    return "{vdd}" if bit else "0"


def _deck(header, netlist, title, band, vtune, analysis, vectors, start_mode=None, ripple=False):
    mode, bank = band >> 3, band & 7
    if start_mode is None or start_mode == mode:
        mode_source = f"vmode mode 0 {_level(mode)}"
    else:
        first, last = _level(start_mode), _level(mode)
        mode_source = f"vmode mode 0 pwl(0 {first} {SWITCH_AT:.4g} {first} {SWITCH_AT + 0.1e-9:.4g} {last})"
    supply = "vdd vdda 0 {vdd}"
    if ripple:
        supply = f"vdd vdda 0 sin({{vdd}} {RIPPLE_VPP / 2} {RIPPLE_HZ:g})"
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / LEVEL}",
        "",
        "* supply, bias and controls",
        supply,
        "ven en 0 {vdd}",
        f"vt vtune 0 {vtune}",
        mode_source,
    ]
    lines += [f"vb{k} bank{k} 0 {_level((bank >> k) & 1)}" for k in range(3)]
    lines += [
        "iosc vdda ibo 20u",
        "itapa vdda iba 20u",
        "itapb vdda ibb 20u",
        "",
        "* oscillator and next-stage load (estimate)",
        "x1 " + " ".join(TOP_PORTS) + " oscillator",
        f"cnp outp 0 {NEXT_STAGE_FF}f",
        f"cnn outn 0 {NEXT_STAGE_FF}f",
        "",
        "* start from rest with a 250 fC kick, as noise would",
        "ikick 0 x1.a_p pwl(0 0 0.2n 0 0.25n 5m 0.3n 0)",
        "",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        analysis,
        "wrdata wave.txt " + " ".join(f"v({v})" for v in vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _run(folder, name, text):
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    (run / "deck.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(run.resolve()))
    with open(run / "deck.log", "w") as handle:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, env=env,
                              stdout=handle, stderr=subprocess.STDOUT)
    log = (run / "deck.log").read_text(errors="replace")
    if proc.returncode != 0 or re.search(r"^\s*(error|fatal)|timestep too small|singular matrix", log,
                                         re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed in {run} (exit {proc.returncode})")
    return run


# measurements

def _wave(run, vectors):
    return read_wrdata(run / "wave.txt", vectors)


def _stress(data, pairs):
    peak, worst = 0.0, None
    for a, b in pairs:
        va = data[a] if a != "0" else 0.0
        vb = data[b] if b != "0" else 0.0
        value = float(np.max(np.abs(va - vb)))
        if value > peak:
            peak, worst = value, f"{a} to {b}"
    return peak, worst


def _core_signals(data, mode):
    core_a = data["x1.a_p"] - data["x1.a_n"]
    core_b = data["x1.b_p"] - data["x1.b_n"]
    if mode == 0:
        core_b = -core_b
    return core_a, core_b


def _settled(t, data, mode, start):
    """Frequency, inter-core phase and swings after start, or an error when a core is quiet."""
    core_a, core_b = _core_signals(data, mode)
    output = data["outp"] - data["outn"]
    window = t >= start
    swing_a = float(np.ptp(core_a[window])) / 2
    swing_b = float(np.ptp(core_b[window])) / 2
    if min(swing_a, swing_b) < MIN_SWING:
        raise BenchError(f"oscillation not sustained (core swings {swing_a:.3f} and {swing_b:.3f} V)")
    # compare the pairs' swing with the tank's, which shows that the pairs sit on the inner taps
    taps_a = data["x1.ta_p"] - data["x1.ta_n"]
    taps_b = data["x1.tb_p"] - data["x1.tb_n"]
    tap_ratio = max(float(np.ptp(taps_a[window])) / 2 / swing_a, float(np.ptp(taps_b[window])) / 2 / swing_b)
    return {
        "f_hz": frequency(t, output, 0.0, start),
        "phase_deg": phase_difference_deg(t, core_a, core_b, start),
        "swing_a_v": swing_a,
        "swing_b_v": swing_b,
        "tap_ratio": tap_ratio,
    }


def measure_bands(header, netlist, folder, bands=BANDS, vtunes=VTUNES, jobs=2, switch=True):
    """Run every band from rest at each vtune, and from the other mode, and measure them."""
    folder = Path(folder)
    pairs = stress_pairs(netlist, TOP_PORTS)
    nodes = sorted({n for pair in pairs for n in pair if n != "0"}
                   | {"x1.a_p", "x1.a_n", "x1.b_p", "x1.b_n", "x1.ta_p", "x1.ta_n", "x1.tb_p", "x1.tb_n",
                      "outp", "outn"})

    jobs_list = [(band, vtune, None) for band in bands for vtune in vtunes]
    if switch:
        jobs_list += [(band, 0.85, 1 - (band >> 3)) for band in bands]

    def one(job):
        band, vtune, start_mode = job
        if start_mode is None:
            name = f"band{band:02d}_v{vtune:.2f}"
            analysis = f"tran {STEP:g} {REST_STOP:g} 0 {STEP:g}"
            start = REST_START
        else:
            name = f"band{band:02d}_switched"
            analysis = f"tran {STEP:g} {SWITCH_STOP:g} 0 {STEP:g}"
            start = SWITCH_START
        text = _deck(header, netlist, f"oscillator band {band} {name}", band, vtune, analysis, nodes, start_mode)
        run = _run(folder, name, text)
        data = _wave(run, nodes)
        try:
            result = _settled(data["time"], data, band >> 3, start)
        except (BenchError, ValueError) as error:
            raise BenchError(f"{name}: {error}") from None
        result["vpeak_v"], result["vpeak_pair"] = _stress(data, pairs)
        progress(f"band {band} {name}: {result['f_hz'] / 1e9:.4f} GHz, phase {result['phase_deg']:.2f} deg")
        return job, result

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(one, jobs_list))

    results = {band: {"rest": {}, "switched": None} for band in bands}
    for (band, vtune, start_mode), result in done:
        if start_mode is None:
            results[band]["rest"][vtune] = result
        else:
            results[band]["switched"] = result
    return results


def summarize(results):
    """Band edges, centre, v_centre and Kvco from the runs from rest."""
    summary = {}
    for band, entry in sorted(results.items()):
        volts = np.array(sorted(entry["rest"]))
        freqs = np.array([entry["rest"][v]["f_hz"] for v in volts])
        low, high = float(freqs.min()), float(freqs.max())
        centre = 0.5 * (low + high)

        # place v_centre on the quadratic through the points
        coefficients = np.polyfit(volts, freqs, min(2, len(volts) - 1))
        roots = np.roots(np.polysub(coefficients, [centre]))
        real = [r.real for r in roots if abs(r.imag) < 1e-9 and volts.min() - 0.05 <= r.real <= volts.max() + 0.05]
        v_centre = min(real, key=lambda r: abs(r - 0.85)) if real else float("nan")
        phases = [abs(r["phase_deg"]) for r in entry["rest"].values()]
        if entry["switched"]:
            phases.append(abs(entry["switched"]["phase_deg"]))
        summary[band] = {
            "f_low_hz": low,
            "f_high_hz": high,
            "f_centre_hz": centre,
            "v_centre_v": float(v_centre),
            "kvco_hz_v": kvco_fit(volts, freqs),
            "phase_deg": max(phases),
            "f_by_vtune_hz": {f"{v:.2f}": float(f) for v, f in zip(volts, freqs)},
            "f_switched_hz": entry["switched"]["f_hz"] if entry["switched"] else None,
            "tap_ratio": max(r["tap_ratio"] for r in entry["rest"].values()),
            "vpeak_v": max([r["vpeak_v"] for r in entry["rest"].values()]
                           + ([entry["switched"]["vpeak_v"]] if entry["switched"] else [])),
        }
    return summary


def overlap_codes(summary):
    """Least overlap of adjacent bands, in steps between their centres.

    For bands k and k+1 the overlap is (f_high(k) - f_low(k+1)) / (centre(k+1) - centre(k)).
    A ladder that does not rise at some step counts as -1.
    """
    worst = math.inf
    for band in sorted(summary)[:-1]:
        this, above = summary[band], summary[band + 1]
        step = above["f_centre_hz"] - this["f_centre_hz"]
        if step <= 0:
            progress(f"band ladder falls from band {band} to band {band + 1}")
            return -1.0
        worst = min(worst, (this["f_high_hz"] - above["f_low_hz"]) / step)
    return worst


# vtune capacitance and switch resistance

def vtune_capacitance(header, netlist, folder, summary):
    """Capacitance at vtune by AC at each band's v_centre, about the core's rest point.

    The core stays enabled because the varactor bias hangs from its centre taps. At rest the
    centre taps sit about 0.1 V above their oscillating level, so this reads the capacitance
    of a slightly higher vtune.
    """
    lines = [
        "vtune capacitance",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / LEVEL}",
        "vdd vdda 0 {vdd}",
        "ven en 0 {vdd}",
        "vt vtune 0 dc 0.85 ac 1",
        "vmode mode 0 0",
        "vb0 bank0 0 0",
        "vb1 bank1 0 0",
        "vb2 bank2 0 0",
        "iosc vdda ibo 20u",
        "itapa vdda iba 20u",
        "itapb vdda ibb 20u",
        "x1 " + " ".join(TOP_PORTS) + " oscillator",
        f"cnp outp 0 {NEXT_STAGE_FF}f",
        f"cnn outn 0 {NEXT_STAGE_FF}f",
        ".control",
        "set num_threads=1",
        "let result = vector(16)",
    ]
    for band, entry in sorted(summary.items()):
        volts = entry["v_centre_v"] if math.isfinite(entry["v_centre_v"]) else 0.85
        lines += [f"alter vt dc = {volts:.4f}", "ac lin 1 10meg 10meg", f"let result[{band}] = imag(-i(vt))/(2*pi*10e6)"]
    lines += ["print result > cvtune.txt", ".endc", ".end"]
    run = _run(folder, "cvtune", "\n".join(lines) + "\n")
    values = []
    for line in (run / "cvtune.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].isdigit():
            values.append(float(fields[1]))
    if len(values) != 16:
        raise BenchError("vtune capacitance run returned no result")
    return {band: values[band] for band in summary}


def switch_resistance(header, netlist, folder, common_v):
    """On-resistance of S1 (mode 1) and S2 (mode 0) at the tank's common-mode voltage."""
    lines = [
        "coupling switch resistance",
        f".include {header}",
        f".include {netlist}",
        "vdd vdda 0 {vdd}",
        f"vap a_p 0 {common_v + 0.005:.4f}",
        f"vbp b_p 0 {common_v - 0.005:.4f}",
        f"van a_n 0 {common_v + 0.005:.4f}",
        f"vbn b_n 0 {common_v - 0.005:.4f}",
        "vmode mode 0 {vdd}",
        "vb0 bank0 0 0",
        "vb1 bank1 0 0",
        "vb2 bank2 0 0",
        "xbank a_p a_n b_p b_n mode bank0 bank1 bank2 vdda 0 osc_bank",
        ".control",
        "set num_threads=1",
        "op",
        "let s1 = 0.01/(-i(vap))",
        "print s1 > ron_s1.txt",
        "alter vmode dc = 0",
        "op",
        "let s2 = 0.01/(-i(vap))",
        "print s2 > ron_s2.txt",
        ".endc",
        ".end",
    ]
    run = _run(folder, "ron", "\n".join(lines) + "\n")
    text = (run / "ron_s1.txt").read_text() + (run / "ron_s2.txt").read_text()
    found = dict(re.findall(r"(s[12])\s*=\s*([-+0-9.eE]+)", text))
    if "s1" not in found or "s2" not in found:
        raise BenchError("switch resistance run returned no result")
    return float(found["s1"]), float(found["s2"])


# tuning response and supply power

def _split_level(folder):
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


def _response_deck(header, netlist, level, taps, band, vtune_source, stop):
    mode, bank = band >> 3, band & 7
    ports = TOP_PORTS + taps
    lines = [
        f"oscillator tuning response band {band}",
        f".include {header}",
        f".include {netlist}",
        f".include {level}",
        "",
        "* separate supplies for the cores and each tap buffer",
        "vdd vdda 0 {vdd}",
    ]
    lines += [f"v{name} {name} 0 {{vdd}}" for name in taps]
    lines += [
        "vbias vbias 0 {vdd}",
        "ven en 0 {vdd}",
        f"vt vtune 0 {vtune_source}",
        f"vmode mode 0 {_level(mode)}",
    ]
    lines += [f"vb{k} bank{k} 0 {_level((bank >> k) & 1)}" for k in range(3)]
    lines += [
        "iosc vbias ibo 20u",
        "itapa vbias iba 20u",
        "itapb vbias ibb 20u",
        "",
        "x1 " + " ".join(ports) + " oscillator_split",
        f"cnp outp 0 {NEXT_STAGE_FF}f",
        f"cnn outn 0 {NEXT_STAGE_FF}f",
        "ikick 0 x1.a_p pwl(0 0 0.2n 0 0.25n 5m 0.3n 0)",
        "",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        "wrdata wave.txt v(outp) v(outn) v(vtune) v(vdda) i(vdd) i(vt) "
        + " ".join(f"i(v{name})" for name in taps),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _cycle_frequency(t, output, start):
    edges = crossings(t, output, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 20:
        raise BenchError("tuning response run holds too few cycles")
    return 0.5 * (edges[1:] + edges[:-1]), 1 / np.diff(edges)


def tuning_response(header, netlist, folder, band, v_centre):
    """Kvco at DC and at KVCO_HF_HZ, the vtune capacitance while oscillating, and supply power.

    DC Kvco comes from two static runs KVCO_STEP_V either side of v_centre. The HF run adds a
    KVCO_HF_VPK sine to vtune and fits the cycle-by-cycle frequency, the vtune charge and the
    supply currents over one whole period of it. Half a period is not enough, because there
    the cosine term and a linear drift look alike.
    """
    folder = Path(folder)
    level, taps = _split_level(folder)
    names = ["outp", "outn", "vtune", "vdda", "i(vdd)", "i(vt)"] + [f"i(v{name})" for name in taps]

    # static Kvco either side of v_centre
    static = {}
    for sign in (-1, 1):
        volts = v_centre + sign * KVCO_STEP_V
        text = _response_deck(header, netlist, level, taps, band, f"{volts:.4f}", REST_STOP)
        run = _run(folder, f"kvco_dc{'+' if sign > 0 else '-'}", text)
        data = read_wrdata(run / "wave.txt", names)
        static[sign] = frequency(data["time"], data["outp"] - data["outn"], 0.0, REST_START)
    kvco_dc = (static[1] - static[-1]) / (2 * KVCO_STEP_V)
    progress(f"band {band} static Kvco {kvco_dc / 1e6:.1f} MHz/V")

    # Kvco, vtune charge and supply power with the sine on vtune
    stop = KVCO_HF_START + 1 / KVCO_HF_HZ
    source = f"sin({v_centre:.4f} {KVCO_HF_VPK:g} {KVCO_HF_HZ:g} {KVCO_HF_START:g})"
    run = _run(folder, "kvco_hf", _response_deck(header, netlist, level, taps, band, source, stop))
    data = read_wrdata(run / "wave.txt", names)
    t = data["time"]
    middle, freqs = _cycle_frequency(t, data["outp"] - data["outn"], KVCO_HF_START)
    angle = 2 * np.pi * KVCO_HF_HZ * (middle - KVCO_HF_START)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle), middle - middle.mean()])
    (in_phase, quadrature, *_), *_ = np.linalg.lstsq(basis, freqs, rcond=None)
    kvco_hf = math.hypot(in_phase, quadrature) / KVCO_HF_VPK
    lag_deg = math.degrees(math.atan2(-quadrature, in_phase))

    # Fit the vtune charge rather than its current, because the varactors' RF current is
    # 2000 times the 10 MHz current and leaks into a current fit over a short window.
    window = t >= KVCO_HF_START
    current = -data["i(vt)"]
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])[window]
    angle = 2 * np.pi * KVCO_HF_HZ * (t[window] - KVCO_HF_START)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle), t[window] - t[window].mean()])
    (charge_sin, *_), *_ = np.linalg.lstsq(basis, charge, rcond=None)
    cvtune = charge_sin / KVCO_HF_VPK

    # supply power, time-weighted because the solver's steps are not uniform
    span = t[window]

    def mean_power(current):
        values = -current[window] * data["vdda"][window]
        return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span)) / (span[-1] - span[0]))

    power = {"core": mean_power(data["i(vdd)"])}
    for name in taps:
        power[name.removeprefix("vdd_")] = mean_power(data[f"i(v{name})"])
    progress(f"band {band} Kvco at {KVCO_HF_HZ / 1e6:g} MHz {kvco_hf / 1e6:.1f} MHz/V, lag {lag_deg:.1f} deg")
    return {
        "kvco_dc_hz_v": kvco_dc,
        "kvco_hf_hz_v": kvco_hf,
        "kvco_hf_ratio": kvco_hf / kvco_dc,
        "kvco_hf_lag_deg": lag_deg,
        "cvtune_osc_f": cvtune,
        "power_w": power,
    }


# supply ripple

def supply_spur(header, netlist, folder, band, vtune):
    """Sideband at the ripple frequency relative to the carrier, from the output's phase spectrum."""
    stop = RIPPLE_SETTLE + 1 / RIPPLE_HZ
    vectors = ["outp", "outn"]
    analysis = f"tran {STEP:g} {stop:g} 0 {STEP:g}"
    text = _deck(header, netlist, f"oscillator supply ripple band {band}", band, vtune, analysis, vectors,
                 ripple=True)
    run = _run(folder, "ripple", text)
    data = _wave(run, vectors)
    t = data["time"]
    output = data["outp"] - data["outn"]

    # Read the sideband from the phase of the output's zero crossings over one ripple
    # period. A quadratic is fitted with the ripple terms because the bank bias (vsd) still
    # settles over about 50 ns, and on a raw spectrum that drift leaks into the 5 MHz bins.
    edges = crossings(t, output, 0.0, "rise")
    edges = edges[(edges >= RIPPLE_SETTLE) & (edges <= stop)]
    if edges.size < 100:
        raise BenchError("ripple run holds too few cycles")
    cycles = np.arange(edges.size)
    carrier_hz = (edges.size - 1) / (edges[-1] - edges[0])
    phase = 2 * np.pi * (cycles - carrier_hz * (edges - edges[0]))
    angle = 2 * np.pi * RIPPLE_HZ * edges
    span = (edges - edges.mean()) * RIPPLE_HZ
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(span), span, span ** 2])
    (cosine, sine, *_), *_ = np.linalg.lstsq(basis, phase, rcond=None)
    deviation = math.hypot(cosine, sine)
    return 20 * math.log10(deviation / 2), carrier_hz


# plot

def plot(summary, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4.5))
    span = np.linspace(min(VTUNES), max(VTUNES), 40)
    for band, entry in sorted(summary.items()):
        volts = np.array([float(v) for v in entry["f_by_vtune_hz"]])
        freqs = np.array(list(entry["f_by_vtune_hz"].values())) / 1e9
        fit = np.polyval(np.polyfit(volts, freqs, min(2, len(volts) - 1)), span)
        axes.plot(span, fit, color="C0" if band >> 3 else "C1", linewidth=1)
        axes.plot(volts, freqs, ".", color="k", markersize=3)
        axes.annotate(str(band), (span[-1], fit[-1]), fontsize=6)
    axes.axhspan(3.12, 3.28, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Oscillator tuning curves, mode 0 orange, mode 1 blue")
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
    if not folder:
        print("osc bench cannot run: SIGNOFF_DIR is unset", file=sys.stderr)
        return 2
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    jobs = int(os.environ.get("FOGEL_JOBS", "2"))

    try:
        progress(f"running 16 bands at three vtune points and from the other mode, {jobs} jobs")
        results = measure_bands(header, netlist, folder, BANDS, VTUNES, jobs)
        summary = summarize(results)

        # pick the band nearest 3.2 GHz for the ripple run
        target = min(summary, key=lambda b: abs(summary[b]["f_centre_hz"] - 3.2e9))
        progress(f"supply ripple run in band {target}")
        spur_dbc, _ = supply_spur(header, netlist, folder, target, summary[target]["v_centre_v"])
        progress(f"tuning response and supply power in band {target}")
        response = tuning_response(header, netlist, folder / "response", target, summary[target]["v_centre_v"])
        cvtune = vtune_capacitance(header, netlist, folder, summary)
        common_v = tank_common_mode(folder, target)
        ron_s1, ron_s2 = switch_resistance(header, netlist, folder, common_v)
    except (BenchError, ValueError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        return 1

    # name the worst stress
    peak, pair, where = max((r["vpeak_v"], r["vpeak_pair"], f"band {band} at {v} V")
                            for band, entry in results.items() for v, r in entry["rest"].items())
    for band, entry in results.items():
        if entry["switched"] and entry["switched"]["vpeak_v"] > peak:
            peak, pair, where = entry["switched"]["vpeak_v"], entry["switched"]["vpeak_pair"], f"band {band} switched"
    progress(f"worst stress {peak:.3f} V across {pair}, {where}")

    # check the mode after switching
    mode_errors = 0
    for band, entry in summary.items():
        reference = entry["f_by_vtune_hz"]["0.85"]
        switched = entry["f_switched_hz"]
        if switched is None or abs(switched / reference - 1) > MODE_TOLERANCE:
            progress(f"band {band} after the mode switch runs at {switched} Hz against {reference} Hz")
            mode_errors += 1

    figures = {
        "fmin_ghz": min(e["f_low_hz"] for e in summary.values()) / 1e9,
        "fmax_ghz": max(e["f_high_hz"] for e in summary.values()) / 1e9,
        "overlap_codes": overlap_codes(summary),
        "vpeak_v": max(e["vpeak_v"] for e in summary.values()),
        "supply_spur_dbc": spur_dbc,
        "core_phase_deg": max(e["phase_deg"] for e in summary.values()),
        "tap_swing_ratio": max(e["tap_ratio"] for e in summary.values()),
        "switch_ron_ohm": ron_s1,
        "switch2_ron_ohm": ron_s2,
        "mode_errors": mode_errors,
        "kvco_band": target,
        "kvco_dc_mhz_v": response["kvco_dc_hz_v"] / 1e6,
        "kvco_hf_ratio": response["kvco_hf_ratio"],
        "kvco_hf_lag_deg": response["kvco_hf_lag_deg"],
        "cvtune_osc_ff": response["cvtune_osc_f"] * 1e15,
        "core_power_mw": response["power_w"]["core"] * 1e3,
        "tapa_power_mw": response["power_w"]["tapa"] * 1e3,
        "tapb_power_mw": response["power_w"]["tapb"] * 1e3,
    }
    for band, entry in sorted(summary.items()):
        figures[f"band{band}_f_ghz"] = entry["f_centre_hz"] / 1e9
        figures[f"band{band}_kvco_mhz_v"] = entry["kvco_hz_v"] / 1e6
        figures[f"band{band}_vcentre_v"] = entry["v_centre_v"]
        figures[f"band{band}_phase_deg"] = entry["phase_deg"]
        figures[f"band{band}_cvtune_ff"] = cvtune[band] * 1e15
        entry["cvtune_f"] = cvtune[band]

    (folder / "osc_bands.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "bands": {str(b): e for b, e in summary.items()},
         "ripple_band": target}, indent=1))
    if args.plot:
        plot(summary, args.plot)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def tank_common_mode(folder, band):
    """Mean voltage of the tank ends in the band's run at 0.85 V."""
    run = Path(folder) / f"band{band:02d}_v0.85"
    data = read_wrdata(run / "wave.txt", _wave_names(run))
    window = data["time"] >= REST_START
    return float(np.mean([np.mean(data[n][window]) for n in ("x1.a_p", "x1.a_n", "x1.b_p", "x1.b_n")]))


def _wave_names(run):
    deck = (run / "deck.sp").read_text()
    line = next(l for l in deck.splitlines() if l.startswith("wrdata"))
    return [re.sub(r"^v\((.*)\)$", r"\1", w) for w in line.split()[2:]]


if __name__ == "__main__":
    sys.exit(main())


# stand-ins for the model bench, until the rebuilt bench lands

CURVE_VTUNES = tuple(round(float(v), 4) for v in np.linspace(0.4, 1.3, 9))


def tuning_curves(header, netlist, folder, bands, jobs=1):
    """Each band's frequency at nine vtune points over the window, started from rest."""
    bands = list(bands)
    runs = measure_bands(str(header), str(netlist), Path(folder), bands=bands, vtunes=list(CURVE_VTUNES),
                         jobs=jobs, switch=False)
    return {band: {"vtune_v": list(CURVE_VTUNES), "f_hz": [runs[band]["rest"][v]["f_hz"] for v in CURVE_VTUNES]}
            for band in bands}


def vtune_load(header, netlist, folder, band, vtune):
    """Capacitance at vtune in farads.

    This stand-in reads the AC run of vtune_capacitance, so it sees mode 0 and bank 0 at rest
    whatever the band.
    """
    return vtune_capacitance(str(header), str(netlist), Path(folder), {band: {"v_centre_v": float(vtune)}})[band]
