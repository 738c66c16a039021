#!/usr/bin/env python3
# Preset level against v_centre

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import osc, pll  # noqa: E402

CELLS = ("coil_a", "coil_b", "osc_core", "osc_reg", "osc_bank", "osc_tap", "bias", "div_cml", "cml2cmos", "div_tspc",
         "div_drive", "serializer_load", "cp", "lpf")
VDD = {"tt": 1.8, "ss": 1.71, "ff": 1.89, "ss_cold": 1.71, "ff_hot": 1.71}
BAND = 8
VTUNE = 0.85
TRIM = 8
BIAS_PROBE = 0.69
LEVELS = ("vba", "vbb", "ct_a", "ct_b", "i_bias")
LEVEL_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def netlist(folder):
    """Every leaf cell that the oscillator, its loads and the pump need, with the kit's standard cells."""
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise SystemExit(f"preset_tracking: missing {library}")
    path = folder / "netlist.sp"
    path.write_text("\n".join((ROOT / f"circuits/{cell}.sp").read_text() for cell in CELLS) + f"\n.include {library}\n")
    return path


def read_levels(log):
    """Varactor biases, centre taps and the pump's bias current from the operating-point log."""
    found = {}
    for name, value in LEVEL_LINE.findall(log):
        if name in LEVELS:
            if name in found:
                raise ValueError(f"{name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise ValueError(f"garbled value for {name}: {value!r}") from None
    missing = [name for name in LEVELS if name not in found]
    if missing:
        raise ValueError("operating point lacks " + " ".join(missing))
    return found


def operating_point(setup):
    """Operating point of the oscillator bench's own deck in band 8, with the pump's bias output on a probe."""
    text = setup.deck("oscillator operating point", BAND, f"{VTUNE:.4f}", 1e-9)
    probe = f"vprobe ibcp_probe 0 {BIAS_PROBE}"
    text = text.replace("xbias vrest 0 en ibo iba ibb ibd ibc ibx ibcp ibr bias",
                        "xbias vrest 0 en ibo iba ibb ibd ibc ibx ibcp_probe ibr bias\n" + probe)
    lines = [line for line in text.splitlines() if not line.startswith(("tran ", "wrdata ", "let stress", "print stress"))]
    at = lines.index("set num_threads=1") + 1
    lines[at:at] = ["op"] + [f'echo "{name} = $&v(x1.{name})"' for name in LEVELS[:4]] + [
        "let i_bias = i(vprobe)", 'echo "i_bias = $&i_bias"']
    place = osc.run(setup.folder, "operating_point", "\n".join(lines) + "\n")
    return read_levels((place / "deck.log").read_text(errors="replace"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(VDD))
    args = parser.parse_args()
    os.environ["SIGNOFF_VDD"] = str(VDD[args.corner])
    header = ROOT / f"build/dev/header_{args.corner}.spice"
    if not header.is_file():
        raise SystemExit(f"preset_tracking: missing {header}, run make dev-headers")
    folder = ROOT / f"build/dev/preset_tracking/{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((ROOT / "build/dev/.spiceinit").read_text())
    cells = netlist(folder)
    setup = osc.Setup(header, cells, folder)

    # measure the bias levels
    print(f"[{args.corner}] operating point in band {BAND}", flush=True)
    levels = operating_point(setup)

    # measure the preset level
    print(f"[{args.corner}] preset level", flush=True)
    preset = pll.measure_preset(header.resolve(), cells.resolve(), folder, TRIM)

    # measure v_centre of the band
    print(f"[{args.corner}] band {BAND} tuning curve", flush=True)
    curve = osc.tuning_curves(header, cells, folder / "curve", [BAND])[BAND]
    summary = osc.band_summary(curve["vtune_v"], curve["f_hz"], [1.0] * len(curve["f_hz"]))
    centre = summary["v_centre_v"]

    print(f"{args.corner}: bias {levels['i_bias'] * 1e6:.2f} uA, vct {levels['ct_a']:.4f} V, "
          f"vba {levels['vba']:.4f} V, vbb {levels['vbb']:.4f} V, v_centre {centre:.4f} V, "
          f"vba - v_centre {levels['vba'] - centre:.4f} V, preset {preset:.4f} V, "
          f"preset - v_centre {1e3 * (preset - centre):+.1f} mV, "
          f"band {summary['f_low_hz'] / 1e9:.4f} to {summary['f_high_hz'] / 1e9:.4f} GHz", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
