# Noise measurements for the jitter estimate

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from benches import osc
from model import loop as linear, noise
from model.measure import crossings, read_wrdata

# oscillator's impulse sensitivity: 40 kicks, each site ten times, kicks eight cycles apart
KICK_SITES = {
    "tank_a": ("x1.a_p", "x1.a_n"),
    "tap_a": ("x1.ta_p", "x1.xcore.sa"),
    "tank_b": ("x1.b_p", "x1.b_n"),
    "tap_b": ("x1.tb_p", "x1.xcore.sb"),
}
KICKS_PER_SITE = 10
KICK_SPACING = 8
KICK_CHARGE = 20e-15
KICK_WIDTH = 10e-12
SETTLE_CYCLES = 3.5

# The kick run takes half the oscillator bench's time step. The trapezoidal rule runs the tank slow
# by (2 pi f h)^2 / 12 only while the step is long, and each pulse cuts the step, so a pulse of no
# charge moved the phase by itself: at 6.25 ps the empty slots spread 1.77 mrad at tt against 8.6
# mrad rms of kicks, at 3.125 ps 0.36 mrad (design note on the impulse sensitivity at tt with the
# divider bias).
KICK_STEP = 3.125e-12
ISF_HARMONICS = 3

# Kicks begin once the regulator has settled (about 12 ns after the start from rest), because
# the period still falls by 0.1% over the 6 ns before that, faster than the drift fit follows.
KICK_START = 18e-9
EMPTY_EVERY = 8

# Put a knot of the drift spline at every slot. With a drift that settles over 60 cycles the
# steps then come out within 1%, against 4% with a knot at every fourth slot.
DRIFT_KNOT_SLOTS = 1

# limits of the extraction
EDGE_SPREAD = 0.25          # an interval this far off the median is a missing or an extra crossing
MIN_STEP_RAD = 1e-4         # kicks that move the phase less than this did not reach the tank
MAX_RESIDUAL_SHARE = 0.1    # phase about the drift fit, against the kicked steps' rms
MAX_EMPTY_SHARE = 0.2       # an empty slot's step off their mean, against the kicked steps' rms; 4% of the power
MAX_COMMON_SHARE = 0.2      # a step shared by a site's kicks of either sign, less the empty pulses', against the site's rms step
MAX_SCATTER_SHARE = 0.3     # a site's kicks about its fitted curve, against the curve's rms; 9% of the power
MAX_MEAN_SHARE = 0.7        # a site's mean sensitivity against its rms; 1 is a constant
FLOOR_FACTOR = 3            # a site below this many times the fit's noise is not judged

# Oscillator sources in the estimate: the four switching devices with their gate resistors, as
# cyclostationary sources at 16 instants of the cycle; the coils, the bank and the varactor
# networks as thermal noise across each core at the carrier; and the varactors' bias resistors
# as noise that tunes the varactors directly. The regulator, R_G, the gate-bias filter and the
# tap buffers are left out.

# switching devices as (instance, drain, gate, source, gate resistor, coupling capacitor, ISF site, half-cycle shift)
SWITCHING_DEVICES = (
    ("xm1a", "x1.ta_p", "x1.xcore.gap", "x1.xcore.sa", "xrgap", "xcga1", "tap_a", 0),
    ("xm2a", "x1.ta_n", "x1.xcore.gan", "x1.xcore.sa", "xrgan", "xcga2", "tap_a", 1),
    ("xm1b", "x1.tb_p", "x1.xcore.gbp", "x1.xcore.sb", "xrgbp", "xcgb1", "tap_b", 0),
    ("xm2b", "x1.tb_n", "x1.xcore.gbn", "x1.xcore.sb", "xrgbn", "xcgb2", "tap_b", 1),
)
GATE_NODES = ("x1.xcore.gap", "x1.xcore.gan", "x1.xcore.gbp", "x1.xcore.gbn")
BIAS_INSTANTS = 16

# varactor network of each core in osc_core: bias level, centre tap, varactor gates, tank nodes, instances
VARACTOR_NETWORKS = (
    ("a", "vba", "ct_a", "ga_p", "ga_n", "a_p", "a_n", ("xrta", "xroa", "xcoa", "xrap", "xran", "xcap", "xcan", "xvap", "xvan")),
    ("b", "vbb", "ct_b", "gb_p", "gb_n", "b_p", "b_n", ("xrtb", "xrob", "xcob", "xrbp", "xrbn", "xcbp", "xcbn", "xvbp", "xvbn")),
)

# pump and detector
PUMP_NOISE_SWEEP = "dec 10 1k 1g"
PUMP_WHITE_BAND = (50e6, 1e9)
SOURCE_RESISTANCE = 50.0

# edge stages: swept far enough to find each node's capacitance
EDGE_SWEEP = "dec 4 1g 64g"
EDGE_CAPACITANCE_HZ = 50e9
HOLD_HENRY = 1.0

SPICE_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"[{os.environ.get('SIGNOFF_CORNER', '?')}] {text}", flush=True)


def run(folder, name, text):
    """Run one small deck and fail on any ngspice error.

    Unlike the oscillator's runs these decks may reach their operating point by gmin stepping,
    because each holds its nodes with sources and coils and has one operating point.
    """
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    (place / ".spiceinit").write_text(osc.SPICEINIT)
    (place / "deck.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(place.resolve()))
    with open(place / "deck.log", "w") as handle:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, env=env, stdout=handle,
                              stderr=subprocess.STDOUT)
    log = (place / "deck.log").read_text(errors="replace")
    problem = re.search(r"^.*(\berror\b|fatal|timestep too small|singular matrix|out of range|no convergence|aborted).*$",
                        log, re.IGNORECASE | re.MULTILINE)
    if done.returncode != 0 or problem:
        line = problem.group(0).strip() if problem else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {place}: {line[:160]}")
    return place


# reading .noise output

def read_noise(path):
    """Frequency, input-referred and output noise densities from a wrdata file of one .noise run."""
    try:
        data = read_wrdata(path, ["inoise", "onoise"])
    except ValueError as problem:
        raise BenchError(f"unusable noise output: {problem}") from None
    frequency = data["time"]
    if frequency.size < 3 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path}: the noise sweep is not a rising list of frequencies")
    if np.any(data["inoise"] <= 0) or np.any(data["onoise"] <= 0):
        raise BenchError(f"{path}: a noise density is zero or negative")
    return frequency, data["inoise"] ** 2, data["onoise"] ** 2


def log_interp(frequency, grid, values):
    """Interpolate a positive density in log-log, holding its end values outside the grid."""
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(values)))


