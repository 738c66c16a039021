#!/usr/bin/env python3
# Oscillator variants at one band

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import osc  # noqa: E402

CELLS = ("coil_a", "coil_b", "osc_core", "osc_reg", "osc_bank", "osc_tap", "bias", "div_cml", "cml2cmos", "div_tspc",
         "div_drive", "serializer_load", "lpf")
VDD = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
TAPS = ("x1.ta_p", "x1.ta_n", "x1.tb_p", "x1.tb_n")
KICK = "ikick 0 x1.a_p pwl(0 0 0.2n 0 0.25n 5m 0.3n 0)"
AC_LINE = re.compile(r"^\s*\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def common_mode_ptp(t, positive, negative, start):
    """Peak-to-peak of the mean of two taps from start to the end of the waveform."""
    t = osc._finite(t, "t")
    positive = osc._finite(positive, "positive")
    negative = osc._finite(negative, "negative")
    if not (t.size == positive.size == negative.size):
        raise ValueError("t and both taps must have equal lengths")
    window = t >= start
    if np.count_nonzero(window) < 2:
        raise ValueError("fewer than two points after start")
    return float(np.ptp(0.5 * (positive[window] + negative[window])))


def vtune_ripple(t, vtune, start):
    """Time-weighted mean and peak-to-peak ripple of vtune from start, with its linear trend taken out."""
    t = osc._finite(t, "t")
    vtune = osc._finite(vtune, "vtune")
    if t.size != vtune.size:
        raise ValueError("t and vtune must have equal lengths")
    window = t >= start
    if np.count_nonzero(window) < 3:
        raise ValueError("fewer than three points after start")
    t, vtune = t[window], vtune[window]
    trend = np.polynomial.polynomial.polyval(t, np.polynomial.polynomial.polyfit(t, vtune, 1))
    return float(np.trapezoid(vtune, t) / (t[-1] - t[0])), float(np.ptp(vtune - trend))


def read_impedance(log, count):
    """Rows of (frequency, tap impedance, centre tap impedance) from an ngspice print of an AC run."""
    rows = []
    for line in log.splitlines():
        match = AC_LINE.match(line)
        if match:
            try:
                rows.append(tuple(float(value) for value in match.groups()))
            except ValueError:
                raise ValueError(f"garbled AC line {line.strip()!r}") from None
    if len(rows) != count:
        raise ValueError(f"expected {count} AC points, found {len(rows)}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table[:, 0] <= 0):
        raise ValueError("AC table holds a bad value")
    return table


def edit(text, old, new):
    """Replace one line of the bench's deck, and fail when the bench no longer has it."""
    if text.count(old) != 1:
        raise SystemExit(f"osc_variant: the bench's deck has no single {old!r}")
    return text.replace(old, new)


def netlist(folder, overrides):
    """The leaf cells as the bench lists them, with some replaced by variant files."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise SystemExit(f"osc_variant: missing {library}")
    texts = [Path(overrides.get(cell, ROOT / f"circuits/{cell}.sp")).read_text() for cell in CELLS]
    path = folder / "netlist.sp"
    path.write_text("\n".join(texts) + f"\n.include {library}\n")
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(VDD))
    parser.add_argument("name")
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--vtune", type=float, default=0.85)
    parser.add_argument("--stop", type=float, default=16e-9)
    parser.add_argument("--cell", action="append", default=[], help="CELL=FILE, a variant of one leaf cell")
    parser.add_argument("--level", help="a variant of the oscillator level")
    parser.add_argument("--kick", type=float, default=5e-3, help="peak of the start kick into a_p, in A")
    parser.add_argument("--accept-stepping", action="store_true",
                        help="read a run whose operating point needed gmin or source stepping, with a warning")
    parser.add_argument("--ac", action="store_true", help="common-mode impedance of core A's taps instead")
    parser.add_argument("--ideal", action="store_true", help="hold vtune with the source instead of the loop filter")
    args = parser.parse_args()

    # deck from the bench's own builder
    os.environ["SIGNOFF_VDD"] = str(VDD[args.corner])
    if args.level:
        osc.LEVEL = str(Path(args.level).resolve())
    overrides = dict(item.split("=", 1) for item in args.cell)
    folder = ROOT / "build/dev/osc_variant" / f"{args.name}_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    setup = osc.Setup(ROOT / f"build/dev/header_{args.corner}.spice", netlist(folder, overrides), folder)
    print(f"osc_variant: {args.name} at {args.corner}, band {args.band}, vtune {args.vtune} V", flush=True)

    # impedance with 0.5 A into each tap, so that volts read as ohms
    if args.ac:
        text = setup.deck(f"common mode {args.name}", args.band, f"{args.vtune:.4f}", 1e-9)
        text = edit(text, KICK, "iacp 0 x1.ta_p dc 0 ac 0.5\niacn 0 x1.ta_n dc 0 ac 0.5")
        text = edit(text, re.search(r"^tran .*$", text, flags=re.MULTILINE).group(0), "ac lin 12 1e9 12e9")
        text = edit(text, re.search(r"^wrdata .*$", text, flags=re.MULTILINE).group(0),
                    "let ztap = abs(v(x1.ta_p))\nlet zct = abs(v(x1.ct_a))\nprint ztap zct")
        place = osc.run(folder, "ac", text)
        for frequency, tap, centre in read_impedance((place / "deck.log").read_text(errors="replace"), 12):
            print(f"{frequency / 1e9:5.1f} GHz: taps {tap:7.2f} ohm, centre tap {centre:7.2f} ohm")
        return 0

    # transient from rest, figures over the last 4 ns
    through = not args.ideal
    text = setup.deck(f"variant {args.name}", args.band, f"{args.vtune:.4f}", args.stop, through_filter=through)
    text = edit(text, KICK, KICK.replace("5m", f"{args.kick:g}"))
    try:
        place = osc.run(folder, "run", text)
    except osc.BenchError as error:
        if not (args.accept_stepping and "stepping" in str(error)):
            raise
        print(f"warning: {error}", flush=True)
        place = folder / "run"
    data = setup.wave(place, through_filter=through)
    t = data["time"]
    start = args.stop - 4e-9
    result = osc.settled(t, data, args.band >> 3, start)
    window = t >= start
    for node in TAPS + ("x1.ct_a", "x1.xcore.sa"):
        print(f"{node} = {data[node][window].min():.3f} to {data[node][window].max():.3f} V")
    print(f"f = {result['f_hz'] / 1e9:.4f} GHz")

    mean, ripple = vtune_ripple(t, data["vtune"], start)
    print(f"vtune_mean_v = {mean:.4f}")
    print(f"vtune_ripple_mvpp = {1e3 * ripple:.1f}")
    print(f"triode_share = {result['triode_share']:.3f} ({result['triode_device']})")
    print(f"tap_low_v = {result['tap_low_v']:.3f}")
    print(f"tap_common_mode_ptp_v = {common_mode_ptp(t, data['x1.ta_p'], data['x1.ta_n'], start):.3f}")
    print(f"p_osc_mw = {osc._power(t, data['i_osc'], VDD[args.corner], start) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
