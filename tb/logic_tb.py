# Self-checking logic bench

import json
import math
import os
import sys
import tomllib
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from harness import Harness, Reference, check_duty, check_order, settle_time  # noqa: E402
from model import plant as plant_model, search, trim  # noqa: E402

SEARCH_WINDOW = search.logic_constant("SEARCH_WINDOW")
SEARCH_TARGET = search.logic_constant("SEARCH_TARGET")
KEEP_MAX = search.logic_constant("SEARCH_KEEP_MAX")
CAL_MISS = search.logic_constant("CAL_MISS")
MONITOR_WINDOW = 1024
TOLERANCE = 6
START_CYCLES = 64 + 128
SEARCH_CYCLES = START_CYCLES + 5 * (8 + SEARCH_WINDOW) + 8
LOCK_CYCLES = 1500
CTRL_RESET = 0x11
MANUAL = 0x13


def say(text):
    print(text, flush=True)


class Checks:
    """Named checks of one run."""

    def __init__(self, name):
        self.name = name
        self.items = []

    def check(self, label, passed, detail=""):
        passed = bool(passed)
        self.items.append({"check": label, "passed": passed, "detail": detail})
        say(f"  {'pass' if passed else 'FAIL'}: {label}{' (' + detail + ')' if detail else ''}")
        return passed

    @property
    def failures(self):
        return sum(not item["passed"] for item in self.items)


# setup

def load_plant():
    return plant_model.read_plant(os.environ.get("LOGIC_PLANT", ROOT / "tests" / "cases" / "logic_plant.toml"))


def band_counts(ladder, n, reference):
    """Ideal search count of every band at a reference frequency."""
    return [SEARCH_WINDOW * centre / (n * reference) for centre in ladder.centres]


def preset_counts(case):
    """Bands that the case places at exact counts at its reference, as {band: count}."""
    given = case.get("preset_counts", {})
    if not isinstance(given, dict):
        raise ValueError(f"preset_counts must be a table of band = count, got {given!r}")
    counts = {}
    for band, count in given.items():
        if not band.isdigit() or not 0 <= int(band) < plant_model.BANDS:
            raise ValueError(f"preset_counts names band {band!r}, outside 0 to {plant_model.BANDS - 1}")
        if isinstance(count, bool) or not isinstance(count, int) or count <= 0:
            raise ValueError(f"preset_counts gives band {band} the count {count!r}, not a positive integer")
        counts[int(band)] = count
    return counts


def place_bands(ladder, n, case):
    """The ladder with the case's preset_counts bands moved to exactly those counts at its reference."""
    counts = preset_counts(case)
    if not counts:
        return ladder
    centres = list(ladder.centres)
    for band, count in counts.items():
        centres[band] = count * n * case["reference_mhz"] * 1e6 / SEARCH_WINDOW
    return plant_model.Ladder(ladder.preset, tuple(centres), ladder.curves, ladder.shared)


def ideal_search(measured):
    """Codes in the order of their windows, and the code that the nearest rule gives on the measured counts."""
    windows = []

    def count_of(code):
        windows.append(code)
        return measured[len(windows) - 1]

    code, _ = search.search_counts(count_of, SEARCH_TARGET, KEEP_MAX)
    return windows, code


def band_bound(centres, band):
    """Largest offset of a correct search's band from the target: half its larger step and one count."""
    steps = [abs(centres[other] / centres[band] - 1) for other in (band - 1, band + 1) if 0 <= other < len(centres)]
    return max(steps) / 2 + 1 / SEARCH_TARGET


def own_step(code):
    for step, bit in ((3, 1), (2, 2), (1, 4), (0, 8)):
        if code & bit:
            return step
    return 4


def reference_of(case, **changes):
    return Reference(case["reference_mhz"] * 1e6, case["reference_duty"], **changes)


def exact(case):
    """Counts must be exact where the case asks, except where coincident edges come in mixed order."""
    return case.get("exact_counts", False) and case.get("order") != "mixed"


def counts_agree(count, expected, case, slack):
    """A count against its expected value, exactly where the case asks for it."""
    if exact(case):
        return count == expected
    return abs(count - expected) <= slack


