#!/usr/bin/env python3
# Charge pump benches

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

CODES = (0, 8, 15)
VOLTS = (0.4, 0.85, 1.3)
STATES = {"up": (1, 0), "dn": (0, 1), "idle": (0, 0), "both": (1, 1)}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

_last = {}


def _deck(header, netlist, code, volts):
    bits = [(code >> k) & 1 for k in range(4)]
    lines = [
        f"pump currents code {code}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies and bias",
        "vdda vdda 0 {vdd}",
        "ibias vdda ib 20u",
        "vout out 0 0.85",
        "",
        "* static controls",
    ]
    for k, bit in enumerate(bits):
        lines.append(f"vtrim{k} t{k} 0 {{{bit}*vdd}}")
    lines += [
        "vpreset preset 0 0",
        "vhold hold 0 0",
        "vup up 0 0",
        "vupb upb 0 {vdd}",
        "vdn dn 0 0",
        "vdnb dnb 0 {vdd}",
        "",
        "xcp vdda 0 up upb dn dnb t0 t1 t2 t3 preset hold out ib cp",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]

    # read the supply back so the control levels follow the header's vdd
    lines += ["op", "let supply = v(vdda)", "set high = $&supply", "set low = 0"]
    level = {0: "$low", 1: "$high"}
    for state, (up, dn) in STATES.items():
        lines += [
            f"alter vup dc = {level[up]}",
            f"alter vupb dc = {level[1 - up]}",
            f"alter vdn dc = {level[dn]}",
            f"alter vdnb dc = {level[1 - dn]}",
        ]
        for volt in volts:
            lines += [
                f"alter vout dc = {volt}",
                "op",
                f"echo \"result {state} {volt} $&i(vout) $&i(vdda)\"",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _run(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as handle:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                              stdout=handle, stderr=subprocess.STDOUT)
    if not log.exists():
        raise RuntimeError(f"{log} was not written")
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} (exit {proc.returncode})")
    return text


def read_results(text, volts):
    """Output and supply currents of every state and vtune from the 'result' lines of a log.

    Both are as ngspice gives them, each source's own current, so a positive output current
    flows from the pump into out.
    """
    output = {state: {} for state in STATES}
    supply = {state: {} for state in STATES}
    for line in text.splitlines():
        if not line.startswith("result "):
            continue
        words = line.split()
        try:
            state, volt, current, drawn = words[1], float(words[2]), float(words[3]), float(words[4])
        except (IndexError, ValueError):
            raise RuntimeError(f"garbled result line: {line!r}") from None
        if len(words) != 5 or state not in STATES or not (math.isfinite(current) and math.isfinite(drawn)):
            raise RuntimeError(f"garbled result line: {line!r}")
        if volt in output[state]:
            raise RuntimeError(f"{state} at {volt} V printed twice")
        output[state][volt] = current
        supply[state][volt] = drawn
    missing = [f"{state} at {volt} V" for state in STATES for volt in volts if volt not in output[state]]
    if missing:
        raise RuntimeError("results missing from the log: " + ", ".join(missing))
    return output, supply


