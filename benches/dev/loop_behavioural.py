#!/usr/bin/env python3
# Behavioural loop run

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.measure import crossings, edge_offsets, read_wrdata  # noqa: E402

DECK = ROOT / "benches/dev/loop_behavioural.sp"
RUN = ROOT / "build/dev/loop"
DATA = RUN / "loop_behavioural.dat"
LOG = RUN / "loop_behavioural.log"
NAMES = ["vtune", "ref", "div", "up", "dn"]
VDD = 1.8
LAST_CYCLES = 20
SETTLE_LIMIT = 20e-12


def simulate():
    RUN.mkdir(parents=True, exist_ok=True)
    if DATA.exists():
        DATA.unlink()
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "build/dev"))
    print(f"loop_behavioural: running {DECK.relative_to(ROOT)}", flush=True)
    with open(LOG, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = LOG.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.search(r"\berror\b|singular|aborted|timestep too small", line, re.IGNORECASE)]
    if result.returncode != 0 or problems or not DATA.is_file():
        print(f"loop_behavioural: FAIL ngspice exit {result.returncode}, see {LOG}", file=sys.stderr)
        for line in problems[:10]:
            print(f"  {line}", file=sys.stderr)
        sys.exit(1)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    if "--reuse" in sys.argv[1:] and DATA.is_file():
        print(f"loop_behavioural: reusing {DATA.relative_to(ROOT)}", flush=True)
        cpu_seconds = float("nan")
    else:
        cpu_seconds = simulate()

    # Measure the phase error per reference cycle
    waves = read_wrdata(DATA, NAMES)
    time = waves["time"]
    reference_edges = crossings(time, waves["ref"], VDD / 2, "rise")
    divided_edges = crossings(time, waves["div"], VDD / 2, "rise")
    if reference_edges.size < LAST_CYCLES + 1 or divided_edges.size < LAST_CYCLES + 1:
        print(f"loop_behavioural: FAIL {reference_edges.size} reference and "
              f"{divided_edges.size} divided edges", file=sys.stderr)
        sys.exit(1)
    errors = edge_offsets(reference_edges, divided_edges)

    # Report every tenth cycle
    for index in range(0, errors.size, 10):
        print(f"loop_behavioural: cycle {index:4d}  t = {reference_edges[index] * 1e9:7.1f} ns  "
              f"error = {errors[index] * 1e12:8.1f} ps  vtune = "
              f"{np.interp(reference_edges[index], time, waves['vtune']):.4f} V", flush=True)

    # Settle time to the lock criterion
    outside = np.flatnonzero(np.abs(errors) > SETTLE_LIMIT)
    if outside.size == 0:
        settle = reference_edges[0]
    elif outside[-1] + 1 < errors.size:
        settle = reference_edges[outside[-1] + 1]
    else:
        settle = float("nan")

    last = errors[-LAST_CYCLES:]
    vtune_final = float(np.mean(waves["vtune"][time > reference_edges[-LAST_CYCLES]]))
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"final_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"max_error_last_{LAST_CYCLES}_ps = {np.max(np.abs(last)) * 1e12:.2f}")
    print(f"settle_20ps_ns = {settle * 1e9:.1f}")
    print(f"vtune_final_v = {vtune_final:.4f}")
    print(f"cpu_seconds = {cpu_seconds:.1f}")
    if not np.isfinite(settle):
        print("loop_behavioural: FAIL the phase error never settles inside 20 ps", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
