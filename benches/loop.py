#!/usr/bin/env python3
# Transistor loop run and its comparison with the model

import math
import re
import resource
from pathlib import Path

import numpy as np

from benches.pll import N, ROOT, BenchError, figure, run_ngspice, say
from model import agreement, loop as linear, measure, timestep

PHASE_STEP = 0.3e-9
SETTLE_TIME = 40e-9
MIN_LOOP_TIME = 0.4e-6
MAX_LOOP_TIME = 1.2e-6
SETTLE_MARGIN = 1.25

# Reach the operating point by a settling transient from the supplies. Gmin stepping found a
# state with the bias block not started at tt, and the varactor's cosh overflowed on its way.
# The pairs' gate bias filter (100 kohm into about 19 pF) needs about 10 us of it.
OPTRAN_STEP = 20e-9
OPTRAN_TIME = 12e-6

# Keep the hold release off the reference's falling edge. With both breakpoints at one instant
# the tt run stopped there on a varactor's cosh overflow and a time step too small.
HOLD_LEAD = 0.3
STEPS_PER_CYCLE = 50
SETTLED_CYCLES = 20
RESET_RELEASE = 8e-9
LEVELS = ["circuits/top/oscillator.sp", "circuits/top/divider.sp", "circuits/top/outbuf.sp", "circuits/top/pll.sp"]


def loop_deck(header, netlist, vdd, row, reference_delay, hold_release, stop, name):
    band = row["band"]
    mode, bank = band >> 3, band & 7
    trim = row["trim"]
    period = 1 / row["fref"]
    step = 1 / (N * row["fref"]) / STEPS_PER_CYCLE
    controls = {"en": 1, "mode": mode, "bank0": bank & 1, "bank1": bank >> 1 & 1, "bank2": bank >> 2 & 1,
                "trim0": trim & 1, "trim1": trim >> 1 & 1, "trim2": trim >> 2 & 1, "trim3": trim >> 3 & 1,
                "preset": 0}
    sources = "\n".join(f"v{node} {node} 0 {{{'vdd' if level else 0}}}" for node, level in controls.items())
    levels = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    vtune = row["vtune"]
    return f"""* FOGEL closed loop, band {band}, trim {trim}
.include {header}
.include {netlist}
{levels}

* supplies, sensed apart
vsupply vdd 0 {{vdd}}
vsensea vdd vdda 0
vsensed vdd vddd 0

* static codes from the model's search
{sources}

* divider reset, released once the oscillator has settled
vrst rst 0 pwl(0 {{vdd}} {RESET_RELEASE:.4e} {{vdd}} {RESET_RELEASE + 100e-12:.4e} 0)

* pump on hold while the oscillator and divider settle
vhold hold 0 pwl(0 {{vdd}} {hold_release:.6e} {{vdd}} {hold_release + 100e-12:.6e} 0)

* reference through 50 ohm with 100 ps edges
vref refsource 0 pulse(0 {{vdd}} {reference_delay:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})
rref refsource ref_in 50

xpll vdda vddd 0 ref_in en mode bank0 bank1 bank2 trim0 trim1 trim2 trim3 preset hold rst clk_p clk_n vtune div up dn early pll

* serializer's clock inverters, on a supply of their own outside the IP's power
vserial vserial 0 {{vdd}}
xload 0 vserial clk_p clk_n serializer_load

* start at the lock vtune with the detector cleared, and kick the tank
.ic v(vtune)={vtune:.4f} v(xpll.pump)={vtune:.4f} v(xpll.xlpf.zero)={vtune:.4f}
.ic v(xpll.xpfd.up_q)=0 v(xpll.xpfd.dn_q)=0
ikick 0 xpll.xosc.a_p pwl(0 0 0.2n 0 0.25n 5m 0.3n 0)

.option method=trap klu bypass=1
.control
set num_threads=1
optran 0 0 0 {OPTRAN_STEP:.3g} {OPTRAN_TIME:.3g} 0
save v(ref_in) v(div) v(vtune) v(clk_p) v(clk_n) i(vsensea) i(vsensed) v(xpll.pump) v(xpll.xlpf.zero) v(xpll.xcp.outf)
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata {name}.txt v(ref_in) v(div) v(vtune) v(clk_p) v(clk_n) i(vsensea) i(vsensed) v(xpll.pump) v(xpll.xlpf.zero) v(xpll.xcp.outf)
.endc
.end
"""


