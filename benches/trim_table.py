#!/usr/bin/env python3
# Pump trim table generator

import argparse
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import osc, pll, pump  # noqa: E402
from model import loop as linear, search, trim  # noqa: E402

SOURCE = "benches/trim_table.py"
LIMITS = ROOT / "signoff" / "fogel.limits.toml"
BANDS = 16
REFERENCES = pll.REFERENCES
REFERENCE_GRID = tuple(float(f) for f in np.linspace(min(REFERENCES), max(REFERENCES), 21))
CORNERS = ("tt", "ss", "ff")
SPAN_POINTS = 181


def say(text):
    print(f"trim table: {text}", flush=True)


def bandwidth_window(path=LIMITS):
    """Least and greatest loop bandwidth in Hz, from the locked rows."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    try:
        return rows["bandwidth_min"]["min"] * 1e6, rows["bandwidth_max"]["max"] * 1e6
    except KeyError as missing:
        raise ValueError(f"{Path(path).name} has no bandwidth row or bound {missing}") from None


def margin(bandwidth, window):
    """Log distance of a bandwidth inside the window's nearer edge, negative outside."""
    low, high = window
    return min(math.log(bandwidth / low), math.log(high / bandwidth))


def search_distance(centres, band, fref, n=pll.N, window=None):
    """Largest distance in Hz that the search can leave between the target and the band at the preset.

    That is half the larger of the band's steps to its neighbours, and one count's worth of
    frequency for the count's quantisation and the window's phase.
    """
    window = search.logic_constant("SEARCH_WINDOW") if window is None else window
    try:
        values = np.asarray([centres[code] for code in range(BANDS)], dtype=float)
    except (KeyError, IndexError, TypeError, ValueError):
        raise ValueError(f"the ladder needs a frequency for each of {BANDS} bands") from None
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("every band needs a positive frequency at the preset")
    if np.any(np.diff(values) <= 0):
        raise ValueError("the band ladder does not rise with the code, so the binary search does not hold")
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} lies outside 0 to {BANDS - 1}")
    steps = [abs(values[other] - values[band]) for other in (band - 1, band + 1) if 0 <= other < BANDS]
    return max(steps) / 2 + n * fref / window


def lock_span(curve, centre, distance, window=pll.VTUNE_WINDOW, points=SPAN_POINTS):
    """Vtune span inside the window over which the curve lies within distance of the centre."""
    if not (distance > 0 and centre > 0):
        raise ValueError("the span needs a positive centre and distance")
    grid = np.linspace(window[0], window[1], points)
    offsets = np.abs(np.asarray(curve(grid), dtype=float) - centre) - distance
    if not np.all(np.isfinite(offsets)):
        raise ValueError("the tuning curve is not finite over the vtune window")
    inside = np.flatnonzero(offsets <= 0)
    if inside.size == 0:
        raise ValueError(f"the curve never comes within {distance / 1e6:.1f} MHz of {centre / 1e9:.4f} GHz")
    first, last = int(inside[0]), int(inside[-1])
    if inside.size != last - first + 1:
        raise ValueError("the curve leaves the span and comes back, so it is not monotone")

    # bisect each edge between its grid points
    def edge(outer, inner):
        outer, inner = grid[outer], grid[inner]
        for _ in range(50):
            middle = (outer + inner) / 2
            if abs(float(curve(middle)) - centre) > distance:
                outer = middle
            else:
                inner = middle
        return inner

    low = grid[0] if first == 0 else edge(first - 1, first)
    high = grid[-1] if last == points - 1 else edge(last + 1, last)
    return float(low), float(high)


def kvco_range(curve, span, points=SPAN_POINTS):
    """Least and greatest magnitude of the curve's slope in Hz/V over a vtune span."""
    low, high = span
    if not low < high:
        raise ValueError(f"the span {low:.3f} to {high:.3f} V is empty")
    if not hasattr(curve, "derivative"):
        raise ValueError("the tuning curve gives no slope")
    slopes = np.asarray(curve.derivative(np.linspace(low, high, points)), dtype=float)
    if not np.all(np.isfinite(slopes)):
        raise ValueError("the tuning curve's slope is not finite over the span")
    if not (np.all(slopes > 0) or np.all(slopes < 0)):
        raise ValueError("the tuning curve's slope changes sign over the span")
    return float(np.min(np.abs(slopes))), float(np.max(np.abs(slopes)))


