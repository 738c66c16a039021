#!/usr/bin/env python3
# Model and loop benches

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import divider, lock_times, noise as noise_bench, osc, pump  # noqa: E402
from model import loop as linear, search, timestep, trim  # noqa: E402

N = 32
REFERENCES = (97.5e6, 100e6, 102.5e6)
VTUNE_WINDOW = (0.4, 1.3)
CURVE_POINTS = 9
TRIM_TABLE = ROOT / "rtl" / "fogel_pkg.sv"

# The whole reference range in steps of 20 kHz, where the search's every outcome is judged. A step
# is a twentieth of a count at 256, so every band change and every change of read lies within 20 kHz of a point.
SEARCH_STEP = 20e3
SEARCH_GRID = tuple(float(f) for f in np.linspace(min(REFERENCES), max(REFERENCES),
                                                 round((max(REFERENCES) - min(REFERENCES)) / SEARCH_STEP) + 1))

# vtunes where the pump's currents at every code are taken for the screen of the outcomes
ICP_VTUNES = (0.55, 0.7, 0.85, 1.0, 1.15, 1.3)

# A band's curve is measured once its screened extreme lies within 5% of the worst crossover of every
# band, or within half a degree of the least margin.
NEAR_WORST = 0.05
NEAR_WORST_DEG = 0.5

# The screen takes the load and filter between the measured rows, so each row measured at a worst outcome
# can move the worst elsewhere. Rows are added until it stays put, at most this many rounds.
WORST_ROUNDS = 3

# points of the curve handed to the loop run, resampled from the measured one
VTUNE_POINTS = tuple(round(float(v), 4) for v in np.linspace(*VTUNE_WINDOW, CURVE_POINTS))

# the pll level's estimated wire load on vtune
VTUNE_WIRE = 15e-15

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix", re.I | re.M)


from benches.report import BenchError, figure, say  # noqa: E402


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


def loop_reference():
    """The loop bench's reference in Hz from FOGEL_LOOP_FREF_MHZ, 100 MHz when it is unset."""
    text = os.environ.get("FOGEL_LOOP_FREF_MHZ")
    if text is None:
        return 100e6
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"FOGEL_LOOP_FREF_MHZ is '{text}', not a number") from None
    low, high = min(REFERENCES) / 1e6, max(REFERENCES) / 1e6
    if not low <= value <= high:
        raise BenchError(f"FOGEL_LOOP_FREF_MHZ is {text}, outside {low:g} to {high:g} MHz")
    return value * 1e6


def run_ngspice(folder, name, text):
    """Write and run one deck, and fail on any ngspice error."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)

    # keep the notes on stderr apart, because they can land inside an echoed line of stdout
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True)
    body = (done.stdout + done.stderr).decode(errors="replace")
    log.write_text(body)
    if done.returncode != 0 or ERROR_LINE.search(body):
        line = next((line for line in body.splitlines() if ERROR_LINE.search(line)), f"exit code {done.returncode}")
        raise BenchError(f"ngspice failed on {deck.name}: {line.strip()[:160]}")
    return log


# pump and filter

BIAS_BLOCK = """ven en 0 {vdd}
xbias vdda 0 en 0 0 0 0 0 0 ib 0 bias"""


def pump_filter_deck(header, netlist, title, code, preset, body):
    """Pump and filter as the pll level joins them, with idle detector inputs and static controls.

    With preset asserted the pump's bias comes from the bias block, as in the pll level, because
    the preset level carries a copy of that current and the block's current moves with the corner.
    """
    controls = [f"vtrim{bit} trim{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(4)]
    controls.append(f"vpreset preset 0 {{{'vdd' if preset else 0}}}")
    lines = "\n".join(controls)
    bias = BIAS_BLOCK if preset else "ibias vdda ib 20u"
    return f"""* {title}
.include {header}
.include {netlist}

* supply, bias and idle detector
vsupply vdda 0 {{vdd}}
{bias}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vhold hold 0 0
{lines}

xcp vdda 0 up upb dn dnb trim0 trim1 trim2 trim3 preset hold pump ib cp
xfilter pump vtune 0 lpf
cwire_vtune vtune 0 {VTUNE_WIRE:.4g}
{body}
.end
"""


def measure_preset(header, netlist, folder, code):
    """Vtune in V at the operating point of the pump and filter with preset asserted."""
    body = """
