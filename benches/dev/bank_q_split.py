#!/usr/bin/env python3
# Loss of the bank's switched capacitance, switches against bias resistors

import argparse
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build/signoff/bank.sim.bank"
VALUE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
BIAS_RESISTOR = re.compile(r"^(x(?:ba|bb|ra|rb)\d\w*\s.*\bl=)20\b", re.M)
LONGER = 100
OMEGA = 2 * math.pi * 3.2e9

# Mode 1 only, because the closed switch carries no current in the bench's drive pattern and the
# two modes read alike there.
CONTROL = """.control
set num_threads=1
let omega = 2*pi*3.2e9
foreach code 0 7
    alterparam mode = 1
    alterparam code = $code
    reset
    ac lin 1 3.2g 3.2g
    let y_a = (i(van) - i(vap))/2
    let y_b = (i(vbn) - i(vbp))/2
    let g_a = real(y_a)
    let g_b = real(y_b)
    let c_a = imag(y_a)/omega
    let c_b = imag(y_b)/omega
    echo "g_a_{$code} = $&g_a"
    echo "g_b_{$code} = $&g_b"
    echo "c_a_{$code} = $&c_a"
    echo "c_b_{$code} = $&c_b"
end
.endc
.end
"""
NAMES = [f"{kind}_{core}_{code}" for kind in "gc" for core in "ab" for code in "07"]


def run(place, deck, cells, init):
    """Run one deck in its own folder and return its values, failing on any ngspice error."""
    place.mkdir(parents=True, exist_ok=True)
    (place / ".spiceinit").write_text(init)
    (place / "cells.spice").write_text(cells)
    (place / "deck.sp").write_text(deck)
    with open(place / "deck.log", "w") as handle:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, env=dict(os.environ, SPICE_USERINIT_DIR=str(place)),
                              stdout=handle, stderr=subprocess.STDOUT)
    log = (place / "deck.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*(error|fatal)|gmin stepping|source stepping", log, re.I | re.M):
        raise SystemExit(f"bank_q_split: ngspice failed or stepped, see {place / 'deck.log'}")
    found = {}
    for name, text in VALUE_LINE.findall(log):
        if name in NAMES:
            value = float(text)
            if not math.isfinite(value):
                raise SystemExit(f"bank_q_split: {name} is not a number in {place / 'deck.log'}")
            found[name] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise SystemExit(f"bank_q_split: {place / 'deck.log'} lacks " + ", ".join(missing))
    return found


def main():
    parser = argparse.ArgumentParser(description="split the loss of the bank's switched capacitance")
    parser.add_argument("corners", nargs="+", help="corners of an earlier bank bench run on the schematic")
    args = parser.parse_args()
    init = (RUNS / "spice/.spiceinit").read_text() if (RUNS / "spice/.spiceinit").is_file() else None
    if init is None:
        raise SystemExit(f"bank_q_split: no {RUNS / 'spice/.spiceinit'}, run the bank bench first")

    for corner in args.corners:
        source = RUNS / "spec/bank" / corner
        if not (source / "run.sp").is_file() or not (source / "cells.spice").is_file():
            raise SystemExit(f"bank_q_split: no bank bench run at {corner} in {source}")
        text = (source / "run.sp").read_text()
        deck = text[:text.index(".control")] + CONTROL
        cells = (source / "cells.spice").read_text()

        # lengthen the switches' drain, source and bulk resistors
        longer, count = BIAS_RESISTOR.subn(rf"\g<1>{20 * LONGER}", cells)
        if count != 18:
            raise SystemExit(f"bank_q_split: found {count} bias resistors of l=20 in {source / 'cells.spice'}, not 18")

        print(f"bank_q_split: {corner}", flush=True)
        folder = ROOT / "build/dev/bank_q_split" / corner
        drawn = run(folder / "drawn", deck, cells, init)
        alone = run(folder / "long_bias", deck, longer, init)

        # on-state loss of the switches, and off-state loss of the bias resistors
        for core in "ab":
            switch_loss = alone[f"g_{core}_0"] - alone[f"g_{core}_7"]
            bias_loss = drawn[f"g_{core}_7"] - alone[f"g_{core}_7"]
            step = drawn[f"c_{core}_0"] - drawn[f"c_{core}_7"]
            step_alone = alone[f"c_{core}_0"] - alone[f"c_{core}_7"]
            quality = OMEGA * step / (drawn[f"g_{core}_0"] - drawn[f"g_{core}_7"])
            print(f"  core {core.upper()}: code 0 {1e6 * drawn[f'g_{core}_0']:.1f} uS {1e15 * drawn[f'c_{core}_0']:.1f} fF, "
                  f"code 7 {1e6 * drawn[f'g_{core}_7']:.1f} uS {1e15 * drawn[f'c_{core}_7']:.1f} fF, step Q {quality:.1f}; "
                  f"closed switches {1e6 * switch_loss:.1f} uS, open bits' bias resistors {1e6 * bias_loss:.1f} uS, "
                  f"Q with bias resistors {LONGER}x long {OMEGA * step_alone / switch_loss:.1f} "
                  f"({1e15 * step_alone:.1f} fF)", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
