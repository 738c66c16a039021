#!/usr/bin/env python3
# Bias bench over process, passives, temperature and supply

import argparse
import itertools
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches/bias.sp"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"nom": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (1.71, 1.8, 1.89)
FIGURES = ("bias_ib_min_ua", "bias_ib_max_ua", "bias_start_us", "bias_enable_us", "bias_off_na", "bias_power_uw")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)


def header(process, passives, temp, vdd):
    """Model cards of one point, laid out as the sign-off header lays them out."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    res, rescap = PASSIVES[passives]
    lines = [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]
    lines += [f".include {kit}/continuous/parameters_fet_{process}.spice",
              f".include {kit}/continuous/parameters_res_{res}.spice",
              f".include {kit}/continuous/parameters_cap_{res}.spice"]
    lines += [f".include {kit}/continuous/models_{name}.spice"
              for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {kit}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines)


def read_measures(text):
    """Measured figures from an ngspice log; a figure that failed or is missing reads as None."""
    found = {}
    for name, value in MEASURE.findall(text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[1] == "failed":
            found[words[0].lower()] = None
    return {name: found.get(name) for name in FIGURES}


def run_point(circuit, folder, point):
    process, passives, temp, vdd = point
    name = f"{process}_{passives}_{temp:+.0f}C_{vdd:.2f}V".replace("+", "p").replace("-", "m").replace(".", "p")
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    (place / ".spiceinit").write_text(SPICEINIT)
    body = BENCH.read_text().splitlines()
    deck = [body[0], header(process, passives, temp, vdd), f".include {Path(circuit).resolve()}"] + body[1:]
    (place / "deck.sp").write_text("\n".join(deck) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(place.resolve()))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, env=env, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (place / "deck.log").write_text(text)
    if result.returncode != 0 or re.search(r"^\s*error(?!: measure)", text, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {place}")
    return point, read_measures(text)


def main():
    parser = argparse.ArgumentParser(description="bias bench over the whole range")
    parser.add_argument("--circuit", default=str(ROOT / "circuits/bias.sp"))
    parser.add_argument("--folder", default=str(ROOT / "build/bias_spread"))
    parser.add_argument("--process", nargs="+", default=PROCESSES)
    parser.add_argument("--passives", nargs="+", default=list(PASSIVES))
    parser.add_argument("--temp", nargs="+", type=float, default=TEMPS)
    parser.add_argument("--vdd", nargs="+", type=float, default=SUPPLIES)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        print("bias_spread: PDK_ROOT is not set", file=sys.stderr)
        return 2

    # run every point
    points = list(itertools.product(arguments.process, arguments.passives, arguments.temp, arguments.vdd))
    print(f"bias_spread: {len(points)} points, {arguments.jobs} jobs", flush=True)
    failures = []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = []
        for point, figures in pool.map(lambda p: run_point(arguments.circuit, arguments.folder, p), points):
            text = " ".join(f"{k[5:]}={'none' if v is None else f'{v:.4g}'}" for k, v in figures.items())
            print(f"{point[0]} rc {point[1]:4s} {point[2]:+5.0f} C {point[3]:.2f} V  {text}", flush=True)
            results.append((point, figures))
            if figures["bias_ib_min_ua"] is None or figures["bias_ib_max_ua"] is None:
                failures.append(point)

    # sum up the spread
    lows = [(f["bias_ib_min_ua"], p) for p, f in results if f["bias_ib_min_ua"] is not None]
    highs = [(f["bias_ib_max_ua"], p) for p, f in results if f["bias_ib_max_ua"] is not None]
    if lows and highs:
        low, high = min(lows), max(highs)
        print(f"bias_spread: least {low[0]:.3f} uA at {low[1]}, greatest {high[0]:.3f} uA at {high[1]}")
    if failures:
        print(f"bias_spread: {len(failures)} points gave no current", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