.control
set num_threads=1
op
let preset_v = v(vtune)
echo "preset_v = $&preset_v"
.endc"""
    log = run_ngspice(folder, "preset", pump_filter_deck(header, netlist, "preset level", code, True, body))
    found = re.findall(r"^preset_v = ([-+0-9.eE]+)\s*$", log.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise BenchError("the preset run printed no vtune")
    value = float(found[0])
    if not VTUNE_WINDOW[0] <= value <= VTUNE_WINDOW[1]:
        raise BenchError(f"the preset level {value:.3f} V lies outside the vtune window")
    return value


def measure_filter(header, netlist, folder, vtune, code):
    """Fit R1, C1, C2, R3 and C3 to the impedance and vtune transfer seen from the pump's output node.

    The idle pump leaves its output without a DC path, so a 1 MH coil from a source at vtune sets
    the operating point. It is open above 100 kHz, where the sweep starts.
    """
    body = f"""
* operating point at vtune, test current into the pump node
lpark pump park 1e6
vpark park 0 {vtune:.4f}
iin 0 pump dc 0 ac 1

.control
set num_threads=1
ac dec 20 100k 1g
wrdata filter_in.txt v(pump)
wrdata filter_out.txt v(vtune)
.endc"""
    for name in ("filter_in.txt", "filter_out.txt"):
        (folder / name).unlink(missing_ok=True)
    run_ngspice(folder, "filter", pump_filter_deck(header, netlist, f"pump and filter at {vtune:.3f} V", code, False, body))
    try:
        data_in = np.loadtxt(folder / "filter_in.txt", ndmin=2)
        data_out = np.loadtxt(folder / "filter_out.txt", ndmin=2)
    except (OSError, ValueError) as problem:
        raise BenchError(f"filter run wrote no usable data: {problem}") from None
    return fit_filter(data_in, data_out)


def fit_filter(data_in, data_out):
    """Filter values from AC data (frequency, real, imaginary) at the pump node and at vtune.

    Besides R1, C1, C2, R3 and C3 the fit holds the low-pass through which the pump's servo
    senses its output (rs in series with cs to ground), because it loads the pump node.
    """
    if data_in.ndim != 2 or data_in.shape[0] < 20 or data_in.shape[1] < 3 or data_out.shape != data_in.shape:
        raise BenchError("filter run wrote no usable data")
    frequency = data_in[:, 0]
    impedance = data_in[:, 1] + 1j * data_in[:, 2]
    transfer = (data_out[:, 1] + 1j * data_out[:, 2]) / impedance
    nominal = np.array([6.2e3, 56e-12, 0.67e-12, 200.0, 1.1e-12, 36e3, 2.2e-12])

    def residual(logs):
        values = nominal * np.exp(logs)
        try:
            params = linear.LoopParameters(icp=1.0, kvco=1.0, r1=values[0], c1=values[1], c2=values[2], r3=values[3],
                                           c3=values[4], rs=values[5], cs=values[6])
            s = linear.laplace(frequency)
            z_model = linear.impedance(params, s)
            h_model = linear.vtune_transfer(params, s)
            misses = np.concatenate([np.log(np.abs(z_model / impedance)), np.angle(z_model / impedance),
                                     np.log(np.abs(h_model / transfer)), np.angle(h_model / transfer)])
        except Exception as problem:
            raise BenchError(f"filter fit failed: {problem}") from None
        if not np.all(np.isfinite(misses)):
            raise BenchError("filter fit met a response that is not a number")
        return misses

    # Start the servo's sense branch at the 36 kohm and 2.2 pF that the AC runs fit at tt (xrof and xcof).
    # Hold each value within a factor of 3 of its start, because data that are no RC filter drove
    # an unbounded cs to infinity. The corners move R and C by about 0.8 to 1.25, so every real
    # corner stays well inside, even with C2 holding the pump's drain capacitance, which also moves
    # with vtune. The bounds also keep cs below C1, so R1 and C1 always name the larger branch.
    bound = np.log(3.0)

    # tighten the tolerances, because at their defaults the search stopped with rs a few percent off on exact data
    try:
        fit = optimize.least_squares(residual, np.zeros(nominal.size), bounds=(-bound, bound), method="trf",
                                     xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
    except ValueError as problem:
        raise BenchError(f"filter fit failed: {problem}") from None
    if not fit.success:
        raise BenchError(f"filter fit did not converge: {fit.message}")
    names = ("r1", "c1", "c2", "r3", "c3", "rs", "cs")
    pinned = [name for name, log in zip(names, fit.x) if abs(log) > bound - 1e-3]
    if pinned:
        bounds = "its bound" if len(pinned) == 1 else "their bounds"
        raise BenchError(f"filter fit ran {', '.join(pinned)} to {bounds}, so the data are not this filter")
    worst = float(np.max(np.abs(fit.fun)))
    if worst > 0.02:
        raise BenchError(f"filter fit misses the simulated response by {100 * worst:.1f}%")
    return dict(zip(names, (float(value) for value in nominal * np.exp(fit.x))))


# band search and lock point

def search_band(centres, target):
    """Band that the logic's search picks for a target frequency, from each band's frequency at the preset vtune."""
    return search.search_code(centres.__getitem__, target / N, N)[0]


def ladder_estimate(known):
    """Every band's frequency at the preset: measured bands as measured, the rest interpolated in band index.

    Only the choice of the bands to measure next uses it.
    """
    bands = sorted(known)
    values = [known[band] for band in bands]
    step = (values[-1] - values[0]) / (bands[-1] - bands[0]) if len(bands) > 1 else 0.01 * values[0]
    estimate = {}
    for band in range(16):
        if band < bands[0]:
            estimate[band] = values[0] + (band - bands[0]) * step
        elif band > bands[-1]:
            estimate[band] = values[-1] + (band - bands[-1]) * step
        else:
            estimate[band] = float(np.interp(band, bands, values))
    return estimate


def search_outcomes(centres, fref):
    """Bands that the logic's search can end on at one reference, each count read either way, and the bands it counts."""
    window = search.logic_constant("SEARCH_WINDOW")

    def reads(band):
        if band not in centres:
            raise BenchError(f"the search at {fref / 1e6:.2f} MHz counts band {band}, which was not measured")
        return search.window_reads(centres[band], fref, N, window)

    return search.search_outcomes(reads)


