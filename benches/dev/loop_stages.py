#!/usr/bin/env python3
# Loop bench from a finished model run

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from benches.report import BenchError  # noqa: E402
from benches.dev.headers import SPICEINIT  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Run the loop bench's transistor stages on the model of a finished "
                                                 "loop or model run")
    parser.add_argument("run", help="run folder of one corner holding header.spice, cells.spice and model.json")
    parser.add_argument("folder", help="new folder for the decks and waves")
    parser.add_argument("--closed", action="store_true", help="also run the closed loop, not only the held runs")
    parser.add_argument("--rest-slow-nodes", action="store_true", help="start the probes with the slow bias nodes "
                                                                           "at their rest levels")
    args = parser.parse_args()

    run, folder = Path(args.run).resolve(), Path(args.folder).resolve()
    for name in ("header.spice", "cells.spice", "model.json"):
        if not (run / name).is_file():
            raise SystemExit(f"loop stages: {run / name} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    vdd = next(float(line.split("=")[1]) for line in (run / "header.spice").read_text().splitlines()
               if line.startswith(".param vdd="))
    os.environ["SIGNOFF_VDD"] = str(vdd)
    rows = json.loads((run / "model.json").read_text())["rows"]

    try:
        loop.loop_bench(run / "header.spice", run / "cells.spice", folder, vdd, rows, closed=args.closed,
                        settle_slow_nodes=not args.rest_slow_nodes)
    except (RuntimeError, ValueError, OSError) as problem:
        print(f"loop stages failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