def measure_pump(header, netlist, folder, jobs=2, codes=CODES, volts=VOLTS):
    """Return currents in amperes: result[code]['up'|'dn'][vtune], plus supply current.

    'up' is the current the pump drives into out with UP asserted alone, 'dn' the current
    it draws from out with DN asserted alone. 'supply' is the current from vdda, the bias
    current included, with both inputs idle and out at the middle voltage.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    header = str(Path(header).resolve())
    netlist = str(Path(netlist).resolve())
    for path in (header, netlist):
        if not Path(path).is_file():
            raise FileNotFoundError(path)

    def one(code):
        print(f"pump: code {code} running", flush=True)
        text = _run(folder, f"pump_code{code}", _deck(header, netlist, code, volts))
        try:
            table, drawn = read_results(text, volts)
        except RuntimeError as problem:
            raise RuntimeError(f"code {code}: {problem}") from None
        supply = {state: {v: -current for v, current in drawn[state].items()} for state in STATES}
        # flip the sign of dn, because ngspice gives each source's own current
        result = {
            "up": {v: table["up"][v] for v in table["up"]},
            "dn": {v: -table["dn"][v] for v in table["dn"]},
            "idle": {v: table["idle"][v] for v in table["idle"]},
            "both": {v: table["both"][v] for v in table["both"]},
            "supply_by_state": supply,
        }
        middle = min(volts, key=lambda v: abs(v - 0.85))
        result["supply"] = supply["idle"][middle]
        print(f"pump: code {code} done", flush=True)
        return code, result

    with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        results = dict(pool.map(one, codes))
    _last.clear()
    _last.update(results)
    return results


def icp_at(code, vtune, results=None):
    """Mean of the UP and DN currents at one code and vtune, from measured results.

    Linear between the measured voltages and between the measured codes, because Icp is
    linear in the code. Outside the measured ranges it raises.
    """
    results = _last if results is None else results
    if not results:
        raise RuntimeError("no pump measurement to read; run measure_pump first")

    def at_code(entry):
        volts = sorted(entry["up"])
        if not volts[0] <= vtune <= volts[-1]:
            raise ValueError(f"vtune {vtune} outside {volts[0]}..{volts[-1]}")
        mean = [(entry["up"][v] + entry["dn"][v]) / 2 for v in volts]
        for k in range(len(volts) - 1):
            if volts[k] <= vtune <= volts[k + 1]:
                span = volts[k + 1] - volts[k]
                frac = 0.0 if span == 0 else (vtune - volts[k]) / span
                return mean[k] + frac * (mean[k + 1] - mean[k])
        return mean[-1]

    codes = sorted(results)
    if code in results:
        return at_code(results[code])
    if not codes[0] <= code <= codes[-1]:
        raise ValueError(f"code {code} outside the measured codes {codes}")
    low = max(c for c in codes if c < code)
    high = min(c for c in codes if c > code)
    frac = (code - low) / (high - low)
    return at_code(results[low]) + frac * (at_code(results[high]) - at_code(results[low]))


def idle_current(results, volts=0.85):
    """Current in amperes from the idle pump into out at one vtune, signed, of the code where it is largest.

    Positive current flows into vtune. A code without an idle figure at that vtune fails.
    """
    if not results:
        raise ValueError("no pump measurement to read")
    currents = []
    for code in sorted(results):
        value = results[code].get("idle", {}).get(volts)
        if value is None or not math.isfinite(value):
            raise ValueError(f"code {code} has no idle current at {volts} V")
        currents.append(value)
    return max(currents, key=abs)


def mismatch_pct(entry):
    """Greatest difference of UP and DN over their mean, in percent, over the measured vtunes."""
    worst = 0.0
    for volt in entry["up"]:
        up, dn = entry["up"][volt], entry["dn"][volt]
        worst = max(worst, abs(up - dn) / ((up + dn) / 2) * 100)
    return worst


# currents of every code at one vtune

def _currents_deck(header, netlist, vtune, codes):
    lines = [
        f"pump currents at vtune {vtune}",
        f".include {header}",
        f".include {netlist}",
        "",
        "vdda vdda 0 {vdd}",
        "ibias vdda ib 20u",
        f"vout out 0 {vtune}",
        "vtrim0 t0 0 0",
        "vtrim1 t1 0 0",
        "vtrim2 t2 0 0",
        "vtrim3 t3 0 0",
        "vpreset preset 0 0",
        "vhold hold 0 0",
        "vup up 0 0",
        "vupb upb 0 {vdd}",
        "vdn dn 0 0",
        "vdnb dnb 0 {vdd}",
        "xcp vdda 0 up upb dn dnb t0 t1 t2 t3 preset hold out ib cp",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let supply = v(vdda)",
        "set high = $&supply",
    ]
    for code in codes:
        for bit in range(4):
            level = "$high" if (code >> bit) & 1 else "0"
            lines.append(f"alter vtrim{bit} dc = {level}")
        for state, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            lines += [
                f"alter vup dc = {'$high' if up else '0'}",
                f"alter vupb dc = {'0' if up else '$high'}",
                f"alter vdn dc = {'$high' if dn else '0'}",
                f"alter vdnb dc = {'0' if dn else '$high'}",
                "op",
                f"echo \"current {code} {state} $&i(vout)\"",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_currents(text, codes):
    """UP and DN currents of each code from the 'current' lines of a log, in amperes."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("current "):
            continue
        words = line.split()
        if len(words) != 4 or words[2] not in ("up", "dn"):
            raise RuntimeError(f"garbled current line: {line!r}")
        try:
            code, value = int(words[1]), float(words[3])
        except ValueError:
            raise RuntimeError(f"garbled current line: {line!r}") from None
        found.setdefault(code, {})[words[2]] = value
    result = {}
    for code in codes:
        entry = found.get(code, {})
        if set(entry) != {"up", "dn"}:
            raise RuntimeError(f"code {code}: currents missing from the log")
        # ngspice gives each source's own current, so DN reads negative at the source
        up, dn = entry["up"], -entry["dn"]
        if up <= 0 or dn <= 0:
            raise RuntimeError(f"code {code}: UP {up} A and DN {dn} A must both flow")
        result[code] = {"up": up, "dn": dn, "icp": (up + dn) / 2}
    return result


def currents_at(header, netlist, folder, vtune, codes=range(16)):
    """UP, DN and their mean Icp for every code at one vtune, from one ngspice run."""
    folder = _prepare(folder, header, netlist)
    codes = list(codes)
    name = f"currents_{vtune:.3f}".replace(".", "p")
    print(f"pump: currents of {len(codes)} codes at vtune {vtune:.3f} V", flush=True)
    text = _run_log(folder, name, _currents_deck(Path(header).resolve(), Path(netlist).resolve(), vtune, codes))
    return read_currents(text, codes)


def _prepare(folder, header, netlist):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise FileNotFoundError(path)
    return folder


