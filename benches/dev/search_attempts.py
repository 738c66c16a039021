#!/usr/bin/env python3
# Band search variants and trim tables judged on the model bench's measurements of every outcome

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import pll, trim_table  # noqa: E402
from model import loop as linear, search  # noqa: E402

TARGET = 256
KEEP_MAX = 257


def read_pairs(frequency, fref):
    """Every (first window, sum of it and a second window right after it) that a count can read.

    Both sums start at the same window phase, so the pairs are the values on each stretch of phase
    between the points where either count steps.
    """
    exact = search.logic_constant("SEARCH_WINDOW") * frequency / (pll.N * fref)
    steps = sorted({0.0, (-exact) % 1.0, (-2 * exact) % 1.0, 1.0})
    return tuple(sorted({(math.floor(exact + phase), math.floor(2 * exact + phase))
                         for phase in ((a + b) / 2 for a, b in zip(steps[:-1], steps[1:]) if b > a)}))


def present(resolve_at=None, keep_sum=None):
    """The logic's search; with resolve_at, a trial reading that count is counted over a second window
    right after its first and kept when the two sum to keep_sum or less."""

    def run(reads):
        code, distance = 0, {}
        for bit in search.CODE_BITS:
            trial = code | bit
            first, both = reads(trial)
            if resolve_at is not None and first == resolve_at:
                kept, distance[trial] = both <= keep_sum, abs(both - 2 * TARGET)
            else:
                kept, distance[trial] = first <= KEEP_MAX, 2 * abs(first - TARGET)
            if kept:
                code = trial
        if code == 0:
            first, _ = reads(0)
            distance[0] = 2 * abs(first - TARGET)
        if code == search.TOP_CODE:
            return code
        return code + 1 if distance[code + 1] < distance[code] else code
    return run


def outcomes(rule, centres, fref, every_phase=True):
    """Every band that the rule can end on, each window read at any phase, or only as it opens just after an edge."""
    ended, paths = set(), [()]
    while paths:
        path = paths.pop()
        branches = []

        def reads(band):
            options = read_pairs(centres[band], fref)[:None if every_phase else 1]
            index = len(branches)
            branches.append(len(options))
            return options[path[index]] if index < len(path) else options[0]

        ended.add(rule(reads))
        for index in range(len(path), len(branches)):
            for choice in range(1, branches[index]):
                paths.append(path + (0,) * (index - len(path)) + (choice,))
    return ended


def load_run(folder):
    data = json.loads((Path(folder) / "model.json").read_text())
    if "search" not in data:
        raise ValueError(f"{folder} holds no judgement of the search's outcomes")
    corner = trim_table.corner_of(Path(folder) / "header.spice")
    centres = {int(band): value for band, value in data["centres"].items()}
    curves = {int(band): entry for band, entry in data["search"]["curves"].items()}
    currents = {float(vtune): {int(code): value for code, value in values.items()}
                for vtune, values in data["search"]["currents"].items()}
    rows = data["rows"] + data["search"]["rows"]
    return corner, {"centres": centres, "curves": curves, "currents": currents, "rows": rows, "table": data["table"]}


def points_of(rule, run, every_phase=True):
    """Lock of every outcome over the reference grid, with its band's curve, load and filter."""
    centres = pll.ladder_estimate(run["centres"])
    curves = pll.band_curves(centres, run["curves"])
    order = sorted(run["rows"], key=lambda row: row["vtune"])
    points = []
    for fref in pll.SEARCH_GRID:
        for band in outcomes(rule, centres, fref, every_phase):
            vtune, kvco = pll.lock_point(curves[band], pll.N * fref)
            values = {name: float(np.interp(vtune, [row["vtune"] for row in order], [row["params"][name] for row in order]))
                      for name in pll.FILTER_NAMES}
            points.append({"band": band, "fref": fref, "vtune": vtune, "kvco": kvco, "values": values})
    return points


def loop_at(point, code, run):
    icp = float(np.interp(point["vtune"], pll.ICP_VTUNES, [run["currents"][v][code] for v in pll.ICP_VTUNES]))
    params = linear.LoopParameters(icp=icp, kvco=point["kvco"], n=pll.N, fref=point["fref"], **point["values"])
    return linear.crossover(params), linear.phase_margin(params)


def judge(rule, runs, choose, every_phase=True):
    """Crossover and margin of every outcome at each corner, with the present table or one chosen over them."""
    cases = []
    for corner, run in runs.items():
        for point in points_of(rule, run, every_phase):
            codes = range(16) if choose else [run["table"][point["band"]]]
            cases.append((corner, point, {code: loop_at(point, code, run) for code in codes}))
    if choose:
        window = trim_table.bandwidth_window()
        table = dict(enumerate(next(iter(runs.values()))["table"]))
        for band in sorted({point["band"] for _, point, _ in cases}):
            using = [(corner, loops) for corner, point, loops in cases if point["band"] == band]
            judged = [index for index, (corner, _) in enumerate(using) if corner in trim_table.REQUIRED_CORNERS]
            table[band] = trim_table.choose_code([{code: loop[0] for code, loop in loops.items()} for _, loops in using],
                                                 window, judged)
    else:
        table = dict(enumerate(next(iter(runs.values()))["table"]))
    result = {}
    for corner in runs:
        chosen = [loops[table[point["band"]]] for name, point, loops in cases if name == corner]
        result[corner] = (min(b for b, _ in chosen), max(b for b, _ in chosen), min(m for _, m in chosen))
    return result, [table[band] for band in range(16)]


# name: (search, whether the table is chosen again over the outcomes, whether every window phase is read)
ATTEMPTS = {
    "present search, present table": (present(), False, True),
    "present search, table chosen over every outcome": (present(), True, True),
    "258 counted again, kept at a sum of 515 or less, table chosen over every outcome": (present(258, 515), True, True),
    "258 counted again, kept at a sum of 516 or less, table chosen over every outcome": (present(258, 516), True, True),
    # no window reads so: every count rounded down, which is a search on exact counts kept below 258
    "every count rounded down, table chosen over its outcomes": (present(), True, False),
}


def main():
    parser = argparse.ArgumentParser(description="Judge band search variants on the model bench's runs")
    parser.add_argument("--run", action="append", required=True, help="a model bench folder, one a corner")
    args = parser.parse_args()
    runs = dict(load_run(folder) for folder in args.run)
    for name, (rule, choose, every_phase) in ATTEMPTS.items():
        result, table = judge(rule, runs, choose, every_phase)
        print(name)
        for corner, (low, high, margin) in result.items():
            print(f"  {corner}: crossover {low / 1e6:.2f} to {high / 1e6:.2f} MHz, margin at least {margin:.1f} deg")
        print("  table " + " ".join(str(code) for code in table), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
