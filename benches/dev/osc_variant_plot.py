#!/usr/bin/env python3
# Tap waveforms of oscillator variant runs

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import osc  # noqa: E402
from model.measure import read_wrdata  # noqa: E402

SPAN = 1.0e-9


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: osc_variant_plot.py OUT.png RUN... (RUN as NAME_CORNER under build/dev/osc_variant)")
    out, runs = Path(sys.argv[1]), sys.argv[2:]
    figure, axes = plt.subplots(len(runs), 1, figsize=(7, 2.2 * len(runs)), squeeze=False)

    # last nanosecond of core A's taps, centre tap and common mode
    for axis, name in zip(axes[:, 0], runs):
        path = ROOT / "build/dev/osc_variant" / name / "run/wave.txt"
        print(f"osc_variant_plot: reading {path}", flush=True)
        data = read_wrdata(path, osc.wave_names(["vdd_xtapa", "vdd_xtapb"]))
        t = data["time"]
        window = t >= t[-1] - SPAN
        late = (t[window] - t[window][0]) * 1e12
        axis.plot(late, data["x1.ta_p"][window], label="ta_p")
        axis.plot(late, data["x1.ta_n"][window], label="ta_n")
        axis.plot(late, data["x1.ct_a"][window], label="ct_a")
        axis.plot(late, 0.5 * (data["x1.ta_p"][window] + data["x1.ta_n"][window]), "k--", label="common mode")
        axis.plot(late, data["x1.xcore.sa"][window], label="sa")
        axis.set_title(name, fontsize=9)
        axis.set_ylabel("V")
        axis.grid(True)
    axes[0, 0].legend(fontsize=7, ncol=5)
    axes[-1, 0].set_xlabel("ps")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"osc_variant_plot: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