def _run_log(folder, name, text):
    """Run one deck and return its log, failing on any ngspice error."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))

    # keep the notes on stderr apart, because they can land inside an echoed line of stdout
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True)
    body = (done.stdout + done.stderr).decode(errors="replace")
    log.write_text(body)
    if done.returncode != 0 or ERROR_LINE.search(body):
        line = next((line for line in body.splitlines() if ERROR_LINE.search(line)), f"exit {done.returncode}")
        raise RuntimeError(f"ngspice failed on {deck.name}: {line.strip()[:160]}")
    return body


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix"
                        r"|^\s*\S+\s*=\s*failed", re.I | re.M)


def preset_vtune(header, netlist, folder):
    """Voltage that the pump's preset switch drives onto the filter."""
    folder = _prepare(folder, header, netlist)
    text = "\n".join([
        "pump preset voltage",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "vdda vdda 0 {vdd}",
        "ven en 0 {vdd}",
        "xbias vdda 0 en 0 0 0 0 0 0 ib 0 bias",
        "vtrim0 t0 0 0",
        "vtrim1 t1 0 0",
        "vtrim2 t2 0 0",
        "vtrim3 t3 0 {vdd}",
        "vpreset preset 0 {vdd}",
        "vhold hold 0 0",
        "vup up 0 0",
        "vupb upb 0 {vdd}",
        "vdn dn 0 0",
        "vdnb dnb 0 {vdd}",
        "xcp vdda 0 up upb dn dnb t0 t1 t2 t3 preset hold out ib cp",
        "xlpf out vtune 0 lpf",
        ".control",
        "set num_threads=1",
        "op",
        "echo \"preset $&v(vtune)\"",
        ".endc",
        ".end",
        "",
    ])
    body = _run_log(folder, "preset", text)
    values = [line.split() for line in body.splitlines() if line.startswith("preset ")]
    if len(values) != 1 or len(values[0]) != 2:
        raise RuntimeError("preset voltage missing from the log")
    volts = float(values[0][1])
    if not 0.2 < volts < 1.6:
        raise RuntimeError(f"preset voltage {volts:.3f} V is outside any tuning window")
    return volts


# charge per reference cycle with the detector driving the pump into the filter

CHARGE_DECK = """detector, pump and filter at vtune {vtune}, code {code}
.include {header}
.include {netlist}

* supplies, bias and controls
vddd vddd 0 {{vdd}}
vdda vdda 0 {{vdd}}
ibias vdda ib 20u
{trims}
vpreset preset 0 0
vhold hold 0 0

* drive ref and div through 50 ohm with 100 ps edges
vref ref_source 0 pulse(0 {{vdd}} {start}n 100p 100p {high}n {period}n)
rref ref_source ref 50
vdiv div_source 0 pwl(0 0
{div_points}
+ )
rdiv div_source div 50

* detector, pump and filter
xpfd vddd 0 ref div up upb dn dnb early pfd
xcp vdda 0 up upb dn dnb t0 t1 t2 t3 preset hold pump ib cp
xlpf out vtune 0 lpf
{carrier}

* measure the pump current
* The 0 V source is the ammeter between pump and filter and carries no voltage.
vprobe pump out 0

* add wire loads
cwire_up up 0 5f $ 50 um, detector to pump
cwire_upb upb 0 5f $ 50 um
cwire_dn dn 0 5f $ 50 um
cwire_dnb dnb 0 5f $ 50 um
cwire_vtune vtune 0 15f $ 150 um, filter to varactors

* start the filter settled at vtune
.ic v(out)={vtune} v(pump)={vtune} v(vtune)={vtune} v(xlpf.zero)={vtune}

* tighten the tolerance for charges of a few fC
* The default also stops on a time step too small at some edges.
.option reltol=1e-4

.control
set num_threads=1
tran 10p {stop}n 0 {step}p
{measures}
{ripple}
.endc
.end
"""

PERIOD_NS = 10.0
START_NS = 2.0
# settling, in reference cycles
# The charge of one cycle keeps moving by several fC for some cycles after the start and after each
# change of error, while the servo, the dump follower and the cascode tails follow out.
LEAD_CYCLES = 20
SETTLE_CYCLES = 4
STEP_PS = 50
# print step with the carrier's current at vtune, 25 points a cycle at 6.4 GHz
CARRIER_STEP_PS = 6.25
# the divided clock's edge crosses mid-supply half way up its 100 ps ramp
EDGE_MIDDLE_NS = 0.05


def cycle_plan(errors_ps, settle=SETTLE_CYCLES, lead=LEAD_CYCLES):
    """Error of every divided edge, and the cycles whose charge is measured, as (error, cycle)."""
    plan, measured = [], []
    for index, error in enumerate(errors_ps):
        plan += [error] * ((lead if index == 0 else 0) + settle)
        measured.append((error, len(plan)))
        plan.append(error)
    return plan, measured


def carrier_lines(carrier, plan, period_ns=PERIOD_NS):
    """Source at vtune that draws the oscillator's current at twice the carrier, locked to the divided clock.

    carrier is (amplitude in A, phase in rad) against the divided clock's rising edge at mid-supply,
    as carrier_ripple reads them. The phase follows each cycle's error, as the oscillator does in
    the loop, and moves at the start of each measured window, so that no window holds a jump.
    """
    amplitude, phase = carrier
    omega = 2 * math.pi * 2 * N / (period_ns * 1e-9)
    points = [f"0 {plan[0] * 1e-3:.6f}"]
    for cycle in range(1, len(plan)):
        move = START_NS + cycle * period_ns - 0.4 * period_ns
        points.append(f"{move:.4f}n {plan[cycle - 1] * 1e-3:.6f} {move + 0.01:.4f}n {plan[cycle] * 1e-3:.6f}")
    edge = START_NS + EDGE_MIDDLE_NS
    return "\n".join([
        "* the oscillator's current at twice the carrier, locked to the divided clock",
        "vshift shift 0 pwl(" + " ".join(points) + ")",
        f"bcarrier vtune 0 i={amplitude:.6e}*cos({omega:.9e}*(time-{edge:.4f}e-9-v(shift)*1e-9)+{phase:.6f})",
    ])


