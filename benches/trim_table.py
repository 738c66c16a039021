#!/usr/bin/env python3
# Pump trim table generator

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import osc, pll, pump  # noqa: E402
from model import trim  # noqa: E402

TARGET = pll.N * 100e6
SOURCE = "benches/trim_table.py"


def say(text):
    print(f"trim table: {text}", flush=True)


def gain_at_lock(curve, preset, target=TARGET):
    """Kvco in Hz/V of a band locked at the target, and its own frequency at the preset vtune.

    The search picks a band whose frequency at the preset vtune lies within half a step of the
    target, so the band locks close to that vtune at whichever corner picks it. There the corner
    has moved the fixed tank capacitance and not the varactor, and with L fixed Kvco goes as f cubed.
    """
    own = float(curve(preset))
    slope = float(curve.derivative(preset))
    return slope * (target / own) ** 3, own


def choose_code(currents, kvco, target_gain=pll.TARGET_GAIN):
    """Trim code whose Icp times |Kvco| lies nearest the target loop gain, the lower code on a tie."""
    if not currents:
        raise ValueError("no pump currents to choose from")
    gains = {code: currents[code] * abs(kvco) for code in sorted(currents)}
    for code, gain in gains.items():
        if not np.isfinite(gain) or gain <= 0:
            raise ValueError(f"code {code} gives a loop gain of {gain}")
    return min(gains, key=lambda code: (abs(gains[code] - target_gain), code))


def corner_of(header):
    """Corner named on the header's title line."""
    lines = Path(header).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{header} has no title line naming its corner")
    return lines[0].lstrip("*").strip()


def main():
    parser = argparse.ArgumentParser(description="Characterise every band at tt and write the pump trim table")
    parser.add_argument("--run", help="a model bench folder at tt from signoff sim, holding header.spice and cells.spice")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "trim_table"))
    parser.add_argument("--output", default=str(pll.TRIM_TABLE))
    args = parser.parse_args()
    if args.run:
        args.header, args.netlist = str(Path(args.run) / "header.spice"), str(Path(args.run) / "cells.spice")
    if not args.header or not args.netlist:
        parser.error("give --run, or --header and --netlist")

    try:
        header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise ValueError(f"missing file {path}")
        corner = corner_of(header)
        if corner != "tt":
            raise ValueError(f"the table is characterised at tt, and {header.name} is {corner}")
        folder = Path(args.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)

        # The kit's ff models need HSPICE compatibility, which signoff sets for its own runs.
        if "SPICE_USERINIT_DIR" not in os.environ:
            (folder / ".spiceinit").write_text(osc.SPICEINIT)
            os.environ["SPICE_USERINIT_DIR"] = str(folder)

        # the trim code does not reach the preset divider
        say("measuring the preset level")
        preset = pll.measure_preset(header, netlist, folder, 8)
        say(f"preset vtune {preset:.4f} V")

        say(f"measuring 16 tuning curves at {pll.CURVE_POINTS} or more points")
        measured = osc.tuning_curves(header, netlist, folder / "curves", range(16), jobs=1)

        say("measuring the pump at every code at the preset vtune")
        currents = pump.currents_at(header, netlist, folder / "pump", preset, codes=range(16))
        icp = {code: float(entry["icp"]) for code, entry in currents.items()}

        codes = []
        for band in range(16):
            curve = pll.tuning_curve(measured[band])
            kvco, own = gain_at_lock(curve, preset)
            code = choose_code(icp, kvco)
            codes.append(code)
            say(f"band {band}: {own / 1e9:.4f} GHz at preset, Kvco at lock {kvco / 1e6:.1f} MHz/V, "
                f"code {code}, Icp Kvco {icp[code] * abs(kvco) / pll.TARGET_GAIN:.3f} of the target")
    except (RuntimeError, ValueError, OSError) as problem:
        print(f"trim table failed: {problem}", file=sys.stderr)
        return 1

    Path(args.output).write_text(trim.package_text(codes, SOURCE))
    say(f"wrote {args.output}: " + " ".join(str(code) for code in codes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
