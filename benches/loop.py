#!/usr/bin/env python3
# Transistor loop run and its comparison with the model

import math
import re
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import pump
from benches.pll import N, ROOT, BenchError, figure, lock_point, run_ngspice, say
from model import agreement, loop as linear, measure, timestep

PHASE_STEP = 0.3e-9
SETTLE_TIME = 40e-9
PROBE_TIME = 100e-9
PROBES = 3
PROBE_TOLERANCE = 2e-4
MIN_LOOP_TIME = 0.4e-6
MAX_LOOP_TIME = 1.2e-6
SETTLE_MARGIN = 1.25

# Rest state of the corner, from a power-up in Gear steps that damp the tank, so the oscillator
# stays at rest while the bias nodes settle. Every source ramps from zero, so the run needs no
# operating point at any corner, and only the filter starts at the model's lock vtune.
REST_STEP = 20e-9
REST_TIME = 6e-6
POWER_UP_RAMP = 50e-9

# Keep the hold release off the reference's falling edge. With both breakpoints at one instant
# the tt run stopped there on a varactor's cosh overflow and a time step too small.
HOLD_LEAD = 0.3
STEPS_PER_CYCLE = 50
SETTLED_CYCLES = 20
RESET_RELEASE = 8e-9

# A count of one more or less moves the divided period by 3%, and the probes end far closer to
# the target than this.
DIVISION_TOLERANCE = 0.015
MEAN_WINDOW = 4e-9

# Average the filter's nodes over eight oscillator cycles before the starting edge, all of them
# after the hold release.
NODE_SPAN = 8

# Leave out of the start state the nodes that a source drives, the varactors' charge nodes, which
# KLU takes no .ic on, the coils' inner nodes and the transistors' own body nodes. A pin on both
# ends of a coil turns a microvolt between them into amperes through the coil at the operating
# point. The kit cells' inner nodes (a_27_47#) stay pinned, because with the detector's flip-flops
# left free the start at ff, 125 C and 1.71 V needed gmin stepping.
UNPINNED = re.compile(r"cg_int|\.xcoil[ab]\.|#([ds]?body|branch)$|^i\(")
DRIVEN = {"0", "vdd", "vdda", "vddd", "vserial", "refsource", "en", "mode", "bank0", "bank1", "bank2",
          "trim0", "trim1", "trim2", "trim3", "preset", "hold", "rst"}
FILTER_NODES = ("vtune", "xpll.pump", "xpll.xlpf.zero", "xpll.xlpf.xr1.rb", "xpll.xlpf.xr3.rb", "xpll.xcp.outf")
CLEARED = {"xpll.xpfd.up_q": 0.0, "xpll.xpfd.dn_q": 0.0}

# Bias nodes slower than the run, each with the fast node that it settles against. Once the
# tank swings, the gates' and varactors' nonlinear charge pulls these off their rest levels, and
# they take up to 2 us to return.
CORE = "xpll.xosc.xcore."
SLOW_NODES = {CORE + "vgf": CORE + "vg"}
SLOW_NODES.update({CORE + gate: CORE + "vg" for gate in ("gap", "gan", "gbp", "gbn")})
SLOW_NODES.update({"xpll.xosc.vba": "xpll.xosc.ct_a", CORE + "ga_p": "xpll.xosc.ct_a", CORE + "ga_n": "xpll.xosc.ct_a"})
SLOW_NODES.update({"xpll.xosc.vbb": "xpll.xosc.ct_b", CORE + "gb_p": "xpll.xosc.ct_b", CORE + "gb_n": "xpll.xosc.ct_b"})
SLOW_NODES["xpll.xosc.xreg.vfilt"] = "xpll.xosc.xreg.vref"
TANK = ("xpll.xosc.a_p", "xpll.xosc.a_n")

# Varactor bias dividers of osc_core, each level with its tap, its two resistors and the nodes that
# sit at the level at DC. The divider settles in about 2 us after its window, so the power-up leaves
# it tens of millivolts short, while the oscillator bench's runs start from its DC operating point.
DIVIDERS = {
    "xpll.xosc.vba": ("xpll.xosc.ct_a", "xrta", "xroa", ("ga_p", "ga_n", "xrap.", "xran.", "xroa.")),
    "xpll.xosc.vbb": ("xpll.xosc.ct_b", "xrtb", "xrob", ("gb_p", "gb_n", "xrbp.", "xrbn.", "xrob.")),
}