def release_edge(deliveries, after):
    """Time of the divided edge that should release hold after the references return at after.

    The watchdog's synchronizer and its own register release hold on the third divided edge
    that samples the first reference edge of the return, which is a rising edge. A divided
    edge on the same instant samples it only when delivered after it, in a later delta cycle.
    """
    seen = 0
    found = False
    for time, kinds, together in deliveries:
        if not found:
            if time < after or "rising" not in kinds:
                continue
            found = True
            seen += "divided" in kinds and not together and kinds.index("divided") > kinds.index("rising")
        elif "divided" in kinds:
            seen += 1
        if seen == 3:
            return time
    return None


async def start(dut, case, phase, reference=None):
    """Fresh plant and harness with the logic held in reset, then released."""
    ladder, params, pump, window = load_plant()
    ladder = place_bands(ladder, params.n, case)
    plant = plant_model.Plant(ladder, params, pump, window=window, start_phase=phase)
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    dut.early.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    await Timer(1, unit="ns")
    if reference is None:
        reference = reference_of(case)
    harness = Harness(dut, plant, reference, log=say, order=case.get("order", "apart"))
    await harness.access([("read", 0)] * 2 + [("reset", 1)])
    return harness, ladder, params


def read_counts(dut):
    word = int(dut.counts.value)
    return [word >> (9 * step) & 0x1FF for step in range(5)]


# scenarios

async def search_case(dut, case, phase, checks):
    reference = case["reference_mhz"] * 1e6
    harness, ladder, params = await start(dut, case, phase)
    open_error = case.get("open_loop_error_percent")
    if open_error is not None:
        harness.plant.open_loop(open_error / 100, phase, reference)
    await harness.run_cycles(SEARCH_CYCLES + 20, until=lambda h: h.searches and not h.state["busy"])
    await harness.run_cycles(2)
    band = harness.state["band"]
    measured = read_counts(dut)
    if open_error is None:
        ideal = band_counts(ladder, params.n, reference)
    else:
        ideal = [SEARCH_WINDOW * (1 + open_error / 100)] * 16
    trials, code = ideal_search(measured)
    placed = preset_counts(case)
    say(f"  counts {measured[:len(trials)]} for trials {trials}, band {band}")

    # every count against its trial's ideal count, exactly for a band placed on a whole count
    for step, trial in enumerate(trials):
        if exact(case) or (trial in placed and case.get("order") != "mixed"):
            agrees = abs(measured[step] - ideal[trial]) < 1e-6
        elif case.get("order") == "mixed":
            agrees = abs(measured[step] - ideal[trial]) <= 1.0
        else:
            agrees = abs(measured[step] - ideal[trial]) < 1.0
        checks.check(f"count of trial {trial:04b}", agrees,
                     f"{measured[step]} against {ideal[trial]:.2f}")
    checks.check("band follows the nearest rule on the counts", band == code, f"band {band}, rule {code}")

    # the fifth count is left at 0 unless 0000 was counted again
    windows = 4 + (measured[4] != 0)
    checks.check("windows as the rule gives", windows == len(trials), f"{windows} windows, rule {len(trials)}")
    if "expected_windows" in case:
        checks.check("windows as expected", windows == case["expected_windows"],
                     f"{windows} windows, expected {case['expected_windows']}")
    if "expected_band" in case:
        checks.check("band as expected", band == case["expected_band"], f"band {band}, expected {case['expected_band']}")

    # the chosen code's own count decides the calibration error
    own = measured[own_step(band)]
    status = (await harness.access([("read", 1)]))[0]
    error = bool(status >> 3 & 1)
    checks.check("calibration done", status >> 2 & 1, f"STATUS 0x{status:02x}")
    checks.check("calibration error from the chosen code's own count", error == (abs(own - SEARCH_TARGET) >= CAL_MISS),
                 f"own count {own}, error {int(error)}")
    checks.check("calibration error as expected", error == case["calibration_error"],
                 f"expected {int(case['calibration_error'])}")
    if not case["calibration_error"] and open_error is None:
        bound = band_bound(ladder.centres, band)
        offset = ladder.centres[band] / (params.n * reference) - 1
        checks.check("chosen band within half its larger step and one count of the target", abs(offset) <= bound,
                     f"{100 * offset:+.2f}% against {100 * bound:.2f}%")

    # lock, or none where no band reaches the target
    locked = await harness.run_cycles(LOCK_CYCLES, until=lambda h: h.state["lock"])
    if case["calibration_error"]:
        checks.check("no lock without a band", not harness.lock_times)
    else:
        checks.check("lock declared", locked, f"at {harness.time * 1e6:.2f} us" if locked else "")
        error = harness.plant.last_error
        checks.check("phase error inside the window at lock", error is not None and abs(error) < 0.5e-9,
                     f"{error * 1e12:.1f} ps" if error is not None else "no pair")
    return harness


