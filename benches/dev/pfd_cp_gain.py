#!/usr/bin/env python3
# Detector and pump gain near lock

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.pump import icp_at, measure_pump  # noqa: E402

KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ERRORS_NS = (0.0, -0.1, 0.1, -0.2, 0.2, -0.5, 0.5, -1.0, 1.0)
VOLTS = (0.4, 0.85, 1.3)
GAIN_ERRORS_NS = (-1.0, -0.5, -0.2, -0.1, 0.1, 0.2, 0.5, 1.0)
PERIOD_NS = 10.0
START_NS = 2.0
LEAD_CYCLES = 2
SETTLE_CYCLES = 1
MEASURE_CYCLES = 1
CODE = 8

DECK = """detector and pump charge per cycle, vtune {vtune}
.include {header}
{includes}

* supplies and bias
vddd vddd 0 {{vdd}}
vdda vdda 0 {{vdd}}
ibias vdda ib 20u

* code 8, pump running
vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 0
vtrim3 t3 0 {{vdd}}
vpreset preset 0 0
vhold hold 0 0

* drive ref and div from 50 ohm sources
vref ref_source 0 pulse(0 {{vdd}} {start}n 100p 100p 4.9n {period}n)
rref ref_source ref 50
vdiv div_source 0 pwl(0 0
{div_points}
+ )
rdiv div_source div 50

* detector, pump and filter
xpfd vddd 0 ref div up upb dn dnb early pfd
xcp vdda 0 up upb dn dnb t0 t1 t2 t3 preset hold out ib cp
xlpf out vtune 0 lpf
cvaractor vtune 0 0.8p

* hold out at vtune
* The source holds out, so the filter draws no net charge once the deck has settled.
vout out 0 {vtune}

.option method=trap
.control
set num_threads=1
tran {step}p {stop}n 0 {step}p
{measures}
.endc
.end
"""


def div_points(errors):
    """Div edges, each error held for its lead-in, settling and measured cycles."""
    points = []
    cycle = 0
    plan = []
    for index, error in enumerate(errors):
        count = SETTLE_CYCLES + MEASURE_CYCLES + (LEAD_CYCLES if index == 0 else 0)
        plan += [error] * count
    for error in plan:
        rise = START_NS + cycle * PERIOD_NS + error
        fall = rise + PERIOD_NS / 2
        points.append(f"+ {rise:.4f}n 0 {rise + 0.1:.4f}n {{vdd}} {fall:.4f}n {{vdd}} {fall + 0.1:.4f}n 0")
        cycle += 1
    return "\n".join(points), cycle


def measure_windows(errors):
    """Windows of one reference cycle, centred away from the pulses."""
    windows = []
    cycle = LEAD_CYCLES
    for error in errors:
        cycle += SETTLE_CYCLES
        for _ in range(MEASURE_CYCLES):
            begin = START_NS + cycle * PERIOD_NS - 4.0
            windows.append((error, begin, begin + PERIOD_NS))
            cycle += 1
    return windows


def build(header, netlists, vtune, errors, step):
    points, cycles = div_points(errors)
    lines = []
    for number, (error, begin, end) in enumerate(measure_windows(errors)):
        lines.append(f"meas tran q{number} integ i(vout) from={begin:.4f}n to={end:.4f}n")
        lines.append(f'echo "result {error} $&q{number}"')
    includes = "\n".join(f".include {name}" for name in netlists)
    return DECK.format(vtune=vtune, header=header, includes=includes, start=START_NS, period=PERIOD_NS,
                       div_points=points, step=step, stop=START_NS + cycles * PERIOD_NS, measures="\n".join(lines))


def run(folder, name, text, errors):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                              stdout=handle, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error|aborted|timestep too small|failed", body):
        raise RuntimeError(f"ngspice failed on {deck}, see {log}")
    charges = {}
    for line in body.splitlines():
        if line.startswith("result "):
            _, error, charge = line.split()
            charges.setdefault(float(error), []).append(float(charge))
    if len(charges) != len(errors):
        raise RuntimeError(f"{log}: {len(charges)} errors measured, {len(errors)} expected")
    return {error: sum(values) / len(values) for error, values in charges.items()}


