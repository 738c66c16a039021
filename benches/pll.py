#!/usr/bin/env python3
# Model and loop benches

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import divider, osc, pump  # noqa: E402
from model import loop as linear, measure, timestep  # noqa: E402

N = 32
REFERENCES = (97.5e6, 100e6, 102.5e6)
VTUNE_WINDOW = (0.4, 1.3)
VTUNE_POINTS = (0.4, 0.85, 1.3)

# the pump's preset divider, 2.8 of 6.0 kohm
PRESET_FRACTION = 2.8 / 6.0

# Icp times Kvco that gives the nominal 2.65 MHz with R1 = 6.2 kohm
TARGET_GAIN = 740e-6 * 120e6

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix", re.I | re.M)


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"[{os.environ.get('SIGNOFF_CORNER', '?')}] {text}", flush=True)


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"figure {name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


def environment():
    """Header, netlist, run folder and supply of this corner, or a failure."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing file {path}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return header.resolve(), netlist.resolve(), folder.resolve(), float(os.environ["SIGNOFF_VDD"])


def run_ngspice(folder, name, text):
    """Write and run one deck, and fail on any ngspice error."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    if done.returncode != 0 or ERROR_LINE.search(body):
        line = next((line for line in body.splitlines() if ERROR_LINE.search(line)), f"exit code {done.returncode}")
        raise BenchError(f"ngspice failed on {deck.name}: {line.strip()[:160]}")
    return log


# loop filter

def measure_filter(header, netlist, folder):
    """Fit R1, C1, C2, R3 and C3 to the filter's simulated impedance and vtune transfer."""
    text = f"""* loop filter at this corner
.include {header}
.include {netlist}
xfilter in vtune 0 lpf
iin 0 in dc 0 ac 1
.control
set num_threads=1
ac dec 10 1k 1g
wrdata filter_in.txt v(in)
wrdata filter_out.txt v(vtune)
.endc
.end
"""
    run_ngspice(folder, "filter", text)
    data_in = np.loadtxt(folder / "filter_in.txt")
    data_out = np.loadtxt(folder / "filter_out.txt")
    if data_in.ndim != 2 or data_in.shape[1] < 3 or data_out.shape != data_in.shape:
        raise BenchError("filter run wrote no usable data")
    frequency = data_in[:, 0]
    impedance = data_in[:, 1] + 1j * data_in[:, 2]
    transfer = (data_out[:, 1] + 1j * data_out[:, 2]) / impedance
    nominal = np.array([6.2e3, 56e-12, 1.0e-12, 1.0e3, 0.2e-12])

    def residual(logs):
        values = nominal * np.exp(logs)
        params = linear.LoopParameters(icp=1.0, kvco=1.0, r1=values[0], c1=values[1], c2=values[2], r3=values[3], c3=values[4])
        s = linear.laplace(frequency)
        z_model = linear.impedance(params, s)
        h_model = linear.vtune_transfer(params, s)
        return np.concatenate([np.log(np.abs(z_model / impedance)), np.angle(z_model / impedance),
                               np.log(np.abs(h_model / transfer)), np.angle(h_model / transfer)])

    fit = optimize.least_squares(residual, np.zeros(5), method="lm")
    worst = float(np.max(np.abs(fit.fun)))
    if worst > 0.02:
        raise BenchError(f"filter fit misses the simulated response by {100 * worst:.1f}%")
    r1, c1, c2, r3, c3 = nominal * np.exp(fit.x)
    return {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3}


# band search, lock point and trim

def search_band(centres, target):
    """Binary search over the 4-bit code, each count compared with the target shifted by half a band step."""
    step = float(np.median(np.diff(sorted(centres.values()))))
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        if centres[trial] <= target + step / 2:
            code = trial
    return code


def lock_point(curve, target):
    """Vtune where the oscillator runs at the target, and Kvco there."""
    low, high = VTUNE_WINDOW
    values = np.linspace(low, high, 181)
    offsets = curve(values) - target
    if np.all(offsets > 0) or np.all(offsets < 0):
        raise BenchError(f"{target / 1e9:.4f} GHz lies outside the chosen band's window")
    vtune = optimize.brentq(lambda v: float(curve(v)) - target, low, high)
    kvco = float(curve(vtune + 1e-3) - curve(vtune - 1e-3)) / 2e-3
    return vtune, kvco