async def monitor_case(dut, case, phase, checks):
    error = case["error_percent"] / 100
    harness, _, _ = await start(dut, case, phase)
    harness.plant.open_loop(error, phase, case["reference_mhz"] * 1e6)
    await harness.access([("write", 0, MANUAL), ("write", 2, case["band"])])
    windows = case.get("windows", 3)
    await harness.run_cycles(START_CYCLES + (windows + 1) * MONITOR_WINDOW,
                             until=lambda h: len([w for w in h.windows if w[1]]) >= windows)
    valid = [window for window in harness.windows if window[1]]
    expected = MONITOR_WINDOW * (1 + error)
    checks.check(f"{windows} monitor windows", len(valid) >= windows, f"{len(valid)} seen")
    for time, _, flag, count in valid:
        checks.check(f"count at {time * 1e6:.1f} us", counts_agree(count, expected, case, 1.0),
                     f"{count} against {expected:.2f}")
        checks.check(f"flag at {time * 1e6:.1f} us", flag == case["flagged"], f"flag {int(flag)}")
    low, high = await harness.access([("read", 4), ("read", 5)])
    checks.check("MONITOR registers read the last count", valid and (high << 8 | low) == valid[-1][3],
                 f"0x{high:02x}{low:02x}")
    harness.monitor_result = valid and all(window[2] == case["flagged"] for window in valid) and len(valid) >= windows
    return harness


async def lock_first(harness, checks):
    await harness.run_cycles(SEARCH_CYCLES + LOCK_CYCLES, until=lambda h: h.state["lock"])
    return checks.check("lock declared before the event", harness.state["lock"],
                        f"at {harness.time * 1e6:.2f} us")


async def dropout_case(dut, case, phase, checks):
    start_time = case["at_us"] * 1e-6
    length = case["length_us"] * 1e-6
    reference = reference_of(case, dropouts=[(start_time, length, case["resume_phase"])])
    harness, _, _ = await start(dut, case, phase, reference)
    if not await lock_first(harness, checks):
        return harness
    await harness.run_until(start_time)
    windows = len(harness.windows)
    back = start_time + length + case["resume_phase"] / reference.frequency
    await harness.run_until(back + 5e-6)
    await harness.run_cycles(2 * MONITOR_WINDOW, until=lambda h: len(h.windows) >= windows + 2)

    raised = [time for time in harness.hold_times if start_time <= time <= back]
    checks.check("hold raised in the dropout", raised, f"at {raised[0] * 1e6:.2f} us" if raised else "")
    check_release(harness, back, checks)
    relocked = [time for time in harness.lock_times if time > back]
    lost = [time for time in harness.unlock_times if time >= start_time]
    if case.get("loses_lock", True):
        checks.check("lock lost after the dropout", lost)
        checks.check("lock returns within 5 us", relocked and relocked[0] - back <= 5e-6,
                     f"{(relocked[0] - back) * 1e6:.2f} us" if relocked else "never")
    checks.check("locked at the end", harness.state["lock"])
    checks.check("no new search", harness.searches == 1, f"{harness.searches} searches")
    after = [window for window in harness.windows[windows:]]
    checks.check("no monitor flag after the dropout", after and not any(window[2] for window in after),
                 f"{len(after)} windows")
    status = (await harness.access([("read", 1)]))[0]
    if case.get("loses_lock", True):
        checks.check("loss of lock is sticky", status >> 1 & 1, f"STATUS 0x{status:02x}")
        status = (await harness.access([("write", 0, CTRL_RESET | 0x08), ("read", 1)]))[0]
        checks.check("a CTRL write clears loss of lock", not status >> 1 & 1, f"STATUS 0x{status:02x}")
    return harness


