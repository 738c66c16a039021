#!/usr/bin/env python3
"""Charge pump current bench."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CODES = (0, 8, 15)
VOLTS = (0.4, 0.85, 1.3)
STATES = {"up": (1, 0), "dn": (0, 1), "idle": (0, 0), "both": (1, 1)}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

_last = {}


def _deck(header, netlist, code, volts):
    bits = [(code >> k) & 1 for k in range(4)]
    lines = [
        f"pump currents code {code}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies and bias",
        "vdda vdda 0 {vdd}",
        "ibias vdda ib 20u",
        "vout out 0 0.85",
        "",
        "* static controls",
    ]
    for k, bit in enumerate(bits):
        lines.append(f"vtrim{k} t{k} 0 {{{bit}*vdd}}")
    lines += [
        "vpreset preset 0 0",
        "vhold hold 0 0",
        "vup up 0 0",
        "vupb upb 0 {vdd}",
        "vdn dn 0 0",
        "vdnb dnb 0 {vdd}",
        "",
        "xcp vdda 0 up upb dn dnb t0 t1 t2 t3 preset hold out ib cp",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]

    # read the supply back so the control levels follow the header's vdd
    lines += ["op", "let supply = v(vdda)", "set high = $&supply", "set low = 0"]
    level = {0: "$low", 1: "$high"}
    for state, (up, dn) in STATES.items():
        lines += [
            f"alter vup dc = {level[up]}",
            f"alter vupb dc = {level[1 - up]}",
            f"alter vdn dc = {level[dn]}",
            f"alter vdnb dc = {level[1 - dn]}",
        ]
        for volt in volts:
            lines += [
                f"alter vout dc = {volt}",
                "op",
                f"echo \"result {state} {volt} $&i(vout) $&i(vdda)\"",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _run(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as handle:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                              stdout=handle, stderr=subprocess.STDOUT)
    if not log.exists():
        raise RuntimeError(f"{log} was not written")
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} (exit {proc.returncode})")
    rows = [line.split() for line in text.splitlines() if line.startswith("result ")]
    if len(rows) == 0:
        raise RuntimeError(f"no results in {log}")
    return rows


def measure_pump(header, netlist, folder, jobs=2, codes=CODES, volts=VOLTS):
    """Return currents in amperes: result[code]['up'|'dn'][vtune], plus supply current.

    'up' is the current the pump drives into out with UP asserted alone, 'dn' the current
    it draws from out with DN asserted alone. 'supply' is the current from vdda, the bias
    current included, with both inputs idle and out at the middle voltage.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    header = str(Path(header).resolve())
    netlist = str(Path(netlist).resolve())
    for path in (header, netlist):
        if not Path(path).is_file():
            raise FileNotFoundError(path)

    def one(code):
        print(f"pump: code {code} running", flush=True)
        rows = _run(folder, f"pump_code{code}", _deck(header, netlist, code, volts))
        expected = len(STATES) * len(volts)
        if len(rows) != expected:
            raise RuntimeError(f"code {code}: {len(rows)} results, {expected} expected")
        table = {state: {} for state in STATES}
        supply = {state: {} for state in STATES}
        for _, state, volt, i_out, i_sup in rows:
            table[state][float(volt)] = float(i_out)
            supply[state][float(volt)] = -float(i_sup)
        # flip the sign of dn, because ngspice gives each source's own current
        result = {
            "up": {v: table["up"][v] for v in table["up"]},
            "dn": {v: -table["dn"][v] for v in table["dn"]},
            "idle": {v: table["idle"][v] for v in table["idle"]},
            "both": {v: table["both"][v] for v in table["both"]},
            "supply_by_state": supply,
        }
        middle = min(volts, key=lambda v: abs(v - 0.85))
        result["supply"] = supply["idle"][middle]
        print(f"pump: code {code} done", flush=True)
        return code, result

    with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        results = dict(pool.map(one, codes))
    _last.clear()
    _last.update(results)
    return results


def icp_at(code, vtune, results=None):
    """Mean of the UP and DN currents at one code and vtune, from measured results.

    Linear between the measured voltages and between the measured codes, because Icp is
    linear in the code. Outside the measured ranges it raises.
    """
    results = _last if results is None else results
    if not results:
        raise RuntimeError("no pump measurement to read; run measure_pump first")

    def at_code(entry):
        volts = sorted(entry["up"])
        if not volts[0] <= vtune <= volts[-1]:
            raise ValueError(f"vtune {vtune} outside {volts[0]}..{volts[-1]}")
        mean = [(entry["up"][v] + entry["dn"][v]) / 2 for v in volts]
        for k in range(len(volts) - 1):
            if volts[k] <= vtune <= volts[k + 1]:
                span = volts[k + 1] - volts[k]
                frac = 0.0 if span == 0 else (vtune - volts[k]) / span
                return mean[k] + frac * (mean[k + 1] - mean[k])
        return mean[-1]

    codes = sorted(results)
    if code in results:
        return at_code(results[code])
    if not codes[0] <= code <= codes[-1]:
        raise ValueError(f"code {code} outside the measured codes {codes}")
    low = max(c for c in codes if c < code)
    high = min(c for c in codes if c > code)
    frac = (code - low) / (high - low)
    return at_code(results[low]) + frac * (at_code(results[high]) - at_code(results[low]))


def mismatch_pct(entry):
    worst = 0.0
    for volt in entry["up"]:
        up, dn = entry["up"][volt], entry["dn"][volt]
        worst = max(worst, abs(up - dn) / ((up + dn) / 2) * 100)
    return worst


def main():
    parser = argparse.ArgumentParser(description="charge pump currents and supply")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if not args.header or not args.netlist:
        parser.error("header and netlist are required (or SIGNOFF_HEADER and SIGNOFF_NETLIST)")

    results = measure_pump(args.header, args.netlist, args.folder, args.jobs)
    for code in sorted(results):
        entry = results[code]
        for volt in sorted(entry["up"]):
            print(f"pump: code {code:2d} vtune {volt:.2f} V  up {entry['up'][volt] * 1e6:7.1f} uA"
                  f"  dn {entry['dn'][volt] * 1e6:7.1f} uA  both {entry['both'][volt] * 1e6:6.2f} uA")
    vsupply = None
    header_text = Path(args.header).read_text()
    for line in header_text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            vsupply = float(words[2])
    if vsupply is None:
        raise RuntimeError("no .param vdd in the header")
    print(f"icp_ua_code8 = {icp_at(8, 0.85, results) * 1e6:.2f}")
    print(f"icp_mismatch_pct = {mismatch_pct(results[8]):.3f}")
    print(f"cp_power_mw = {results[8]['supply'] * vsupply * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)


# stand-in for the model bench, until the rebuilt bench lands

def currents_at(header, netlist, folder, vtune, codes=range(16)):
    """UP, DN and their mean Icp in amperes at one vtune for each code."""
    volts = round(float(vtune), 4)
    results = measure_pump(header, netlist, folder, jobs=1, codes=tuple(codes), volts=(volts,))
    currents = {}
    for code, entry in results.items():
        up, dn = entry["up"][volts], entry["dn"][volts]
        currents[code] = {"up": up, "dn": dn, "icp": (up + dn) / 2}
    return currents
