#!/usr/bin/env python3
# Model headers for the development decks

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {
    "tt": ("tt", "nom", "nom", "typical", "typical", 1.8, 27),
    "ss": ("ss", "high", "high", "high", "high", 1.71, 125),
    "ff": ("ff", "low", "low", "low", "low", 1.89, -40),
    "ss_cold": ("ss", "high", "high", "high", "high", 1.71, -40),
    "ff_hot": ("ff", "low", "low", "low", "low", 1.71, 125),
    "tt_rc_high": ("tt", "high", "high", "high", "high", 1.8, 27),
    "tt_rc_low": ("tt", "low", "low", "low", "low", 1.8, 27),
}
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def section(library, name):
    """The cards of one section of the kit's combined library, with whole paths."""
    lines, inside = [], False
    for line in library.read_text().splitlines():
        if line.strip() == f".lib {name}":
            inside = True
        elif line.strip() == f".endl {name}":
            return lines
        elif inside and line.startswith(".include "):
            lines.append(f".include {library.parent / line.split()[1]}")
        elif inside and line.startswith(".param"):
            lines.append(line)
    raise SystemExit(f"headers: no section {name} in {library}")


def main():
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("headers: PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SystemExit(f"headers: missing {library}")
    folder = ROOT / "build/dev"
    folder.mkdir(parents=True, exist_ok=True)

    # swap the passive corner in, as the sign-off header does for ss and ff
    for corner, (process, res, cap, res_file, cap_file, vdd, temp) in CORNERS.items():
        text = "\n".join(section(library, process))
        text = text.replace("parameters_res_nom", f"parameters_res_{res}").replace("parameters_cap_nom", f"parameters_cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res_file}__cap_{cap_file}")
        text += f"\n.temp {temp}\n.param vdd={vdd}\n"
        (folder / f"header_{corner}.spice").write_text(f"* {corner}\n{text}")
        print(f"headers: wrote build/dev/header_{corner}.spice")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    print("headers: wrote build/dev/.spiceinit")


if __name__ == "__main__":
    sys.exit(main())
