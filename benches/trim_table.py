#!/usr/bin/env python3
# Pump trim table generator

import argparse
import json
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
from model import loop as linear, trim  # noqa: E402

SOURCE = "benches/trim_table.py"
LIMITS = ROOT / "signoff" / "fogel.limits.toml"
REFERENCE_GRID = tuple(float(f) for f in np.linspace(97.5e6, 102.5e6, 21))
# The sign-off corners are required, and a code that holds them inside the window is preferred, because
# the other corners can ask for a spread of Kvco at lock that no code holds (design note on the varactor bias
# over process and temperature).
REQUIRED_CORNERS = ("tt", "ss", "ff")

# The model bench measures Kvco, Icp and the load again at each lock point, so the sign-off corners are held
# 3% inside the window where a code allows it.
JUDGED_GUARD = 0.03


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


def choose_code(cases, window, judged=()):
    """Code whose worst case over every corner and reference that uses the band lies deepest inside the window.

    cases holds one {code: bandwidth} a corner and reference; a tie goes to the lower code. Where some
    codes hold every judged case (the indexes into cases of the sign-off corners) 3% inside the window,
    or else inside it, the choice is made among those alone.
    """
    if not cases:
        raise ValueError("no case uses this band")
    codes = sorted(cases[0])
    if not codes or any(sorted(case) != codes for case in cases):
        raise ValueError("every case must give a bandwidth for the same codes")
    for case in cases:
        for code, bandwidth in case.items():
            if not np.isfinite(bandwidth) or bandwidth <= 0:
                raise ValueError(f"code {code} gives a bandwidth of {bandwidth}")
    worst = {code: min(margin(case[code], window) for case in cases) for code in codes}
    for guard in (JUDGED_GUARD, 0.0):
        holding = [code for code in codes if all(margin(cases[index][code], window) >= guard for index in judged)]
        if holding:
            return max(holding, key=lambda code: (worst[code], -code))
    return max(codes, key=lambda code: (worst[code], -code))


def fill_unused(chosen, bands=16):
    """Codes of every band, a band that no case uses taking its nearest used band's (the lower on a tie)."""
    if not chosen:
        raise ValueError("no band is used at any corner")
    return [chosen[band] if band in chosen else chosen[min(chosen, key=lambda used: (abs(used - band), used))]
            for band in range(bands)]


def corner_of(header):
    """Corner named on the header's title line."""
    lines = Path(header).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{header} has no title line naming its corner")
    return lines[0].lstrip("*").strip()