def zero_crossing(charges):
    """Phase error in ns where the net charge crosses zero, between neighbouring points."""
    errors = sorted(charges)
    for low, high in zip(errors, errors[1:]):
        if charges[low] <= 0 <= charges[high] or charges[high] <= 0 <= charges[low]:
            span = charges[high] - charges[low]
            return low if span == 0 else low - charges[low] * (high - low) / span
    raise RuntimeError("the net charge does not cross zero in the swept range")


def main():
    parser = argparse.ArgumentParser(description="static offset and gain of the detector and pump")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", nargs="+", required=True, help="files with pfd, cp and lpf")
    parser.add_argument("--cells", default=KIT_CELLS, help="kit standard cells, or none")
    parser.add_argument("--folder", default=str(ROOT / "build/dev/pair/gain"))
    parser.add_argument("--volts", type=float, nargs="+", default=list(VOLTS))
    parser.add_argument("--errors", type=float, nargs="+", default=list(ERRORS_NS), help="phase errors in ns")
    parser.add_argument("--step", type=float, default=10, help="largest time step in ps")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                       "set numdgt=10\nset ngbehavior=hsa\n")
    header = Path(args.header).resolve()
    netlists = [Path(name).resolve() for name in args.netlist]
    files = [header] + netlists
    if args.cells != "none":
        cells = Path(os.path.expandvars(args.cells))
        files.append(cells)
        netlists = [cells] + netlists
    for path in files:
        if not path.is_file():
            raise FileNotFoundError(path)

    # measure Icp with the same files
    pump_netlist = folder / "pump_netlist.sp"
    pump_netlist.write_text("\n".join(f".include {name}" for name in netlists) + "\n")
    print("pfd_cp_gain: measuring Icp at code 8", flush=True)
    pump = measure_pump(header, pump_netlist, folder / "pump", jobs=args.jobs, codes=(CODE,),
                        volts=tuple(args.volts))

    # run one deck a vtune
    def one(vtune):
        print(f"pfd_cp_gain: vtune {vtune:.2f} V running", flush=True)
        name = f"gain_{vtune:.2f}".replace(".", "p")
        charges = run(folder, name, build(header, netlists, vtune, args.errors, args.step), args.errors)
        print(f"pfd_cp_gain: vtune {vtune:.2f} V done", flush=True)
        return vtune, charges

    with ThreadPoolExecutor(max_workers=max(1, min(2, args.jobs))) as pool:
        results = dict(pool.map(one, args.volts))

    # report offset and gain
    heading = "".join(f"{error:+7.1f}" for error in GAIN_ERRORS_NS)
    print(f"pfd_cp_gain: vtune  Icp(uA)  Q0(fC)  offset(ps)  gain at ns {heading}")
    worst_offset = 0.0
    worst_gain = 0.0
    for vtune in args.volts:
        charges = results[vtune]
        icp = icp_at(CODE, vtune, pump)
        offset = zero_crossing(charges) * 1e3
        gains = [charges[error] / (error * 1e-9 * icp) if error in charges else float("nan")
                 for error in GAIN_ERRORS_NS]
        worst_offset = max(worst_offset, abs(offset))
        worst_gain = max([worst_gain] + [abs(gain - 1) for gain in gains if gain == gain])
        row = "".join(f"{gain:7.3f}" for gain in gains)
        still = charges.get(0.0, float("nan"))
        print(f"pfd_cp_gain: {vtune:5.2f}  {icp * 1e6:7.1f}  {still * 1e15:6.2f}  {offset:10.2f}"
              f"              {row}")
    print(f"static_offset_ps = {worst_offset:.2f}")
    print(f"gain_error_pct = {worst_gain * 100:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
