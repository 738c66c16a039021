#!/usr/bin/env python3
# Divider chain bench

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.measure import average_power, crossings, frequency, read_wrdata  # noqa: E402

LEVEL = "circuits/top/divider.sp"
RESET_RELEASE = 1e-9
STEPS_PER_CYCLE = 50
SETTLE_PERIODS = 1
MEASURED_PERIODS = 3
RATIO = 32
RATIO_TOLERANCE = 0.002

SPICE_INIT = """\
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
"""

# The source copies the oscillator's CML tap: a kit-resistor pair swinging
# about 0.39 V single-ended around vdd - 0.2 V, driven by a sine.
SOURCE = """\
.subckt bench_cml_source vdda vss out_p out_n freq=3.2e9
vdrive_p drive_p vss sin(1.0 0.4 {freq} 0 0 0)
vdrive_n drive_n vss sin(1.0 0.4 {freq} 0 0 180)
xload_p vdda out_n vss sky130_fd_pr__res_high_po w=2 l=3.6
xload_n vdda out_p vss sky130_fd_pr__res_high_po w=2 l=3.6
xpair_p out_n drive_p tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpair_n out_p drive_n tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
itail tail vss 0.5m
.ends bench_cml_source
"""


class BenchError(RuntimeError):
    pass


def _check_files(*paths):
    for path in paths:
        if not Path(path).is_file():
            raise BenchError(f"missing file: {path}")


def deck_text(header, netlist, frequency_hz, data_path):
    """Return a transient deck of the divider chain driven at frequency_hz."""
    period = 1.0 / frequency_hz
    stop = RESET_RELEASE + (SETTLE_PERIODS + MEASURED_PERIODS + 0.5) * RATIO * period
    step = period / STEPS_PER_CYCLE
    return f"""divider chain at {frequency_hz / 1e9:.4f} GHz
.include {header}
.include {netlist}
.include {LEVEL}

{SOURCE}
* supplies and bias currents
vsupply vdda 0 {{vdd}}
vsource supply_source 0 {{vdd}}
ibias_div vdda ib_div 20u
ibias_c2c vdda ib_c2c 20u
vreset rst 0 pwl(0 {{vdd}} {RESET_RELEASE * 0.9:g} {{vdd}} {RESET_RELEASE:g} 0)

* chain, its source and the pfd input buffer as load
xsource supply_source 0 in_p in_n bench_cml_source freq={frequency_hz:.6g}
xdivider vdda 0 in_p in_n div rst ib_div ib_c2c divider
xpfd_buffer div 0 0 vdda vdda pfd_in sky130_fd_sc_hd__clkbuf_2

.option method=trap
.control
set num_threads=1
tran {step:.4g} {stop:.4g}
wrdata {data_path} v(div) v(xdivider.half_p) v(xdivider.half_n) i(vsupply) v(vdda)
quit
.endc
.end
"""


def run_deck(deck_path):
    """Run one ngspice deck from the repository root and fail on any error."""
    deck_path = Path(deck_path)
    log_path = deck_path.with_suffix(".log")
    environment = dict(os.environ)

    # The kit's ff models fail their parameter check at -40 C unless ngspice
    # runs in HSPICE compatibility, so supply that setting when nobody else has.
    if "SPICE_USERINIT_DIR" not in environment:
        (deck_path.parent / ".spiceinit").write_text(SPICE_INIT)
        environment["SPICE_USERINIT_DIR"] = str(deck_path.parent.resolve())
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path.resolve())], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log_path}")
    for marker in ("simulation(s) aborted", "Timestep too small", "could not find", "unknown subckt"):
        if marker.lower() in text.lower():
            raise BenchError(f"ngspice reported '{marker}', see {log_path}")
    return log_path


def simulate(header, netlist, folder, frequency_hz):
    """Run the chain at one input frequency and return its waveforms."""
    _check_files(header, netlist, ROOT / LEVEL)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"divider_{frequency_hz / 1e6:.0f}mhz"
    data_path = (folder / f"{name}.dat").resolve()
    deck_path = folder / f"{name}.sp"
    if data_path.exists():
        data_path.unlink()
    deck_path.write_text(deck_text(Path(header).resolve(), Path(netlist).resolve(), frequency_hz, data_path))
    run_deck(deck_path)
    if not data_path.is_file():
        raise BenchError(f"ngspice wrote no data for {deck_path}")
    return read_wrdata(data_path, ["div", "half_p", "half_n", "supply", "vdda"])