def check_release(harness, back, checks):
    """Hold released on the third divided edge that sees the references return, and not raised again."""
    expected = release_edge(harness.deliveries, back)
    released = [time for time in harness.hold_releases if time >= back]
    passed = expected is not None and released and abs(released[0] - expected) < 1e-12
    detail = (f"at {(released[0] - back) * 1e9:.3f} ns against {(expected - back) * 1e9:.3f} ns after the return"
              if expected is not None and released else "no release" if expected is not None else "no edge")
    checks.check("hold released on the third divided edge after the references return", passed, detail)
    again = [time for time in harness.hold_times if time > back]
    checks.check("hold not raised again with the references present", not again,
                 f"{len(again)} times, first at {again[0] * 1e6:.3f} us" if again else "")


async def watchdog_case(dut, case, phase, checks):
    start_time = case["at_us"] * 1e-6
    length = case["length_us"] * 1e-6
    reference = reference_of(case, dropouts=[(start_time, length, case["resume_phase"])])
    harness, _, _ = await start(dut, case, phase, reference)
    harness.plant.open_loop(case["error_percent"] / 100, phase, reference.frequency)
    await harness.access([("write", 0, MANUAL), ("write", 2, case["band"])])
    back = start_time + length + case["resume_phase"] / reference.frequency
    await harness.run_until(back + 1e-6)
    windows = len(harness.windows)
    await harness.run_cycles(3 * MONITOR_WINDOW, until=lambda h: len(h.windows) >= windows + 2)

    raised = [time for time in harness.hold_times if start_time <= time <= back]
    checks.check("hold raised in the dropout", raised, f"at {raised[0] * 1e6:.2f} us" if raised else "")
    check_release(harness, back, checks)
    valid = [window for window in harness.windows if window[1]]
    expected = MONITOR_WINDOW * (1 + case["error_percent"] / 100)
    for time, _, flag, count in valid:
        checks.check(f"count at {time * 1e6:.1f} us", counts_agree(count, expected, case, 1.0),
                     f"{count} against {expected:.2f}")
        checks.check(f"flag at {time * 1e6:.1f} us", not flag, f"flag {int(flag)}")
    return harness


async def step_case(dut, case, phase, checks):
    at = case["at_us"] * 1e-6
    frequency = case["reference_mhz"] * 1e6
    reference = reference_of(case, steps=[(at, frequency * (1 + case["step_percent"] / 100))])
    harness, _, _ = await start(dut, case, phase, reference)
    if not await lock_first(harness, checks):
        return harness
    await harness.run_until(at)
    windows = len(harness.windows)
    await harness.run_until(at + 2e-6)
    await harness.run_cycles(2 * MONITOR_WINDOW, until=lambda h: len(h.windows) >= windows + 2)
    settled = settle_time(harness.plant.pairs, 20e-12, after=at)
    checks.check("phase error under 20 ps after the step", math.isfinite(settled),
                 f"{(settled - at) * 1e6:.2f} us after the step" if math.isfinite(settled) else "never")
    checks.check("locked at the end", harness.state["lock"])
    checks.check("no new search", harness.searches == 1, f"{harness.searches} searches")
    after = harness.windows[windows:]
    checks.check("no monitor flag after the step", after and not any(window[2] for window in after),
                 f"{len(after)} windows")
    return harness


async def slip_case(dut, case, phase, checks):
    harness, _, _ = await start(dut, case, phase)
    await harness.access([("write", 0, MANUAL), ("write", 2, case["band"])])
    cycles = case["cycles"]
    await harness.run_cycles(cycles)
    slipped = harness.plant.divided_edges - (harness.cycles - START_CYCLES)
    checks.check("the divided clock slips cycles", slipped >= 2, f"{slipped} divided edges more than reference edges")
    checks.check("never declared locked", not harness.lock_times,
                 f"lock at {harness.lock_times[0] * 1e6:.2f} us" if harness.lock_times else "")
    return harness