def read_values(path, names):
    """name = value lines of a print or echo, each name once."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(rf"\s*(\S+)\s*=\s*({SPICE_NUMBER})\s*", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError(f"{path} lacks " + ", ".join(missing))
    values = {name: found[name.lower()] for name in names}
    if not all(math.isfinite(value) for value in values.values()):
        raise BenchError(f"{path} holds a value that is not a number")
    return values


# netlist text

def subcircuits(text):
    """Body lines and ports of every subcircuit in a netlist, keyed by lower-case name."""
    cells, name = {}, None
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            cells[name] = {"name": words[1], "ports": [w for w in words[2:] if "=" not in w], "lines": []}
        elif key == ".ends":
            name = None
        elif name and not key.startswith("."):
            cells[name]["lines"].append(words)
    return cells


def element_nets(words):
    """Net positions of one element line."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        return plain[1:-1]
    if kind in "rcl":
        return [1, 2]
    if kind == "m":
        return [1, 2, 3, 4]
    raise BenchError(f"no rule for the nets of {words[0]}")


def device_line(cell, instance, nets):
    """One element of a subcircuit with its nets renamed through nets (a dict)."""
    for words in cell["lines"]:
        if words[0].lower() == instance.lower():
            copied = list(words)
            for index in element_nets(words):
                key = words[index].lower()
                if key not in nets:
                    raise BenchError(f"no net given for {words[index]} of {instance}")
                copied[index] = nets[key]
            copied[0] = words[0] + "_" + nets["#suffix"]
            return " ".join(copied)
    raise BenchError(f"{instance} not found in {cell['name']}")


def element_nets_of(cell, instance):
    """Nets of one element of a subcircuit, in lower case."""
    for words in cell["lines"]:
        if words[0].lower() == instance.lower():
            return [words[index].lower() for index in element_nets(words)]
    raise BenchError(f"{instance} not found in {cell['name']}")


def opened(cell):
    """Copy of a subcircuit with its internal nets added to its ports, and the list of those nets."""
    internal = []
    for words in cell["lines"]:
        for index in element_nets(words):
            net = words[index]
            if net not in cell["ports"] and net not in internal and net != "0":
                internal.append(net)
    lines = [f".subckt {cell['name']}_open " + " ".join(cell["ports"] + internal)]
    lines += [" ".join(words) for words in cell["lines"]]
    lines.append(f".ends {cell['name']}_open")
    return "\n".join(lines), cell["ports"] + internal


# oscillator: impulse sensitivity

def kick_plan(period, sites=tuple(KICK_SITES), per_site=KICKS_PER_SITE, spacing=KICK_SPACING, start=KICK_START,
              empty_every=EMPTY_EVERY):
    """(site, start time, sign) of every slot, one site after another, phases spread over the cycle.

    Each site's kicks alternate in sign, and an empty slot (site None, sign 0) follows every
    empty_every kicks.

    A site's kicks follow each other, because the oscillator runs up to 0.3% off the nominal
    period and that error moves each kick's phase by spacing times as much. Between kicks
    of one site it stays a small part of the step of 1/per_site cycle, so the phases stay spread
    and the alternating sign stays apart from the harmonics that the fit keeps. With the sites
    interleaved at ff the phases of one site fell on five values, each with one sign.
    """
    plan = []
    slot = 0
    for number, site in enumerate(sites):
        for step in range(per_site):
            fraction = (step + 0.5 * (number % 2)) / per_site
            plan.append((site, start + slot * spacing * period + fraction * period, 1 if step % 2 == 0 else -1))
            slot += 1
            if empty_every and (number * per_site + step + 1) % empty_every == 0:
                plan.append((None, start + slot * spacing * period + fraction * period, 0))
                slot += 1
    return plan


def kick_lines(plan, charge=KICK_CHARGE, width=KICK_WIDTH):
    """Triangular current pulses of the slot's signed charge, into the site's first node from its second.

    An empty slot gets a pulse of no charge across the first site, because the time steps that
    ngspice cuts at a pulse's corners move the phase by themselves.
    """
    lines = []
    for index, (site, time, sign) in enumerate(plan):
        into, out_of = KICK_SITES[site or next(iter(KICK_SITES))]
        peak = sign * 2 * charge / width
        lines.append(f"iisf{index} {out_of} {into} pwl(0 0 {time:.9e} 0 {time + width / 2:.9e} {peak:.6g} "
                     f"{time + width:.9e} 0)")
    return lines


def drift_basis(index, first, last, knots):
    """Cubic spline in the edge count with free ends, one column per term, each scaled to at most 1."""
    x = (np.asarray(index, dtype=float) - first) / (last - first)
    columns = [np.ones_like(x), x, x ** 2, x ** 3] + [np.clip(x - knot, 0, None) ** 3 for knot in knots]
    return np.column_stack(columns)


def phase_steps(edges, kick_times, period, width=KICK_WIDTH, settle=SETTLE_CYCLES, spacing=KICK_SPACING,
                knot_slots=DRIFT_KNOT_SLOTS):
    """Phase of each slot in its cycle (rad from the rising edge), the phase shift there (rad) and the fit's residual (rad rms).

    Every settled edge from one slot spacing before the first slot is fitted at once by the
    oscillator's own drift, a cubic spline in the edge count, and by one step at each slot. The
    cycles are counted by edge, so no period needs to be known, and a shift is positive when
    the edges come earlier.
    """
    edges = np.asarray(edges, dtype=float)
    centres = np.asarray(kick_times, dtype=float) + width / 2
    if edges.ndim != 1 or edges.size < 8 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be a rising list of eight or more times")
    if centres.size == 0 or not np.all(np.isfinite(centres)) or np.any(np.diff(centres) <= 0):
        raise ValueError("kick times must rise")
    intervals = np.diff(edges)
    cycle = float(np.median(intervals))
    if abs(cycle / period - 1) > 0.1:
        raise ValueError(f"the edges run at {cycle * 1e12:.2f} ps, not near the {period * 1e12:.2f} ps expected")

    # A missing or an extra crossing would shift the count of every later cycle.
    odd = np.flatnonzero(np.abs(intervals / cycle - 1) > EDGE_SPREAD)
    if odd.size:
        raise ValueError(f"{odd.size} edge intervals differ from the median by over {EDGE_SPREAD:.0%}, "
                         f"first at {edges[odd[0]] * 1e9:.3f} ns")

    # settled edges from one slot spacing before the first slot
    begin = centres[0] - (spacing - settle) * cycle
    if edges[0] > begin or edges[-1] < centres[-1] + settle * cycle:
        raise ValueError("the edges do not cover the slots with a settled window on each side")
    used = edges >= begin
    for centre in centres:
        used &= ~((edges > centre - 0.2 * cycle) & (edges < centre + settle * cycle))
    after = np.searchsorted(edges, centres)
    counts = np.diff(np.searchsorted(edges[used], np.concatenate([[begin], centres, [np.inf]])))
    short = np.flatnonzero(counts < 2)
    if short.size and short[0] == 0:
        raise ValueError("too few settled edges before the first slot")
    if short.size:
        raise ValueError(f"too few settled edges after the slot at {centres[short[0] - 1] * 1e9:.3f} ns")

    # drift and steps in one least-squares fit
    index = np.arange(edges.size)
    first, last = float(np.flatnonzero(edges >= begin)[0]), float(edges.size - 1)
    spacing_edges = knot_slots * spacing
    knots = [(knot - first) / (last - first) for knot in np.arange(first + spacing_edges, last - spacing_edges / 2,
                                                                    spacing_edges)]
    drift = drift_basis(index, first, last, knots)
    steps = (index[:, None] >= after[None, :]).astype(float)
    basis = np.hstack([drift, steps])
    (solution, *_) = np.linalg.lstsq(basis[used], edges[used], rcond=None)
    residual = edges[used] - basis[used] @ solution
    smooth = drift @ solution[: drift.shape[1]]
    jumps = solution[drift.shape[1]:]

    # each slot's phase against the edge before it, drift and earlier steps included
    local = smooth[after] - smooth[after - 1]
    previous = smooth[after - 1] + np.concatenate([[0.0], np.cumsum(jumps)[:-1]])
    phases = 2 * np.pi * (centres - previous) / local
    if np.any(phases < -0.1) or np.any(phases > 2 * np.pi + 0.1):
        raise ValueError("a slot's phase falls outside its cycle, so the edges were miscounted")
    phases = np.mod(phases, 2 * np.pi)
    shifts = -2 * np.pi * jumps / local
    return phases, shifts, float(2 * np.pi * np.sqrt(np.mean(residual ** 2)) / cycle)


