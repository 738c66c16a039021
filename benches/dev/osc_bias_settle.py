#!/usr/bin/env python3
# Gate bias settling after enable

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import osc  # noqa: E402
from model.measure import crossings, read_wrdata  # noqa: E402
from benches.dev import osc_variant  # noqa: E402

CORNERS = ("tt", "ss", "ff")
ENABLE_AT = 100e-9
STOP = 6e-6
TIMES = (0.3e-6, 0.5e-6, 1e-6, 2e-6, 5e-6)
VCT = 0.175
VDD = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
OSC_ENABLE_AT = 10e-9
KICKS = (20e-9, 40e-9, 60e-9, 80e-9, 100e-9)
OSC_TIMES = (80e-9, 120e-9, 160e-9, 200e-9, 240e-9, 280e-9, 320e-9, 360e-9, 400e-9, 480e-9, 560e-9, 640e-9, 800e-9,
             1000e-9, 1400e-9)
FREQUENCY_WINDOW = 10e-9
SEARCH_AT = 160e-9
SEARCH_TOLERANCE = 5e-4
DISABLED_NODESET = ROOT / "benches/dev/osc_disabled_nodeset.sp"
OSC_NODES = ("x1.xcore.vg", "x1.xcore.vgf", "x1.xcore.vfast", "x1.xcore.gap", "x1.ct_a", "x1.vba", "x1.xreg.vfilt",
             "x1.xreg.fva", "x1.xcore.ga_p", "x1.xcore.early", "x1.xreg.late", "x1.xreg.bp", "x1.bpc", "x1.xreg.bn",
             "x1.xreg.win2", "x1.xreg.vref")

# The tank nodes sit at Vct and the bias currents come from ideal sources, the regulator's 20 uA
# mirror as a diode fed 40 uA, because only the gate bias network is under test.
DECK = """gate bias settling after enable, {corner}
.include {header}
.include {cell}
vdd vdda 0 {{vdd}}
vct ct 0 {vct}
vvt vtune 0 0.85
vvb vb 0 1.1
ibias vdda ibias dc 20u
ibp vbp 0 dc 40u
xmbp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
ven en 0 pwl(0 0 {enable:g} 0 {rise:g} {{vdd}})
xcore vdda 0 ct ct ct ct ct ct ct ct ct ct vtune en ibias vb vb vbp osc_core
.nodeset v(xcore.vg)=0 v(xcore.vgf)=0 v(xcore.gap)=0 v(xcore.gan)=0 v(xcore.gbp)=0 v(xcore.gbn)=0
.nodeset v(xcore.dly)=0 v(xcore.late)=0 v(xcore.en_b)=1.7 v(xcore.late_b)=1.7
.option method=trap
.control
set num_threads=1
tran 2n {stop:g} 0 2n
wrdata settle.txt v(xcore.vg) v(xcore.vgf) v(xcore.gap) v(xcore.gbp)
.endc
.end
"""


def settle_errors(t, level, reference, times, enable_at=ENABLE_AT):
    """Error of a level against the reference's last value, at each time after enable."""
    t = osc._finite(t, "t")
    level = osc._finite(level, "level")
    reference = osc._finite(reference, "reference")
    if not (t.size == level.size == reference.size):
        raise ValueError("t, level and reference must have equal lengths")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase")
    moments = np.asarray(times, dtype=float) + enable_at
    if moments.size == 0 or np.any(moments > t[-1]) or np.any(moments < t[0]):
        raise ValueError("every time must lie inside the waveform")
    return np.interp(moments, t, level) - reference[-1]