LOOP_VECTORS = ["ref", "div", "vtune", "clk_p", "clk_n", "ia", "id", "pump", "zero", "sense"]
LOOP_NODES = ["v(ref_in)", "v(div)", "v(vtune)", "v(clk_p)", "v(clk_n)", "i(vsensea)", "i(vsensed)", "v(xpll.pump)",
              "v(xpll.xlpf.zero)", "v(xpll.xcp.outf)"]
# Detector and pump input nodes, saved in the closed loop only
PFD_VECTORS = ["xpll.xpfd.ref_clk", "xpll.xpfd.div_clk", "xpll.xpfd.up_q", "xpll.xpfd.dn_q", "up", "dn"]
# errors beyond and before the static offset at which the pump's charge gains are read, as in its own bench
CHARGE_ERRORS_PS = (100.0, -100.0)

# Fit the loop gain from the third reference edge on. The pump's first two pulses after the hold
# release carried almost no charge in the ff run, a restart that no loop gain describes.
FIT_START_CYCLE = 2

LEVELS = ["circuits/top/oscillator.sp", "circuits/top/divider.sp", "circuits/top/outbuf.sp", "circuits/top/pll.sp"]


def controls(row):
    band = row["band"]
    mode, bank = band >> 3, band & 7
    trim = row["trim"]
    levels = {"en": 1, "mode": mode, "bank0": bank & 1, "bank1": bank >> 1 & 1, "bank2": bank >> 2 & 1,
              "trim0": trim & 1, "trim1": trim >> 1 & 1, "trim2": trim >> 2 & 1, "trim3": trim >> 3 & 1,
              "preset": 0}
    return "\n".join(f"v{node} {node} 0 {{{'vdd' if level else 0}}}" for node, level in levels.items())


def loop_deck(header, netlist, row, state, stop, name, reference_delay=None, hold_release=None, vectors=()):
    """The whole loop from a start state, or at rest from it when no reference delay is given.

    The rest run keeps the divider in reset, the pump on hold and the reference low, and takes Gear
    steps of REST_STEP. Every other run kicks the tank, releases the divider at RESET_RELEASE and
    runs at STEPS_PER_CYCLE points an oscillator cycle.
    """
    rest = reference_delay is None
    period = 1 / row["fref"]
    step = 1 / (N * row["fref"]) / STEPS_PER_CYCLE
    levels = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    if rest:
        timing = f"""* divider in reset, pump on hold, reference low
vrst rst 0 {{vdd}}
vhold hold 0 {{vdd}}
vref refsource 0 0"""
        # Give half the Gear step as the print step, because ngspice sizes its first step from it. At ff
        # a first step from 20 ns drove the varactor model's cosh out of range at the initial time point.
        analysis = f"""set filetype=ascii
tran {REST_STEP / 2:.3g} {REST_TIME:.3g} {REST_TIME - 3 * REST_STEP:.3g} {REST_STEP:.3g} uic
write {name}.raw"""
        method = "gear"
        kick = ""
    else:
        release = hold_release if hold_release is not None else stop
        timing = f"""* divider reset, released once the oscillator has started
vrst rst 0 pwl(0 {{vdd}} {RESET_RELEASE:.4e} {{vdd}} {RESET_RELEASE + 100e-12:.4e} 0)

* pump on hold while the oscillator and divider settle
vhold hold 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 100e-12:.6e} 0)

* reference through 50 ohm with 100 ps edges
vref refsource 0 pulse(0 {{vdd}} {reference_delay:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})"""
        names = " ".join(LOOP_NODES + [f"v({node})" for node in vectors])
        analysis = f"""save {names}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata {name}.txt {names}"""
        method = "trap"
        kick = "\n* kick the tank\nikick 0 xpll.xosc.a_p pwl(0 0 0.2n 0 0.25n 5m 0.3n 0)\n"
    # Leave device bypass off once the tank swings. At the default tolerances it holds a device's
    # last evaluation while its voltages creep, which froze the pump's slow cascode tails between
    # pulses and moved its net charge by about 15 fC a cycle at ss, a phase offset of some 35 ps.
    # The rest run keeps it, because without it the varactor model's cosh overflowed there at ss.
    options = f"method={method} klu bypass=1" if rest else f"method={method} klu"
    text = f"""* FOGEL closed loop, band {row['band']}, trim {row['trim']}
.include {header}
.include {netlist}
{levels}

* supplies, sensed apart
vsupply vdd 0 {{vdd}}
vsensea vdd vdda 0
vsensed vdd vddd 0

* static codes from the model's search
{controls(row)}

{timing}
rref refsource ref_in 50

xpll vdda vddd 0 ref_in en mode bank0 bank1 bank2 trim0 trim1 trim2 trim3 preset hold rst clk_p clk_n vtune div up dn early pll

* serializer's clock inverters, on a supply of their own outside the IP's power
vserial vserial 0 {{vdd}}
xload 0 vserial clk_p clk_n serializer_load
{kick}
* start state, every node pinned for the operating point
.include {state}

.option {options}
.control
set num_threads=1
{analysis}
.endc
.end
"""
    if rest:
        text = re.sub(r"^(v\w+ \w+ 0) \{vdd\}$", lambda m: f"{m.group(1)} pwl(0 0 {POWER_UP_RAMP:g} {{vdd}})", text,
                      flags=re.MULTILINE)
    return text


