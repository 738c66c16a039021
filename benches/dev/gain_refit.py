#!/usr/bin/env python3
# Loop-gain refit of a finished loop run

import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import loop, pump  # noqa: E402
from benches.pll import N  # noqa: E402
from model import agreement, measure  # noqa: E402
from model import loop as linear  # noqa: E402

# The pump's comment gives 38 uA of DN current per 20 mV between out and the servo's view of it.
# The servo's own loop takes most of that back within a few tens of ns, so a model with the whole
# of it bounds the effect from above.
SERVO_GAIN = 38e-6 / 20e-3

# detector's reset pulse by corner, over which DN is on with UP in every cycle (reset_pulse_ps of the pfd bench)
RESET_PULSE = {"tt": 270.0e-12, "ss": 371.3e-12, "ff": 202.5e-12}

# variants: name, pump gains ("dc", the charge deck's or the one inside the loop), offset ("free",
# "measured" or none), servo gain, first reference edge of the fit
VARIANTS = (
    ("dc", "dc", None, 0.0, 0),
    ("dc, free offset", "dc", "free", 0.0, 0),
    ("charge gains", "deck", None, 0.0, 0),
    ("charge gains, measured offset", "deck", "measured", 0.0, 0),
    ("charge gains, free offset", "deck", "free", 0.0, 0),
    ("charge gains, free offset, servo lag", "deck", "free", SERVO_GAIN, 0),
    ("dc, from edge 3", "dc", None, 0.0, loop.FIT_START_CYCLE),
    ("dc, free offset, from edge 3", "dc", "free", 0.0, loop.FIT_START_CYCLE),
    ("charge gains, free offset, from edge 3", "deck", "free", 0.0, loop.FIT_START_CYCLE),
    ("charge gains, free offset, servo lag, from edge 3", "deck", "free", SERVO_GAIN, loop.FIT_START_CYCLE),
    ("gain inside the loop, free offset, from edge 3", "loop", "free", 0.0, loop.FIT_START_CYCLE),
)


def say(text):
    print(f"refit: {text}", flush=True)


def saved_vectors(deck, data):
    """Node names of the wrdata line that writes data in a loop deck."""
    deck = Path(deck)
    if not deck.is_file():
        raise ValueError(f"missing deck {deck}")
    found = re.findall(rf"^wrdata\s+{re.escape(data)}\s+(.+)$", deck.read_text(), re.M)
    if len(found) != 1:
        raise ValueError(f"{deck.name} has {len(found)} wrdata lines for {data}")
    return found[0].split()


def read_run_waves(folder, name):
    """Waves of one run of a loop folder, keyed as the bench names them, whatever else the deck saved."""
    nodes = saved_vectors(folder / f"{name}.sp", f"{name}.txt")
    waves = measure.read_wrdata(folder / f"{name}.txt", nodes)
    missing = [node for node in loop.LOOP_NODES if node not in nodes]
    if missing:
        raise ValueError(f"{name}.txt lacks {', '.join(missing)}")
    named = {"time": waves["time"]}
    named.update({short: waves[node] for short, node in zip(loop.LOOP_VECTORS, loop.LOOP_NODES)})
    return named


def last_probe(folder):
    """Number of the last probe run in a loop folder."""
    numbers = sorted(int(path.stem[len("loop_probe"):]) for path in folder.glob("loop_probe[0-9].txt"))
    if not numbers:
        raise ValueError(f"no probe run in {folder}")
    return numbers[-1]