def band_ladder(header, netlist, folder, preset, references=SEARCH_GRID):
    """Frequency at the preset of every band that the search counts at some reference, each count read either way.

    Bands are measured two at a time, in rounds, until the outcomes on the measured bands count no other band.
    Band 0 is always measured, because the logic holds it from reset until the search starts.
    """
    known = {}
    wanted = {0, 4, 8, 12}
    while wanted:
        runs = osc.measure_bands(str(header), str(netlist), folder, bands=sorted(wanted), vtunes=[preset], jobs=2,
                                 switch=False)
        known.update({band: runs[band]["rest"][preset]["f_hz"] for band in wanted})
        estimate = ladder_estimate(known)
        counted = set()
        for fref in references:
            counted |= search_outcomes(estimate, fref)[1]
        wanted = counted - set(known)
    return known


def outcome_spans(centres, references=SEARCH_GRID):
    """References at which the search can end on each band, each count read either way."""
    spans = {}
    for fref in references:
        for band in search_outcomes(centres, fref)[0]:
            spans.setdefault(band, []).append(fref)
    return spans


def tuning_curve(entry):
    """Callable tuning curve of one band from at least CURVE_POINTS measured points."""
    vtune, frequency = entry["vtune_v"], entry["f_hz"]
    if len(vtune) < CURVE_POINTS or len(frequency) != len(vtune):
        raise BenchError(f"a tuning curve needs {CURVE_POINTS} or more points, got {len(vtune)} and {len(frequency)}")
    try:
        return timestep.oscillator_curve(vtune, frequency)
    except ValueError as problem:
        raise BenchError(f"unusable tuning curve: {problem}") from None


def lock_point(curve, target):
    """Vtune where the oscillator runs at the target, and the local slope Kvco there."""
    low, high = VTUNE_WINDOW
    values = np.linspace(low, high, 181)
    offsets = curve(values) - target
    if np.all(offsets > 0) or np.all(offsets < 0):
        raise BenchError(f"{target / 1e9:.4f} GHz lies outside the chosen band's window")
    vtune = optimize.brentq(lambda v: float(curve(v)) - target, low, high)
    if hasattr(curve, "derivative"):
        kvco = float(curve.derivative(vtune))
    else:
        kvco = float(curve(vtune + 1e-3) - curve(vtune - 1e-3)) / 2e-3
    return vtune, kvco