def read_loop(folder, name):
    waves = measure.read_wrdata(folder / f"{name}.txt", ["ref", "div", "vtune", "clk_p", "clk_n", "ia", "id", "pump", "zero", "sense"])
    return waves


def check_operating_point(log):
    """Fail unless the run reached its operating point by the settling transient alone."""
    text = Path(log).read_text(errors="replace")
    if re.search(r"gmin stepping|source stepping", text, re.IGNORECASE):
        raise BenchError(f"{Path(log).name}: the operating point needed gmin or source stepping")
    if "Transient op finished successfully" not in text:
        raise BenchError(f"{Path(log).name}: no operating point from the settling transient")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measured_curve(row, offset=0.0):
    """Tuning curve of the band in use, through the points that the model bench measured, moved by offset in Hz."""
    return timestep.oscillator_curve(row["curve_vtune"], np.asarray(row["curve_f"], dtype=float) + offset)


def probe_offset(waves, curve, start, stop):
    """Frequency of the loop's own oscillator over a held window, its mean vtune, and its offset from curve.

    The oscillator bench reads its curve from a vtune ramp in the first tens of nanoseconds after a
    start, and the loop's oscillator has run for longer with its real vtune node, so the two differ
    by a few tenths of a percent. The loop's model takes the curve moved onto this measured point.
    """
    window = (waves["time"] >= start) & (waves["time"] <= stop)
    if np.count_nonzero(window) < 10:
        raise BenchError(f"no samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns in the probe run")
    frequency = measure.frequency(waves["time"][window], waves["clk_p"][window] - waves["clk_n"][window])
    vtune = float(np.mean(waves["vtune"][window]))
    return frequency, vtune, frequency - float(curve(vtune))


def filter_nodes(waves, at):
    """Pump node, C1, vtune and the servo's sense node at one instant."""
    return [float(np.interp(at, waves["time"], waves[name])) for name in ("pump", "zero", "vtune", "sense")]


def start_edges(divided_edges, period, settle, step):
    """Reference edge that starts the comparison, its first edge in the run, and the hold release.

    The comparison starts at the first divided edge after settle, with the reference edge step ahead
    of it. The reference runs from early on so that the detector is in its usual state. Hold is
    released 0.3 of a period before the starting edge, after the last held comparison is over.
    """
    later = divided_edges[divided_edges >= settle]
    if later.size == 0:
        raise BenchError(f"no divided edge after {settle * 1e9:.1f} ns in the probe run")
    start = float(later[0]) - step
    first = start - period * math.floor((start - RESET_RELEASE) / period)
    return start, first, start - HOLD_LEAD * period


def run_length(row, error, curve, nodes, settle_threshold=20e-12):
    """Transistor run after the start edge: the model's settling time and the cycles that judge lock."""
    params = linear.LoopParameters(**row["params"])
    period = 1 / row["fref"]
    model = timestep.simulate(params, nodes[2], error, duration=MAX_LOOP_TIME, curve=curve, nodes=nodes)
    try:
        settled = timestep.settle_time(np.asarray(model.times), np.asarray(model.errors), settle_threshold)
    except ValueError:
        raise BenchError(f"the model does not settle to {settle_threshold * 1e12:.0f} ps "
                         f"in {MAX_LOOP_TIME * 1e6:.1f} us") from None
    settled -= float(model.times[0])
    length = SETTLE_MARGIN * settled + (SETTLED_CYCLES + 2) * period
    return min(max(length, MIN_LOOP_TIME), MAX_LOOP_TIME), settled