def read_nodes(path):
    """Node voltages at the last point of an ASCII raw file, leaving out driven and internal nodes."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise BenchError(f"{path.name} is no ASCII raw file") from None
    names = [line.split()[1].lower() for line in lines[first:first + count]]
    fields = " ".join(lines[start:]).split()
    if count < 2 or len(fields) < count + 1 or len(fields) % (count + 1):
        raise BenchError(f"{path.name}: {len(fields)} values do not fill points of {count} variables")
    last = fields[-count:]
    nodes = {}
    for name, text in zip(names, last):
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if name in DRIVEN or UNPINNED.search(name) or name == "time":
            continue
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path.name}: unreadable value for {name}: {text!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{path.name}: {name} is not finite")
        nodes[name] = value
    missing = [node for node in FILTER_NODES + tuple(SLOW_NODES) if node not in nodes]
    if missing:
        raise BenchError(f"{path.name} lacks {', '.join(missing[:4])}")
    return nodes


def state_text(nodes, title, per_line=6):
    names = sorted(nodes)
    lines = [f"* {title}"]
    for start in range(0, len(names), per_line):
        lines.append(".ic " + " ".join(f"v({name})={nodes[name]:.9g}" for name in names[start:start + per_line]))
    return "\n".join(lines) + "\n"


def start_state(rest, vtune, shifts):
    """Rest state with the filter at vtune, the detector cleared and the slow nodes moved by shifts."""
    state = dict(rest)
    for node in FILTER_NODES:
        state[node] = vtune
    for node, shift in shifts.items():
        state[node] = rest[node] + shift
    state.update(CLEARED)
    return state


def cycle_mean(time, value, tank, window):
    """Mean of value over the whole tank cycles that end the last window of the run."""
    rises = measure.crossings(time, tank, 0.0, "rise")
    rises = rises[rises >= time[-1] - window]
    if rises.size < 3:
        raise BenchError(f"fewer than two tank cycles in the last {window * 1e9:.1f} ns")
    grid = np.linspace(rises[0], rises[-1], 40 * (rises.size - 1) + 1)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (rises[-1] - rises[0]))


def slow_shifts(waves, rest, window=MEAN_WINDOW):
    """Move of each slow node that puts it at its settled level against its fast reference.

    A slow node settles where it keeps its rest offset from its reference, because no DC current
    flows through its resistor once settled. Both means are taken over whole tank cycles.
    """
    tank = waves[TANK[0]] - waves[TANK[1]]
    shifts = {}
    for node, reference in SLOW_NODES.items():
        settled = cycle_mean(waves["time"], waves[reference], tank, window) + rest[node] - rest[reference]
        shifts[node] = settled - cycle_mean(waves["time"], waves[node], tank, window)
    return shifts


def divider_lines(netlist):
    """Element lines of the varactor bias dividers' resistors in osc_core, by instance name."""
    text = Path(netlist).read_text()
    lower = text.lower()
    start = lower.find(".subckt osc_core ")
    stop = lower.find(".ends", start)
    if start < 0 or stop < 0:
        raise BenchError("the netlist holds no osc_core")
    found = {}
    for line in text[start:stop].splitlines():
        words = line.split()
        if words and words[0].lower() in {name for _, top, bottom, _ in DIVIDERS.values() for name in (top, bottom)}:
            found[words[0].lower()] = words
    missing = [name for _, top, bottom, _ in DIVIDERS.values() for name in (top, bottom) if name not in found]
    if missing:
        raise BenchError(f"osc_core lacks the divider resistors {', '.join(missing)}")
    return found