def lock_point_row(fref, band, curve, measured, table):
    """One reference's lock point on its band's measured curve, with the band's trim code."""
    vtune, kvco = lock_point(curve, N * fref)
    return {"fref": fref, "band": band, "vtune": vtune, "kvco": kvco, "trim": table[band],
            "curve": [float(f) for f in curve(np.array(VTUNE_POINTS))],
            "curve_vtune": list(measured["vtune_v"]), "curve_f": list(measured["f_hz"])}


def measure_row(header, netlist, folder, row, name=None):
    """Measure Icp, the oscillator's load and the filter at the row's lock point, and add the loop's figures."""
    fref, band, vtune, kvco, code = (row[key] for key in ("fref", "band", "vtune", "kvco", "trim"))
    label = f"{fref / 1e6:g}".replace(".", "p")
    say(f"{fref / 1e6:g} MHz: band {band} locks at {vtune:.4f} V, measuring trim {code}, load and filter there")
    place = folder / (name or f"lock_{label}")
    place.mkdir(parents=True, exist_ok=True)
    currents = pump.currents_at(header, netlist, place / "pump", vtune, codes=[code])
    icp = float(currents[code]["icp"])
    load = float(osc.vtune_load(header, netlist, place / "load", band, vtune))
    filter_values = measure_filter(header, netlist, place, vtune, code)

    params = linear.LoopParameters(icp=icp, kvco=kvco, n=N, fref=fref, cvt=load, **filter_values)
    row.update({"icp": icp, "icp_up": float(currents[code]["up"]), "icp_dn": float(currents[code]["dn"]), "cvt": load,
                "bandwidth": linear.crossover(params), "margin": linear.phase_margin(params),
                "bandwidth_3db": linear.closed_loop_bandwidth(params), "peaking": linear.peaking_db(params),
                "params": params.__dict__})
    say(f"{fref / 1e6:g} MHz: band {band}, vtune {vtune:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V, trim {code}, "
        f"Icp {icp * 1e6:.0f} uA, Cvt {load * 1e15:.0f} fF, C2 {filter_values['c2'] * 1e12:.3f} pF, "
        f"crossover {row['bandwidth'] / 1e6:.2f} MHz, margin {row['margin']:.1f} deg, "
        f"-3 dB {row['bandwidth_3db'] / 1e6:.2f} MHz, peaking {row['peaking']:.2f} dB")
    return row


def lock_row(header, netlist, folder, fref, band, curve, measured, table):
    """Loop parameters of one reference, each measured at its band's lock point."""
    return measure_row(header, netlist, folder, lock_point_row(fref, band, curve, measured, table))


def read_trim_table():
    say("reading the trim table of the logic")
    try:
        table = trim.read_table(TRIM_TABLE)
    except ValueError as problem:
        raise BenchError(str(problem)) from None
    say("trim table " + " ".join(str(code) for code in table))
    return table


# every band that the search can end on

FILTER_NAMES = ("r1", "c1", "c2", "r3", "c3", "rs", "cs", "cvt")


def pump_currents(header, netlist, folder):
    """Icp of every code at each of ICP_VTUNES."""
    found = {}
    for vtune in ICP_VTUNES:
        currents = pump.currents_at(header, netlist, folder, vtune)
        found[vtune] = {code: float(entry["icp"]) for code, entry in currents.items()}
    return found


def icp_at(currents, code, vtune):
    """Icp of a code at a vtune, linear between the vtunes where it was measured."""
    return float(np.interp(vtune, ICP_VTUNES, [currents[point][code] for point in ICP_VTUNES]))


def band_curves(centres, measured):
    """Each band's curve: its own where measured, else the nearest measured band's scaled by their ratio at the preset."""
    curves = {}
    for band in centres:
        if band in measured:
            curves[band] = tuning_curve(measured[band])
        else:
            nearest = min(measured, key=lambda other: (abs(other - band), other))
            ratio = centres[band] / centres[nearest]
            curves[band] = tuning_curve({"vtune_v": measured[nearest]["vtune_v"],
                                         "f_hz": [f * ratio for f in measured[nearest]["f_hz"]]})
    return curves


