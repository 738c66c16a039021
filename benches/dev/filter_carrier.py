#!/usr/bin/env python3
# Static offset against the filter's output section, with the carrier's current at vtune

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import pump  # noqa: E402


def variant_netlist(netlist, folder, name, r3_width, r3_length, c3_side):
    """Copy of the netlist with R3's size and C3's side changed in the lpf subcircuit."""
    text = Path(netlist).read_text()
    start = text.lower().index(".subckt lpf ")
    stop = text.lower().index(".ends", start)
    body = text[start:stop]
    body, count_r = re.subn(r"(xr3 in vtune vss sky130_fd_pr__res_high_po w=)\S+ l=\S+", rf"\g<1>{r3_width} l={r3_length}",
                            body)
    body, count_c = re.subn(r"(xc3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=)\S+ l=\S+", rf"\g<1>{c3_side} l={c3_side}",
                            body)
    if count_r != 1 or count_c != 1:
        raise RuntimeError("the netlist's lpf has no R3 or C3 line of the expected form")
    path = Path(folder) / f"cells_{name}.spice"
    path.write_text(text[:start] + body + text[stop:])
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="a pump bench run folder with header.spice and cells.spice")
    parser.add_argument("--vtune", type=float, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--carrier", required=True, help="amplitude in A and phase in rad, with a comma")
    parser.add_argument("--variant", action="append", default=[], help="name:r3_width:r3_length:c3_side")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    run = Path(args.run).resolve()
    work = run / "filter_carrier"
    amplitude, phase = (float(word) for word in args.carrier.split(","))
    header = run / "header.spice"
    cases = []
    for text in args.variant:
        name, r3_width, r3_length, c3_side = text.split(":")
        netlist = variant_netlist(run / "cells.spice", run, name, r3_width, r3_length, c3_side)
        cases += [(name, netlist, None), (name, netlist, (amplitude, phase))]

    def one(case):
        name, netlist, carrier = case
        label = f"{name}_{'carrier' if carrier else 'bare'}"
        place = pump._prepare(work / label, header, netlist)
        charges, cycle = pump.run_charges(header, netlist, place, args.vtune, args.code, pump.SWEEP_PS, label,
                                          ripple_cycle=True, vdd=args.vdd, settle=pump.SWEEP_SETTLE, carrier=carrier)
        offset = pump.zero_charge_offset(charges)
        slope = (charges[25.0] - charges[-25.0]) / 50e-12
        print(f"{label}: offset {offset:+.2f} ps, slope {slope * 1e6:.1f} uC/s, "
              f"vtune ripple first harmonic {pump.harmonics(cycle)[0] * 1e6:.0f} uV", flush=True)
        return label, offset, slope

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for label, offset, slope in pool.map(one, cases):
            print(f"result {label} {offset:+.3f} {slope:.4e}")


if __name__ == "__main__":
    main()