async def reset_case(dut, case, phase, checks):
    harness, _, _ = await start(dut, case, phase)
    await harness.run_until(case["at_us"] * 1e-6)
    checks.check("search running at the reset", harness.state["busy"])
    await harness.access([("reset", 0), ("read", 0)])
    state = harness.state
    table = trim.read_table(ROOT / "rtl" / "fogel_pkg.sv")
    checks.check("outputs at reset values", not state["bias_en"] and not state["osc_en"] and state["preset"]
                 and not state["lock"] and state["band"] == 0 and state["trim"] == table[0] and not state["busy"],
                 str({key: state[key] for key in ("bias_en", "osc_en", "preset", "lock", "band", "trim", "busy")}))
    await harness.access([("read", 0)] * 3 + [("reset", 1)])
    searches = harness.searches
    await harness.run_cycles(SEARCH_CYCLES + LOCK_CYCLES, until=lambda h: h.state["lock"])
    measured = read_counts(dut)
    _, code = ideal_search(measured)
    checks.check("a new search after the reset", harness.searches == searches + 1, f"{harness.searches} in all")
    checks.check("band follows the nearest rule", harness.state["band"] == code, f"band {harness.state['band']}")
    checks.check("lock after the reset", harness.state["lock"])
    return harness


async def register_case(dut, case, phase, checks):
    harness, _, _ = await start(dut, case, phase)
    if not await lock_first(harness, checks):
        return harness
    await harness.run_cycles(2 * MONITOR_WINDOW, until=lambda h: any(window[1] for window in h.windows))
    band = harness.state["band"]
    table = trim.read_table(ROOT / "rtl" / "fogel_pkg.sv")

    # reset values and status
    values = await harness.access([("read", address) for address in range(16)])
    checks.check("CTRL", values[0] == CTRL_RESET, f"0x{values[0]:02x}")
    checks.check("STATUS: lock and calibration done", values[1] == 0x05, f"0x{values[1]:02x}")
    checks.check("BAND", values[2] == band, f"{values[2]} against {band}")
    checks.check("TRIM", values[3] == table[band], f"{values[3]} against {table[band]}")
    count = values[5] << 8 | values[4]
    checks.check("MONITOR", abs(count - MONITOR_WINDOW) <= 1, f"{count}")
    checks.check("TOLERANCE", values[6] == TOLERANCE, f"{values[6]}")
    checks.check("unused address reads 0", values[7] == 0, f"0x{values[7]:02x}")
    for index in range(8):
        expected = table[2 * index + 1] << 4 | table[2 * index]
        checks.check(f"TRIM TABLE 0x{8 + index:x}", values[8 + index] == expected, f"0x{values[8 + index]:02x}")

    # writes
    values = await harness.access([("write", 6, 9), ("read", 6), ("write", 6, TOLERANCE)])
    checks.check("TOLERANCE write", values == [9], str(values))
    address, shift = 8 + band // 2, 4 * (band % 2)
    original = table[band - band % 2] | table[band - band % 2 + 1] << 4
    changed = original & ~(0xF << shift) | ((table[band] + 5) % 16) << shift
    values = await harness.access([("write", address, changed), ("read", 0), ("read", 3)])
    checks.check("TRIM follows a table write", values[1] == (table[band] + 5) % 16, str(values))
    checks.check("plant sees the new trim", harness.plant.controls.trim == (table[band] + 5) % 16)
    values = await harness.access([("write", address, original), ("read", 0), ("read", 3)])
    checks.check("TRIM restored", values[1] == table[band], str(values))

    # a write starts a search
    searches = harness.searches
    await harness.access([("write", 0, CTRL_RESET | 0x04), ("read", 0)])
    await harness.run_cycles(SEARCH_CYCLES + LOCK_CYCLES, until=lambda h: not h.state["busy"] and h.state["lock"])
    checks.check("CTRL write starts a search", harness.searches == searches + 1, f"{harness.searches} in all")
    checks.check("same band and lock after it", harness.state["band"] == band and harness.state["lock"],
                 f"band {harness.state['band']}")
    return harness


async def torn_read_case(dut, case, phase, checks):
    error = case["error_percent"] / 100
    harness, _, _ = await start(dut, case, phase)
    harness.plant.open_loop(error, phase, case["reference_mhz"] * 1e6)
    await harness.access([("write", 0, MANUAL), ("write", 2, case["band"])])
    await harness.run_cycles(START_CYCLES + 2 * MONITOR_WINDOW, until=lambda h: any(w[1] for w in h.windows))

    # read the low byte on the window's last edge and the high byte after it
    for attempt in range(case.get("attempts", 6)):
        await harness.run_cycles(MONITOR_WINDOW + 2, until=lambda h: h.state["last"])
        before = harness.state["count"]
        low, high = await harness.access([("read", 4), ("read", 5)])
        after = harness.state["count"]
        value = high << 8 | low
        say(f"  window end: {before} then {after}, read {value}")
        if before >> 8 != after >> 8:
            checks.check("read across a window end that changes the high byte", True, f"{before} to {after}")
            checks.check("two-byte read gives the count before the window end", value == before, f"{value}")
            return harness
    checks.check("read across a window end that changes the high byte", False, "no such window end seen")
    return harness


