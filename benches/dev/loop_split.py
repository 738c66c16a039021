#!/usr/bin/env python3
# Static lock error of a finished loop run, taken apart

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import loop, pump  # noqa: E402
from benches.dev.headers import SPICEINIT  # noqa: E402
from model import measure  # noqa: E402

SWEEP_PS = (-40.0, -20.0, 0.0, 20.0)


def split(waves, errors, vdd, period, icp, c1, cycles=loop.SETTLED_CYCLES):
    """Terms of the mean phase error over the last cycles, each in seconds.

    The error at the reading points is the input skew plus the time from the reference's clock pin
    to the divided clock's. That pin difference is what the detector and pump need for the net
    charge that C1's drift takes each cycle, so it splits into the charge term and the rest.
    """
    error = float(np.mean(errors[-cycles:]))
    start = waves["time"][-1] - (cycles + 0.5) * period
    c1_slope, skew, up_width, dn_width = loop.lock_detail(waves, vdd, start)
    pins = measure.edge_offsets(measure.crossings(waves["time"], waves["xpll.xpfd.ref_clk"], vdd / 2, "rise"),
                                measure.crossings(waves["time"], waves["xpll.xpfd.div_clk"], vdd / 2, "rise"))
    pin_difference = float(np.mean(pins[-cycles:]))
    drift = c1 * c1_slope * period / icp
    return {"error": error, "skew": skew, "pins": pin_difference, "widths": up_width - dn_width,
            "c1_slope": c1_slope, "drift": drift, "detector": pin_difference - (up_width - dn_width),
            "pump": (up_width - dn_width) - drift, "closure": error - skew - pin_difference}


def main():
    parser = argparse.ArgumentParser(description="Split the static error of a finished loop run into the detector's "
                                                 "input skew, the pump's offset and C1's drift")
    parser.add_argument("run", help="run folder of one corner holding loop.txt, trajectory.txt and model.json")
    parser.add_argument("--charges", metavar="FOLDER", help="also run the pump bench's charge deck at the loop's "
                                                            "vtune and code, in this new folder")
    args = parser.parse_args()

    run = Path(args.run).resolve()
    for name in ("header.spice", "cells.spice", "model.json", "loop.txt", "trajectory.txt"):
        if not (run / name).is_file():
            raise SystemExit(f"loop split: {run / name} is missing")
    vdd = next(float(line.split("=")[1]) for line in (run / "header.spice").read_text().splitlines()
               if line.startswith(".param vdd="))
    row = next(row for row in json.loads((run / "model.json").read_text())["rows"] if row["fref"] == 100e6)
    period = 1 / row["fref"]
    icp, c1 = row["params"]["icp"], row["params"]["c1"]

    # read the run
    print(f"loop split: reading {run / 'loop.txt'}", flush=True)
    waves = loop.read_loop(run, "loop", loop.PFD_VECTORS)
    trajectory = np.loadtxt(run / "trajectory.txt")
    terms = split(waves, trajectory[:, 1], vdd, period, icp, c1)
    vtune = loop.window_mean(waves["time"], waves["vtune"], waves["time"][-1] - 200e-9, waves["time"][-1])

    # print the terms
    print(f"Icp {icp * 1e6:.1f} uA, C1 {c1 * 1e12:.2f} pF, code {row['trim']}, vtune {vtune:.4f} V "
          f"over the last 200 ns")
    print(f"mean error over the last {loop.SETTLED_CYCLES} cycles  {terms['error'] * 1e12:+8.2f} ps")
    print(f"  input skew                       {terms['skew'] * 1e12:+8.2f} ps")
    print(f"  clock pins, div_clk - ref_clk    {terms['pins'] * 1e12:+8.2f} ps")
    print(f"    UP - DN width at up, dn        {terms['widths'] * 1e12:+8.2f} ps")
    print(f"      C1 at {terms['c1_slope'] * 1e-3:+.2f} mV/us        {terms['drift'] * 1e12:+8.2f} ps "
          f"({c1 * terms['c1_slope'] * period * 1e15:+.2f} fC a cycle)")
    print(f"      pump offset                  {terms['pump'] * 1e12:+8.2f} ps")
    print(f"    detector, pins to up and dn    {terms['detector'] * 1e12:+8.2f} ps")
    print(f"  not closed by skew and pins      {terms['closure'] * 1e12:+8.2f} ps")
    if not args.charges:
        return 0

    # run the pump bench's charge deck at the loop's own vtune and code
    folder = Path(args.charges).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    print(f"loop split: charge deck at vtune {vtune:.4f} V, code {row['trim']}", flush=True)
    charges, _ = pump.run_charges(run / "header.spice", run / "cells.spice", folder, vtune, row["trim"],
                                  SWEEP_PS, "charges", vdd=vdd)
    offset = pump.zero_charge_offset(charges)
    print("charges " + ", ".join(f"{error:+.0f} ps {charge * 1e15:+.2f} fC" for error, charge in charges.items()))
    left = terms["error"] - terms["skew"] - terms["drift"] - offset * 1e-12
    print(f"pump bench's static offset at the loop's vtune {offset:+.2f} ps")
    print(f"left after skew, C1's drift and the bench's offset {left * 1e12:+.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
