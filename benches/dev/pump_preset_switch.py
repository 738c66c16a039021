#!/usr/bin/env python3
# Pump preset switch checks

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import pump  # noqa: E402

CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot", "tt_rc_high", "tt_rc_low")
VTUNE = 0.85
TRIM = 8

# nets whose devices are listed: the output, the preset switch's midpoint and the cascode sources
NETS = ("out", "mid", "uco", "dco")
NODES = ("vc", "mid", "dump", "uco", "dco", "upz", "dnz")
VALUE_LINE = re.compile(r"^(idle|node|device) (\S+) (\S+)\s*$", re.M)

# preset step: vtune starts at the bottom of the window and must come within the band of its level
PRESET_AT_NS = 100
SETTLE_START_V = 0.4
SETTLE_BAND_V = 0.01
SETTLE_STOP_US = 4

DECK = """idle pump at vtune {vtune}
.include {header}
.include {cells}

* supplies, bias and static controls
vdda vdda 0 {{vdd}}
ibias vdda ib 20u
vout out 0 {vtune}
{trims}
vpreset preset 0 0
vhold hold 0 0
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
xcp vdda 0 up upb dn dnb t0 t1 t2 t3 preset hold out ib cp

.control
set num_threads=1
op
echo "idle out $&i(vout)"
{nodes}
{devices}
.endc
.end
"""


def devices_on(text, nets=NETS):
    """Transistors of the pump's netlist with a drain or source on one of the nets, as (instance, model)."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("xm"):
            continue
        if words[1] in nets or words[3] in nets:
            found.append((words[0].lower(), words[5].lower()))
    if not found:
        raise ValueError("no transistor of the pump sits on " + " ".join(nets))
    return found


def deck(header, cells, devices, nodes, vtune=VTUNE, trim=TRIM):
    trims = "\n".join(f"vtrim{k} t{k} 0 {{{(trim >> k) & 1}*vdd}}" for k in range(4))
    node_lines = "\n".join(f'echo "node {node} $&v(xcp.{node})"' for node in nodes)
    device_lines = "\n".join(f'echo "device {name} $&@m.xcp.{name}.m{model}[id]"' for name, model in devices)
    return DECK.format(vtune=vtune, header=header, cells=cells, trims=trims, nodes=node_lines, devices=device_lines)


def read_values(log, devices, nodes):
    """Idle current, node voltages and drain currents from the log, each printed exactly once."""
    found = {}
    for kind, name, value in VALUE_LINE.findall(log):
        if (kind, name) in found:
            raise ValueError(f"{kind} {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"garbled value for {kind} {name}: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"{kind} {name} is not a number")
        found[(kind, name)] = number
    wanted = [("idle", "out")] + [("node", node) for node in nodes] + [("device", name) for name, _ in devices]
    missing = [" ".join(key) for key in wanted if key not in found]
    if missing:
        raise ValueError("log lacks " + ", ".join(missing))
    return {
        "idle": found[("idle", "out")],
        "nodes": {node: found[("node", node)] for node in nodes},
        "devices": {name: found[("device", name)] for name, _ in devices},
    }


SETTLE_DECK = """preset step from vtune {start}
.include {header}
.include {cells}

* supplies, bias block and controls
vdda vdda 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdda 0 en 0 0 0 0 0 0 ib 0 bias
{trims}
vpreset preset 0 pwl(0 0 {at}n 0 {rise}n {{vdd}})
vhold hold 0 0
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
xcp vdda 0 up upb dn dnb t0 t1 t2 t3 preset hold out ib cp
xlpf out vtune 0 lpf
.ic v(out)={start} v(vtune)={start} v(xlpf.zero)={start}

