#!/usr/bin/env python3
# Shortest benches at the crossings of the ranges

import argparse
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CONFIG = "benches/crossings.toml"
ROW_FILES = ("signoff/fogel.limits.toml", "signoff/fogel.toml")
CORNERS = ("ss_cold", "ff_hot_low", "tt_rc_high", "tt_rc_low", "tt_hv", "ss_hot_hv")
BENCHES = ("bias", "pfd", "divider", "osc_ends", "pump_crossing", "crossover", "model")
END_BANDS = (0, 15)
END_VTUNES = (0.4, 1.3)

# rows that each crossing bench answers, as (row, figure the bench prints)
OSC_END_FIGURES = ("fmin_ghz", "fmax_ghz", "vpeak_v", "triode_share_min", "tap_swing_ratio", "core_phase_deg")
ANSWERS = {"osc_ends": "osc", "pump_crossing": "pump"}
DERIVED = {"divider_margin": ("divider", "div_margin_pct")}
NOT_RUN = {"pump_crossing": ("spur_mismatch",)}


class CrossingError(RuntimeError):
    pass


def say(text):
    print(f"crossings: {text}", flush=True)


# oscillator band ends

def osc_ends():
    """Bands 0 and 15 from rest at both ends of the vtune window, printed as the osc bench names its figures."""
    from benches import osc
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not header or not netlist or not folder:
        raise CrossingError("SIGNOFF_HEADER, SIGNOFF_NETLIST or SIGNOFF_DIR is unset")
    header, netlist, folder = str(Path(header).resolve()), str(Path(netlist).resolve()), Path(folder).resolve()

    say(f"bands {END_BANDS} at {END_VTUNES} V from rest")
    results = osc.measure_bands(header, netlist, folder, bands=END_BANDS, vtunes=END_VTUNES, jobs=jobs_setting(),
                                switch=False)
    runs = [results[band]["rest"][vtune] for band in END_BANDS for vtune in END_VTUNES]
    worst = max(((band, vtune) for band in END_BANDS for vtune in END_VTUNES),
                key=lambda key: results[key[0]]["rest"][key[1]]["vpeak_v"])
    peak = results[worst[0]]["rest"][worst[1]]
    say(f"worst stress {peak['vpeak_v']:.4f} V across {peak['vpeak_pair']}, band {worst[0]} at {worst[1]} V")
    for name, value in end_figures(runs).items():
        print(f"{name} = {value:.6g}", flush=True)


def pump_bench():
    """The pump bench, its oscillator runs started from this corner's own power-up."""
    from benches import pump
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not header or not netlist or not folder:
        raise CrossingError("SIGNOFF_HEADER, SIGNOFF_NETLIST or SIGNOFF_DIR is unset")
    pump.pump_bench()


def jobs_setting():
    """Parallel ngspice runs from FOGEL_JOBS, 2 when unset."""
    text = os.environ.get("FOGEL_JOBS", "2")
    try:
        jobs = int(text)
    except ValueError:
        raise CrossingError(f"FOGEL_JOBS is '{text}', not a count") from None
    if jobs < 1:
        raise CrossingError(f"FOGEL_JOBS is {jobs}, at least 1 is needed")
    return jobs


def end_figures(runs):
    """Worst figures over the band-end runs, named as the osc bench names them."""
    if not runs:
        raise CrossingError("no band-end run")
    figures = {
        "fmin_ghz": min(run["f_hz"] for run in runs) / 1e9,
        "fmax_ghz": max(run["f_hz"] for run in runs) / 1e9,
        "vpeak_v": max(run["vpeak_v"] for run in runs),
        "triode_share_min": min(run["triode_share"] for run in runs),
        "tap_swing_ratio": max(run["tap_ratio"] for run in runs),
        "core_phase_deg": max(abs(run["phase_deg"]) for run in runs),
        "vct_v": min(run["vct_v"] for run in runs),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise CrossingError(f"figure {name} is not a number")
    return figures


# reading and judging

def read_rows(paths=ROW_FILES):
    """Every [[spec]] row of the configuration files, by name."""
    rows = {}
    for path in paths:
        path = ROOT / path
        if not path.is_file():
            raise CrossingError(f"missing row file {path}")
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows.setdefault(row["name"], row)
    return rows


def parse_figures(text, bench, corner):
    """Figures of the summary line that signoff sim prints for one bench and corner; 'none' reads as None."""
    prefix = f"{bench} {corner}:"
    for line in text.splitlines():
        if line.startswith(prefix):
            if line[len(prefix):].strip().startswith("the command of bench"):
                raise CrossingError(line[len(prefix):].strip())
            figures = {}
            for item in line[len(prefix):].split(","):
                name, separator, value = item.strip().partition("=")
                if not separator or not name:
                    raise CrossingError(f"garbled figure '{item.strip()}' in the {bench} {corner} summary")
                if value == "none":
                    figures[name] = None
                    continue
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise CrossingError(f"garbled value '{value}' of {name} in the {bench} {corner} summary") from None
            return figures
    raise CrossingError(f"no summary line for {bench} at {corner}")


def judge(value, low=None, high=None):
    """'pass' or 'miss' against the limits; a missing or non-finite value is 'not measured'."""
    if value is None or not math.isfinite(value):
        return "not measured"
    if low is not None and value < low:
        return "miss"
    if high is not None and value > high:
        return "miss"
    return "pass"


def bench_rows(rows, bench):
    """(row, figure) pairs that a crossing bench answers."""
    source = ANSWERS.get(bench, bench)
    pairs = [(row, row["figure"].split(".", 1)[1]) for row in rows.values()
             if row["figure"].startswith(f"{source}.") and row["name"] not in NOT_RUN.get(bench, ())]
    if bench == "osc_ends":
        pairs = [(row, figure) for row, figure in pairs if figure in OSC_END_FIGURES]
    pairs += [(rows[name], figure) for name, (source, figure) in DERIVED.items() if source == bench]
    return pairs


def divider_margin(divider_ghz, oscillator_ghz):
    """Margin in % of the divider's highest frequency over the oscillator's highest."""
    if divider_ghz is None or oscillator_ghz is None or oscillator_ghz <= 0:
        return None
    return 100 * (divider_ghz / oscillator_ghz - 1)


def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f"at least {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


# running

def out_folder(bench, corner):
    """Each bench and crossing its own signoff folder, so that crossings can run side by side."""
    return f"build/signoff/crossings/{bench}_{corner}"


def command(bench, corner):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out_folder(bench, corner)]