def read_trajectory(path):
    """Reference edge times and phase errors written by the loop bench."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing trajectory {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < agreement.MIN_CYCLES or not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name} is no trajectory of {agreement.MIN_CYCLES} cycles or more")
    return data[:, 0], data[:, 1]


def rebuilt_trajectory(waves, probe_waves, period, vdd):
    """Trajectory as the loop bench takes it, from the starting edge that its last probe run gives."""
    edges = measure.crossings(probe_waves["time"], probe_waves["div"], vdd / 2, "rise")
    start = loop.start_edges(edges[edges > loop.RESET_RELEASE], period, loop.SETTLE_TIME, loop.PHASE_STEP)[0]
    times, errors = measure.phase_error_trajectory(waves["time"], waves["ref"], waves["div"], vdd / 2)
    keep = times >= start - period / 4
    return times[keep], errors[keep]


def logged_gains(folder, icp):
    """Charge gains and static offset from the charge runs that a loop run left in folder, or None."""
    sweep, gain = folder / "sweep.log", folder / "gain.log"
    if not (sweep.is_file() and gain.is_file()):
        return None
    offset = pump.zero_charge_offset(pump.read_charges(sweep.read_text(), pump.SWEEP_PS))
    errors = [offset] + [offset + error for error in loop.CHARGE_ERRORS_PS]
    charges = pump.read_charges(gain.read_text(), errors)
    up, down = (pump.charge_gain(charges, offset, error, icp) for error in loop.CHARGE_ERRORS_PS)
    return up, down, offset * 1e-12


def loop_parts(waves, params, curve, times, errors, vdd):
    """Charge gain and tuning slope inside the transistor loop, cycle by cycle.

    The filter's charge is the sum of its capacitors' charges, which its resistors only move
    about, so its change from one mid-cycle to the next is the charge that the pulses of that
    cycle gave. The oscillator's frequency over each divided period is compared with vtune's mean.
    """
    period = 1 / params.fref
    charge = (params.c2 * waves["pump"] + params.c1 * waves["zero"] + params.c3_total * waves["vtune"]
              + params.cs * waves["sense"])
    middles = np.concatenate([[times[0] - period / 2], times + period / 2])
    inside = middles <= waves["time"][-1]
    pulses = np.diff(np.interp(middles[inside], waves["time"], charge))
    widths = errors[:pulses.size]
    skip = loop.FIT_START_CYCLE
    slope, intercept = np.polyfit(widths[skip:], pulses[skip:], 1)
    gain = slope / params.icp

    divided = measure.crossings(waves["time"], waves["div"], vdd / 2, "rise")
    divided = divided[divided >= times[0]]
    frequencies = N / np.diff(divided)
    vtunes = np.array([loop.window_mean(waves["time"], waves["vtune"], left, right)
                       for left, right in zip(divided[:-1], divided[1:])])
    kvco = np.polyfit(vtunes, frequencies, 1)[0]
    model_kvco = float(np.mean(curve.derivative(vtunes)))
    return {"charge_gain": float(gain), "charge_offset_ps": float(-intercept / slope * 1e12),
            "kvco_mhz_v": float(kvco / 1e6), "model_kvco_mhz_v": model_kvco / 1e6,
            "vtune_range_mv": float(np.ptp(vtunes) * 1e3),
            "first_gains": [float(value) for value in pulses[:4] / (params.icp * widths[:4])]}


def supply(header):
    values = re.findall(r"^\.param vdd=([-+0-9.eE]+)\s*$", Path(header).read_text(), re.M)
    if len(values) != 1:
        raise ValueError(f"{header} sets vdd {len(values)} times")
    return float(values[0])


def corner(header):
    """Corner named on the first line of a signoff header."""
    first = Path(header).read_text().splitlines()[:1]
    name = first[0].lstrip("* ").strip() if first else ""
    if name not in RESET_PULSE:
        raise ValueError(f"{header} names no known corner")
    return name


def refit(run, work, gains=None, gains_only=False):
    """Every variant's fit of a finished loop run, measuring the pump's charge gains unless given.

    Gains come, in this order, from the argument, the loop run's own charge runs, an earlier
    measurement saved in work, or new charge runs, which are saved there. With gains_only set the
    refit stops once it has them, which needs the probe runs alone.
    """
    rows = json.loads((run / "model.json").read_text())["rows"]
    row = next(row for row in rows if row["fref"] == 100e6)
    params = linear.LoopParameters(**row["params"])
    period = 1 / row["fref"]
    vdd = supply(run / "header.spice")
    overlap = RESET_PULSE[corner(run / "header.spice")]

    # rebuild the bench's curve from its last probe
    probe = last_probe(run)
    probe_waves = read_run_waves(run, f"loop_probe{probe}")
    frequency, held_vtune, offset = loop.probe_offset(probe_waves, loop.measured_curve(row), loop.SETTLE_TIME / 2,
                                                      loop.SETTLE_TIME + 2 * period)
    curve = loop.measured_curve(row, offset)
    say(f"probe {probe}: {frequency / 1e9:.5f} GHz at vtune {held_vtune:.4f} V, "
        f"{100 * offset / frequency:+.3f}% from the bench's curve")

    # measure the pump's charge gains where the loop's oscillator ran at the target
    saved = work / "gains.json"
    if gains is None:
        gains = logged_gains(run / "charges", row["icp"])
        if gains is not None:
            say("charge gains read from the loop run's own charge runs")
    if gains is None and saved.is_file():
        gains = tuple(json.loads(saved.read_text())["gains"])
        say(f"charge gains read from {saved}")
    if gains is None:
        say(f"measuring the charge gains at vtune {held_vtune:.4f} V, trim {row['trim']}, vdd {vdd} V")
        began = time.monotonic()
        gains = loop.charge_gains(run / "header.spice", run / "cells.spice", work, row["band"], held_vtune, row["trim"],
                                  row["icp"], vdd)
        say(f"charge runs took {time.monotonic() - began:.0f} s")
        saved.write_text(json.dumps({"gains": list(gains), "vtune": held_vtune, "trim": row["trim"]}))
    up_gain, down_gain, pump_offset = gains
    say(f"charge gain {up_gain:.3f} with UP longer, {down_gain:.3f} with DN longer, "
        f"static offset {pump_offset * 1e12:+.2f} ps")
    if gains_only:
        return {"run": str(run), "gains": list(gains), "held_vtune": held_vtune}

    # check the trajectory against the run's own waves
    waves = read_run_waves(run, "loop")
    rebuilt = rebuilt_trajectory(waves, probe_waves, period, vdd)
    if (run / "trajectory.txt").is_file():
        times, errors = read_trajectory(run / "trajectory.txt")
        if rebuilt[0].size != times.size or np.max(np.abs(rebuilt[1] - errors)) > 1e-13:
            raise ValueError("trajectory.txt does not match the run's waves")
    else:
        say("no trajectory.txt, so the trajectory is taken from the waves as the bench takes it")
        times, errors = rebuilt
        if times.size < loop.SETTLED_CYCLES + 10:
            raise ValueError(f"only {times.size} reference cycles after the start in the loop run")
    nodes = loop.filter_nodes(waves, times[0], loop.NODE_SPAN / (N * row["fref"]))
    say(f"{times.size} cycles, first error {errors[0] * 1e12:.1f} ps, start nodes "
        + ", ".join(f"{value:.4f}" for value in nodes) + " V")

    # servo's view of out in the transistor run
    window = (waves["time"] >= times[0]) & (waves["time"] <= times[0] + 0.4e-6)
    lag = waves["zero"][window] - waves["sense"][window]
    say(f"C1 above the sense node over the first 0.4 us: mean {np.mean(lag) * 1e3:+.2f} mV, "
        f"range {np.min(lag) * 1e3:+.2f} to {np.max(lag) * 1e3:+.2f} mV")

    # charge gain and tuning slope inside the transistor loop
    parts = loop_parts(waves, params, curve, times, errors, vdd)
    say(f"inside the loop from edge {loop.FIT_START_CYCLE + 1}: charge gain {parts['charge_gain']:.3f} over the model's Icp, zero charge at "
        f"{parts['charge_offset_ps']:+.1f} ps, tuning slope {parts['kvco_mhz_v']:.1f} MHz/V against the model "
        f"curve's {parts['model_kvco_mhz_v']:.1f} MHz/V over {parts['vtune_range_mv']:.1f} mV of vtune")
    say("charge of the first four cycles over Icp times the error: "
        + ", ".join(f"{value:.2f}" for value in parts["first_gains"]))

    results = {"run": str(run), "gains": list(gains), "held_vtune": held_vtune, "parts": parts, "variants": {}}
    pump_gains = {"dc": (1.0, 1.0), "deck": (up_gain, down_gain), "loop": (parts["charge_gain"],) * 2}
    for name, gain_kind, offset_kind, servo_gain, skip in VARIANTS:
        up, down = pump_gains[gain_kind]
        start_nodes = loop.filter_nodes(waves, times[skip], loop.NODE_SPAN / (N * row["fref"]))
        fit = agreement.fit_loop_gain(params, start_nodes[2], times[skip:], errors[skip:], curve=curve,
                                      nodes=start_nodes, up_gain=up,
                                      down_gain=down, free_offset=offset_kind == "free",
                                      offset=pump_offset if offset_kind == "measured" else 0.0,
                                      servo_gain=servo_gain, servo_overlap=overlap if servo_gain else 0.0)
        say(f"{name}: ratio {fit.ratio:.3f}, offset {fit.offset * 1e12:+.1f} ps, "
            f"residual {100 * fit.residual:.2f}% of the first error")
        results["variants"][name] = {"ratio": fit.ratio, "offset_ps": fit.offset * 1e12,
                                     "residual_pct": 100 * fit.residual}
    return results


def main():
    parser = argparse.ArgumentParser(description="Refit the loop-gain ratio of a finished loop run under each "
                                                 "model variant")
    parser.add_argument("run", help="loop run folder of one corner (model.json, loop.sp, loop.txt, trajectory.txt)")
    parser.add_argument("work", help="new folder for the charge runs and the results")
    parser.add_argument("--gains", help="UP gain, DN gain and static offset in ps, from an earlier refit, "
                                        "instead of the charge runs")
    parser.add_argument("--gains-only", action="store_true", help="stop once the charge gains are measured")
    args = parser.parse_args()

    run, work = Path(args.run).resolve(), Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    gains = None
    if args.gains:
        up, down, offset_ps = (float(value) for value in args.gains.split(","))
        gains = (up, down, offset_ps * 1e-12)
    try:
        results = refit(run, work, gains, args.gains_only)
    except (RuntimeError, ValueError, OSError, StopIteration) as problem:
        print(f"refit failed: {problem}", file=sys.stderr)
        return 1
    if not args.gains_only:
        (work / "refit.json").write_text(json.dumps(results, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
