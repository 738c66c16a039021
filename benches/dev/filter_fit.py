#!/usr/bin/env python3
# Filter fit and loop margin of the pump and filter

import argparse
import sys
from pathlib import Path

from scipy import optimize

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import pll  # noqa: E402
from model import loop as linear  # noqa: E402

CELLS = ("cp", "lpf", "bias")
NAMES = {"r1": ("R1", 1e3, "kohm"), "c1": ("C1", 1e-12, "pF"), "c2": ("C2", 1e-12, "pF"), "r3": ("R3", 1.0, "ohm"),
         "c3": ("C3", 1e-12, "pF"), "rs": ("Rs", 1e3, "kohm"), "cs": ("Cs", 1e-12, "pF")}

# res and cap factors of the corners, from R1 and C1 of this fit at ss and ff, and the oscillator's load at vtune
PASSIVES = {"tt": (1.0, 1.0, 0.92e-12), "ss": (1.20, 1.124, 0.83e-12), "ff": (0.838, 0.884, 1.02e-12)}
CROSSOVERS = (2.10e6, 3.06e6)
ICP = 850e-6


def fitted(corner, vtune, code, lpf, name):
    """Filter values fitted to an AC run of the pump into one lpf file."""
    folder = ROOT / "build/dev/filter_fit" / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((ROOT / "build/dev/.spiceinit").read_text())
    files = {cell: ROOT / f"circuits/{cell}.sp" for cell in CELLS}
    files["lpf"] = Path(lpf)
    netlist = folder / "netlist.sp"
    netlist.write_text("\n".join(files[cell].read_text() for cell in CELLS))
    header = ROOT / f"build/dev/header_{corner}.spice"
    if not header.is_file():
        raise SystemExit(f"filter_fit: missing {header}, run benches/dev/headers.py first")
    return pll.measure_filter(header, netlist, folder, vtune, code)


def loop_at(values, gain, corner):
    """Loop parameters with the passives moved to a corner, Icp following 1/R as the pump's does."""
    res, cap, load = PASSIVES[corner]
    scaled = {name: value * (res if name[0] == "r" else cap) for name, value in values.items()}
    return linear.LoopParameters(icp=ICP / res, kvco=gain / ICP, cvt=load, **scaled)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(PASSIVES))
    parser.add_argument("--vtune", type=float, default=0.69)
    parser.add_argument("--code", type=int, default=4)
    parser.add_argument("--old", required=True, help="the lpf file to compare the committed one with")
    args = parser.parse_args()

    # fit both filters
    fits = {}
    for name, path in (("old", args.old), ("new", ROOT / "circuits/lpf.sp")):
        print(f"filter_fit: fitting {name} filter {path} at {args.corner}, vtune {args.vtune} V, trim {args.code}",
              flush=True)
        fits[name] = fitted(args.corner, args.vtune, args.code, path, name)
        print(f"filter_fit: {name} " + ", ".join(f"{label} {fits[name][key] / scale:.4g} {unit}"
                                                 for key, (label, scale, unit) in NAMES.items()), flush=True)

    # compare at the gains that put the old filter on each crossover
    print("| Corner | Old crossover (MHz) | Old margin (deg) | New crossover (MHz) | New margin (deg) | New peaking (dB) |")
    print("|---|---|---|---|---|---|")
    for corner in PASSIVES:
        for target in CROSSOVERS:
            gain = optimize.brentq(lambda k: linear.crossover(loop_at(fits["old"], k, corner)) - target, 1e3, 1e6)
            old, new = loop_at(fits["old"], gain, corner), loop_at(fits["new"], gain, corner)
            print(f"| {corner} | {linear.crossover(old) / 1e6:.3f} | {linear.phase_margin(old):.2f} | "
                  f"{linear.crossover(new) / 1e6:.3f} | {linear.phase_margin(new):.2f} | {linear.peaking_db(new):.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
