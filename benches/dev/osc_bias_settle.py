#!/usr/bin/env python3
# Gate bias settling after enable

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import osc  # noqa: E402

CORNERS = ("tt", "ss", "ff")
ENABLE_AT = 100e-9
STOP = 6e-6
TIMES = (0.3e-6, 0.5e-6, 1e-6, 2e-6, 5e-6)
VCT = 0.175

# The tank nodes sit at Vct and the bias current comes from an ideal source, because only the
# gate bias network is under test; ideal sources stay at the deck's supply and controls.
DECK = """gate bias settling after enable, {corner}
.include {header}
.include {cell}
vdd vdda 0 {{vdd}}
vct ct 0 {vct}
vvt vtune 0 0.85
vvb vb 0 1.1
ibias vdda ibias dc 20u
ven en 0 pwl(0 0 {enable:g} 0 {rise:g} {{vdd}})
xcore vdda 0 ct ct ct ct ct ct ct ct ct ct vtune en ibias vb vb osc_core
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("name")
    parser.add_argument("--cell", default=str(ROOT / "circuits/osc_core.sp"), help="osc_core or a variant of it")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    args = parser.parse_args()

    for corner in args.corner or CORNERS:
        header = ROOT / f"build/dev/header_{corner}.spice"
        if not header.is_file():
            raise SystemExit(f"osc_bias_settle: missing {header}, run benches/dev/headers.py first")
        folder = ROOT / "build/dev/osc_bias_settle" / f"{args.name}_{corner}"
        text = DECK.format(corner=corner, header=header, cell=Path(args.cell).resolve(), vct=VCT,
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