def run_bench(bench, corner, folder, jobs=2):
    """Run one bench at one crossing, keep its log, and return its figures."""
    log = folder / f"{bench}_{corner}.log"
    say(f"running {' '.join(command(bench, corner))} with {jobs} jobs")
    env = dict(os.environ, FOGEL_JOBS=str(jobs))
    result = subprocess.run(command(bench, corner), cwd=ROOT, capture_output=True, text=True, env=env)
    log.write_text(result.stdout + result.stderr)

    # keep the run's own log, because the next run of the same bench empties its folder
    place = ROOT / out_folder(bench, corner) / "spec" / bench / corner
    for name in ("command.log", "run.log"):
        if (place / name).is_file():
            (folder / f"{bench}_{corner}.{name}").write_text((place / name).read_text(errors="replace"))
    return parse_figures(result.stdout, bench, corner)


def table(results, rows):
    """Markdown table of every row at every crossing, and the count of runs that gave no figure."""
    lines = ["| Block | Crossing | Row | Figure | Limit | Result | Command |", "|---|---|---|---|---|---|---|"]
    unmeasured = 0
    for (bench, corner), figures in results.items():
        run = "`" + " ".join(command(bench, corner)) + "`"
        for row, figure in bench_rows(rows, bench):
            value = figures.get(figure) if figures is not None else None
            verdict = judge(value, row.get("min"), row.get("max"))
            if verdict == "not measured":
                unmeasured += 1
            elif row.get("stretch"):
                verdict += ", stretch"
            shown = "none" if value is None else f"{value:.4g}"
            lines.append(f"| {bench} | {corner} | {row['name']} | {figure} = {shown} | {limit_text(row)} | "
                         f"{verdict} | {run} |")
    return "\n".join(lines) + "\n", unmeasured


def main():
    parser = argparse.ArgumentParser(description="shortest benches at the crossings of the ranges")
    parser.add_argument("action", choices=["run", "osc-ends", "pump"])
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs of one bench")
    parser.add_argument("--parallel", type=int, default=1, help="crossings run side by side")
    arguments = parser.parse_args()
    try:
        if arguments.action == "osc-ends":
            osc_ends()
            return 0
        if arguments.action == "pump":
            pump_bench()
            return 0

        # run every bench at every crossing, the oscillator ends before the divider's margin
        rows = read_rows()
        folder = ROOT / arguments.folder
        folder.mkdir(parents=True, exist_ok=True)
        order = sorted(arguments.benches, key=lambda bench: bench == "divider")
        results, failures = {}, []

        def run_corner(corner):
            for bench in order:
                try:
                    figures = run_bench(bench, corner, folder, max(1, arguments.jobs))
                except CrossingError as error:
                    say(f"{bench} at {corner} did not run: {error}")
                    failures.append((bench, corner))
                    results[(bench, corner)] = None
                    continue
                if bench == "divider" and figures is not None:
                    ends = results.get(("osc_ends", corner))
                    figures["div_margin_pct"] = divider_margin(figures.get("div_fmax_ghz"),
                                                               ends.get("fmax_ghz") if ends else None)
                results[(bench, corner)] = figures
                say(f"{bench} at {corner}: " + ("no figures" if figures is None else
                                                ", ".join(f"{k}={v}" for k, v in figures.items())))

        # crossings side by side, each its benches in order
        with ThreadPoolExecutor(max_workers=max(1, arguments.parallel)) as pool:
            for done in [pool.submit(run_corner, corner) for corner in arguments.corners]:
                done.result()

        # write the table
        text, unmeasured = table(dict(sorted(results.items(), key=lambda item: BENCHES.index(item[0][0]))), rows)
        (folder / "crossings.md").write_text(text)
        say(f"table written to {folder / 'crossings.md'}")
        if failures or unmeasured:
            say(f"{len(failures)} runs did not run and {unmeasured} rows were not measured")
            return 1
        return 0
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