def loop_bench(header, netlist, folder, vdd, rows):
    row = next(row for row in rows if row["fref"] == 100e6)
    period = 1 / row["fref"]

    say("settling the oscillator and divider with the pump on hold")
    probe_stop = SETTLE_TIME + 2 * period
    probe_delay = RESET_RELEASE + period / 2
    before = children_cpu()
    check_operating_point(run_ngspice(folder, "loop_probe", loop_deck(header, netlist, vdd, row, probe_delay,
                                                                      probe_stop, probe_stop, "loop_probe")))
    waves = read_loop(folder, "loop_probe")
    edges = measure.crossings(waves["time"], waves["div"], vdd / 2, "rise")
    start, first, release = start_edges(edges[edges > RESET_RELEASE], period, SETTLE_TIME, PHASE_STEP)
    say(f"starting edge at {start * 1e9:.3f} ns, first reference edge at {first * 1e9:.3f} ns, "
        f"hold released at {release * 1e9:.3f} ns")

    # move the bench's curve onto the loop oscillator's own frequency, read while the pump holds
    frequency, held_vtune, offset = probe_offset(waves, measured_curve(row), SETTLE_TIME / 2, probe_stop)
    curve = measured_curve(row, offset)
    say(f"loop oscillator at {frequency / 1e9:.5f} GHz with vtune held at {held_vtune:.4f} V, "
        f"{100 * offset / frequency:+.3f}% from the oscillator bench's curve")
    figure("probe_offset_pct", 100 * offset / frequency)

    length, settled = run_length(row, PHASE_STEP, curve, filter_nodes(waves, probe_stop))
    say(f"model settles to 20 ps in {settled * 1e6:.3f} us, transistor run {length * 1e6:.3f} us after the start")

    say("running the closed loop on transistors")
    check_operating_point(run_ngspice(folder, "loop", loop_deck(header, netlist, vdd, row, first, release,
                                                                start + length, "loop")))
    cpu = children_cpu() - before
    analyse_loop(folder, vdd, row, start, cpu, curve)


def analyse_loop(folder, vdd, row, start, cpu, curve):
    """Lock error, agreement with the model, power and duty cycle of a finished loop run."""
    period = 1 / row["fref"]
    waves = read_loop(folder, "loop")

    times, errors = measure.phase_error_trajectory(waves["time"], waves["ref"], waves["div"], vdd / 2)
    keep = times >= start - period / 4
    times, errors = times[keep], errors[keep]
    if times.size < SETTLED_CYCLES + 10:
        raise BenchError(f"only {times.size} reference cycles after the start in the loop run")
    lock_error = measure.lock_error(errors, SETTLED_CYCLES)

    # start the model from the filter voltages and error that the transistors show at the starting edge
    nodes = filter_nodes(waves, times[0])
    vtune_start = nodes[2]
    params = linear.LoopParameters(**row["params"])
    model = timestep.simulate(params, vtune_start, float(errors[0]), duration=float(times[-1] - times[0]) + period,
                              curve=curve, nodes=nodes)
    model_times = np.asarray(model.times) + times[0]
    step_error = measure.trajectory_difference(times, errors, model_times, np.asarray(model.errors), PHASE_STEP)
    gain_ratio, residual = agreement.loop_gain_ratio(params, vtune_start, times, errors, curve=curve, nodes=nodes)
    say(f"loop-gain ratio of transistors to model {gain_ratio:.3f}, residual {100 * residual:.1f}% of the first error")

    window = waves["time"] > waves["time"][-1] - 200e-9
    current = waves["ia"][window] + waves["id"][window]
    power = measure.average_power(waves["time"][window], current, np.full(current.size, vdd))
    duty = measure.duty_cycle(waves["time"], waves["clk_p"] - waves["clk_n"], 0.0, start=waves["time"][-1] - 50e-9)

    np.savetxt(folder / "trajectory.txt", np.column_stack([times, errors]), header="time_s error_s")
    plot_lock(folder / "loop_lock.png", times - times[0], errors, model_times - times[0], np.asarray(model.errors))
    say(f"pump node, C1 and vtune at the start {nodes[0]:.4f}, {nodes[1]:.4f} and {nodes[2]:.4f} V, "
        f"first error {errors[0] * 1e12:.1f} ps, last {errors[-1] * 1e12:.1f} ps")
    figure("lock_error_ps", lock_error * 1e12)
    figure("step_error_pct", step_error)
    figure("gain_ratio", gain_ratio)
    figure("power_mw", power * 1e3)
    figure("duty_pct", duty)
    figure("cpu_s", cpu)


def plot_lock(path, times, errors, model_times, model_errors):
    """Phase error per reference cycle, transistors against the model."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure_, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(model_times * 1e6, model_errors * 1e12, color="0.6", label="phase-domain model")
    axes.plot(times * 1e6, errors * 1e12, ".", markersize=3, label="transistors")
    axes.axhline(20, color="0.8", linewidth=0.8)
    axes.axhline(-20, color="0.8", linewidth=0.8)
    axes.set_xlabel("time after the first reference edge (us)")
    axes.set_ylabel("phase error (ps)")
    axes.legend(frameon=False)
    figure_.tight_layout()
    figure_.savefig(path)
    pyplot.close(figure_)


