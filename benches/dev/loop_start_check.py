#!/usr/bin/env python3
# Loop bench's rest and start runs at one corner

import argparse
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from benches.dev.headers import SPICEINIT  # noqa: E402
from benches.report import BenchError  # noqa: E402

STEPPING = re.compile(r"gmin stepping|source stepping|Initial Transient Solution|cosh", re.IGNORECASE)


def stepping_lines(log):
    """Lines of a run's log that tell how its operating point was found."""
    if not log.is_file():
        return [f"no log {log.name}"]
    return [line.strip() for line in log.read_text(errors="replace").splitlines() if STEPPING.search(line)]


def main():
    parser = argparse.ArgumentParser(description="Run only the loop bench's power-up and oscillator start at one "
                                                 "corner, from a hand-made 100 MHz row")
    parser.add_argument("run", help="folder holding the corner's header.spice and cells.spice from signoff sim")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vtune", type=float, required=True, help="filter's start level in V")
    parser.add_argument("--trim", type=int, default=8)
    parser.add_argument("--folder", help="run folder, by default start/ inside the run folder")
    args = parser.parse_args()

    run = Path(args.run).resolve()
    header, netlist = run / "header.spice", run / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"loop start check: missing {path}")
    corner = header.read_text().splitlines()[0].lstrip("* ").strip()
    folder = Path(args.folder).resolve() if args.folder else run / "start"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    os.environ["SIGNOFF_CORNER"] = corner
    row = {"fref": 100e6, "band": args.band, "trim": args.trim, "vtune": args.vtune}

    # power up, then start the oscillator
    began = time.process_time()
    status = 0
    try:
        rest = loop.power_up(header, netlist, folder, row)
        vectors = list(loop.TANK) + sorted(set(loop.SLOW_NODES) | set(loop.SLOW_NODES.values()))
        loop.start_oscillator(header, netlist, folder, row, rest, vectors)
    except BenchError as problem:
        print(f"[{corner}] stopped: {problem}", flush=True)
        status = 1

    # report how each operating point was found
    for name in ("loop_rest", "loop_start"):
        lines = stepping_lines(folder / f"{name}.log")
        print(f"[{corner}] {name}.log: " + (" | ".join(lines) if lines else "no operating point lines"), flush=True)
    print(f"[{corner}] ngspice CPU {loop.children_cpu() / 60:.1f} min, script {time.process_time() - began:.0f} s",
          flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
