#!/usr/bin/env python3
# Impulse sensitivity transient alone

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import noise  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="rerun the model bench's impulse sensitivity transient")
    parser.add_argument("run", help="the model bench's corner folder (header.spice, cells.spice, model.json)")
    parser.add_argument("out", help="folder for the decks and results")
    parser.add_argument("--reference", type=float, default=100e6)
    args = parser.parse_args()

    run = Path(args.run).resolve()
    rows = json.loads((run / "model.json").read_text())["rows"]
    row = next((row for row in rows if abs(row["fref"] - args.reference) < 1.0), None)
    if row is None:
        print(f"{run / 'model.json'} holds no lock point at {args.reference / 1e6:g} MHz", file=sys.stderr)
        return 1
    carrier = row["params"]["n"] * row["params"]["fref"]

    # take the supply from the corner's header, as the bench's start state does
    found = re.search(r"^\.param vdd=(\S+)", (run / "header.spice").read_text(), re.MULTILINE)
    if not found:
        print(f"{run / 'header.spice'} sets no vdd", file=sys.stderr)
        return 1
    os.environ["SIGNOFF_VDD"] = found.group(1)
    print(f"band {row['band']} at {row['vtune']:.4f} V, carrier {carrier / 1e9:.3f} GHz, vdd {found.group(1)} V",
          flush=True)

    try:
        isf = noise.oscillator_isf(run / "header.spice", run / "cells.spice", Path(args.out).resolve(), row["band"],
                                   row["vtune"], carrier)
    except noise.BenchError as problem:
        print(problem, file=sys.stderr)
        return 1
    for site, phase, shift in zip(isf["sites"], isf["phases"], isf["shifts"]):
        print(f"{site:7s} phase {phase:6.3f} rad  shift {shift * 1e3:8.3f} mrad", flush=True)
    checks = isf["figures"]
    print(f"steps {checks['typical'] * 1e3:.3f} mrad rms, residual {checks['residual'] * 1e3:.4f} mrad rms, "
          "empty slots " + " ".join(f"{step * 1e3:+.4f}" for step in checks["empty_steps"]) + " mrad", flush=True)
    for site, curve in isf["curves"].items():
        values = curve(np.linspace(0, 2 * np.pi, 64, endpoint=False))
        print(f"{site}: rms {np.sqrt(np.mean(values ** 2)) * 1e-12:.3g} rad/pC, mean {np.mean(values) * 1e-12:.3g} rad/pC, "
              f"scatter {checks['scatter'][site] * 1e-12:.3g} rad/pC, common step {checks['common'][site] * 1e3:+.4f} mrad", flush=True)


if __name__ == "__main__":
    sys.exit(main())