def choose_trim(currents, kvco):
    """Trim code whose Icp times |Kvco| lies nearest the nominal loop gain."""
    gains = {code: currents[code] * abs(kvco) for code in currents}
    return min(gains, key=lambda code: abs(gains[code] - TARGET_GAIN))


def pump_currents(header, netlist, folder, vtune):
    results = pump.measure_pump(header, netlist, folder / "pump", jobs=1)
    return {code: pump.icp_at(code, vtune, results) for code in range(16)}, results


# model bench

def model_bench(header, netlist, folder, vdd):
    say("measuring the loop filter")
    filter_values = measure_filter(header, netlist, folder)
    for name, value in filter_values.items():
        say(f"filter {name} {value:.4g}")

    say("measuring every band at the preset vtune")
    preset = PRESET_FRACTION * vdd
    ladder = osc.measure_bands(str(header), str(netlist), folder / "bands", bands=range(16), vtunes=[preset], jobs=1, switch=False)
    centres = {band: ladder[band]["rest"][preset]["f_hz"] for band in range(16)}

    chosen = {fref: search_band(centres, N * fref) for fref in REFERENCES}
    say("search picks " + ", ".join(f"band {band} at {fref / 1e6:g} MHz" for fref, band in chosen.items()))

    say("measuring tuning curves of the chosen bands and the top band")
    bands = sorted(set(chosen.values()) | {15})
    runs = osc.measure_bands(str(header), str(netlist), folder / "curves", bands=bands, vtunes=list(VTUNE_POINTS), jobs=1, switch=False)
    curves = {band: [runs[band]["rest"][v]["f_hz"] for v in VTUNE_POINTS] for band in bands}

    say("measuring the capacitance at vtune")
    loads = osc.vtune_capacitance(str(header), str(netlist), folder / "cvtune", {band: {"v_centre_v": preset} for band in range(16)})

    say("measuring the pump")
    currents, pump_results = pump_currents(header, netlist, folder, preset)

    say("measuring the divider's highest frequency")
    fmax_divider = divider.divider_max_ghz(str(header), str(netlist), str(folder / "divider"), jobs=1) * 1e9
    fmax_oscillator = max(curves[15])

    rows = []
    for fref in REFERENCES:
        band = chosen[fref]
        curve = timestep.oscillator_curve(list(VTUNE_POINTS), curves[band])
        vtune, kvco = lock_point(curve, N * fref)
        code = choose_trim(currents, kvco)
        params = linear.LoopParameters(icp=currents[code], kvco=kvco, n=N, fref=fref, cvt=loads[band], **filter_values)
        bandwidth = linear.crossover(params)
        margin = linear.phase_margin(params)
        rows.append({"fref": fref, "band": band, "vtune": vtune, "kvco": kvco, "trim": code, "icp": currents[code],
                     "bandwidth": bandwidth, "margin": margin, "params": params.__dict__, "curve": curves[band]})
        say(f"{fref / 1e6:g} MHz: band {band}, vtune {vtune:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V, trim {code}, "
            f"Icp {currents[code] * 1e6:.0f} uA, bandwidth {bandwidth / 1e6:.2f} MHz, margin {margin:.1f} deg")

    figure("bw_min_mhz", min(row["bandwidth"] for row in rows) / 1e6)
    figure("bw_max_mhz", max(row["bandwidth"] for row in rows) / 1e6)
    figure("pm_min_deg", min(row["margin"] for row in rows))
    figure("div_margin_pct", 100 * (fmax_divider / fmax_oscillator - 1))
    figure("icp_code8_ua", currents[8] * 1e6)

    (folder / "model.json").write_text(json.dumps({"filter": filter_values, "rows": rows, "pump": pump_results,
                                                    "centres": centres}, indent=1, default=float))
    return rows


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        print("usage: pll.py model|loop", file=sys.stderr)
        return 2
    try:
        header, netlist, folder, vdd = environment()
        rows = model_bench(header, netlist, folder, vdd)
        if sys.argv[1] == "loop":
            from benches import loop
            loop.loop_bench(header, netlist, folder, vdd, rows)
    except (RuntimeError, ValueError, OSError) as problem:
        print(f"pll bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