def fourier_fit(phases, values, harmonics=ISF_HARMONICS, odd=False, extra=None):
    """Least-squares Fourier series of values(phase); odd keeps odd harmonics and no mean.

    extra adds columns that are fitted beside the series but left out of the curve. Returns the
    curve as a callable, the extra columns' coefficients and the rms residual.
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    extra = np.zeros((phases.size, 0)) if extra is None else np.asarray(extra, dtype=float).reshape(phases.size, -1)
    orders = [h for h in range(harmonics + 1) if not odd or h % 2 == 1]
    columns = 2 * len(orders) - (1 if 0 in orders else 0)
    if (phases.size < columns + extra.shape[1] + 1 or phases.shape != values.shape
            or not np.all(np.isfinite(values))):
        raise ValueError(f"{phases.size} points cannot fit {columns + extra.shape[1]} terms")

    def basis(x):
        x = np.asarray(x, dtype=float)
        parts = []
        for h in orders:
            if h == 0:
                parts.append(np.ones_like(x))
            else:
                parts += [np.cos(h * x), np.sin(h * x)]
        return np.column_stack(parts)

    full = np.hstack([basis(phases), extra])
    coefficients, *_ = np.linalg.lstsq(full, values, rcond=1e-9)
    residual = float(np.sqrt(np.mean((values - full @ coefficients) ** 2)))
    series = coefficients[:columns]
    return (lambda x: basis(np.atleast_1d(x)) @ series), coefficients[columns:], residual


def isf_curves(phases, shifts, sites, signs, charge=KICK_CHARGE):
    """ISF (rad/C) of each site as a callable of the phase, with each site's figures of agreement.

    Each site's shifts per charge are fitted with the sign of each kick as one more column, so
    that a shift common to kicks of either sign (a drift's, or an even-order response) comes out
    as a step (rad) of its own and stays out of the curve. The scatter (rad/C rms) is what the
    fit leaves. The tank sites are odd about half a cycle, because a differential kick half a
    cycle later is the same kick reversed.
    """
    curves, common, scatter = {}, {}, {}
    sites = np.asarray(sites, dtype=object)
    for site in sorted(set(sites)):
        chosen = sites == site
        x = np.asarray(phases, dtype=float)[chosen]
        sign = np.asarray(signs, dtype=float)[chosen]
        p = np.asarray(shifts, dtype=float)[chosen] / (sign * charge)
        if site.startswith("tank"):
            curves[site], (offset,), scatter[site] = fourier_fit(
                np.concatenate([x, x + np.pi]), np.concatenate([p, -p]), odd=True, extra=np.concatenate([sign, -sign]))
        else:
            curves[site], (offset,), scatter[site] = fourier_fit(x, p, extra=sign)
        common[site] = float(offset * charge)
    return curves, common, scatter


def read_isf(edges, plan, period, charge=KICK_CHARGE):
    """ISF of every site from the edges of one kicked run, and the figures that vouch for it.

    Fails when the run cannot give a sensitivity: an oscillator whose own phase the drift fit
    does not follow, a step read where no kick was, a site whose kicks of either sign share a step,
    a site whose curve misses much of its kicks, or a site whose sensitivity is mostly one constant.
    """
    phases, shifts, residual = phase_steps(edges, [time for _, time, _ in plan], period)
    kicked = np.array([site is not None for site, _, _ in plan])
    if not kicked.any():
        raise ValueError("the plan holds no kick")
    if kicked.all():
        raise ValueError("the plan holds no empty slot")
    typical = float(np.sqrt(np.mean(shifts[kicked] ** 2)))
    pulse = float(np.mean(shifts[~kicked]))
    largest_empty = float(np.max(np.abs(shifts[~kicked] - pulse)))
    figures = {"residual": residual, "typical": typical, "empty": largest_empty, "pulse": pulse}
    if typical < MIN_STEP_RAD:
        raise ValueError(f"the kicks move the phase by {typical * 1e3:.4f} mrad rms, so they did not reach the tank")

    # The steps of the kicks must stand well clear of what the oscillator does unkicked.
    if residual > MAX_RESIDUAL_SHARE * typical:
        raise ValueError(f"the phase of the run strays {residual * 1e3:.3f} mrad rms from its drift fit, against "
                         f"steps of {typical * 1e3:.3f} mrad rms, so it is not steady enough to read")
    if largest_empty > MAX_EMPTY_SHARE * typical:
        raise ValueError(f"an empty slot reads a step {largest_empty * 1e3:.3f} mrad off the empty slots' mean "
                         f"against kicked steps of {typical * 1e3:.3f} mrad rms, so the drift reads as steps")

    sites = [site for site, _, _ in plan if site is not None]
    signs = [sign for site, _, sign in plan if site is not None]
    curves, common, scatter = isf_curves(phases[kicked], shifts[kicked], sites, signs, charge)
    figures["common"], figures["scatter"] = common, scatter
    floor = max(residual, largest_empty)
    grid = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    for site, curve in curves.items():
        values = curve(grid)
        rms, mean = float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))
        step = rms * charge

        # A site at the fit's own noise floor has no shape to judge and adds nothing.
        if step < FLOOR_FACTOR * floor:
            continue
        if abs(common[site] - pulse) > MAX_COMMON_SHARE * step:
            raise ValueError(f"the kicks at {site} of either sign disagree: they share a step of "
                             f"{common[site] * 1e3:.3f} mrad, where the empty pulses read {pulse * 1e3:.3f} mrad, "
                             f"against {step * 1e3:.3f} mrad rms of their own")
        if scatter[site] > MAX_SCATTER_SHARE * rms:
            raise ValueError(f"the kicks at {site} scatter {scatter[site] * 1e-12:.3g} rad/pC rms about a curve of "
                             f"{rms * 1e-12:.3g} rad/pC rms")
        if abs(mean) > MAX_MEAN_SHARE * rms:
            raise ValueError(f"the sensitivity at {site} is mostly one constant ({mean * 1e-12:.3g} rad/pC mean, "
                             f"{rms * 1e-12:.3g} rad/pC rms), which a node swinging about its level does not give")
    return curves, phases, shifts, figures


def oscillator_isf(header, netlist, folder, band, vtune, frequency):
    """One transient of the oscillator at vtune with charge kicks: ISF of each site and the bias waveforms."""
    period = 1 / frequency
    plan = kick_plan(period)
    stop = plan[-1][1] + (KICK_SPACING + 0.5) * period
    setup = osc.Setup(header, netlist, folder)
    text = setup.deck(f"oscillator impulse sensitivity, band {band}", band, f"{vtune:.4f}", stop,
                      extra_vectors=[f"v({node})" for node in GATE_NODES], step=KICK_STEP)
    marker = ".option method=trap"
    if marker not in text:
        raise BenchError("the oscillator deck has no options line to place the kicks before")
    text = text.replace(marker, "* charge kicks\n" + "\n".join(kick_lines(plan)) + "\n" + marker, 1)
    try:
        place = osc.run(folder, "isf", text)
        data = setup.wave(place, GATE_NODES)
    except (osc.BenchError, ValueError) as problem:
        raise BenchError(f"impulse sensitivity: {problem}") from None
    t = data["time"]
    edges = crossings(t, data["x1.a_p"] - data["x1.a_n"], 0.0, "rise")
    edges = edges[edges > osc.REST_START]
    try:
        curves, phases, shifts, figures = read_isf(edges, plan, period)
    except ValueError as problem:
        raise BenchError(f"impulse sensitivity: {problem}") from None
    kicked = np.array([site is not None for site, _, _ in plan])
    sites = [site for site, _, _ in plan if site is not None]
    figures["empty_steps"] = shifts[~kicked]
    phases, shifts = phases[kicked], shifts[kicked]

    # bias waveforms over the last whole cycle before the first kick
    first = plan[0][1]
    before = edges[edges < first - period]
    if before.size < 2:
        raise BenchError("no whole cycle before the first kick")
    cycle = float(np.mean(np.diff(before[-4:])))
    instants = before[-1] - cycle + cycle * np.arange(BIAS_INSTANTS) / BIAS_INSTANTS
    waves = {name: np.interp(instants, t, data[name]) for name in
             {"x1.ta_p", "x1.ta_n", "x1.tb_p", "x1.tb_n", "x1.xcore.sa", "x1.xcore.sb", *GATE_NODES}}
    centre_taps = (float(np.mean(data["x1.ct_a"][t > osc.REST_START])), float(np.mean(data["x1.ct_b"][t > osc.REST_START])))
    return {"phases": phases, "shifts": shifts, "sites": sites, "curves": curves, "figures": figures, "instants": instants,
            "bias_phases": 2 * np.pi * np.arange(BIAS_INSTANTS) / BIAS_INSTANTS, "waves": waves,
            "centre_taps": centre_taps, "period": cycle}


# oscillator: device noise at bias points of the cycle

def switching_noise_deck(header, netlist, isf):
    """Every switching device at every bias instant, each a copy with its gate network and a probe at its drain."""
    cells = subcircuits(Path(netlist).read_text(errors="replace"))
    if "osc_core" not in cells:
        raise BenchError("osc_core not found in the netlist")
    core = cells["osc_core"]
    lines = [f"switching devices of the oscillator at {BIAS_INSTANTS} instants", f".include {header}",
             f".include {netlist}", ""]
    analyses = []
    waves = isf["waves"]
    for name, drain, gate, source, resistor, coupling, _, _ in SWITCHING_DEVICES:
        for instant in range(BIAS_INSTANTS):
            tag = f"{name}_{instant}"
            d, g, s, b = f"d_{tag}", f"g_{tag}", f"s_{tag}", f"b_{tag}"
            volts = {key: waves[node][instant] for key, node in (("d", drain), ("g", gate), ("s", source))}
            gate_net = {"xm1a": "gap", "xm2a": "gan", "xm1b": "gbp", "xm2b": "gbn"}[name]
            drain_net = {"xm1a": "ta_p", "xm2a": "ta_n", "xm1b": "tb_p", "xm2b": "tb_n"}[name]
            source_net = {"a": "sa", "b": "sb"}[name[-1]]
            driven = {net: "0" for net in element_nets_of(core, coupling) if net != gate_net}
            lines += [
                f"* {name} at instant {instant}",
                f"vd_{tag} dd_{tag} 0 {volts['d']:.5f}",
                f"ld_{tag} dd_{tag} {d} {HOLD_HENRY}",
                f"ip_{tag} 0 {d} dc 0 ac 1",
                f"vs_{tag} {s} 0 {volts['s']:.5f}",
                f"vg_{tag} {b} 0 {volts['g']:.5f}",
                device_line(core, name, {drain_net: d, gate_net: g, source_net: s, "vss": "0", "#suffix": tag}),
                device_line(core, resistor, {"vgf": b, gate_net: g, "vss": "0", "#suffix": tag}),
                device_line(core, coupling, {**driven, gate_net: g, "#suffix": tag}),
            ]
            analyses.append((tag, d))
    lines += ["", ".control", "set num_threads=1", "op"]
    for index, (tag, node) in enumerate(analyses):
        lines += [f"noise v({node}) ip_{tag} dec 5 1k 20g",
                  f"wrdata noise_{tag}.txt noise{2 * index + 1}.inoise_spectrum noise{2 * index + 1}.onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", analyses


def switching_noise(header, netlist, folder, isf, carrier, grid):
    """White density at the carrier and slow density on grid of each device at each instant."""
    text, analyses = switching_noise_deck(header, netlist, isf)
    place = run(folder, "switching_noise", text)
    result = {}
    for tag, _ in analyses:
        frequency, current, _ = read_noise(place / f"noise_{tag}.txt")
        white = float(log_interp(carrier, frequency, current))
        slow = np.maximum(log_interp(grid, frequency, current) - white, 0.0)
        slow[grid > carrier / 4] = 0.0
        name, instant = tag.rsplit("_", 1)
        result.setdefault(name, {"white": np.zeros(BIAS_INSTANTS), "slow": np.zeros((BIAS_INSTANTS, grid.size))})
        result[name]["white"][int(instant)] = white
        result[name]["slow"][int(instant)] = slow
    return result


def tank_noise(header, netlist, folder, band, centre_taps, vtune, carrier, vdd):
    """Thermal noise current across each core's outer ends from the coils, the bank and the varactor networks.

    Each core is probed in a copy of its own, with the centre taps held at their running level,
    so that only one probe drives each copy.
    """
    cells = subcircuits(Path(netlist).read_text(errors="replace"))
    if "osc_core" not in cells:
        raise BenchError("osc_core not found in the netlist")
    mode, bank = band >> 3, band & 7
    lines = ["coils, bank and varactors, noise across each core", f".include {header}", f".include {netlist}", "",
             f"vsupply vdda 0 {vdd:.4f}", f"vmode mode 0 {vdd * mode:.4f}", f"vtune vtune 0 {vtune:.4f}"]
    lines += [f"vbank{k} bank{k} 0 {vdd * ((bank >> k) & 1):.4f}" for k in range(3)]
    for copy in ("a", "b"):
        lines += [
            f"xcoila_{copy} a_p_{copy} a_n_{copy} ta_p_{copy} ta_n_{copy} ct_a_{copy} coil_a",
            f"xcoilb_{copy} b_p_{copy} b_n_{copy} tb_p_{copy} tb_n_{copy} ct_b_{copy} coil_b",
            f"xbank_{copy} a_p_{copy} a_n_{copy} b_p_{copy} b_n_{copy} mode bank0 bank1 bank2 vdda 0 osc_bank",
            f"vcta_{copy} ct_a_{copy} 0 {centre_taps[0]:.4f}",
            f"vctb_{copy} ct_b_{copy} 0 {centre_taps[1]:.4f}",
        ]
        for core, bias, tap, gate_p, gate_n, tank_p, tank_n, instances in VARACTOR_NETWORKS:
            nets = {name: f"{name}_{copy}" for name in (bias, tap, gate_p, gate_n, tank_p, tank_n)}
            nets.update({"vtune": "vtune", "vdda": "vdda", "vss": "0", "#suffix": copy})
            lines += [device_line(cells["osc_core"], name, nets) for name in instances]
    lines += ["ip_a a_n_a a_p_a dc 0 ac 1", "ip_b b_n_b b_p_b dc 0 ac 1", "",
              ".control", "set num_threads=1", "op",
              f"noise v(a_p_a, a_n_a) ip_a lin 3 {0.99 * carrier:.6g} {1.01 * carrier:.6g}",
              "wrdata tank_a.txt noise1.inoise_spectrum noise1.onoise_spectrum",
              f"noise v(b_p_b, b_n_b) ip_b lin 3 {0.99 * carrier:.6g} {1.01 * carrier:.6g}",
              "wrdata tank_b.txt noise3.inoise_spectrum noise3.onoise_spectrum",
              ".endc", ".end"]
    place = run(folder, "tank_noise", "\n".join(lines) + "\n")
    densities = {}
    for copy in ("a", "b"):
        frequency, current, _ = read_noise(place / f"tank_{copy}.txt")
        densities[copy] = float(log_interp(carrier, frequency, current))
    return densities


def varactor_bias_noise(header, netlist, folder, centre_taps, vtune, grid):
    """Noise at the varactors' own terminals from their bias network, as an equivalent noise at vtune (V^2/Hz).

    The bias resistors and their filters of osc_core are copied with the tank nodes on their
    centre taps, which the coils tie them to at offset frequencies. Each varactor is given a
    share of Kvco in proportion to its size, and the two of a core add coherently for the part
    that the core's common bias level carries.
    """
    cells = subcircuits(Path(netlist).read_text(errors="replace"))
    if "osc_core" not in cells:
        raise BenchError("osc_core not found in the netlist")
    core = cells["osc_core"]
    sizes = {}
    for words in core["lines"]:
        for word in words:
            if word.lower().startswith("vm=") and words[0].lower() in ("xvap", "xvan", "xvbp", "xvbn"):
                sizes[words[0].lower()] = float(word.split("=")[1])
    if len(sizes) != 4:
        raise BenchError("the four varactors of osc_core were not found with their sizes")
    lines = ["varactor bias network of the oscillator", f".include {header}", f".include {netlist}", "",
             "vsupply vdda 0 {vdd}", f"vtune vtune 0 dc {vtune:.4f} ac 1"]
    for (copy, bias, tap, gate_p, gate_n, tank_p, tank_n, instances), level in zip(VARACTOR_NETWORKS, centre_taps):
        nets = {bias: bias, tap: tap, gate_p: gate_p, gate_n: gate_n, tank_p: tap, tank_n: tap, "vtune": "vtune",
                "vdda": "vdda", "vss": "0", "#suffix": "n"}
        lines.append(f"vtap_{copy} {tap} 0 {level:.4f}")
        lines += [device_line(core, name, nets) for name in instances]
    analyses = ["v(ga_p)", "v(ga_p, ga_n)", "v(gb_p)", "v(gb_p, gb_n)"]
    lines += ["", ".control", "set num_threads=1", "op"]
    for index, output in enumerate(analyses):
        lines += [f"noise {output} vtune {PUMP_NOISE_SWEEP}",
                  f"wrdata varactor_{index}.txt noise{2 * index + 1}.inoise_spectrum noise{2 * index + 1}.onoise_spectrum"]
    lines += [".endc", ".end"]
    place = run(folder, "varactor_noise", "\n".join(lines) + "\n")
    densities = []
    for index in range(len(analyses)):
        frequency, _, voltage = read_noise(place / f"varactor_{index}.txt")
        densities.append(log_interp(grid, frequency, voltage))
    total = sum(sizes.values())
    share_a = sizes["xvap"] / total
    share_b = sizes["xvbp"] / total
    summed_a = np.maximum(4 * densities[0] - densities[1], 0.0)
    summed_b = np.maximum(4 * densities[2] - densities[3], 0.0)
    return share_a ** 2 * summed_a + share_b ** 2 * summed_b


def oscillator_sources(isf, devices, tank, grid):
    """Free-running phase noise of each oscillator source on grid."""
    curves = isf["curves"]
    phases = isf["bias_phases"]
    sources = {}
    for name, *_, site, shift in SWITCHING_DEVICES:
        sensitivity = curves[site](phases + shift * np.pi)
        sources[f"osc_{name}"] = noise.isf_phase_psd(grid, sensitivity, devices[name]["white"], devices[name]["slow"])
    for copy in ("a", "b"):
        sensitivity = curves[f"tank_{copy}"](phases)
        sources[f"osc_tank_{copy}"] = noise.isf_phase_psd(grid, sensitivity, np.full(phases.size, tank[copy]))
    return sources


# pump and detector

def pump_noise_deck(header, netlist, code, vtune):
    controls = [f"vtrim{bit} trim{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(4)]
    return "\n".join([
        f"pump with UP and DN on at {vtune:.3f} V, trim {code}",
        f".include {header}",
        f".include {netlist}",
        "vsupply vdda 0 {vdd}",
        "ibias vdda ib 20u",
        "vup up 0 {vdd}",
        "vupb upb 0 0",
        "vdn dn 0 {vdd}",
        "vdnb dnb 0 0",
        "vhold hold 0 0",
        "vpreset preset 0 0",
        *controls,
        "xcp vdda 0 up upb dn dnb trim0 trim1 trim2 trim3 preset hold out ib cp",
        "* hold the output at vtune through a noiseless coil, open above 1 kHz",
        "lpark out park 1e6",
        f"vpark park 0 {vtune:.4f}",
        "iprobe 0 out dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "op",
        f"noise v(out) iprobe {PUMP_NOISE_SWEEP}",
        "wrdata pump_noise.txt noise1.inoise_spectrum noise1.onoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n"


def pump_noise(header, netlist, folder, code, vtune):
    """Output noise current density (A^2/Hz) of the pump with both sides on, and its white level."""
    place = run(folder, "pump_noise", pump_noise_deck(header, netlist, code, vtune))
    frequency, current, _ = read_noise(place / "pump_noise.txt")
    band = (frequency >= PUMP_WHITE_BAND[0]) & (frequency <= PUMP_WHITE_BAND[1])
    if np.count_nonzero(band) < 3:
        raise BenchError("the pump's noise sweep misses its white band")
    return frequency, current, float(np.median(current[band]))


def on_time_deck(header, netlist, fref, code, vtune):
    period = 1 / fref
    controls = [f"vtrim{bit} trim{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(4)]
    edge = 50e-12
    pulse = f"pulse(0 {{vdd}} {period / 4:.4e} {edge:.3g} {edge:.3g} {period / 2 - edge:.4e} {period:.4e})"
    return "\n".join([
        "detector in lock, reference and divided clock in phase",
        f".include {header}",
        f".include {netlist}",
        "vsupply vdda 0 {vdd}",
        "vdigital vddd 0 {vdd}",
        "ibias vdda ib 20u",
        f"vref source 0 {pulse}",
        f"rref source ref_in {SOURCE_RESISTANCE}",
        f"vdiv div 0 {pulse}",
        "vhold hold 0 0",
        "vpreset preset 0 0",
        *controls,
        "xpfd vddd 0 ref_in div up upb dn dnb early pfd",
        "xcp vdda 0 up upb dn dnb trim0 trim1 trim2 trim3 preset hold out ib cp",
        "lpark out park 1e6",
        f"vpark park 0 {vtune:.4f}",
        ".control",
        "set num_threads=1",
        f"tran 1p {1.6 * period:.4e} 0 20p",
        "wrdata pulses.txt v(up) v(dn)",
        ".endc",
        ".end",
    ]) + "\n"


def pulse_widths(t, signal, level):
    """Width of every whole high pulse of signal at level."""
    rises = crossings(t, signal, level, "rise")
    falls = crossings(t, signal, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError("no whole pulse")
    return np.array(widths)


def on_time(header, netlist, folder, fref, code, vtune, vdd):
    """Time per reference cycle in which UP and DN are both on in lock, mean of the last pulses."""
    place = run(folder, "on_time", on_time_deck(header, netlist, fref, code, vtune))
    try:
        data = read_wrdata(place / "pulses.txt", ["up", "dn"])
        up = pulse_widths(data["time"], data["up"], vdd / 2)
        dn = pulse_widths(data["time"], data["dn"], vdd / 2)
    except ValueError as problem:
        raise BenchError(f"detector pulses: {problem}") from None
    return 0.5 * (up[-1] + dn[-1])


# edge jitter of CMOS stages

class Stage:
    """One switching node: the cell holding it, fixed levels on the cell's nets, and loads."""

    def __init__(self, block, label, cell, nets, node, levels=None, holds=None, loads=(), count=1):
        self.block, self.label, self.cell, self.count = block, label, cell, count
        self.nets, self.node = nets, node
        self.levels, self.holds, self.loads = levels or {}, holds or {}, loads


def edge_stages():
    """Nodes of the reference, divider and output paths, each on the edge that the detector or the serializer uses."""
    high, low = "vdda", "0"
    buffer_ports = {"vgnd": low, "vnb": low, "vpb": high, "vpwr": high}
    flop_load = "{node} vdda vdda 0 0 vdda vdda {tag}_q sky130_fd_sc_hd__dfrtp_1"
    stages = []

    # reference buffer, A from the 50 ohm source
    for block, source in (("reference", "50"), ("divider", None)):
        stages.append(Stage(block, f"{block} buffer input stage", "sky130_fd_sc_hd__clkbuf_2",
                            dict(buffer_ports, a="{tag}_a", x="{tag}_x"), "a_27_47#",
                            levels={"a": "vdda"}, loads=[flop_load.replace("{node}", "{tag}_x")]))
        stages.append(Stage(block, f"{block} buffer output stage", "sky130_fd_sc_hd__clkbuf_2",
                            dict(buffer_ports, a="{tag}_a", x="{tag}_x"), "x",
                            levels={"a": "vdda"}, loads=[flop_load.replace("{node}", "{tag}_x")]))
        if source:
            for stage in stages[-2:]:
                stage.source = source

    # detector drivers into the pump's switches; the DN drivers copy the UP drivers, so one copy counts twice
    inverter_ports = dict(buffer_ports, a="{tag}_a", y="{tag}_y")
    stages.append(Stage("detector", "UP and DN drivers, first inverter", "sky130_fd_sc_hd__clkinv_1",
                        inverter_ports, "y", levels={"a": "vdda"},
                        loads=["{tag}_y 0 0 vdda vdda {tag}_next sky130_fd_sc_hd__clkinv_4"], count=2))
    stages.append(Stage("detector", "UP and DN drivers, second inverter", "sky130_fd_sc_hd__clkinv_4",
                        inverter_ports, "y", levels={"a": "0"}, count=2,
                        loads=["{tag}_y 0 0 vdda vdda {tag}_late sky130_fd_sc_hd__dlygate4sd3_1",
                               "{tag}_y vdda 0 0 vdda vdda {tag}_q sky130_fd_sc_hd__dfxtp_1"]))

    # TSPC stages, out rising: outb discharges through the clocked stack, then the output inverter
    tspc_ports = {"vdda": high, "vss": low, "clk": "{tag}_clk", "out": "{tag}_out", "outb": "{tag}_outb",
                  "rst": low}
    # the first three stages see the same load, so one copy stands for them
    for label, count, load in (("TSPC 1 to 3", 3, ["vdda 0 {tag}_out {tag}_next {tag}_nextb 0 div_tspc"]),
                               ("TSPC 4", 1, ["{tag}_out 0 0 vdda vdda {tag}_pfd sky130_fd_sc_hd__clkbuf_2"])):
        stages.append(Stage("divider", f"{label} evaluation", "div_tspc", tspc_ports, "outb",
                            levels={"clk": "vdda"}, holds={"y": "vdda", "x": "0"}, loads=load, count=count))
        stages.append(Stage("divider", f"{label} output", "div_tspc", tspc_ports, "out",
                            levels={"clk": "vdda"}, holds={"outb": "0", "y": "vdda", "x": "vdda"}, loads=load,
                            count=count))

    # converters: the divider's into the first TSPC, the output buffer's into the serializer
    converter_ports = {"vdda": high, "vss": low, "in_p": "{tag}_in_p", "in_n": "{tag}_in_n",
                       "out_p": "{tag}_out_p", "out_n": "{tag}_out_n", "ibias": "{tag}_ib"}
    converter_loads = {
        "divider": ["vdda 0 {tag}_out_p {tag}_t {tag}_tb 0 div_tspc", "vdda 0 {tag}_out_n {tag}_u {tag}_ub 0 div_tspc"],
        "output": ["0 vdda {tag}_out_p {tag}_out_n serializer_load"],
    }
    for block in ("divider", "output"):
        stages.append(Stage(block, "converter first inverter", "cml2cmos", converter_ports, "b_p",
                            holds={"in_p": "mid", "in_n": "mid", "a_p": "0", "a_n": "vdda"},
                            loads=converter_loads[block]))
        stages.append(Stage(block, "converter second inverter", "cml2cmos", converter_ports, "c_p",
                            holds={"in_p": "mid", "in_n": "mid", "b_p": "vdda", "b_n": "0", "c_n": "mid"},
                            loads=converter_loads[block]))
        stages.append(Stage(block, "converter output driver", "cml2cmos", converter_ports, "out_p",
                            holds={"in_p": "mid", "in_n": "mid", "c_p": "0", "c_n": "vdda", "b_p": "vdda", "b_n": "0"},
                            loads=converter_loads[block]))
    return stages


def edge_deck(header, netlist, stages):
    """Every stage as its own copy, its node held at mid-supply through a noiseless coil and probed."""
    cells = subcircuits(Path(netlist).read_text(errors="replace"))
    definitions, order = {}, {}
    for stage in stages:
        key = stage.cell.lower()
        if key not in cells:
            raise BenchError(f"{stage.cell} not found in the netlist")
        if key not in definitions:
            definitions[key], order[key] = opened(cells[key])
    lines = ["edge stages held at their switching point", f".include {header}", f".include {netlist}",
             *definitions.values(), "", "vsupply vdda 0 {vdd}", "vmid mid 0 {vdd/2}"]
    nodes = []
    for index, stage in enumerate(stages):
        tag = f"e{index}"
        ports = order[stage.cell.lower()]
        lower = [net.lower() for net in ports]
        nets = {name: value.format(tag=tag) for name, value in stage.nets.items()}
        connection = [nets.get(key, f"{tag}_{key.replace('#', '')}") for key in lower]

        def net_of(name):
            if name.lower() not in lower:
                raise BenchError(f"{stage.cell} has no net {name}")
            return connection[lower.index(name.lower())]

        node = net_of(stage.node)
        nodes.append(node)
        lines.append(f"* {stage.block}: {stage.label}")
        lines.append(f"x{tag} " + " ".join(connection) + f" {cells[stage.cell.lower()]['name']}_open")

        # tie inputs, through the source resistance where there is one, and hold dynamic nodes
        resistor = getattr(stage, "source", None)
        for net, level in stage.levels.items():
            if resistor:
                lines.append(f"r{tag}_{net} {level} {net_of(net)} {resistor}")
            else:
                lines.append(f"v{tag}_{net} {net_of(net)} {level} 0")
        for number, (net, level) in enumerate(stage.holds.items()):
            lines.append(f"l{tag}_h{number} {net_of(net)} {level} {HOLD_HENRY}")
        if "ibias" in lower:
            lines.append(f"i{tag}_bias vdda {net_of('ibias')} 20u")
        for number, load in enumerate(stage.loads):
            lines.append(f"x{tag}_load{number} " + load.format(tag=tag))
        lines += [f"vm{tag} {tag}_hold mid 0", f"l{tag} {node} {tag}_hold {HOLD_HENRY}",
                  f"ip{tag} 0 {node} dc 0 ac 1"]
    lines += ["", ".control", "set num_threads=1", "op"]
    lines += [f"let current{index} = abs(i(vme{index}))" for index in range(len(stages))]
    lines += ["print " + " ".join(f"current{index}" for index in range(len(stages))) + " > currents.txt"]
    for index, node in enumerate(nodes):
        lines += [f"noise v({node}) ipe{index} {EDGE_SWEEP}",
                  f"wrdata edge_{index}.txt noise{2 * index + 1}.inoise_spectrum noise{2 * index + 1}.onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_jitter(frequency, current_psd, output_psd, current, swing):
    """rms edge jitter (s) of a node that integrates its driver's current through the transition.

    The node's capacitance comes from its impedance at EDGE_CAPACITANCE_HZ, the time to reach
    mid-swing from C swing / 2 I, and the noise current integrated over that time gives
    sigma_t^2 = S_i T / (2 I^2) (McNeill, Jitter in ring oscillators).
    """
    if not current > 0 or not swing > 0:
        raise ValueError("current and swing must be positive")
    impedance = np.sqrt(output_psd / current_psd)
    capacitance = 1 / (2 * np.pi * EDGE_CAPACITANCE_HZ * float(log_interp(EDGE_CAPACITANCE_HZ, frequency, impedance)))
    transition = capacitance * swing / (2 * current)
    density = float(log_interp(1 / (2 * np.pi * transition), frequency, current_psd))
    return math.sqrt(density * transition / (2 * current ** 2)), capacitance, transition


def edge_jitter(header, netlist, folder, vdd):
    """Edge jitter of each stage and of each block, root sum of squares of its stages."""
    stages = edge_stages()
    place = run(folder, "edges", edge_deck(header, netlist, stages))
    currents = read_values(place / "currents.txt", [f"current{index}" for index in range(len(stages))])
    results, blocks = [], {}
    for index, stage in enumerate(stages):
        frequency, current_psd, output_psd = read_noise(place / f"edge_{index}.txt")
        try:
            sigma, capacitance, transition = stage_jitter(frequency, current_psd, output_psd,
                                                          currents[f"current{index}"], vdd)
        except ValueError as problem:
            raise BenchError(f"{stage.block}, {stage.label}: {problem}") from None
        results.append({"block": stage.block, "label": stage.label, "jitter": sigma, "capacitance": capacitance,
                        "transition": transition, "current": currents[f"current{index}"], "count": stage.count})
        blocks[stage.block] = math.hypot(blocks.get(stage.block, 0.0), math.sqrt(stage.count) * sigma)
    return results, blocks


# the estimate

def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(value) + 273.15
    except (TypeError, ValueError):
        raise BenchError("SIGNOFF_TEMP is unset or not a number") from None


def zero_branch_first(params):
    """Loop parameters with R1-C1 as the series branch of larger capacitance.

    The filter fit sees two series RC branches on the pump node, R1-C1 and the servo's sense
    branch, and the impedance does not tell them apart, so a fit can return them swapped.
    """
    if params.cs <= params.c1:
        return params
    values = dict(params.__dict__)
    values.update(r1=params.rs, c1=params.cs, rs=params.r1, cs=params.c1)
    return linear.LoopParameters(**values)


def jitter_estimate(header, netlist, folder, vdd, row):
    """Phase noise of every source at one lock point, referred to the output and integrated."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = zero_branch_first(linear.LoopParameters(**row["params"]))
    carrier = params.n * params.fref
    grid = noise.offset_grid()
    kelvin = temperature()

    say(f"noise: oscillator impulse sensitivity, band {row['band']} at {row['vtune']:.3f} V")
    isf = oscillator_isf(header, netlist, folder, row["band"], row["vtune"], carrier)
    checks = isf["figures"]
    say(f"noise: ISF steps {checks['typical'] * 1e3:.3f} mrad rms, drift fit residual {checks['residual'] * 1e3:.4f} mrad "
        f"rms, empty slots " + " ".join(f"{step * 1e3:+.4f}" for step in checks["empty_steps"]) + " mrad")
    for site, curve in isf["curves"].items():
        values = curve(np.linspace(0, 2 * np.pi, 64, endpoint=False))
        say(f"noise: ISF {site} rms {np.sqrt(np.mean(values ** 2)) * 1e-12:.3g} rad/pC, "
            f"mean {np.mean(values) * 1e-12:.3g} rad/pC, kicks about the curve {checks['scatter'][site] * 1e-12:.3g} "
            f"rad/pC rms, step common to either sign {checks['common'][site] * 1e3:+.4f} mrad")

    say("noise: switching devices at 16 instants of the cycle")
    devices = switching_noise(header, netlist, folder, isf, carrier, grid)
    tank = tank_noise(header, netlist, folder, row["band"], isf["centre_taps"], row["vtune"], carrier, vdd)
    say(f"noise: coils, bank and varactors {np.sqrt(tank['a']) * 1e12:.2f} and {np.sqrt(tank['b']) * 1e12:.2f} pA/rtHz "
        "across cores A and B")
    oscillator = oscillator_sources(isf, devices, tank, grid)
    varactors = varactor_bias_noise(header, netlist, folder, isf["centre_taps"], row["vtune"], grid)
    say(f"noise: varactor bias network {np.sqrt(varactors[0]) * 1e9:.1f} nV/rtHz at vtune, low end")

    say(f"noise: pump with UP and DN on at trim {row['trim']}")
    frequency, pump_on, pump_white = pump_noise(header, netlist, folder, row["trim"], row["vtune"])
    width = on_time(header, netlist, folder, params.fref, row["trim"], row["vtune"], vdd)
    duty = width * params.fref
    say(f"noise: pump {np.sqrt(pump_white) * 1e12:.2f} pA/rtHz white when on, on {width * 1e12:.1f} ps a cycle")
    pump = noise.switched_current_psd(grid, log_interp(grid, frequency, pump_on), duty, pump_white)

    say("noise: edge stages of the reference, detector, divider and output paths")
    stages, edges = edge_jitter(header, netlist, folder, vdd)
    for stage in stages:
        say(f"noise: {stage['block']}, {stage['label']}: {stage['jitter'] * 1e15:.1f} fs "
            f"({stage['capacitance'] * 1e15:.1f} fF, {stage['transition'] * 1e12:.1f} ps, "
            f"{stage['current'] * 1e6:.0f} uA)")

    sources = [
        noise.Source("reference buffer", "reference", np.full(grid.size, noise.edge_phase_psd(edges["reference"], params.fref)), "reference"),
        noise.Source("detector", "reference", np.full(grid.size, noise.edge_phase_psd(edges["detector"], params.fref)), "pump"),
        noise.Source("pump", "pump", pump, "pump"),
        noise.Source("divider", "reference", np.full(grid.size, noise.edge_phase_psd(edges["divider"], params.fref)), "divider"),
        noise.Source("output buffer", "output", np.full(grid.size, noise.edge_phase_psd(edges["output"], carrier)), "output"),
    ]
    for name in ("r1", "r3"):
        sources.append(noise.Source(f"filter {name}", name, np.full(grid.size, noise.thermal_voltage_psd(getattr(params, name), kelvin)), "filter"))
    for name, psd in oscillator.items():
        sources.append(noise.Source(name, "oscillator", psd, "oscillator"))
    sources.append(noise.Source("osc_varactor_bias", "vtune", varactors, "oscillator"))
    budget = noise.output_budget(params, grid, sources, carrier)
    free = dict(oscillator)
    free["osc_varactor_bias"] = varactors * (params.kvco / grid) ** 2
    return budget, {"isf": isf, "duty": duty, "stages": stages, "edges": edges, "oscillator": free}


def plot(budget, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.8))
    for index, (block, names) in enumerate(budget.blocks.items()):
        psd = np.sum([budget.output[name] for name in names], axis=0)
        axes.semilogx(budget.frequency, noise.ssb_dbc(psd), label=f"{block}, {budget.jitter(block=block) * 1e15:.0f} fs",
                      color=f"C{index}")
    axes.semilogx(budget.frequency, noise.ssb_dbc(budget.total), "k", linewidth=2,
                  label=f"total, {budget.jitter() * 1e15:.0f} fs")
    axes.axvspan(*noise.JITTER_BAND, color="0.93", zorder=0)
    axes.set_xlim(1e3, 1e9)
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def children_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def model_jitter(header, netlist, folder, vdd, rows, figure, reference=100e6):
    """Jitter estimate at the lock point of the nominal reference, its figures and its plot."""
    start = children_cpu()
    chosen = [row for row in rows if abs(row["fref"] - reference) < 1.0]
    if len(chosen) != 1:
        raise BenchError(f"no lock point at {reference / 1e6:g} MHz for the jitter estimate")
    row = chosen[0]
    budget, details = jitter_estimate(header, netlist, Path(folder) / "noise", vdd, row)

    corner = os.environ.get("SIGNOFF_CORNER", "")
    free = np.sum(list(details["oscillator"].values()), axis=0)
    at_1mhz = float(noise.ssb_dbc(log_interp(1e6, budget.frequency, free)))
    say(f"noise: free-running oscillator {at_1mhz:.1f} dBc/Hz at 1 MHz")
    plot(budget, Path(folder) / "phase_noise.png",
         f"Phase noise by source at {corner}, band {row['band']}, estimate from .noise and the ISF")

    for name, psd in details["oscillator"].items():
        say(f"noise: {name} free-running {float(noise.ssb_dbc(log_interp(1e6, budget.frequency, psd))):.1f} dBc/Hz "
            "at 1 MHz")
    for name in budget.output:
        say(f"noise: {name} {budget.jitter(source=name) * 1e15:.1f} fs at the output")

    figure("jitter_ps", budget.jitter() * 1e12)
    for block, name in (("reference", "reference"), ("pump", "pump"), ("filter", "filter"), ("divider", "divider"),
                        ("oscillator", "osc"), ("output", "output")):
        figure(f"jitter_{name}_ps", budget.jitter(block=block) * 1e12)
    figure("osc_pn_1mhz_dbc", at_1mhz)
    figure("pump_on_ps", details["duty"] / row["fref"] * 1e12)
    figure("noise_cpu_s", children_cpu() - start)
    figure("model_cpu_s", children_cpu())
    return budget