SCENARIOS = {
    "search": search_case, "monitor": monitor_case, "dropout": dropout_case, "step": step_case,
    "slip": slip_case, "reset": reset_case, "registers": register_case, "torn_read": torn_read_case,
    "watchdog": watchdog_case,
}


def load_cases():
    folder = Path(os.environ.get("LOGIC_CASES", ROOT / "tests" / "cases" / "logic"))
    files = sorted(folder.glob("*.toml"))
    if not files:
        raise FileNotFoundError(f"no cases in {folder}")
    only = os.environ.get("LOGIC_ONLY")
    cases = []
    for path in files:
        if only and only not in path.stem:
            continue
        case = tomllib.loads(path.read_text())
        if case.get("kind") not in SCENARIOS:
            raise ValueError(f"{path.name}: unknown kind {case.get('kind')!r}")
        for key in ("reference_mhz", "reference_duty", "start_phases"):
            if key not in case:
                raise ValueError(f"{path.name}: missing {key}")
        try:
            check_duty(case["reference_duty"])
            preset_counts(case)
            orders = case.setdefault("coincident", ["apart"])
            if not isinstance(orders, list) or not orders:
                raise ValueError(f"coincident must be a list of orders, got {orders!r}")
            for order in orders:
                check_order(order)
        except ValueError as problem:
            raise ValueError(f"{path.name}: {problem}") from None
        case["name"] = path.stem
        cases.append(case)
    return cases


@cocotb.test()
async def logic_bench(dut):
    if os.environ.get("LOGIC_PROFILE"):
        import cProfile
        profile = cProfile.Profile()
        profile.enable()
        await run_cases(dut)
        profile.disable()
        profile.dump_stats(os.environ["LOGIC_PROFILE"])
    else:
        await run_cases(dut)


def check_coincidences(harness, case, order, checks):
    """Coincident edges delivered as many as the case needs, and the Gray samples they gave."""
    if order == "apart":
        return
    say(f"  coincident edges: {harness.coincidences['rising']} rising and {harness.coincidences['falling']} falling, "
        f"Gray count sampled {harness.samples['before']} times before the divided edge and "
        f"{harness.samples['after']} times after it")
    for kind in ("rising", "falling"):
        least = case.get(f"coincident_{kind}_min")
        if least is not None:
            checks.check(f"coincident {kind} reference edges delivered", harness.coincidences[kind] >= least,
                         f"{harness.coincidences[kind]}, at least {least}")

    # A divided edge delivered first is sampled at once, otherwise on the next reference edge.
    total = sum(harness.samples.values())
    if harness.coincidences["rising"] and order == "mixed":
        checks.check("coincident Gray samples taken on both sides of the divided edge",
                     harness.samples["before"] and harness.samples["after"]
                     and harness.samples["before"] + harness.samples["after"] == total, str(harness.samples))
    elif harness.coincidences["rising"]:
        side = "after" if order == "divided_first" else "before"
        checks.check(f"every coincident Gray sample taken {side} the divided edge",
                     total and harness.samples[side] == total, str(harness.samples))


async def run_cases(dut):
    dut.ref_in.value = 0
    dut.div_strobe.value = 0
    results = []
    for case in load_cases():
        for phase, order in [(phase, order) for phase in case["start_phases"] for order in case["coincident"]]:
            name = f"{case['name']} at phase {phase:g}" + (f", {order}" if order != "apart" else "")
            say(f"case {name}: {case['kind']}, reference {case['reference_mhz']:g} MHz, "
                f"duty {case['reference_duty']:g}")
            checks = Checks(name)
            harness = None
            try:
                harness = await SCENARIOS[case["kind"]](dut, {**case, "order": order}, phase, checks)
                check_coincidences(harness, case, order, checks)
            except Exception as problem:  # a case that cannot run counts as a failure
                checks.check("case ran to its end", False, f"{type(problem).__name__}: {problem}")
            result = {"case": case["name"], "phase": phase, "order": order, "kind": case["kind"],
                      "failures": checks.failures, "checks": checks.items}
            if case["kind"] == "monitor":
                result["flagged_expected"] = case["flagged"]
                result["monitor_ok"] = bool(harness is not None and getattr(harness, "monitor_result", False)
                                            and checks.failures == 0)
            if case["kind"] == "search" and case["calibration_error"]:
                result["outside_flagged"] = checks.failures == 0
            if harness is not None:
                result["cycles"] = harness.cycles
            results.append(result)
            say(f"case {name}: {checks.failures} failed of {len(checks.items)}")

    Path(os.environ.get("LOGIC_RESULTS", "logic_results.json")).write_text(json.dumps(results, indent=1))