def read_settle(path):
    """Columns time, vg, vgf and the two pairs' gates from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        table = np.loadtxt(path)
    except ValueError:
        raise ValueError(f"{path} is garbled") from None
    if table.ndim != 2 or table.shape[1] != 8 or table.shape[0] < 10:
        raise ValueError(f"{path} has the wrong shape")
    return {"t": table[:, 0], "vg": table[:, 1], "vgf": table[:, 3], "gap": table[:, 5], "gbp": table[:, 7]}


def frequency_after(edges, times, enable_at, window=FREQUENCY_WINDOW):
    """Mean frequency of the whole cycles in the window that ends at each time after enable."""
    edges = osc._finite(edges, "edges", 3)
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges must increase")
    values = []
    for time in times:
        stop = enable_at + time
        inside = edges[(edges >= stop - window) & (edges <= stop)]
        if inside.size < 3:
            raise ValueError(f"too few cycles in the window ending {time * 1e9:g} ns after enable")
        values.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(values)


def window_mean(t, level, stop, window=FREQUENCY_WINDOW):
    """Time-weighted mean of a level over the window that ends at stop."""
    t = osc._finite(t, "t")
    level = osc._finite(level, "level")
    if t.size != level.size:
        raise ValueError("t and level must have equal lengths")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase")
    if stop - window < t[0] or stop > t[-1]:
        raise ValueError("the window must lie inside the waveform")
    inside = (t > stop - window) & (t < stop)
    span = np.concatenate([[stop - window], t[inside], [stop]])
    values = np.interp(span, t, level)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span)) / window)


def settled_by(times, errors, tolerance):
    """First time after which every error stays within tolerance, or None when the last one misses."""
    times = osc._finite(times, "times", 1)
    errors = osc._finite(errors, "errors", 1)
    if times.size != errors.size:
        raise ValueError("times and errors must have equal lengths")
    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        return None
    return float(times[outside[-1] + 1])


def oscillating(args, corner):
    """The whole oscillator, with the bias block settled, enabled at OSC_ENABLE_AT and kicked once."""
    os.environ["SIGNOFF_VDD"] = str(VDD[corner])
    folder = ROOT / "build/dev/osc_bias_settle" / f"{args.name}_osc_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    overrides = {"osc_core": args.cell} if args.cell else {}
    overrides.update(dict(item.split("=", 1) for item in args.other))
    setup = osc.Setup(ROOT / f"build/dev/header_{corner}.spice", osc_variant.netlist(folder, overrides), folder)
    header = f"oscillator enable {args.name}"

    # final level, from rest with en high at DC as in the bench
    print(f"osc_bias_settle: {args.name} at {corner}, band {args.band}, rest run", flush=True)
    rest = setup.wave(osc.run(folder, "rest", setup.deck(header, args.band, f"{args.vtune:.4f}", osc.REST_STOP)))
    final = osc.settled(rest["time"], rest, args.band >> 3, osc.REST_START)["f_hz"]
    print(f"final f {final / 1e9:.4f} GHz", flush=True)

    # enable the oscillator alone, and kick it a few times while its bias comes up
    times = tuple(time for time in OSC_TIMES if time <= args.stop)
    text = setup.deck(header, args.band, f"{args.vtune:.4f}", OSC_ENABLE_AT + args.stop + 5e-9)
    text = osc_variant.edit(text, "x1 vdda 0 vtune en ", "x1 vdda 0 vtune en_osc ")
    text = osc_variant.edit(text, "ven en 0 {vdd}\n", "ven en 0 {vdd}\n"
                            f"venosc en_osc 0 pwl(0 0 {OSC_ENABLE_AT:g} 0 {OSC_ENABLE_AT + 1e-9:g} {{vdd}})\n")
    pulses = " ".join(f"{OSC_ENABLE_AT + kick:g} 0 {OSC_ENABLE_AT + kick + 0.05e-9:g} 5m {OSC_ENABLE_AT + kick + 0.1e-9:g} 0"
                      for kick in KICKS)
    text = osc_variant.edit(text, osc_variant.KICK, f"ikick 0 x1.a_p pwl(0 0 {pulses})")
    text = osc_variant.edit(text, f".include {osc.NODESET}\n", f".include {DISABLED_NODESET}\n")
    wrdata = re.search(r"^wrdata .*$", text, flags=re.MULTILINE).group(0)
    text = osc_variant.edit(text, wrdata, "wrdata wave.txt v(outp) v(outn) " + " ".join(f"v({node})" for node in OSC_NODES))
    print(f"osc_bias_settle: {args.name} at {corner}, enable run to {args.stop * 1e9:g} ns", flush=True)
    place = osc.run(folder, "enable", text)
    data = read_wrdata(place / "wave.txt", ["outp", "outn", *OSC_NODES])
    t = data["time"]
    edges = crossings(t, data["outp"] - data["outn"], 0.0, "rise")
    frequencies = frequency_after(edges, times, OSC_ENABLE_AT)
    errors = frequencies / final - 1
    for time, frequency, error in zip(times, frequencies, errors):
        levels = ", ".join(f"{node.split('.')[-1]} {window_mean(t, data[node], OSC_ENABLE_AT + time):.3f}"
                           for node in OSC_NODES)
        print(f"{time * 1e9:4.0f} ns after enable: f {frequency / 1e9:.4f} GHz, error {error * 100:+.3f} %, {levels}",
              flush=True)
    at_search = float(np.interp(SEARCH_AT, times, errors))
    settle = settled_by(np.array(times), errors, SEARCH_TOLERANCE)
    print(f"error_at_search_pct = {at_search * 100:.3f}", flush=True)
    print("within 0.05 % from " + (f"{settle * 1e9:g} ns" if settle is not None else "no listed time"), flush=True)
    return at_search


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("name")
    parser.add_argument("--cell", help="a variant of osc_core")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--oscillating", action="store_true",
                        help="enable the whole oscillator and read its frequency after enable instead")
    parser.add_argument("--other", action="append", default=[], help="CELL=FILE, a variant of another leaf cell")
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--vtune", type=float, default=0.85)
    parser.add_argument("--stop", type=float, default=400e-9, help="length of the enable run after enable, in s")
    args = parser.parse_args()

    if args.oscillating:
        for corner in args.corner or CORNERS:
            oscillating(args, corner)
        return 0

    for corner in args.corner or CORNERS:
        header = ROOT / f"build/dev/header_{corner}.spice"
        if not header.is_file():
            raise SystemExit(f"osc_bias_settle: missing {header}, run benches/dev/headers.py first")
        folder = ROOT / "build/dev/osc_bias_settle" / f"{args.name}_{corner}"
        cell = Path(args.cell or ROOT / "circuits/osc_core.sp").resolve()
        text = DECK.format(corner=corner, header=header, cell=cell, vct=VCT,
                           enable=ENABLE_AT, rise=ENABLE_AT + 1e-9, stop=STOP)
        print(f"osc_bias_settle: {args.name} at {corner}", flush=True)
        place = osc.run(folder, "run", text)
        data = read_settle(place / "settle.txt")
        for node in ("vgf", "gap"):
            errors = settle_errors(data["t"], data[node], data["vg"], TIMES)
            row = ", ".join(f"{time * 1e6:g} us {error * 1e3:+.0f} mV" for time, error in zip(TIMES, errors))
            print(f"{node} after enable: {row} (final vg {data['vg'][-1]:.3f} V)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
