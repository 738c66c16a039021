#!/usr/bin/env python3
# On-resistance of the bank's switches

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot", "tt_rc_high", "tt_rc_low")
LEVELS = (0.0, 0.2, 0.4)
TEST_CURRENT = 1e-3
SETTLE = 1e-6
LINES = ("mode_b", "mode_on", "on0", "on2", "vsd", "vgl")
VALUE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
SWITCH_UP = 200e-9
SWITCH_DOWN = 400e-9
SWITCH_READ = 28e-9

# Each run closes one coupling switch (S1 in mode 1, S2 in mode 0) and every bank switch. The coupling
# switch is read through the cell's ports, and the bank switches of bits 0 and 2 on core A by a current
# forced from drain to source, because their nodes reach the tank only through MIMs.
DECK = """bank switches at {level} V, mode {mode}
.include {header}
.include {cell}

* supplies and controls, ramped from zero
vdd vdda 0 pwl(0 0 1n {supply})
vap a_p 0 pwl(0 0 1n {high})
vbp b_p 0 pwl(0 0 1n {low})
van a_n 0 pwl(0 0 1n {high})
vbn b_n 0 pwl(0 0 1n {low})
vmode mode 0 pwl(0 0 1n {mode_level})
vb0 bank0 0 0
vb1 bank1 0 0
vb2 bank2 0 0
xbank a_p a_n b_p b_n mode bank0 bank1 bank2 vdda 0 osc_bank

* test currents through the bank switches of bits 0 and 2
ibit0 xbank.sa0 xbank.da0 {current}
ibit2 xbank.sa2 xbank.da2 {current}

.control
set num_threads=1
tran 0.1n {settle} 0 0.1n uic
let last = length(time) - 1
let coupling = {step}/(-i(vap)[last])
let bit0 = (v(xbank.da0)[last] - v(xbank.sa0)[last])/{current}
let bit2 = (v(xbank.da2)[last] - v(xbank.sa2)[last])/{current}
echo "coupling = $&coupling"
echo "bit0 = $&bit0"
echo "bit2 = $&bit2"
{lines}
.endc
.end
"""


# The mode steps from 0 to 1 and back, and each mode line is read 28 ns after it starts to rise, where
# the oscillator bench's switched runs begin their window, against its level just before the next step.
STEP_DECK = """mode steps at {level} V
.include {header}
.include {cell}

* supplies, tank nodes and controls
vdd vdda 0 pwl(0 0 1n {supply})
vap a_p 0 {level}
vbp b_p 0 {level}
van a_n 0 {level}
vbn b_n 0 {level}
vmode mode 0 pwl(0 0 {up} 0 {up_end} {supply} {down} {supply} {down_end} 0)
vb0 bank0 0 0
vb1 bank1 0 0
vb2 bank2 0 0
xbank a_p a_n b_p b_n mode bank0 bank1 bank2 vdda 0 osc_bank

.control
set num_threads=1
tran 20p {stop} 0 20p uic
meas tran on_read find v(xbank.mode_on) at={up_read}
meas tran on_level find v(xbank.mode_on) at={down}
meas tran b_read find v(xbank.mode_b) at={down_read}
meas tran b_level find v(xbank.mode_b) at={stop}
meas tran rail_before find v({rail}) at={up}
meas tran rail_low min v({rail}) from={up} to={down}
let on_short = on_level - on_read
let b_short = b_level - b_read
let rail_drop = 1 - rail_low/rail_before
echo "on_short = $&on_short"
echo "b_short = $&b_short"
echo "rail_drop = $&rail_drop"
.endc
.end
"""


def step_deck(header, cell, level, supply, rail):
    return STEP_DECK.format(level=level, header=header, cell=cell, supply=supply, up=SWITCH_UP, up_end=SWITCH_UP + 0.1e-9,
                            down=SWITCH_DOWN, down_end=SWITCH_DOWN + 0.1e-9, up_read=SWITCH_UP + SWITCH_READ,
                            down_read=SWITCH_DOWN + SWITCH_READ, stop=SWITCH_DOWN + SWITCH_UP, rail=rail)