def screen(spans, curves, rows, currents, table):
    """Crossover and margin of every outcome, the load and filter taken between the reference rows' lock points.

    The filter and the load are interpolated in vtune between the rows and held beyond them. A lock
    outside the vtune window is returned apart.
    """
    order = sorted(rows, key=lambda row: row["vtune"])
    points, outside = [], []
    for band, references in sorted(spans.items()):
        for fref in references:
            try:
                vtune, kvco = lock_point(curves[band], N * fref)
            except BenchError:
                outside.append({"band": band, "fref": fref})
                continue
            values = {name: float(np.interp(vtune, [row["vtune"] for row in order],
                                             [row["params"][name] for row in order])) for name in FILTER_NAMES}
            params = linear.LoopParameters(icp=icp_at(currents, table[band], vtune), kvco=kvco, n=N, fref=fref, **values)
            points.append({"band": band, "fref": fref, "vtune": float(vtune), "kvco": float(kvco),
                           "bandwidth": float(linear.crossover(params)), "margin": float(linear.phase_margin(params))})
    return points, outside


WORST = {"bw_min": (lambda point: point["bandwidth"], min),
         "bw_max": (lambda point: point["bandwidth"], max),
         "pm_min": (lambda point: point["margin"], min)}


def worst_points(points):
    """The outcome with the least crossover, the greatest, and the least margin."""
    return {kind: pick(points, key=key) for kind, (key, pick) in WORST.items()}


def near_worst_bands(points):
    """Bands whose screened extreme lies near the worst of all, for each kind of extreme."""
    worst = worst_points(points)
    near = set()
    for point in points:
        if (point["bandwidth"] <= worst["bw_min"]["bandwidth"] * (1 + NEAR_WORST)
                or point["bandwidth"] >= worst["bw_max"]["bandwidth"] / (1 + NEAR_WORST)
                or point["margin"] <= worst["pm_min"]["margin"] + NEAR_WORST_DEG):
            near.add(point["band"])
    return near


def judge_search(header, netlist, folder, centres, measured, rows, table):
    """Every band that the search can end on over the reference range, each count read either way.

    Each outcome locks where its band reaches the target. Every outcome is screened on the bands'
    curves, a band's own once it is measured, and the curves of the bands near the worst are
    measured until all of them are. Icp, the load and the filter are then measured at the worst
    outcomes, and the screen runs again with those rows until its worst outcomes have all been
    measured. The figures come from the measured rows and the reference rows.
    """
    spans = outcome_spans(centres)
    say("search can end on " + ", ".join(f"band {band} from {min(refs) / 1e6:.2f} to {max(refs) / 1e6:.2f} MHz"
                                         for band, refs in sorted(spans.items())))
    say("measuring the pump's currents at every code for the screen")
    currents = pump_currents(header, netlist, folder / "search_pump")

    def measure(key):
        band, fref = key
        row = lock_point_row(fref, band, band_curves(centres, measured)[band], measured[band], table)
        name = f"search_band{band:02d}_{fref / 1e6:.2f}".replace(".", "p")
        return measure_row(header, netlist, folder, row, name)

    # screen, measure the curves near the worst, then the worst outcomes in full, until the worst stay put
    measured_rows = []
    for attempt in range(WORST_ROUNDS):
        while True:
            points, outside = screen(spans, band_curves(centres, measured), list(rows) + measured_rows, currents, table)
            if not points:
                raise BenchError("no outcome of the search locks inside the vtune window")
            wanted = sorted(near_worst_bands(points) - set(measured))
            if not wanted:
                break
            say(f"measuring the tuning curves of bands {wanted}, near the worst outcomes")
            measured.update(osc.tuning_curves(header, netlist, folder / "curves", wanted, jobs=2))
        worst = worst_points(points)
        done = {(row["band"], row["fref"]) for row in measured_rows}
        keys = [key for key in dict.fromkeys((point["band"], point["fref"]) for point in worst.values())
                if key not in done]
        if not keys:
            break
        with ThreadPoolExecutor(max_workers=2) as pool:
            measured_rows += list(pool.map(measure, keys))
    else:
        say(f"the screen's worst outcomes still moved after {WORST_ROUNDS} rounds of measured rows")

    for band in sorted(spans):
        own = [point for point in points if point["band"] == band]
        if own:
            say(f"band {band}: {len(own)} references, lock {min(p['vtune'] for p in own):.3f} to "
                f"{max(p['vtune'] for p in own):.3f} V, Kvco {min(p['kvco'] for p in own) / 1e6:.0f} to "
                f"{max(p['kvco'] for p in own) / 1e6:.0f} MHz/V, trim {table[band]}, screened crossover "
                f"{min(p['bandwidth'] for p in own) / 1e6:.2f} to {max(p['bandwidth'] for p in own) / 1e6:.2f} MHz, "
                f"margin {min(p['margin'] for p in own):.1f} deg")
    for point in outside:
        say(f"band {point['band']} at {point['fref'] / 1e6:.2f} MHz locks outside the vtune window")

    judged = measured_rows + list(rows)
    least = min(judged, key=lambda row: row["bandwidth"])
    most = max(judged, key=lambda row: row["bandwidth"])
    weakest = min(judged, key=lambda row: row["margin"])
    figure("search_bw_min_mhz", least["bandwidth"] / 1e6)
    figure("search_bw_max_mhz", most["bandwidth"] / 1e6)
    figure("search_pm_min_deg", weakest["margin"])
    for kind, row in (("bw_min", least), ("bw_max", most), ("pm_min", weakest)):
        figure(f"search_{kind}_ref_mhz", row["fref"] / 1e6)
        figure(f"search_{kind}_band", row["band"])
        figure(f"search_{kind}_vtune", row["vtune"])
    figure("search_screen_bw_min_mhz", worst["bw_min"]["bandwidth"] / 1e6)
    figure("search_screen_bw_max_mhz", worst["bw_max"]["bandwidth"] / 1e6)
    figure("search_screen_pm_min_deg", worst["pm_min"]["margin"])
    figure("search_outside_window", len(outside))
    return {"spans": {str(band): refs for band, refs in spans.items()}, "points": points, "outside": outside,
            "currents": {str(vtune): values for vtune, values in currents.items()},
            "curves": {str(band): entry for band, entry in measured.items()}, "rows": measured_rows}