def characterise(corner, header, netlist, folder):
    """Bandwidth at every code for each reference of the grid, on the band that the search picks there."""
    folder.mkdir(parents=True, exist_ok=True)
    say(f"{corner}: measuring the preset level and every band there")
    preset = pll.measure_preset(header, netlist, folder, 8)
    ladder = osc.measure_bands(str(header), str(netlist), folder / "bands", bands=range(16), vtunes=[preset],
                               jobs=1, switch=False)
    centres = {band: ladder[band]["rest"][preset]["f_hz"] for band in range(16)}
    picks = [(fref, pll.search_band(centres, pll.N * fref)) for fref in REFERENCE_GRID]
    bands = sorted({band for _, band in picks})
    say(f"{corner}: preset {preset:.4f} V, bands picked over the reference range {bands}")

    say(f"{corner}: measuring the tuning curves of those bands and the pump at every code")
    measured = osc.tuning_curves(header, netlist, folder / "curves", bands, jobs=1)
    curves = {band: pll.tuning_curve(measured[band]) for band in bands}
    currents = pump.currents_at(header, netlist, folder / "pump", preset, codes=range(16))
    icp = {code: float(entry["icp"]) for code, entry in currents.items()}

    # take the filter and the vtune load at the middle reference's lock point
    middle = dict(picks)[REFERENCE_GRID[len(REFERENCE_GRID) // 2]]
    vtune, _ = pll.lock_point(curves[middle], pll.N * 100e6)
    filter_values = pll.measure_filter(header, netlist, folder, vtune, 8)
    load = float(osc.vtune_load(header, netlist, folder / "load", middle, vtune))

    cases = []
    for fref, band in picks:
        vtune, kvco = pll.lock_point(curves[band], pll.N * fref)
        loops = {code: linear.LoopParameters(icp=icp[code], kvco=kvco, n=pll.N, fref=fref, cvt=load, **filter_values)
                 for code in icp}
        cases.append({"corner": corner, "fref": fref, "band": band, "vtune": float(vtune), "kvco": float(kvco),
                      "bandwidths": {code: float(linear.crossover(params)) for code, params in loops.items()},
                      "margins": {code: float(linear.phase_margin(params)) for code, params in loops.items()}})
    return cases


def main():
    parser = argparse.ArgumentParser(description="Characterise the bands at every corner given and write the pump trim table")
    parser.add_argument("--run", action="append", required=True,
                        help="a model bench folder from signoff sim holding header.spice and cells.spice, one a corner")
    parser.add_argument("--folder", default=str(ROOT / "build" / "trim_table"))
    parser.add_argument("--output", default=str(pll.TRIM_TABLE))
    args = parser.parse_args()

    try:
        window = bandwidth_window()
        runs = {}
        for run in args.run:
            header, netlist = Path(run, "header.spice").resolve(), Path(run, "cells.spice").resolve()
            for path in (header, netlist):
                if not path.is_file():
                    raise ValueError(f"missing file {path}")
            runs[corner_of(header)] = (header, netlist)
        missing = [corner for corner in REQUIRED_CORNERS if corner not in runs]
        if missing or len(runs) != len(args.run):
            raise ValueError(f"the table needs one run at each of {', '.join(REQUIRED_CORNERS)} and at most one at any "
                             f"other corner, got {', '.join(corner_of(Path(run, 'header.spice')) for run in args.run)}")
        corners = list(runs)
        folder = Path(args.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)

        # The kit's ff models need HSPICE compatibility, which signoff sets for its own runs.
        if "SPICE_USERINIT_DIR" not in os.environ:
            (folder / ".spiceinit").write_text(osc.SPICEINIT)
            os.environ["SPICE_USERINIT_DIR"] = str(folder)

        # characterise the corners side by side, one ngspice run at a time in each
        with ThreadPoolExecutor(len(corners)) as pool:
            jobs = {corner: pool.submit(characterise, corner, *runs[corner], folder / corner) for corner in corners}
            cases = [case for corner in corners for case in jobs[corner].result()]

        chosen = {}
        for band in sorted({case["band"] for case in cases}):
            using = [case for case in cases if case["band"] == band]
            judged = [index for index, case in enumerate(using) if case["corner"] in REQUIRED_CORNERS]
            code = chosen[band] = choose_code([case["bandwidths"] for case in using], window, judged)
            spread = [case["bandwidths"][code] / 1e6 for case in using]
            where = ", ".join(sorted({case["corner"] for case in using}))
            say(f"band {band}: code {code}, {min(spread):.2f} to {max(spread):.2f} MHz over {len(using)} cases at {where}")
        codes = fill_unused(chosen)

        # keep every case for the notes, and print each corner's spread with the chosen codes
        (folder / "cases.json").write_text(json.dumps(cases, indent=1))
        for corner in corners:
            using = [case for case in cases if case["corner"] == corner]
            spread = [case["bandwidths"][chosen[case["band"]]] / 1e6 for case in using]
            kvco = [case["kvco"] / 1e6 for case in using]
            margin_least = min(case["margins"][chosen[case["band"]]] for case in using)
            say(f"{corner}: {min(spread):.2f} to {max(spread):.2f} MHz and at least {margin_least:.1f} degrees with the "
                f"chosen codes, Kvco at lock {min(kvco):.0f} to {max(kvco):.0f} MHz/V")
    except (RuntimeError, ValueError, OSError) as problem:
        print(f"trim table failed: {problem}", file=sys.stderr)
        return 1

    Path(args.output).write_text(trim.package_text(codes, SOURCE))
    say(f"wrote {args.output}: " + " ".join(str(code) for code in codes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