def run(place, text):
    """Run one deck in its own folder and return its log, failing on any ngspice error."""
    place.mkdir(exist_ok=True)
    (place / ".spiceinit").write_text((place.parent / ".spiceinit").read_text())
    (place / "deck.sp").write_text(text)
    with open(place / "deck.log", "w") as handle:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, env=dict(os.environ, SPICE_USERINIT_DIR=str(place)),
                              stdout=handle, stderr=subprocess.STDOUT)
    log = (place / "deck.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*(error|fatal)|timestep too small", log, re.I | re.M):
        raise SystemExit(f"bank_switch_ron: ngspice failed, see {place / 'deck.log'}")
    return log


def bank_text(commit):
    if commit is None:
        return (ROOT / "circuits/osc_bank.sp").read_text()
    done = subprocess.run(["git", "show", f"{commit}:circuits/osc_bank.sp"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"bank_switch_ron: no circuits/osc_bank.sp at {commit}: {done.stderr.strip()}")
    return done.stdout


def deck(header, cell, level, mode, supply, nodes, step=0.01):
    lines = "\n".join(f'let {node} = v(xbank.{node})[last]\necho "{node} = $&{node}"' for node in nodes)
    return DECK.format(level=level, mode=mode, header=header, cell=cell, supply=supply, high=level + step / 2,
                       low=level - step / 2, mode_level=supply if mode else 0, current=TEST_CURRENT, settle=SETTLE,
                       step=step, lines=lines)


def read_values(log, names):
    """Values printed as 'name = number', each exactly once and finite."""
    found = {}
    for name, text in VALUE_LINE.findall(log):
        if name not in names:
            continue
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"garbled value for {name}: {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("log lacks " + ", ".join(missing))
    return found


def main():
    parser = argparse.ArgumentParser(description="on-resistance of S1, S2 and two bank switches")
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("--commit", help="take the bank from this commit instead of the worktree")
    parser.add_argument("--supply", type=float, help="supply in volts, the corner's when not given")
    args = parser.parse_args()
    header = ROOT / f"build/dev/header_{args.corner}.spice"
    if not header.is_file():
        raise SystemExit(f"bank_switch_ron: missing {header}, run make dev-headers")
    supply = args.supply
    if supply is None:
        found = re.search(r"^\.param vdd=(\S+)$", header.read_text(), re.M)
        if not found:
            raise SystemExit(f"bank_switch_ron: no supply in {header}")
        supply = float(found.group(1))
    name = f"{args.corner}_{supply:.2f}_{args.commit or 'worktree'}"
    folder = ROOT / "build/dev/bank_switch_ron" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((ROOT / "build/dev/.spiceinit").read_text())

    # write the bank and list the gate lines it has
    text = bank_text(args.commit)
    (folder / "osc_bank.sp").write_text(text)
    nodes = [node for node in LINES if re.search(rf"\s{node}\s", text)]
    print(f"bank_switch_ron: {args.corner} at {supply:.2f} V, bank from {args.commit or 'the worktree'}", flush=True)

    # run each mode at each tank level
    cell = (folder / "osc_bank.sp").resolve()
    for level in LEVELS:
        for mode, switch in ((1, "S1"), (0, "S2")):
            log = run(folder / f"mode{mode}_{level:.2f}", deck(header.resolve(), cell, level, mode, supply, nodes))
            values = read_values(log, ["coupling", "bit0", "bit2"] + nodes)
            lines = ", ".join(f"{node} {values[node]:.4f} V" for node in nodes)
            print(f"tank at {level:.2f} V, {switch} closed: {switch} {values['coupling']:.2f} ohm, "
                  f"bit 0 {values['bit0']:.2f} ohm, bit 2 {values['bit2']:.2f} ohm ({lines})", flush=True)

    # step the mode both ways with the tank at 0.2 V
    rail = "xbank.vgl" if "vgl" in nodes else "vdda"
    log = run(folder / "mode_steps", step_deck(header.resolve(), cell, 0.2, supply, rail))
    values = read_values(log, ["on_short", "b_short", "rail_drop"])
    print(f"mode steps: {rail} falls {100 * values['rail_drop']:.1f}% as mode_on rises, and 28 ns after each step "
          f"mode_on is {1e3 * values['on_short']:.1f} mV and mode_b {1e3 * values['b_short']:.1f} mV short of their levels",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