# model bench

def worst_figures(rows):
    """Print the least and greatest bandwidths, the least margin and the greatest peaking of the rows."""
    figure("bw_min_mhz", min(row["bandwidth"] for row in rows) / 1e6)
    figure("bw_max_mhz", max(row["bandwidth"] for row in rows) / 1e6)
    figure("pm_min_deg", min(row["margin"] for row in rows))
    figure("bw3db_min_mhz", min(row["bandwidth_3db"] for row in rows) / 1e6)
    figure("bw3db_max_mhz", max(row["bandwidth_3db"] for row in rows) / 1e6)
    figure("peaking_max_db", max(row["peaking"] for row in rows))


def model_bench(header, netlist, folder, vdd):
    table = read_trim_table()

    say("measuring the preset level of the pump into the filter")
    preset = measure_preset(header, netlist, folder, table[8])
    say(f"preset vtune {preset:.4f} V")

    say("measuring every band that the search counts over the reference range, each count read either way")
    centres = band_ladder(header, netlist, folder / "bands", preset)
    say("bands at the preset: " + ", ".join(f"{band} {f / 1e9:.4f}" for band, f in sorted(centres.items())) + " GHz")

    chosen = {fref: search_band(centres, N * fref) for fref in REFERENCES}
    say("search reading every count rounded down picks "
        + ", ".join(f"band {band} at {fref / 1e6:g} MHz" for fref, band in chosen.items()))

    say("measuring tuning curves of the chosen bands")
    bands = sorted(set(chosen.values()))
    measured = osc.tuning_curves(header, netlist, folder / "curves", bands, jobs=2)
    curves = {band: tuning_curve(measured[band]) for band in bands}

    say("measuring the divider's highest frequency and the top band's")
    fmax_divider = divider.divider_max_ghz(str(header), str(netlist), str(folder / "divider"), jobs=1) * 1e9
    top = osc.measure_bands(str(header), str(netlist), folder / "top", bands=[15], vtunes=[VTUNE_WINDOW[1]], jobs=1,
                            switch=False)
    fmax_oscillator = top[15]["rest"][VTUNE_WINDOW[1]]["f_hz"]
    say(f"band 15 at {VTUNE_WINDOW[1]} V: {fmax_oscillator / 1e9:.4f} GHz")

    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = list(pool.map(lambda fref: lock_row(header, netlist, folder, fref, chosen[fref], curves[chosen[fref]],
                                                   measured[chosen[fref]], table), REFERENCES))

    worst_figures(rows)
    figure("div_margin_pct", 100 * (fmax_divider / fmax_oscillator - 1))
    figure("preset_v", preset)
    for row in rows:
        label = f"{row['fref'] / 1e6:g}".replace(".", "p")
        figure(f"band_{label}", row["band"])
        figure(f"trim_{label}", row["trim"])
        figure(f"kvco_{label}_mhz_v", row["kvco"] / 1e6)
        figure(f"icp_{label}_ua", row["icp"] * 1e6)

    # Judge every outcome of the search and take the detector and pump's static offset where the loop locks
    # at the lock bench's reference, both beside the noise stage, which needs neither.
    lock = next(row for row in rows if row["fref"] == lock_times.REFERENCE)
    say("judging every band that the search can end on from 97.5 to 102.5 MHz")
    say(f"measuring the static offset of detector and pump at vtune {lock['vtune']:.4f} V and trim {lock['trim']}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        judging = pool.submit(judge_search, header, netlist, folder, centres, dict(measured), rows, table)
        pending = pool.submit(pump.static_offset, header, netlist, folder / "offset", lock["band"], lock["vtune"],
                              lock["trim"], vdd)
        noise_bench.model_jitter(header, netlist, folder, vdd, rows, figure)
        offset, _ = pending.result()
        judged = judging.result()
    (folder / "model.json").write_text(json.dumps({"rows": rows, "centres": centres, "preset": preset,
                                                    "table": list(table), "search": judged}, indent=1, default=float))
    say(f"static offset {offset:+.2f} ps")
    figure("pump_offset_ps", offset)

    # The logic's plant runs each band at its frequency at the preset while preset is asserted. Band 0, which
    # the logic holds from reset, and every band that a search can count at some reference were measured, so
    # the bands that hold interpolated frequencies here never run.
    curves_measured = {int(band): entry for band, entry in judged["curves"].items()}
    lock_times.lock_bench(header, netlist, folder, rows, ladder_estimate(centres), preset, curves_measured,
                          offset * 1e-12)
    figure("cpu_s", osc.children_cpu())
    return rows


# loop bench's own lock point

def loop_row(header, netlist, folder, fref=100e6):
    """The lock point at one reference, measuring only the bands that the search tries there.

    The row's Icp, load and filter are measured afterwards by measure_loop_row, which the loop
    bench runs beside its power-up and probes, because only the closed loop's length needs them.
    """
    table = read_trim_table()
    say("measuring the preset level of the pump into the filter")
    preset = measure_preset(header, netlist, folder, table[8])
    say(f"preset vtune {preset:.4f} V")

    def frequency_of(band):
        runs = osc.measure_bands(str(header), str(netlist), folder / "bands", bands=[band], vtunes=[preset], jobs=1,
                                 switch=False)
        return runs[band]["rest"][preset]["f_hz"]

    band, tried = search.search_code(frequency_of, fref, N)
    say(f"search tries " + ", ".join(f"band {code} {f / 1e9:.4f} GHz" for code, f in tried.items())
        + f" and picks band {band} at {fref / 1e6:g} MHz")
    measured = osc.tuning_curves(header, netlist, folder / "curves", [band], jobs=1)
    row = lock_point_row(fref, band, tuning_curve(measured[band]), measured[band], table)
    figure("preset_v", preset)
    figure("band", band)
    figure("trim", row["trim"])
    figure("kvco_mhz_v", row["kvco"] / 1e6)
    return row


def measure_loop_row(header, netlist, folder, row):
    """The loop row's Icp, load and filter, and its crossover and margin as figures."""
    measure_row(header, netlist, folder, row)
    figure("bw_mhz", row["bandwidth"] / 1e6)
    figure("pm_deg", row["margin"])
    return row


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        print("usage: pll.py model|loop", file=sys.stderr)
        return 2
    try:
        header, netlist, folder, vdd = environment()
        if sys.argv[1] == "model":
            model_bench(header, netlist, folder, vdd)
        else:
            from benches import loop
            fref = loop_reference()
            row = loop_row(header, netlist, folder, fref)
            with ThreadPoolExecutor(max_workers=1) as pool:
                measuring = pool.submit(measure_loop_row, header, netlist, folder, row)
                loop.loop_bench(header, netlist, folder, vdd, [row], fref=fref, measuring=measuring)
    except (RuntimeError, ValueError, OSError) as problem:
        print(f"pll bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