def charge_deck(header, netlist, vtune, code, errors_ps, ripple_cycle=False, period_ns=PERIOD_NS, vdd=1.8,
                settle=SETTLE_CYCLES, carrier=None):
    plan, measured = cycle_plan(errors_ps, settle=settle)
    points = []
    for cycle, error in enumerate(plan + [plan[-1]]):
        rise = START_NS + cycle * period_ns + error * 1e-3
        fall = rise + period_ns / 2
        points.append(f"+ {rise:.4f}n 0 {rise + 0.1:.4f}n {{vdd}} {fall:.4f}n {{vdd}} {fall + 0.1:.4f}n 0")
    measures = []
    for number, (error, cycle) in enumerate(measured):
        begin = START_NS + cycle * period_ns - 0.4 * period_ns
        measures.append(f"meas tran q{number} integ i(vprobe) from={begin:.4f}n to={begin + period_ns:.4f}n")
        measures.append(f"echo \"charge {number} {error:.4f} $&q{number}\"")
        measures.append(f"meas tran tu{number} when v(up)={vdd / 2:.4f} rise=1 from={begin:.4f}n to={begin + period_ns:.4f}n")
        measures.append(f"meas tran td{number} when v(dn)={vdd / 2:.4f} rise=1 from={begin:.4f}n to={begin + period_ns:.4f}n")
        measures.append(f"let skew{number} = td{number} - tu{number}")
        measures.append(f"echo \"skew {number} {error:.4f} $&skew{number}\"")
    ripple = ""
    if ripple_cycle:
        ripple = "wrdata ripple.txt v(vtune)"
    trims = "\n".join(f"vtrim{bit} t{bit} 0 {'{vdd}' if (code >> bit) & 1 else '0'}" for bit in range(4))
    stop = START_NS + (len(plan) + 0.7) * period_ns
    text = CHARGE_DECK.format(vtune=f"{vtune:.4f}", code=code, header=header, netlist=netlist, trims=trims,
                              start=START_NS, high=period_ns / 2 - 0.1, period=period_ns,
                              div_points="\n".join(points), step=STEP_PS if carrier is None else CARRIER_STEP_PS,
                              stop=f"{stop:.3f}", measures="\n".join(measures), ripple=ripple,
                              carrier="" if carrier is None else carrier_lines(carrier, plan, period_ns))
    return text, measured


def read_charges(text, errors_ps):
    """Net charge of each measured cycle, keyed by its error in ps, from the 'charge' lines of a log."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("charge "):
            continue
        words = line.split()
        try:
            number, error, value = int(words[1]), float(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise RuntimeError(f"garbled charge line: {line!r}") from None
        if len(words) != 4 or not math.isfinite(value):
            raise RuntimeError(f"garbled charge line: {line!r}")
        found[number] = (error, value)
    if sorted(found) != list(range(len(errors_ps))):
        raise RuntimeError(f"{len(found)} charges in the log, {len(errors_ps)} expected")
    charges = {}
    for number, error in enumerate(errors_ps):
        logged, value = found[number]
        if abs(logged - error) > 1e-3:
            raise RuntimeError(f"charge {number} was logged at {logged} ps, {error} ps expected")
        charges[float(error)] = value
    return charges


def read_skews(text):
    """Delay of the DN pin's rising edge after the UP pin's in each measured cycle, in ps, by error."""
    skews = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "skew":
            skews[float(words[2])] = float(words[3]) * 1e12
    return skews


def run_charges(header, netlist, folder, vtune, code, errors_ps, name, ripple_cycle=False, vdd=1.8,
                settle=SETTLE_CYCLES, carrier=None):
    text, measured = charge_deck(header, netlist, vtune, code, errors_ps, ripple_cycle, vdd=vdd, settle=settle,
                                 carrier=carrier)
    body = _run_log(folder, name, text)
    charges = read_charges(body, errors_ps)
    skews = read_skews(body)
    print(f"pump: {name}: pin skew " + ", ".join(f"{e:+.1f} ps -> {v:+.1f} ps" for e, v in skews.items()),
          flush=True)
    ripple = None
    if ripple_cycle:
        data = np.loadtxt(folder / "ripple.txt")
        if data.ndim != 2 or data.shape[1] < 2:
            raise RuntimeError("ripple run wrote no usable data")
        cycle = measured[0][1]
        begin = START_NS + cycle * PERIOD_NS - 0.4 * PERIOD_NS
        ripple = one_cycle(data[:, 0], data[:, 1], begin * 1e-9, PERIOD_NS * 1e-9)
    return charges, ripple


# reading offset, gain and spur

def zero_charge_offset(charges):
    """Phase error in ps at which the net charge per cycle is zero, from a line through the points."""
    if len(charges) < 2:
        raise ValueError("the offset needs charges at two errors or more")
    errors = np.array(sorted(charges), dtype=float)
    values = np.array([charges[error] for error in errors], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a charge is not a number")
    slope, intercept = np.polyfit(errors, values, 1)
    if not slope > 0:
        raise ValueError(f"the net charge does not rise with the error (slope {slope:.3g} C/ps)")
    return float(-intercept / slope)


def charge_gain(charges, offset_ps, error_ps, icp):
    """Charge for an error from the static offset, over Icp times that error."""
    if icp <= 0 or error_ps == 0:
        raise ValueError("the gain needs a positive Icp and a non-zero error")
    key = min(charges, key=lambda error: abs(error - (offset_ps + error_ps)))
    base = min(charges, key=lambda error: abs(error - offset_ps))
    if abs(key - (offset_ps + error_ps)) > 0.01 or abs(base - offset_ps) > 0.01:
        raise ValueError(f"no charge measured at {offset_ps + error_ps:.2f} ps and {offset_ps:.2f} ps")
    return (charges[key] - charges[base]) / (icp * error_ps * 1e-12)


def one_cycle(time, values, begin, period, points=1000):
    """One reference cycle of a waveform on a uniform grid, with its drift across the cycle removed."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 10 or time[0] > begin or time[-1] < begin + period:
        raise ValueError("the waveform does not cover the cycle")
    grid = begin + period * np.arange(points + 1) / points
    cycle = np.interp(grid, time, values)
    drift = (cycle[-1] - cycle[0]) * np.arange(points + 1) / points
    return cycle[:-1] - drift[:-1]