.control
set num_threads=1
tran 1n {stop}u 0 5n
wrdata settle.txt v(vtune)
.endc
.end
"""


def settle_deck(header, cells, trim=TRIM, start=SETTLE_START_V, at_ns=PRESET_AT_NS, stop_us=SETTLE_STOP_US):
    trims = "\n".join(f"vtrim{k} t{k} 0 {{{(trim >> k) & 1}*vdd}}" for k in range(4))
    return SETTLE_DECK.format(start=start, header=header, cells=cells, trims=trims, at=at_ns, rise=at_ns + 0.1,
                              stop=stop_us)


def settle_time(time, values, level, begin, band=SETTLE_BAND_V):
    """Time from begin until the waveform last enters and then stays within band of level, in seconds."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 10 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise ValueError("the settling run wrote no usable waveform")
    outside = np.nonzero(np.abs(values - level) > band)[0]
    if outside.size == 0:
        raise ValueError("the waveform starts inside the band, so it shows no settling")
    if outside[-1] == time.size - 1:
        raise ValueError(f"vtune ends {values[-1] - level:+.4f} V from its level, outside the band")
    return float(time[outside[-1] + 1] - begin)


def pump_text(commit):
    if commit is None:
        return (ROOT / "circuits/cp.sp").read_text()
    done = subprocess.run(["git", "show", f"{commit}:circuits/cp.sp"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"pump_preset_switch: no circuits/cp.sp at {commit}: {done.stderr.strip()}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description="idle pump current into vtune, device by device")
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("--commit", help="take the pump from this commit instead of the worktree")
    args = parser.parse_args()
    header = ROOT / f"build/dev/header_{args.corner}.spice"
    if not header.is_file():
        raise SystemExit(f"pump_preset_switch: missing {header}, run make dev-headers")
    folder = ROOT / "build/dev/pump_preset_switch" / f"{args.corner}_{args.commit or 'worktree'}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((ROOT / "build/dev/.spiceinit").read_text())

    # write the pump and the deck
    text = pump_text(args.commit)
    (folder / "cp.sp").write_text(text)
    cells = folder / "cells.sp"
    cells.write_text("\n".join([(ROOT / "circuits/bias.sp").read_text(), (ROOT / "circuits/lpf.sp").read_text(), text]))
    devices = devices_on(text)
    nodes = [node for node in NODES if re.search(rf"\s{node}\s", text)]
    (folder / "deck.sp").write_text(deck(header.resolve(), (folder / "cp.sp").resolve(), devices, nodes))

    # run the operating point
    print(f"pump_preset_switch: {args.corner}, pump from {args.commit or 'the worktree'}", flush=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "deck.log", "w") as handle:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise SystemExit(f"pump_preset_switch: ngspice failed, see {folder / 'deck.log'}")
    values = read_values((folder / "deck.log").read_text(errors="replace"), devices, nodes)

    # print what each device carries
    print(f"idle current into vtune at {VTUNE} V: {values['idle'] * 1e9:+.4f} nA")
    for node, volts in values["nodes"].items():
        print(f"  node {node:5s} {volts:.4f} V")
    for name, current in values["devices"].items():
        print(f"  {name:8s} drain current {current * 1e9:+.4g} nA")

    # measure the preset level
    print("pump_preset_switch: preset level with the bias block and the filter", flush=True)
    level = pump.preset_vtune(header.resolve(), cells.resolve(), folder / "preset")
    print(f"preset level {level:.4f} V")

    # time the preset from the bottom of the window
    print(f"pump_preset_switch: preset step from vtune {SETTLE_START_V} V", flush=True)
    place = folder / "settle"
    place.mkdir(exist_ok=True)
    (place / ".spiceinit").write_text((ROOT / "build/dev/.spiceinit").read_text())
    (place / "settle.txt").unlink(missing_ok=True)
    (place / "deck.sp").write_text(settle_deck(header.resolve(), cells.resolve()))
    with open(place / "deck.log", "w") as handle:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, env=dict(os.environ, SPICE_USERINIT_DIR=str(place)),
                              stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (place / "settle.txt").is_file():
        raise SystemExit(f"pump_preset_switch: the settling run failed, see {place / 'deck.log'}")
    data = np.loadtxt(place / "settle.txt", ndmin=2)
    if data.shape[1] < 2:
        raise SystemExit("pump_preset_switch: the settling run wrote no waveform")
    settle = settle_time(data[:, 0], data[:, 1], level, PRESET_AT_NS * 1e-9)
    print(f"preset settles within {SETTLE_BAND_V * 1e3:.0f} mV of {level:.4f} V in {settle * 1e6:.3f} us, "
          f"vtune {data[-1, 1]:.4f} V at {SETTLE_STOP_US} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