def loop_cases(icp, kvcos, references, loop):
    """Bandwidth and phase margin at every code for each Kvco and reference, one {code: value} each."""
    bandwidths, margins = [], []
    for kvco in kvcos:
        for fref in references:
            crossover, phase = {}, {}
            for code, current in icp.items():
                params = linear.LoopParameters(icp=current, kvco=kvco, fref=fref, **loop)
                crossover[code] = linear.crossover(params)
                phase[code] = linear.phase_margin(params)
            bandwidths.append(crossover)
            margins.append(phase)
    return bandwidths, margins


def choose_code(cases, window):
    """Code whose worst case lies deepest inside the window, a tie going to the lower code.

    cases holds one {code: bandwidth} for each corner, Kvco and reference of the band.
    """
    if not cases:
        raise ValueError("no case for this band")
    codes = sorted(cases[0])
    if not codes or any(sorted(case) != codes for case in cases):
        raise ValueError("every case must give a bandwidth for the same codes")
    for case in cases:
        for code, bandwidth in case.items():
            if not np.isfinite(bandwidth) or bandwidth <= 0:
                raise ValueError(f"code {code} gives a bandwidth of {bandwidth}")
    worst = {code: min(margin(case[code], window) for case in cases) for code in codes}
    return max(codes, key=lambda code: (worst[code], -code))


def check_corners(corners, required=CORNERS):
    """Refuse a run set without exactly one run at each required corner; others may come once each."""
    corners = list(corners)
    repeated = sorted({corner for corner in corners if corners.count(corner) > 1})
    if repeated:
        raise ValueError(f"more than one run at {', '.join(repeated)}")
    missing = [corner for corner in required if corner not in corners]
    if missing:
        raise ValueError(f"the table needs one run at each of {', '.join(required)}, "
                         f"got {', '.join(corners) or 'none'}")
    return list(required) + [corner for corner in corners if corner not in required]


def parse_bands(text):
    """Bands from a list such as 0,3,8-15."""
    bands = set()
    try:
        for part in text.split(","):
            first, _, last = part.strip().partition("-")
            first = int(first)
            last = int(last) if last else first
            if not 0 <= first <= last < BANDS:
                raise ValueError
            bands.update(range(first, last + 1))
    except ValueError:
        raise ValueError(f"bands must be codes 0 to {BANDS - 1} such as 0,3,8-15, got {text!r}") from None
    return sorted(bands)


def corner_of(header):
    """Corner named on the header's title line."""
    lines = Path(header).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{header} has no title line naming its corner")
    return lines[0].lstrip("*").strip()