def harmonics(cycle, count=5):
    """Peak amplitude of the first harmonics of one cycle sampled on a uniform grid."""
    cycle = np.asarray(cycle, dtype=float)
    if cycle.size < 4 * count or not np.all(np.isfinite(cycle)):
        raise ValueError("too few or invalid samples for the harmonics")
    spectrum = np.fft.rfft(cycle) / cycle.size
    return [2 * abs(spectrum[n]) for n in range(1, count + 1)]


def spur_dbc(amplitudes, kvco, fref):
    """Sideband of each harmonic of the vtune ripple in dBc, by narrow-band FM."""
    if fref <= 0 or not math.isfinite(kvco) or kvco == 0:
        raise ValueError("the spur needs a reference frequency and a measured Kvco")
    spurs = []
    for n, amplitude in enumerate(amplitudes, start=1):
        beta = abs(kvco) * amplitude / (n * fref)
        spurs.append(20 * math.log10(beta / 2) if beta > 0 else -math.inf)
    return spurs


# band search and Kvco on the transistor oscillator

KVCO_GUESS = 170e6
KVCO_SPAN = 0.1
VTUNE_WINDOW = (0.4, 1.3)


def search_band(frequency_of, target):
    """Band that the logic's search picks for a target frequency, and the frequency of every trial."""
    from model import search
    return search.search_code(frequency_of, target / N, N)


def slope_pair(frequency_at, target, start_v, start_f, guess=KVCO_GUESS, span=KVCO_SPAN, window=VTUNE_WINDOW):
    """Lock vtune and local Kvco from two runs placed around the vtune that a guessed slope predicts."""
    centre = start_v + (target - start_f) / guess
    centre = min(max(centre, window[0] + span / 2), window[1] - span / 2)
    low, high = centre - span / 2, centre + span / 2
    f_low, f_high = frequency_at([low, high])
    kvco = (f_high - f_low) / (high - low)
    if kvco == 0:
        raise ValueError("the oscillator does not tune between the two runs")
    lock = low + (target - f_low) / kvco
    return lock, kvco, (low, f_low), (high, f_high)


def lock_point(frequency_at, target, start_v, start_f, window=VTUNE_WINDOW, span=KVCO_SPAN):
    """Lock vtune and the local Kvco there, with a second pair of runs when the first lands away from lock.

    The pair's chord gives the slope at its midpoint. The curvature from a parabola through the pair
    and the preset point moves that slope to the lock vtune.
    """
    lock, kvco, low, high = slope_pair(frequency_at, target, start_v, start_f, span=span, window=window)
    if abs(lock - (low[0] + high[0]) / 2) > span:
        print(f"pump: lock at {lock:.3f} V lies away from the first pair, measuring a second", flush=True)
        lock, kvco, low, high = slope_pair(frequency_at, target, low[0], low[1], guess=kvco, span=span, window=window)
    if not window[0] <= lock <= window[1]:
        raise ValueError(f"lock vtune {lock:.3f} V lies outside the window {window[0]} to {window[1]} V")
    if min(abs(start_v - low[0]), abs(start_v - high[0])) > span / 4:
        curvature = np.polyfit([start_v, low[0], high[0]], [start_f, low[1], high[1]], 2)[0]
        kvco += 2 * curvature * (lock - (low[0] + high[0]) / 2)
    return lock, kvco


# the oscillator's current into vtune at twice the carrier

CARRIER_RELEASE = 4e-9
CARRIER_START = 14e-9
CARRIER_STOP = 34e-9
CARRIER_GRID = 0.5e-12