# cold lock and relock around a corner's measured plant

class Quiet:
    """True once the phase error has stayed under the threshold for a span after lock."""

    def __init__(self, threshold, span):
        self.threshold = threshold
        self.span = span

    def __call__(self, harness):
        pairs = harness.plant.pairs
        if not harness.state["lock"] or not pairs:
            return False
        now = pairs[-1][0]
        for time, error in reversed(pairs):
            if abs(error) >= self.threshold:
                return False
            if now - time >= self.span:
                return True
        return False


def segment(pairs, start, stop):
    return [(time, error) for time, error in pairs if start <= time < stop]


@cocotb.test()
async def model_lock(dut):
    """Cold lock, then a 0.5% reference step, then a 2 us dropout, with the phase error's settling times."""
    output = Path(os.environ["LOGIC_RESULTS"])
    frequency = float(os.environ.get("LOGIC_REFERENCE", "100e6"))
    threshold, quiet_span = 20e-12, 2e-6
    dut.ref_in.value = 0
    dut.div_strobe.value = 0

    # 4 ns high at 100 MHz, as the bench's cases
    reference = Reference(frequency, 0.4)
    result = {"reference_hz": frequency}
    try:
        harness, _, _ = await start(dut, {}, 0.5, reference)
        quiet = Quiet(threshold, quiet_span)

        # cold lock from reset
        say(f"cold lock at {frequency / 1e6:g} MHz")
        await harness.run_cycles(SEARCH_CYCLES + 4000, until=quiet)
        result["band"] = harness.state["band"]
        result["searches_cold"] = harness.searches
        end = harness.time
        result["cold_lock_s"] = settle_time(segment(harness.plant.pairs, 0.0, end), threshold)
        result["cold_run_s"] = end
        say(f"  band {result['band']}, under 20 ps from {result['cold_lock_s'] * 1e6:.2f} us")

        # reference step inside the band
        step_at = end + 0.3e-6
        reference.steps.append((step_at, frequency * 1.005))
        await harness.run_until(step_at)
        await harness.run_cycles(2000, until=lambda h: h.time > step_at + 0.1e-6 and quiet(h))
        end = harness.time
        result["relock_step_s"] = settle_time(segment(harness.plant.pairs, step_at, end), threshold, after=step_at) - step_at
        result["step_run_s"] = end - step_at
        say(f"  0.5% step: under 20 ps {result['relock_step_s'] * 1e6:.2f} us after it")

        # dropout resuming half a period late
        drop_at = end + 0.3e-6
        length = 2e-6
        reference.dropouts.append((drop_at, length, 0.5))
        back = drop_at + length + 0.5 / reference.frequency_at(drop_at + length)
        await harness.run_until(back)
        await harness.run_cycles(3000, until=lambda h: h.time > back + 0.1e-6 and quiet(h))
        end = harness.time
        result["relock_dropout_s"] = settle_time(segment(harness.plant.pairs, back, end), threshold, after=back) - back
        result["dropout_run_s"] = end - back
        result["hold_raised"] = any(drop_at <= time <= back for time in harness.hold_times)
        result["searches_after"] = harness.searches - result["searches_cold"]
        say(f"  2 us dropout: under 20 ps {result['relock_dropout_s'] * 1e6:.2f} us after the references return, "
            f"{result['searches_after']} new searches")
    except plant_model.MissingCurve as missing:
        say(f"  the loop closed on band {missing.band}, which has no tuning curve")
        result["missing_band"] = missing.band
    output.write_text(json.dumps(result, indent=1, default=float))
