#!/usr/bin/env python3
# One band's tuning curve from the bench's ramp run

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import osc  # noqa: E402
from benches.dev import osc_variant  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(osc_variant.VDD))
    parser.add_argument("--band", type=int, default=9)
    args = parser.parse_args()

    # ramp the band with the bench's own deck and cells
    os.environ["SIGNOFF_VDD"] = str(osc_variant.VDD[args.corner])
    folder = ROOT / "build/dev/osc_ramp" / f"band{args.band:02d}_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    setup = osc.Setup(ROOT / f"build/dev/header_{args.corner}.spice", osc_variant.netlist(folder, {}), folder)
    print(f"osc_ramp: band {args.band} at {args.corner}, ramp through the filter", flush=True)
    result = osc.ramp_run(setup, args.band)

    # print the curve and the lag between the rising and falling halves
    print("vtune_v = " + " ".join(f"{v:.3f}" for v in result["vtune_v"]))
    print("f_ghz = " + " ".join(f"{f / 1e9:.4f}" for f in result["f_hz"]))
    print("lag_mhz = " + " ".join(f"{lag / 1e6:.2f}" for lag in result["lag_hz"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