def divides_correctly(waves, frequency_hz):
    """True when the CML stage runs at fin/2 and div at fin/32 after settling."""
    time = waves["time"]
    vdd = float(np.mean(waves["vdda"]))
    start = RESET_RELEASE + SETTLE_PERIODS * RATIO / frequency_hz
    half = waves["half_p"] - waves["half_n"]
    try:
        half_frequency = frequency(time, half, 0.0, start)
        div_frequency = frequency(time, waves["div"], vdd / 2, start)
    except ValueError:
        return False
    edges = crossings(time, waves["div"], vdd / 2, "rise")
    edges = edges[edges >= start]
    if edges.size < MEASURED_PERIODS:
        return False
    half_ok = abs(half_frequency * 2 / frequency_hz - 1) < RATIO_TOLERANCE
    div_ok = abs(div_frequency * RATIO / frequency_hz - 1) < RATIO_TOLERANCE
    return half_ok and div_ok


def _trial(header, netlist, folder, frequency_ghz):
    waves = simulate(header, netlist, folder, frequency_ghz * 1e9)
    passed = divides_correctly(waves, frequency_ghz * 1e9)
    print(f"divider: {frequency_ghz:.4f} GHz {'divides by 32' if passed else 'fails'}", flush=True)
    return passed


def divider_max_ghz(header, netlist, folder, jobs=2, low=2.5, high=8.0, steps=6):
    """Highest input frequency in GHz that the chain divides by 32, by a search of fixed rounds."""
    ceiling = high
    if not _trial(header, netlist, folder, low):
        raise BenchError(f"the chain does not divide by 32 at the lower limit of {low} GHz")
    jobs = max(1, int(jobs))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for _ in range(steps):
            # split the bracket into jobs + 1 parts and try the inner points together
            points = [low + (high - low) * (k + 1) / (jobs + 1) for k in range(jobs)]
            results = list(pool.map(lambda f: _trial(header, netlist, folder, f), points))
            for point, passed in zip(points, results):
                if passed:
                    low = point
                else:
                    high = point
                    break
    if high >= ceiling:
        print(f"divider: passes up to the search ceiling, so {low:.4f} GHz is a lower bound", flush=True)
    return low


def divider_power_mw(header, netlist, folder, frequency_ghz=3.2):
    """Supply power of the chain in mW at one input frequency, its two 20 uA bias currents included."""
    waves = simulate(header, netlist, folder, frequency_ghz * 1e9)
    if not divides_correctly(waves, frequency_ghz * 1e9):
        raise BenchError(f"the chain does not divide by 32 at {frequency_ghz} GHz")
    time = waves["time"]
    vdd = float(np.mean(waves["vdda"]))
    start = RESET_RELEASE + SETTLE_PERIODS * RATIO / (frequency_ghz * 1e9)
    edges = crossings(time, waves["div"], vdd / 2, "rise")
    edges = edges[edges >= start]
    window = (time >= edges[0]) & (time <= edges[-1])
    current = -waves["supply"][window]
    return 1e3 * average_power(time[window], current, np.full_like(current, vdd))


def main():
    parser = argparse.ArgumentParser(description="Divider chain speed and power")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/divider"))
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("FOGEL_JOBS", "2")))
    parser.add_argument("--steps", type=int, default=6)
    parser.add_argument("--power-ghz", type=float, default=None)
    arguments = parser.parse_args()
    if not arguments.header or not arguments.netlist:
        print("divider: a header and a netlist are needed", file=sys.stderr)
        return 2
    try:
        fmax = divider_max_ghz(arguments.header, arguments.netlist, arguments.folder,
                               arguments.jobs, steps=arguments.steps)
        print(f"div_fmax_ghz = {fmax:.4f}")
        if arguments.power_ghz:
            power = divider_power_mw(arguments.header, arguments.netlist, arguments.folder,
                                     arguments.power_ghz)
            print(f"div_power_mw = {power:.4f}")
    except (BenchError, ValueError) as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
