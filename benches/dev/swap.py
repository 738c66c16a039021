#!/usr/bin/env python3
# Behavioural loop with transistor blocks swapped in

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.measure import phase_error_trajectory, read_wrdata  # noqa: E402

BEHAVIOURAL = ROOT / "benches/dev/behavioural.sp"
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TRANSISTOR_FILES = {
    "lpf": ["circuits/lpf.sp"],
    "cp": ["circuits/cp.sp"],
    "pfd": ["circuits/pfd.sp"],
    "divider": ["circuits/div_cml.sp", "circuits/cml2cmos.sp", "circuits/div_tspc.sp", "circuits/div_drive.sp",
                "circuits/top/divider.sp"],
    "oscillator": ["circuits/coil_a.sp", "circuits/coil_b.sp", "circuits/osc_core.sp", "circuits/osc_bank.sp",
                   "circuits/osc_tap.sp", "circuits/top/oscillator.sp"],
    "bias": ["circuits/bias.sp"],
    "outbuf": ["circuits/cml2cmos.sp", "circuits/serializer_load.sp", "circuits/top/outbuf.sp"],
}
VDD = 1.8
PERIOD = 10e-9


def behavioural_without(blocks):
    """The behavioural library with the swapped blocks' subcircuits taken out."""
    text = BEHAVIOURAL.read_text()
    for block in blocks:
        text, found = re.subn(rf"(?ims)^\.subckt {block}\b.*?^\.ends\b[^\n]*\n", "", text)
        if not found:
            raise SystemExit(f"swap: no behavioural {block} to replace")
    return text


def deck(blocks, band, vtune, trim, delay, stop, data):
    files = []
    for block in blocks:
        files += [name for name in TRANSISTOR_FILES[block] if name not in files]
    includes = "\n".join(f".include {ROOT / name}" for name in files)
    library = behavioural_without(blocks)
    load = "" if "outbuf" in blocks else (".subckt serializer_load vss vdd in_p in_n\n"
                                          "cp in_p vss 70f\ncn in_n vss 70f\n.ends serializer_load\n")
    clear = ".ic v(xpll.xpfd.up_q)=0 v(xpll.xpfd.dn_q)=0" if "pfd" in blocks else ""
    kick = "ikick 0 xpll.xosc.a_p pwl(0 0 0.2n 0 0.25n 5m 0.3n 0)" if "oscillator" in blocks else ""
    mode, bank = band >> 3, band & 7
    levels = {"mode": mode, "bank0": bank & 1, "bank1": bank >> 1 & 1, "bank2": bank >> 2 & 1,
              "trim0": trim & 1, "trim1": trim >> 1 & 1, "trim2": trim >> 2 & 1, "trim3": trim >> 3 & 1}
    controls = "\n".join(f"v{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in levels.items())
    return f"""Loop with {' '.join(blocks) or 'no'} transistor blocks
.include {ROOT / 'build/dev/header_tt.spice'}
.include {KIT_CELLS}
{includes}
{library}
{load}
.include {ROOT / 'circuits/top/pll.sp'}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
ven en 0 {{vdd}}
{controls}
vpreset preset 0 0
vhold hold 0 0
vrst rst 0 pwl(0 {{vdd}} 8n {{vdd}} 8.1n 0)
vref ref_source 0 pulse(0 {{vdd}} {delay:.6e} 100p 100p 4.9n 10n)
rref ref_source ref 50
xpll vdda vddd 0 ref en mode bank0 bank1 bank2 trim0 trim1 trim2 trim3 preset hold rst clk_p clk_n vtune div up dn early pll
xload 0 vddd clk_p clk_n serializer_load
.ic v(vtune)={vtune} v(xpll.pump)={vtune}
{clear}
{kick}
.option method=trap klu bypass=1 noopiter
.control
set num_threads=1
save v(ref) v(div) v(vtune)
tran 6.25p {stop:.4e} 0 6.25p
wrdata {data} v(ref) v(div) v(vtune)
.endc
.end
"""


def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    body = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode or re.search(r"(?im)^\s*error|aborted|timestep too small", body):
        raise SystemExit(f"swap: ngspice failed, see {folder / name}.log")
    return read_wrdata(folder / f"{name}.txt", ["ref", "div", "vtune"])


def main():
    parser = argparse.ArgumentParser(description="loop with some blocks on transistors")
    parser.add_argument("blocks", nargs="*", choices=sorted(TRANSISTOR_FILES))
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--vtune", type=float, default=0.85)
    parser.add_argument("--trim", type=int, default=8)
    parser.add_argument("--stop", type=float, default=1.2e-6)
    args = parser.parse_args()
    folder = ROOT / "build/dev/swap" / ("_".join(args.blocks) or "none")

    print(f"swap: probing the first divided edge with {args.blocks}", flush=True)
    probe = run(folder, "probe", deck(args.blocks, args.band, args.vtune, args.trim, 40e-9, 40e-9, "probe.txt"))
    edges = np.asarray([edge for edge in _rising(probe["time"], probe["div"]) if edge > 8e-9])
    if edges.size == 0:
        raise SystemExit("swap: the divider gave no edge")
    delay = edges[0] - 0.5e-9 - 50e-12

    print(f"swap: closed loop, reference at {delay * 1e9:.3f} ns", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    waves = run(folder, "loop", deck(args.blocks, args.band, args.vtune, args.trim, delay, delay + args.stop, "loop.txt"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    times, errors = phase_error_trajectory(waves["time"], waves["ref"], waves["div"], VDD / 2)
    np.savetxt(folder / "trajectory.txt", np.column_stack([times, errors]))
    print(f"swap: {args.blocks}: first error {errors[0] * 1e12:.1f} ps, greatest over the last 20 cycles "
          f"{np.max(np.abs(errors[-20:])) * 1e12:.2f} ps, CPU {cpu:.0f} s")


def _rising(t, v):
    from model.measure import crossings
    return crossings(t, v, VDD / 2, "rise")


if __name__ == "__main__":
    main()
