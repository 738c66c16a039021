#!/usr/bin/env python3
# Tuning curves of a few bands for varactor bias variants

import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import osc  # noqa: E402

SPAN = (0.7, 1.05)
SPAN_POINTS = tuple(round(0.7 + 0.05 * k, 2) for k in range(8))


def span_ratio(volts, slopes, low=SPAN[0], high=SPAN[1]):
    """Largest over least slope at the points from low to high, both ends included."""
    volts = osc._finite(volts, "volts")
    slopes = osc._finite(slopes, "slopes")
    if volts.size != slopes.size:
        raise ValueError("volts and slopes must have equal lengths")
    inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points from {low} to {high} V")
    if volts[inside].min() > low + 1e-9 or volts[inside].max() < high - 1e-9:
        raise ValueError(f"the points do not reach both ends of {low} to {high} V")
    least = float(slopes[inside].min())
    if least <= 0:
        raise ValueError(f"slope {least:.3g} inside the span is not positive")
    return float(slopes[inside].max()) / least


def replace_subckt(text, name, variant):
    """Netlist text with the subcircuit name taken from the variant text instead."""
    def block(source, where):
        found = re.findall(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*", source, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if len(found) != 1:
            raise ValueError(f"{where} holds {len(found)} definitions of {name}")
        return found[0]

    old, new = block(text, "the netlist"), block(variant, "the variant")
    return text.replace(old, new)


def netlist(folder, cells, overrides):
    """The bench's cells with some subcircuits replaced by variant files."""
    text = Path(cells).read_text()
    for name, path in overrides.items():
        text = replace_subckt(text, name, Path(path).read_text())
    path = Path(folder) / "cells.spice"
    path.write_text(text)
    return path


def one_band(setup, band):
    """Ramp one band and gather its curve, span slopes, edges, stress and switching class."""
    result = osc.ramp_run(setup, band)
    _, span_slopes, _ = osc.ramp_curve(*result["cycles"], SPAN_POINTS)
    summary = osc.band_summary(result["vtune_v"], result["f_hz"], result["kvco_hz_v"])
    whole = result["whole"]
    return {
        "vtune_v": result["vtune_v"],
        "f_hz": result["f_hz"],
        "kvco_hz_v": result["kvco_hz_v"],
        "span_v": list(SPAN_POINTS),
        "span_kvco_hz_v": span_slopes.tolist(),
        "span_ratio": span_ratio(SPAN_POINTS, span_slopes),
        "f_low_hz": summary["f_low_hz"],
        "f_high_hz": summary["f_high_hz"],
        "v_centre_v": summary["v_centre_v"],
        "vpeak_v": whole["vpeak_v"],
        "vpeak_pair": whole["vpeak_pair"],
        "triode_share": whole["triode_share"],
        "tap_ratio": whole["tap_ratio"],
    }


def report(corner, band, entry):
    print(f"{corner} band {band}: f " + " ".join(f"{f / 1e9:.4f}" for f in entry["f_hz"]) + " GHz", flush=True)
    print(f"{corner} band {band}: kvco " + " ".join(f"{k / 1e6:.0f}" for k in entry["kvco_hz_v"]) + " MHz/V")
    print(f"{corner} band {band}: span kvco " + " ".join(f"{k / 1e6:.0f}" for k in entry["span_kvco_hz_v"])
          + f" MHz/V, ratio {entry['span_ratio']:.3f}")
    print(f"{corner} band {band}: edges {entry['f_low_hz'] / 1e9:.4f} to {entry['f_high_hz'] / 1e9:.4f} GHz, "
          f"v_centre {entry['v_centre_v']:.3f} V, stress {entry['vpeak_v']:.3f} V across {entry['vpeak_pair']}, "
          f"triode share {entry['triode_share']:.3f}, tap ratio {entry['tap_ratio']:.3f}", flush=True)


def supply_of(header):
    """Supply voltage set by a corner's header."""
    found = re.findall(r"^\.param vdd=(\S+)\s*$", Path(header).read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"osc_groups: {header} sets vdd {len(found)} times")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("name")
    parser.add_argument("--cells", default="build/varactor/base", help="folder with CORNER/header.spice and cells.spice")
    parser.add_argument("--corner", action="append", help="a folder name under --cells")
    parser.add_argument("--band", action="append", type=int)
    parser.add_argument("--cell", action="append", default=[], help="CELL=FILE, a variant of one subcircuit")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    corners = args.corner or ["tt", "ss", "ff"]
    bands = args.band or [0, 12, 15]
    overrides = dict(item.split("=", 1) for item in args.cell)
    results = {}

    # corners one after another, because the deck reads the supply from the environment
    for corner in corners:
        source = ROOT / args.cells / corner
        os.environ["SIGNOFF_VDD"] = str(supply_of(source / "header.spice"))
        folder = ROOT / "build/varactor/runs" / args.name / corner
        folder.mkdir(parents=True, exist_ok=True)
        setup = osc.Setup((source / "header.spice").resolve(), netlist(folder, source / "cells.spice", overrides),
                          folder)
        print(f"osc_groups: {args.name} at {corner}, bands {bands}, {args.jobs} jobs", flush=True)

        # ramp the bands side by side
        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 3))) as pool:
            done = dict(pool.map(lambda band: (band, one_band(setup, band)), bands))
        results[corner] = {}
        for band in bands:
            report(corner, band, done[band])
            results[corner][str(band)] = done[band]

        # worst over the bands of this corner
        worst = max(done.values(), key=lambda entry: entry["vpeak_v"])
        print(f"{corner}: worst stress {worst['vpeak_v']:.3f} V across {worst['vpeak_pair']}, worst span ratio "
              f"{max(entry['span_ratio'] for entry in done.values()):.3f}", flush=True)
        path = folder / "groups.json"
        path.write_text(json.dumps(results[corner], indent=1))
        print(f"osc_groups: wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