def carrier_ripple(time, current, divided, output, vdd, start):
    """Amplitude in A and phase in rad of the current at twice the carrier, and the carrier in Hz.

    The current is read as amplitude cos(2 pi 2 f (t - edge) + phase), where edge is the last rising
    edge of the divided clock at mid-supply and f the carrier counted from the output's rising
    crossings, both after start. A constant and a slope are fitted beside it.
    """
    from model import measure
    time = np.asarray(time, dtype=float)
    edges = measure.crossings(time, divided, vdd / 2, "rise")
    edges = edges[edges >= start]
    cycles = measure.crossings(time, output, 0.0, "rise")
    cycles = cycles[cycles >= start]
    if edges.size < 1 or cycles.size < 10:
        raise ValueError(f"the run holds {edges.size} divided edges and {cycles.size} carrier cycles after the start")
    carrier = (cycles.size - 1) / (cycles[-1] - cycles[0])
    grid = np.arange(cycles[0], cycles[-1], CARRIER_GRID)
    values = np.interp(grid, time, np.asarray(current, dtype=float))
    if not np.all(np.isfinite(values)):
        raise ValueError("the current at vtune is not a number")
    angle = 2 * np.pi * 2 * carrier * (grid - edges[-1])
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(grid), grid - grid.mean()])
    (cosine, sine, _, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(math.hypot(cosine, sine)), float(math.atan2(-sine, cosine)), float(carrier)


def carrier_deck(setup, band, vtune):
    """The oscillator bench's run through the filter, with an ammeter at the oscillator's vtune and the divider running."""
    text = setup.deck(f"oscillator band {band} current into vtune at {vtune:.3f} V", band, f"{vtune:.4f}",
                      CARRIER_STOP, through_filter=True, extra_vectors=("i(vvaractors)", "v(div)"))
    edits = {
        "xfilter vtune_in vtune 0 lpf": "xfilter vtune_in vtune_filter 0 lpf\nvvaractors vtune_filter vtune 0",
        "cwire_vtune vtune 0": "cwire_vtune vtune_filter 0",
        "vrst rst 0 {vdd}": f"vrst rst 0 pwl(0 {{vdd}} {CARRIER_RELEASE:.4e} {{vdd}} {CARRIER_RELEASE + 1e-10:.4e} 0)",
    }
    for old, new in edits.items():
        if text.count(old) != 1:
            raise RuntimeError(f"the oscillator deck holds {text.count(old)} lines {old!r}, one expected")
        text = text.replace(old, new)
    return text


def measure_carrier(header, netlist, folder, band, vtune, vdd):
    """The oscillator's current into vtune at twice the carrier in band at vtune, as (amplitude, phase)."""
    sys.path.insert(0, str(ROOT))
    from benches import osc
    setup = osc.Setup(header, netlist, folder)
    name = f"carrier_band{band:02d}_v{vtune:.3f}"
    place = osc.run(setup.folder, name, carrier_deck(setup, band, vtune))
    data = setup.wave(place, ("i_varactors", "div"), through_filter=True)
    amplitude, phase, carrier = carrier_ripple(data["time"], data["i_varactors"], data["div"],
                                               data["outp"] - data["outn"], vdd, CARRIER_START)
    say(f"band {band} at vtune {vtune:.3f} V: {carrier / 1e9:.4f} GHz, current at twice the carrier "
        f"{amplitude * 1e3:.3f} mA at {math.degrees(phase):+.1f} deg from the divided edge")
    return amplitude, phase


def static_offset(header, netlist, folder, band, vtune, code, vdd):
    """Error in ps at which the detector and pump give no net charge, and the carrier's current used.

    The charge deck runs at vtune and trim code, with the oscillator's current at twice the
    carrier drawn from vtune as band gives it there.
    """
    place = _prepare(folder, header, netlist)
    carrier = measure_carrier(header, netlist, place / "carrier", band, vtune, vdd)
    charges, _ = run_charges(header, netlist, place, vtune, code, SWEEP_PS, "sweep", vdd=vdd, settle=SWEEP_SETTLE,
                             carrier=carrier)
    return zero_charge_offset(charges), carrier


# pump bench

N = 32
FREF = 100e6
MISMATCH_VOLTS = (0.4, 0.625, 0.85, 1.075, 1.3)
IDLE_VOLTS = 0.85
OFFSET_VOLTS = (0.4, 0.85, 1.3)
SWEEP_PS = (-25.0, 0.0, 25.0)
SWEEP_SETTLE = 3
GAIN_PS = (20.0, -20.0, 100.0, -100.0)
GAIN_NAMES = {20.0: "gain_p20ps", -20.0: "gain_m20ps", 100.0: "gain_p100ps", -100.0: "gain_m100ps"}

TRIM_TABLE = ROOT / "rtl" / "fogel_pkg.sv"

# parallel ngspice runs, as in the oscillator bench
JOBS = max(1, int(os.environ.get("FOGEL_JOBS", "2")))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def say(text):
    from benches import report
    report.say(text, "pump")


def figure(name, value):
    from benches import report
    report.figure(name, value)


def volt_name(volts):
    return f"{volts:.2f}".rstrip("0").replace(".", "p")


def mismatch_sample(header):
    """True for a mismatch sample, whose header's title line names it, as in '* tt sample 3'."""
    lines = Path(header).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise RuntimeError(f"{header} has no title line naming its corner")
    return re.search(r"\bsample\s+\d+\s*$", lines[0]) is not None


def bench_environment():
    """Header, netlist, run folder and supply of a signoff command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("missing environment: " + " ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = _prepare(os.environ["SIGNOFF_DIR"], header, netlist)
    sys.path.insert(0, str(ROOT))
    return header, netlist, folder, float(os.environ["SIGNOFF_VDD"])


def lock_setup(header, netlist, folder):
    """Band, trim code, lock vtune, Kvco and Icp at 100 MHz, as the hardware's search and table leave them.

    The band search runs each band from rest at the preset level, Kvco is the slope at the lock vtune,
    and Icp is the mean of UP and DN at the trim code that the logic's table gives the band.
    """
    from benches import osc
    from model import trim
    preset = preset_vtune(header, netlist, folder)
    say(f"preset vtune {preset:.4f} V")

    # search the band as the hardware does
    target = N * FREF
    search = {}

    def frequency_of(code):
        runs = osc.measure_bands(str(header), str(netlist), folder / "search", bands=[code], vtunes=[preset],
                                 jobs=1, switch=False)
        search[code] = runs[code]["rest"][preset]["f_hz"]
        say(f"band {code:2d} at preset: {search[code] / 1e9:.4f} GHz")
        return search[code]

    band, _ = search_band(frequency_of, target)
    start_f = search[band] if band in search else frequency_of(band)
    say(f"search picks band {band} for {FREF / 1e6:g} MHz")

    # measure Kvco at the lock vtune
    def frequency_at(volts):
        runs = osc.measure_bands(str(header), str(netlist), folder / "kvco", bands=[band], vtunes=list(volts),
                                 jobs=1, switch=False)
        return [runs[band]["rest"][v]["f_hz"] for v in volts]

    lock, kvco = lock_point(frequency_at, target, preset, start_f)
    say(f"lock vtune {lock:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V")

    # take the band's trim code from the logic's table, and its Icp at the lock vtune
    code = trim.read_table(TRIM_TABLE)[band]
    icp = currents_at(header, netlist, folder / "trim", lock, codes=[code])[code]["icp"]
    say(f"trim code {code} from the logic's table, Icp {icp * 1e6:.1f} uA at lock")
    return {"preset": preset, "band": band, "lock": lock, "kvco": kvco, "code": code, "icp": icp}


def pump_bench():
    header, netlist, folder, vdd = bench_environment()
    sample = mismatch_sample(header)
    if sample:
        say("mismatch sample: the spur at lock alone, the only row that samples judge")

    # measure the DC currents and the replica match
    say("UP and DN currents over vtune")
    table = measure_pump(header, netlist, folder / "currents", jobs=JOBS, codes=(0, 8, 15), volts=MISMATCH_VOLTS)
    for code in sorted(table):
        for volts in MISMATCH_VOLTS:
            say(f"code {code:2d} vtune {volts:.3f} V  up {table[code]['up'][volts] * 1e6:7.2f} uA"
                f"  dn {table[code]['dn'][volts] * 1e6:7.2f} uA")
    for code in sorted(table):
        say(f"code {code:2d} idle current into vtune at {IDLE_VOLTS:.2f} V: {table[code]['idle'][IDLE_VOLTS] * 1e9:+.4f} nA")
    idle = idle_current(table, IDLE_VOLTS)
    setup = lock_setup(header, netlist, folder)
    band, lock, kvco, code, icp = (setup[key] for key in ("band", "lock", "kvco", "code", "icp"))

    # measure the oscillator's current at twice the carrier, which the loop's vtune carries
    # A mismatch sample judges only the spur, which that current moved by 0.4 dB at ss, so it runs without.
    points = [] if sample else list(OFFSET_VOLTS) + [lock]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        carriers = dict(zip(points, pool.map(lambda volts: measure_carrier(header, netlist, folder / "carrier", band,
                                                                           volts, vdd), points)))
    if sample:
        carriers = {lock: None}

    # find the static offset at each vtune
    def sweep(volts):
        name = f"sweep_{volt_name(volts)}"
        say(f"charge sweep at vtune {volts:.3f} V running")
        charges, _ = run_charges(header, netlist, folder, volts, code, SWEEP_PS, name, vdd=vdd, settle=SWEEP_SETTLE,
                                 carrier=carriers[volts])
        offset = zero_charge_offset(charges)
        say(f"vtune {volts:.3f} V: " + ", ".join(f"{e:+.0f} ps {q * 1e15:+.2f} fC" for e, q in charges.items())
            + f", offset {offset:+.2f} ps")
        return volts, offset

    if sample:
        offsets = dict([sweep(lock)])
        start = offsets[lock]
        errors = [start]
    else:
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            offsets = dict(pool.map(sweep, OFFSET_VOLTS))
        start = float(np.polyval(np.polyfit(OFFSET_VOLTS, [offsets[v] for v in OFFSET_VOLTS], 2), lock))
        errors = [start] + [start + error for error in GAIN_PS]

    # measure gain and ripple about the offset at lock
    say(f"gain and ripple at vtune {lock:.3f} V from {start:+.2f} ps running")
    charges, cycle = run_charges(header, netlist, folder, lock, code, errors, "gain_lock", ripple_cycle=True, vdd=vdd,
                                 carrier=carriers[lock])
    say("lock: " + ", ".join(f"{e:+.1f} ps {q * 1e15:+.2f} fC" for e, q in charges.items()))
    amplitudes = harmonics(cycle)
    spurs = spur_dbc(amplitudes, kvco, FREF)
    for n, (amplitude, spur) in enumerate(zip(amplitudes, spurs), start=1):
        say(f"harmonic {n}: ripple {amplitude * 1e6:.2f} uV, sideband {spur:.1f} dBc")
    if sample:
        figure("spur_dbc", max(spurs))
        figure("static_offset_ps_lock", offsets[lock])
        figure("kvco_mhz_per_v", kvco / 1e6)
        figure("lock_vtune_v", lock)
        figure("band", band)
        figure("trim_code", code)
        figure("cpu_s", cpu_seconds())
        return
    gains = {error: charge_gain(charges, start, error, icp) for error in GAIN_PS}
    offsets[lock] = zero_charge_offset({e: charges[e] for e in errors[:3]})

    # print the figures
    for volts in OFFSET_VOLTS:
        figure(f"static_offset_ps_{volt_name(volts)}", offsets[volts])
    figure("static_offset_ps", max(abs(offsets[volts]) for volts in OFFSET_VOLTS))
    figure("static_offset_ps_lock", offsets[lock])
    for error in GAIN_PS:
        figure(GAIN_NAMES[error], gains[error])
    figure("spur_dbc", max(spurs))
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("lock_vtune_v", lock)
    figure("band", band)
    figure("trim_code", code)
    figure("icp_ua", icp * 1e6)
    figure("carrier_current_ma", carriers[lock][0] * 1e3)
    figure("carrier_phase_deg", math.degrees(carriers[lock][1]))
    figure("icp_ua_code8", icp_at(8, 0.85, table) * 1e6)
    figure("mismatch_pct", max(mismatch_pct(table[c]) for c in table))
    figure("idle_current_na", idle * 1e9)
    figure("idle_current_na_magnitude", abs(idle) * 1e9)
    figure("preset_v", setup["preset"])
    figure("cp_power_mw", table[8]["supply"] * vdd * 1e3)
    figure("cpu_s", cpu_seconds())


def crossover_bench():
    """The model's crossover and margin at 100 MHz with the pump's own Icp at its trim code.

    Kvco, the filter and the oscillator's load on vtune are each measured at the lock vtune of the
    band that the search picks. This short bench is the one that the pump's fault reruns.
    """
    header, netlist, folder, _ = bench_environment()
    setup = lock_setup(header, netlist, folder)
    from benches import osc, pll
    from model import loop as linear
    lock = setup["lock"]
    say(f"filter and oscillator load at vtune {lock:.3f} V")
    filter_values = pll.measure_filter(header, netlist, folder, lock, setup["code"])
    load = osc.vtune_load(str(header), str(netlist), folder / "load", setup["band"], lock)
    params = linear.LoopParameters(icp=setup["icp"], kvco=setup["kvco"], n=N, fref=FREF, cvt=load, **filter_values)
    crossover, margin = linear.crossover(params), linear.phase_margin(params)
    say(f"model with the pump's Icp: crossover {crossover / 1e6:.3f} MHz, margin {margin:.1f} deg")
    figure("crossover_mhz", crossover / 1e6)
    figure("margin_deg", margin)
    figure("kvco_mhz_per_v", setup["kvco"] / 1e6)
    figure("lock_vtune_v", lock)
    figure("band", setup["band"])
    figure("trim_code", setup["code"])
    figure("icp_ua", setup["icp"] * 1e6)
    figure("load_ff", load * 1e15)
    figure("cpu_s", cpu_seconds())


def main():
    parser = argparse.ArgumentParser(description="charge pump currents and supply")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if not args.header or not args.netlist:
        parser.error("header and netlist are required (or SIGNOFF_HEADER and SIGNOFF_NETLIST)")

    results = measure_pump(args.header, args.netlist, args.folder, args.jobs)
    for code in sorted(results):
        entry = results[code]
        for volt in sorted(entry["up"]):
            print(f"pump: code {code:2d} vtune {volt:.2f} V  up {entry['up'][volt] * 1e6:7.1f} uA"
                  f"  dn {entry['dn'][volt] * 1e6:7.1f} uA  both {entry['both'][volt] * 1e6:6.2f} uA")
    vsupply = None
    for line in Path(args.header).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            vsupply = float(words[2])
    if vsupply is None:
        raise RuntimeError("no .param vdd in the header")
    print(f"icp_ua_code8 = {icp_at(8, 0.85, results) * 1e6:.2f}")
    print(f"icp_mismatch_pct = {mismatch_pct(results[8]):.3f}")
    print(f"cp_power_mw = {results[8]['supply'] * vsupply * 1e3:.4f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["bench"]:
            pump_bench()
        elif sys.argv[1:2] == ["crossover"]:
            crossover_bench()
        else:
            main()
    except Exception as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