def divider_levels(header, netlist, folder, rest):
    """DC level of each varactor bias divider at the rest state's supply and tap, from its own resistors."""
    lines = divider_lines(netlist)
    deck = [f"* varactor bias dividers at the rest taps", f".include {header}", "vtop top 0 {vdd}"]
    for index, (level, (tap, top, bottom, _)) in enumerate(DIVIDERS.items()):
        deck.append(f"vtap{index} tap{index} 0 {rest[tap]:.9g}")
        deck.append(" ".join([lines[top][0] + f"_{index}", "top", f"level{index}", "0"] + lines[top][4:]))
        deck.append(" ".join([lines[bottom][0] + f"_{index}", f"level{index}", f"tap{index}", "0"] + lines[bottom][4:]))
    deck += [".control", "set num_threads=1", "op"]
    deck += [f"echo \"level{index} = $&v(level{index})\"" for index in range(len(DIVIDERS))]
    deck += [".endc", ".end", ""]
    log = run_ngspice(folder, "divider_levels", "\n".join(deck)).read_text(errors="replace")
    levels = {}
    for index, level in enumerate(DIVIDERS):
        found = re.findall(rf"^level{index} = ([-+0-9.eE]+)\s*$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"the divider run printed no level for {level}")
        levels[level] = float(found[0])
    return levels


def settle_dividers(rest, levels):
    """Rest state with each divider's level and the nodes that follow it moved to the divider's DC level."""
    state = dict(rest)
    for level, value in levels.items():
        shift = value - rest[level]
        followers = [CORE + name for name in DIVIDERS[level][3]]
        for node in rest:
            if node == level or any(node == name or (name.endswith(".") and node.startswith(name))
                                    for name in followers):
                state[node] = rest[node] + shift
    return state


def read_loop(folder, name, vectors=()):
    return measure.read_wrdata(folder / f"{name}.txt", LOOP_VECTORS + list(vectors))


def check_power_up(log):
    """Fail if the power-up run took an operating point, which it must skip."""
    text = Path(log).read_text(errors="replace")
    if re.search(r"gmin stepping|source stepping|Initial Transient Solution", text, re.IGNORECASE):
        raise BenchError(f"{Path(log).name}: the power-up computed an operating point")


def check_operating_point(log):
    """Fail unless the run's operating point came from its pinned start state alone."""
    text = Path(log).read_text(errors="replace")
    if re.search(r"gmin stepping|source stepping", text, re.IGNORECASE):
        raise BenchError(f"{Path(log).name}: the operating point needed gmin or source stepping")
    if "Initial Transient Solution" not in text:
        raise BenchError(f"{Path(log).name}: no operating point from the start state")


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
    vtune = window_mean(waves["time"], waves["vtune"], start, stop)
    return frequency, vtune, frequency - float(curve(vtune))


def window_mean(time, value, start, stop):
    """Time-weighted mean of value from start to stop, which the samples must cover to within a tenth."""
    covered = min(stop, time[-1]) - max(start, time[0])
    if not stop > start or covered < 0.9 * (stop - start):
        raise BenchError(f"no samples to average from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def filter_nodes(waves, at, span):
    """Pump node, C1, vtune and the servo's sense node, each averaged over the span before at.

    Vtune carries some 50 mV of the tank's ripple through the varactors, so a single sample of it
    can put the model's start several megahertz off.
    """
    return [window_mean(waves["time"], waves[name], at - span, at) for name in ("pump", "zero", "vtune", "sense")]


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


def check_division(divided_edges, period, after, tolerance=DIVISION_TOLERANCE):
    """Fail unless the held run's divided clock, from after on, rises once a reference period.

    A divider that divides by another ratio, or not at all, leaves the closed loop nothing to lock to.
    """
    edges = divided_edges[divided_edges >= after]
    if edges.size < 3:
        raise BenchError(f"only {edges.size} divided edges after {after * 1e9:.1f} ns in the held run")
    intervals = np.diff(edges)
    worst = float(intervals[np.argmax(np.abs(intervals / period - 1))])
    if abs(worst / period - 1) > tolerance:
        raise BenchError(f"the divided clock rises {worst * 1e9:.2f} ns apart in the held run, "
                         f"not once in {period * 1e9:.2f} ns")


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


def frequency_drift(waves, curve, start, stop, window=10e-9):
    """Slopes in Hz/s of the held oscillator's frequency and of its offset from curve at the held vtune.

    The second leaves out the frequency that vtune's own settling on the filter moves, so it is the
    drift of the oscillator's bias alone.
    """
    edges = np.arange(start, stop - window / 2, window)
    if edges.size < 3:
        raise BenchError(f"fewer than three {window * 1e9:.0f} ns windows between {start * 1e9:.1f} and "
                         f"{stop * 1e9:.1f} ns")
    centres, frequencies, offsets = [], [], []
    for left in edges:
        inside = (waves["time"] >= left) & (waves["time"] <= left + window)
        if np.count_nonzero(inside) < 10:
            raise BenchError(f"no samples from {left * 1e9:.1f} ns in the held run")
        frequency = measure.frequency(waves["time"][inside], waves["clk_p"][inside] - waves["clk_n"][inside])
        centres.append(left + window / 2)
        frequencies.append(frequency)
        offsets.append(frequency - float(curve(window_mean(waves["time"], waves["vtune"], left, left + window))))
    return float(np.polyfit(centres, frequencies, 1)[0]), float(np.polyfit(centres, offsets, 1)[0])


def read_state(path):
    """Node voltages of a start-state file of .ic lines."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing start state {path}")
    found = re.findall(r"v\(([\w.#]+)\)=(\S+)", path.read_text())
    try:
        nodes = {name.lower(): float(value) for name, value in found if not UNPINNED.search(name.lower())}
    except ValueError:
        raise BenchError(f"{path.name}: unreadable start state") from None
    missing = [node for node in FILTER_NODES + tuple(SLOW_NODES) if node not in nodes]
    if missing:
        raise BenchError(f"{path.name} lacks {', '.join(missing[:4])}")
    return nodes


def write_state(folder, name, nodes, title):
    path = folder / f"{name}_state.sp"
    path.write_text(state_text(nodes, title))
    return path


def held_run(header, netlist, folder, row, state, name, stop, vectors=()):
    """Run the loop with the pump on hold throughout, and read its waves."""
    period = 1 / row["fref"]
    deck = loop_deck(header, netlist, row, state, stop, name, reference_delay=RESET_RELEASE + period / 2,
                     vectors=vectors)
    check_operating_point(run_ngspice(folder, name, deck))
    return read_loop(folder, name, vectors)


def power_up(header, netlist, folder, row):
    """Rest state of the loop from its power-up with the filter at the row's vtune."""
    say(f"powering up the loop at rest, with the filter at the model's {row['vtune']:.4f} V")
    state = write_state(folder, "loop_rest", {node: row["vtune"] for node in FILTER_NODES},
                        "filter at the model's lock vtune")
    check_power_up(run_ngspice(folder, "loop_rest", loop_deck(header, netlist, row, state, REST_TIME, "loop_rest")))
    return read_nodes(folder / "loop_rest.raw")


def start_oscillator(header, netlist, folder, row, rest, vectors):
    """Held run from the rest state, and how far the oscillator's start-up moves the slow bias nodes."""
    say("starting the oscillator with the pump on hold")
    state = write_state(folder, "loop_start", start_state(rest, row["vtune"], {}), "rest state")
    waves = held_run(header, netlist, folder, row, state, "loop_start", SETTLE_TIME, vectors)
    shifts = slow_shifts(waves, rest)
    say("slow nodes moved by " + ", ".join(f"{node.split('.')[-1]} {shift * 1e3:+.1f} mV"
                                            for node, shift in shifts.items()))
    return waves, shifts


def loop_bench(header, netlist, folder, vdd, rows, closed=True, settle_slow_nodes=True, fref=100e6, measuring=None):
    """Power up, probe and close the loop on transistors at the row of reference fref.

    measuring, when given, is the running measurement of the row's Icp, load and filter, which
    the run's length needs first; the power-up and probes run beside it.
    """
    row = next((row for row in rows if row["fref"] == fref), None)
    if row is None:
        raise BenchError(f"no lock point at {fref / 1e6:g} MHz among the rows")
    period = 1 / row["fref"]
    target = N * row["fref"]
    before = children_cpu()

    rest = power_up(header, netlist, folder, row)
    levels = divider_levels(header, netlist, folder, rest)
    say("varactor bias at the end of the power-up " + ", ".join(
        f"{level.split('.')[-1]} {rest[level]:.4f} V against its divider's {value:.4f} V"
        for level, value in levels.items()))
    figure("varactor_bias_power_up_mv", 1e3 * max((rest[level] - value for level, value in levels.items()), key=abs))
    rest = settle_dividers(rest, levels)
    vectors = list(TANK) + sorted(set(SLOW_NODES) | set(SLOW_NODES.values()))
    waves, shifts = start_oscillator(header, netlist, folder, row, rest, vectors)
    if not settle_slow_nodes:
        shifts = {node: 0.0 for node in shifts}
    frequency, held_vtune, offset = probe_offset(waves, measured_curve(row), SETTLE_TIME / 2, SETTLE_TIME)
    vtune = lock_vtune(row, offset, target)
    say(f"oscillator at {frequency / 1e9:.5f} GHz with vtune {held_vtune:.4f} V, "
        f"{100 * offset / frequency:+.3f}% from the bench's curve, so vtune {vtune:.4f} V for {target / 1e9:.3f} GHz")

    # probe from the settled start, and move vtune until the held oscillator runs at the target
    for attempt in range(1, PROBES + 1):
        say(f"probe {attempt}: the held loop from the settled start with vtune at {vtune:.4f} V")
        name = f"loop_probe{attempt}"
        probe_state = write_state(folder, name, start_state(rest, vtune, shifts),
                                  "rest state with the slow nodes at their oscillating levels")
        waves = held_run(header, netlist, folder, row, probe_state, name, PROBE_TIME, vectors)
        frequency, held_vtune, offset = probe_offset(waves, measured_curve(row), SETTLE_TIME / 2,
                                                     SETTLE_TIME + 2 * period)
        error = frequency / target - 1
        say(f"probe {attempt}: {frequency / 1e9:.5f} GHz with vtune held at {held_vtune:.4f} V, "
            f"{100 * error:+.4f}% from the target")
        if abs(error) <= PROBE_TOLERANCE:
            break
        if attempt < PROBES:
            vtune -= (frequency - target) / float(measured_curve(row).derivative(held_vtune))
    curve = measured_curve(row, offset)
    drift, own_drift = frequency_drift(waves, curve, SETTLE_TIME, PROBE_TIME)
    say(f"held frequency drifts {drift / 1e12:+.2f} MHz/us, {own_drift / 1e12:+.2f} MHz/us of it "
        f"apart from vtune")
    figure("probe_offset_pct", 100 * offset / frequency)
    figure("start_error_pct", 100 * error)
    figure("probe_drift_mhz_us", own_drift / 1e12)

    edges = measure.crossings(waves["time"], waves["div"], vdd / 2, "rise")
    check_division(edges, period, SETTLE_TIME / 2)
    start, first, release = start_edges(edges[edges > RESET_RELEASE], period, SETTLE_TIME, PHASE_STEP)
    say(f"starting edge at {start * 1e9:.3f} ns, first reference edge at {first * 1e9:.3f} ns, "
        f"hold released at {release * 1e9:.3f} ns")

    if measuring is not None:
        measuring.result()
    length, settled = run_length(row, PHASE_STEP, curve, filter_nodes(waves, start, NODE_SPAN / target))
    say(f"model settles to 20 ps in {settled * 1e6:.3f} us, transistor run {length * 1e6:.3f} us after the start")
    if not closed:
        return

    # measure the pump's charge gains beside the closed loop, which reads them only afterwards
    with ThreadPoolExecutor(max_workers=2) as pool:
        say(f"measuring the pump's charge gains at vtune {held_vtune:.4f} V and trim {row['trim']}")
        charges = pool.submit(charge_gains, header, netlist, folder, row["band"], held_vtune, row["trim"], row["icp"],
                              vdd)
        say("running the closed loop on transistors")
        check_operating_point(run_ngspice(folder, "loop", loop_deck(header, netlist, row, probe_state, start + length,
                                                                    "loop", reference_delay=first, hold_release=release,
                                                                    vectors=PFD_VECTORS)))
        gains = charges.result()
    say(f"charge gain {gains[0]:.3f} with UP longer and {gains[1]:.3f} with DN longer, "
        f"static offset {gains[2] * 1e12:+.2f} ps")
    cpu = children_cpu() - before
    analyse_loop(folder, vdd, row, start, cpu, curve, gains)


def charge_gains(header, netlist, folder, band, vtune, code, icp, vdd):
    """Charge gains with UP and with DN the longer pulse, over icp, and the static offset in s.

    The pump bench's charge deck runs the detector, pump and filter at vtune, with the oscillator's
    current at twice the carrier drawn from vtune as band gives it there, first about zero error for
    the offset and then 0.1 ns either side of it.
    """
    place = folder / "charges"
    offset, carrier = pump.static_offset(header, netlist, place, band, vtune, code, vdd)
    errors = [offset] + [offset + error for error in CHARGE_ERRORS_PS]
    charges, _ = pump.run_charges(header, netlist, place, vtune, code, errors, "gain", vdd=vdd, carrier=carrier)
    up, down = (pump.charge_gain(charges, offset, error, icp) for error in CHARGE_ERRORS_PS)
    return up, down, offset * 1e-12


def lock_vtune(row, offset, target):
    """Vtune at which the bench's curve, moved by offset, gives the target."""
    return lock_point(measured_curve(row, offset), target)[0]


def analyse_loop(folder, vdd, row, start, cpu, curve, gains):
    """Lock error, agreement with the model, power and duty cycle of a finished loop run.

    gains holds the pump's charge gains with UP and with DN the longer pulse and its static
    offset in s, which the time-stepped model takes.
    """
    up_gain, down_gain, pump_offset = gains
    period = 1 / row["fref"]
    waves = read_loop(folder, "loop", PFD_VECTORS)

    times, errors = measure.phase_error_trajectory(waves["time"], waves["ref"], waves["div"], vdd / 2)
    keep = times >= start - period / 4
    times, errors = times[keep], errors[keep]
    if times.size < SETTLED_CYCLES + 10:
        raise BenchError(f"only {times.size} reference cycles after the start in the loop run")
    lock_error = measure.lock_error(errors, SETTLED_CYCLES)

    # start the model from the filter voltages and error that the transistors show at the starting edge
    nodes = filter_nodes(waves, times[0], NODE_SPAN / (N * row["fref"]))
    vtune_start = nodes[2]
    params = linear.LoopParameters(**row["params"])
    model = timestep.simulate(params, vtune_start, float(errors[0]), duration=float(times[-1] - times[0]) + period,
                              curve=curve, nodes=nodes, up_current=params.icp * up_gain,
                              down_current=params.icp * down_gain, offset=pump_offset)
    model_times = np.asarray(model.times) + times[0]
    step_error = measure.trajectory_difference(times, errors, model_times, np.asarray(model.errors), PHASE_STEP)
    dc_ratio, dc_residual = agreement.loop_gain_ratio(params, vtune_start, times, errors, curve=curve, nodes=nodes)
    say(f"loop-gain ratio to the model with the DC Icp from the first edge {dc_ratio:.3f}, residual "
        f"{100 * dc_residual:.1f}% of the first error")

    # fit the gain and a static offset to the model with the pump's charge gains
    first_fit = agreement.fit_loop_gain(params, vtune_start, times, errors, curve=curve, nodes=nodes,
                                        up_gain=up_gain, down_gain=down_gain)
    say(f"loop-gain ratio to the model with the pump's charge gains from the first edge {first_fit.ratio:.3f}, "
        f"fitted offset {first_fit.offset * 1e12:+.1f} ps, residual {100 * first_fit.residual:.1f}%")
    fit_times, fit_errors = times[FIT_START_CYCLE:], errors[FIT_START_CYCLE:]
    fit_nodes = filter_nodes(waves, fit_times[0], NODE_SPAN / (N * row["fref"]))
    fit = agreement.fit_loop_gain(params, fit_nodes[2], fit_times, fit_errors, curve=curve, nodes=fit_nodes,
                                  up_gain=up_gain, down_gain=down_gain)
    say(f"loop-gain ratio to the model with the pump's charge gains from edge {FIT_START_CYCLE + 1} "
        f"{fit.ratio:.3f}, fitted offset {fit.offset * 1e12:+.1f} ps, residual {100 * fit.residual:.1f}% "
        f"of the first error there")

    window = waves["time"] > waves["time"][-1] - 200e-9
    current = waves["ia"][window] + waves["id"][window]
    power = measure.average_power(waves["time"][window], current, np.full(current.size, vdd))
    duty = measure.duty_cycle(waves["time"], waves["clk_p"] - waves["clk_n"], 0.0, start=waves["time"][-1] - 50e-9)

    c1_slope, skew, up_width, dn_width = lock_detail(waves, vdd, times[-SETTLED_CYCLES] - period / 2)

    np.savetxt(folder / "trajectory.txt", np.column_stack([times, errors]), header="time_s error_s")
    plot_lock(folder / "loop_lock.png", times - times[0], errors, model_times - times[0], np.asarray(model.errors))
    say(f"pump node, C1 and vtune at the start {nodes[0]:.4f}, {nodes[1]:.4f} and {nodes[2]:.4f} V, "
        f"first error {errors[0] * 1e12:.1f} ps, last {errors[-1] * 1e12:.1f} ps")
    say(f"over the last {SETTLED_CYCLES} cycles: mean error {np.mean(errors[-SETTLED_CYCLES:]) * 1e12:+.2f} ps, "
        f"UP {up_width * 1e12:.1f} ps and DN {dn_width * 1e12:.1f} ps wide at the pump's inputs")
    figure("lock_error_ps", lock_error * 1e12)
    figure("step_error_pct", step_error)
    figure("gain_ratio", fit.ratio)
    figure("gain_fit_residual_pct", 100 * fit.residual)
    figure("gain_fit_offset_ps", fit.offset * 1e12)
    figure("gain_ratio_first_edge", first_fit.ratio)
    figure("charge_gain_up", up_gain)
    figure("charge_gain_down", down_gain)
    figure("charge_offset_ps", pump_offset * 1e12)
    figure("power_mw", power * 1e3)
    figure("duty_pct", duty)
    figure("cpu_s", cpu)

    # C1's drift in lock
    figure("c1_slope_mv_us", c1_slope * 1e-3)

    # input skew of the detector, positive when the reference path is the slower, so with the
    # sign of the phase error (divided clock lagging) that it adds to the lock
    figure("pfd_skew_ps", skew * 1e12)


def lock_detail(waves, vdd, start):
    """C1's slope, the detector's input skew and the mean UP and DN widths, from start to the run's end."""
    time = waves["time"]
    keep = time >= start
    if np.count_nonzero(keep) < 10:
        raise BenchError(f"no samples after {start * 1e9:.1f} ns in the loop run")
    waves = {name: values[keep] for name, values in waves.items()}
    c1_slope = measure.window_slope(waves["time"], waves["zero"], start, time[-1])
    skew = measure.input_skew(waves["time"], waves["ref"], waves["xpll.xpfd.ref_clk"], waves["div"],
                              waves["xpll.xpfd.div_clk"], vdd / 2, SETTLED_CYCLES - 1)
    up = measure.high_widths(waves["time"], waves["up"], vdd / 2)
    dn = measure.high_widths(waves["time"], waves["dn"], vdd / 2)
    if min(up.size, dn.size) < SETTLED_CYCLES - 1:
        raise BenchError(f"{up.size} UP and {dn.size} DN pulses in the last {SETTLED_CYCLES} cycles")
    return c1_slope, skew, float(up.mean()), float(dn.mean())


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


