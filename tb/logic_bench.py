#!/usr/bin/env python3
# Logic bench and reset test

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / line for line in (ROOT / "rtl" / "files.f").read_text().split()]
TIMESCALE = ("1ns", "1ps")


def say(text):
    print(f"[logic] {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def reset_test(folder):
    """Unknown output bits after reset, from the plain Icarus test."""
    binary = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, RTL), str(ROOT / "tb" / "fogel_reset_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"reset test does not build: {build.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"reset test stopped with exit code {run.returncode}")
    for line in run.stdout.splitlines():
        if line.startswith("unknown") or line.startswith("reset test"):
            say(line)
    return reset_count(run.stdout)


def reset_count(text):
    """The one count of unknown bits that the reset test prints."""
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.M)
    if len(found) != 1:
        raise RuntimeError(f"reset test printed {len(found)} counts of unknown bits, expected one")
    return int(found[0])


def run_cocotb(folder, testcase, environment):
    """Build the bench top in Icarus and run one cocotb test of tb/logic_tb.py in folder."""
    from cocotb_tools.runner import get_runner

    # the runner hands its own path to the simulator's Python
    for place in (str(ROOT), str(ROOT / "tb")):
        if place not in sys.path:
            sys.path.insert(0, place)
    runner = get_runner("icarus")
    runner.build(sources=[*RTL, ROOT / "tb" / "fogel_logic_tb.sv"], hdl_toplevel="fogel_logic_tb",
                 build_dir=folder / "sim_build", timescale=TIMESCALE, always=True)
    runner.test(test_module="logic_tb", hdl_toplevel="fogel_logic_tb", testcase=testcase,
                build_dir=folder / "sim_build", test_dir=folder, extra_env=environment, seed=1, timescale=TIMESCALE)


def cocotb_bench(folder):
    """Results of every case of the loop bench, from the cocotb run."""
    results = folder / "logic_results.json"
    results.unlink(missing_ok=True)
    environment = {"LOGIC_RESULTS": str(results)}
    for name in ("LOGIC_CASES", "LOGIC_ONLY", "LOGIC_PLANT"):
        if name in os.environ:
            environment[name] = os.environ[name]
    run_cocotb(folder, "logic_bench", environment)
    if not results.is_file():
        raise RuntimeError("the cocotb run wrote no results")
    return json.loads(results.read_text())


def figures(results):
    """Bench figures from the results of every run."""
    if not results:
        raise ValueError("no case ran")
    failures = 0
    for result in results:
        counted = sum(not item["passed"] for item in result["checks"])
        if not result["checks"] or counted != result["failures"]:
            raise ValueError(f"{result['case']}: failure count does not match its checks")
        failures += counted
    monitor = [result for result in results if result["kind"] == "monitor"]
    return {
        "failures": failures,
        "cases": len(results),
        "monitor_missed": sum(1 for result in monitor if result["flagged_expected"] and not result["monitor_ok"]),
        "monitor_false": sum(1 for result in monitor if not result["flagged_expected"] and not result["monitor_ok"]),
        "outside_flagged": sum(1 for result in results if result.get("outside_flagged") is True),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        say("reset test in Icarus")
        unknowns = reset_test(folder)
        say("loop bench in cocotb around the plant")
        results = cocotb_bench(folder)
    except (RuntimeError, OSError, ValueError) as problem:
        print(f"logic bench failed: {problem}", file=sys.stderr)
        return 1
    if not results:
        print("logic bench failed: no case ran", file=sys.stderr)
        return 1

    for result in results:
        if result["failures"]:
            missed = [item["check"] for item in result["checks"] if not item["passed"]]
            order = f", {result['order']}" if result.get("order", "apart") != "apart" else ""
            say(f"miss: {result['case']} at phase {result['phase']:g}{order}: {', '.join(missed)}")
    try:
        values = figures(results)
    except (KeyError, TypeError, ValueError) as problem:
        print(f"logic bench failed: unusable results: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        figure(name, value)
    figure("reset_unknowns", unknowns)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figure("cpu_s", round(sum(item.ru_utime + item.ru_stime for item in usage), 1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