def characterise(corner, header, netlist, folder, bands):
    """Kvco range over each band's lock span, and the loop at every code for each end of it and each reference."""
    folder.mkdir(parents=True, exist_ok=True)
    say(f"{corner}: measuring the preset level and every band there")
    preset = pll.measure_preset(header, netlist, folder, 8)
    ladder = osc.measure_bands(str(header), str(netlist), folder / "bands", bands=range(BANDS), vtunes=[preset],
                               jobs=1, switch=False)
    centres = {band: ladder[band]["rest"][preset]["f_hz"] for band in range(BANDS)}
    say(f"{corner}: preset {preset:.4f} V, bands " + " ".join(f"{centres[band] / 1e9:.4f}" for band in range(BANDS))
        + " GHz")

    say(f"{corner}: measuring the tuning curves of bands {bands} and the pump at every code")
    measured = osc.tuning_curves(header, netlist, folder / "curves", bands, jobs=1)
    currents = pump.currents_at(header, netlist, folder / "pump", preset, codes=range(16))
    icp = {code: float(entry["icp"]) for code, entry in currents.items()}

    # The nearest rule locks the loop near the preset, so the filter and the load are taken there, on
    # the band that the middle reference picks.
    middle = pll.search_band(centres, pll.N * REFERENCES[len(REFERENCES) // 2])
    filter_values = pll.measure_filter(header, netlist, folder, preset, 8)
    load = float(osc.vtune_load(header, netlist, folder / "load", middle, preset))
    loop = dict(filter_values, cvt=load, n=pll.N)

    # note which bands this corner's search picks over the reference range
    picked = {pll.search_band(centres, pll.N * fref) for fref in REFERENCE_GRID}
    say(f"{corner}: the search picks bands {sorted(picked)} from {min(REFERENCES) / 1e6:g} to "
        f"{max(REFERENCES) / 1e6:g} MHz")

    results = {}
    for band in bands:
        curve = pll.tuning_curve(measured[band])
        distance = search_distance(centres, band, max(REFERENCES))
        span = lock_span(curve, centres[band], distance)
        kvcos = kvco_range(curve, span)
        bandwidths, margins = loop_cases(icp, kvcos, REFERENCES, loop)
        results[band] = {"corner": corner, "span": span, "distance": distance, "kvco": kvcos,
                         "bandwidths": bandwidths, "margins": margins, "picked": band in picked}
        say(f"{corner}: band {band} within {distance / 1e6:.1f} MHz of its preset frequency from {span[0]:.3f} "
            f"to {span[1]:.3f} V, Kvco {kvcos[0] / 1e6:.0f} to {kvcos[1] / 1e6:.0f} MHz/V")
    return results


def main():
    parser = argparse.ArgumentParser(description="Characterise every band at tt, ss, ff and any further corner, "
                                                 "and write the pump trim table")
    parser.add_argument("--run", action="append", required=True,
                        help="a model bench folder from signoff sim holding header.spice and cells.spice, one a corner")
    parser.add_argument("--bands", default=f"0-{BANDS - 1}",
                        help="bands to characterise, such as 8 or 6-9; the table is written only for all 16")
    parser.add_argument("--jobs", type=int, default=len(CORNERS), help="corners characterised side by side")
    parser.add_argument("--folder", default=str(ROOT / "build" / "trim_table"))
    parser.add_argument("--output", default=str(pll.TRIM_TABLE))
    args = parser.parse_args()

    try:
        window = bandwidth_window()
        bands = parse_bands(args.bands)
        if args.jobs < 1:
            raise ValueError("--jobs must be 1 or more")
        runs = []
        for run in args.run:
            header, netlist = Path(run, "header.spice").resolve(), Path(run, "cells.spice").resolve()
            for path in (header, netlist):
                if not path.is_file():
                    raise ValueError(f"missing file {path}")
            runs.append((corner_of(header), header, netlist))
        corners = check_corners([corner for corner, _, _ in runs])
        runs = {corner: (header, netlist) for corner, header, netlist in runs}
        folder = Path(args.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)

        # The kit's ff models need HSPICE compatibility, which signoff sets for its own runs.
        if "SPICE_USERINIT_DIR" not in os.environ:
            (folder / ".spiceinit").write_text(osc.SPICEINIT)
            os.environ["SPICE_USERINIT_DIR"] = str(folder)

        # characterise the corners side by side, one ngspice run at a time in each
        with ThreadPoolExecutor(min(args.jobs, len(corners))) as pool:
            jobs = {corner: pool.submit(characterise, corner, *runs[corner], folder / corner, bands)
                    for corner in corners}
            results = {corner: jobs[corner].result() for corner in corners}

        codes = {}
        for band in bands:
            entries = [results[corner][band] for corner in corners]
            code = codes[band] = choose_code([case for entry in entries for case in entry["bandwidths"]], window)
            spread = [case[code] / 1e6 for entry in entries for case in entry["bandwidths"]]
            worst = min(case[code] for entry in entries for case in entry["margins"])
            spans = ", ".join(f"{entry['corner']} {entry['span'][0]:.3f} to {entry['span'][1]:.3f} V" for entry in entries)
            using = ", ".join(entry["corner"] for entry in entries if entry["picked"]) or "no corner"
            say(f"band {band}: code {code}, {min(spread):.2f} to {max(spread):.2f} MHz, phase margin {worst:.1f} deg "
                f"or more, over {spans}; picked in the reference range at {using}")
    except (RuntimeError, ValueError, OSError) as problem:
        print(f"trim table failed: {problem}", file=sys.stderr)
        return 1

    if len(codes) != BANDS:
        say(f"codes of bands {bands} only, so {args.output} is left as it is")
        return 0
    Path(args.output).write_text(trim.package_text([codes[band] for band in range(BANDS)], SOURCE))
    say(f"wrote {args.output}: " + " ".join(str(codes[band]) for band in range(BANDS)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
